RDAC settling at the taps nearest 0.85 V and 1.07 V

* code under test and its bits
.param level = 1.07
.param code = {floor(level*256/vdd + 0.5)}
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
xarray rmt rlt sense rpb 0 refarray
xrefsw vdd vt rmt rlt enr selm sell 0 refsw
rsense sense 0 100k

* DAC into the comparator, tracking with its latch in reset and VDAC selected
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 0 0 0 0 0 vdd 0 rdac
vcm cm_s 0 0.9
rcm cm_s vcm 1k
vselv selv_s 0 0
rselv selv_s selv 1k
vclk clk_s 0 {vdd}
rclk clk_s clk 1k
* SENSE at the tap through the coarse divider's 500 kohm and the pin's 5 pF
vinp inp_s 0 {level}
rinp inp_s inp 500k
cinp inp 0 5p
xcmp inp vdac vcm selv clk out ibias vdd 0 comparator
cout out 0 5f

* comparator bias from the hub's reference through the IDAC's reference leg
iref iref 0 1.024u
vidle idle 0 0
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 idle idle idle idle idle idle idle idle idle iout 0 idac_steer
riout iout 0 1Meg
xbias vbp ibias vdd 0 bias

* The set-reset latch holds either state in reset, so start it in one.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
* Both levels are run, because the tree's gates are weakest near 0.85 V at slow and the
* comparator's input pairs hand over near 1.07 V.
set worst = -1
set failed = 0
foreach target 0.85 1.07
alterparam level = $target
reset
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

* A final value off its tap means the window was too short, so that level gives no figure.
if abs(error1) < 0.25 & abs(error3) < 0.25
  echo "level $target V, code $&code: $&settle_us us"
  if settle_us > $worst
    set worst = "$&settle_us"
  end
else
  echo "level $target V: final tap off by $&error1 and $&error3 LSB"
  set failed = 1
end
end

* Print the slower of the two levels, and nothing when either failed
if $failed = 0 & $worst > 0
  echo "settle_us = $worst"
else
  echo "a level gave no figure"
end
.endc

.end
