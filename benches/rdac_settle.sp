RDAC settling at the tap nearest 1.07 V

* code under test and its bits
.param code = {floor(1.07*256/vdd + 0.5)}
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b7 = {floor(code/128) - 2*floor(code/256)}

* supply and static controls
vdd vdd 0 {vdd}
vcode code 0 {code}
venr enr_s 0 {vdd}
vsel sel_s 0 0
renr enr_s enr 100
rselm sel_s selm 100
rsell sel_s sell 100

* code sequence 0, code, 255, code with 1 ns edges
.subckt bit out b=0
vbit drive 0 pwl(0 0 10u 0 10.001u {b*vdd} 160u {b*vdd} 160.001u {vdd} 310u {vdd} 310.001u {b*vdd})
rout drive out 100
.ends bit
xb0 d0 bit b={b0}
xb1 d1 bit b={b1}
xb2 d2 bit b={b2}
xb3 d3 bit b={b3}
xb4 d4 bit b={b4}
xb5 d5 bit b={b5}
xb6 d6 bit b={b6}
xb7 d7 bit b={b7}

* reference switch drives VT, selects open
xref vdd vt sense enr selm sell 0 rref
rsense sense 0 100k

* DAC with the comparator's input select and pairs modelled as 2 pF
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 rdac
cload vdac 0 2p

.control
save v(vdac) v(vt) v(vdd) v(code)
tran 0.1u 460u
let lsb = v(vdd)[0]/256
let code = v(code)[0]

* take the final tap at the end of each window
meas tran vfinal1 find v(vdac) at=155u
meas tran vfinal3 find v(vdac) at=455u
meas tran vtop1 find v(vt) at=155u
meas tran vtop3 find v(vt) at=455u
let error1 = (vfinal1 - vtop1*code/256)/lsb
let error3 = (vfinal3 - vtop3*code/256)/lsb

* find the last exit from the 0.5 LSB band after each step
let band1 = abs(v(vdac) - vfinal1)/lsb
let band3 = abs(v(vdac) - vfinal3)/lsb
meas tran tlast1 when band1=0.5 cross=last from=10u to=155u
meas tran tlast3 when band3=0.5 cross=last from=310u to=455u
let settle_us = 1e6*max(tlast1 - 10u, tlast3 - 310u)

* A final value off its tap means the window was too short, so no figure is printed.
if abs(error1) < 0.25 & abs(error3) < 0.25
  echo "settle_us = $&settle_us"
else
  echo "final tap off by $&error1 and $&error3 LSB, no figure"
end
.endc

.end
