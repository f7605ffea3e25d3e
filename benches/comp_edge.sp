* comparator offset near the rails
.param frac=0.1 period=10u steps=250 span=5m
.param level={frac*vdd}

* supplies and bias
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
* comparator bias from the hub's reference through the IDAC's reference leg
iref iref 0 1.024u
vlow low 0 0
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low iout 0 idac_steer
riout iout 0 1Meg
xbias vbp nbias vdd 0 bias

* inputs through 1 kohm, INP ramps across the tap
vcm cmsrc 0 0.9
rcm cmsrc vcm 1k
vdac dacsrc 0 {level}
rdac dacsrc vdac 1k
vinp inpsrc 0 pwl(0 {level-span} {5*period} {level-span} {(5+steps)*period} {level+span})
rinp inpsrc inp 1k
vsel selsrc 0 0
rsel selsrc selv 1k

* Clock at 100 kHz instead of 1 kHz to shorten the run. The preamplifier settles in a few us.
vclk clksrc 0 pulse(0 {vdd} 0 10n 10n {period/2-10n} {period})
rclk clksrc clk 1k

xdut inp vdac vcm selv clk out nbias vdd 0 comparator
* logic input
cload out 0 5f

* Use Gear integration, because trapezoidal integration rings on the latch nodes
.options method=gear

.control
set low = none
set high = none
foreach fraction 0.1 0.9
  * set the level to 0.1 or 0.9 VDD
  alterparam frac = $fraction
  reset
  save v(out) v(half) v(inp) v(vdac)
  tran 1u 2.56m
  let diff = v(inp) - v(vdac)

  * find the first decision above the tap that OUT still holds before the next rising edge
  let found = 0
  let rising = -1
  let count = 1
  while count <= 20
    if found = 0
      meas tran rising when v(out)=v(half) rise=$&count from=50u
    end
    if found = 0 & rising > 0
      let edge = floor((rising - 5u) / 10u) * 10u + 5u
      let late = edge + 4.8u
      meas tran held find v(out) at=$&late
      if held > v(half)[0]
        let found = 1
        let before = edge - 50n
        meas tran dv find diff at=$&before
        * take off half of the 0.04 mV step, because the threshold lies between two decisions
        let error = (dv - 0.02m) * 1000
      end
    end
    let count = count + 1
  end
  if found = 1 & $fraction < 0.5
    set low = "$&error"
  end
  if found = 1 & $fraction > 0.5
    set high = "$&error"
  end
end
echo "offset_low_mv = $low"
echo "offset_high_mv = $high"
.endc
.end
