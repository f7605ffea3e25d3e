RDAC integral nonlinearity from an operating point

* supply and static controls
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
renr high enr 100
rselm low selm 100
rsell low sell 100

* hold the tree at code 128
rd7 high d7 100
rd6 low d6 100
rd5 low d5 100
rd4 low d4 100
rd3 low d3 100
rd2 low d2 100
rd1 low d1 100
rd0 low d0 100

* drive VT through the top switch, selects open
xarray rmt rlt sense rpb 0 refarray
xrefsw vdd vt rmt rlt enr selm sell 0 refsw
rsense sense 0 100k

* DAC into the comparator, tracking with its latch in reset and VDAC selected
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 low low low low low vdd 0 rdac
vcm cm_s 0 0.9
rcm cm_s vcm 1k
vselv selv_s 0 0
rselv selv_s selv 1k
vclk clk_s 0 {vdd}
rclk clk_s clk 1k
* SENSE at the tap through the coarse divider's 500 kohm and the pin's 5 pF
vinp inp_s 0 {vdd/2}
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
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
op

* read every tap against VT
let top = v(vt)
let worst = 0
let count = 0
let c = 1
while c <= 255
  let error = abs(256*v(xdac.tap$&c)/top - c)
  if error > worst
    let worst = error
  end
  let count = count + 1
  let c = c + 1
end
let inl_lsb = worst

* A VT far from the supply means the top switch or the operating point failed, so no figure is printed.
let droop = 1 - top/v(vdd)
let mid = 256*v(xdac.tap128)/top
echo "taps read $&count, VT droop $&droop, tap 128 at $&mid LSB"
if count = 255 & droop < 0.01 & abs(mid - 128) < 2
  echo "inl_lsb = $&inl_lsb"
else
  echo "check failed, no figure"
end
.endc

.end
