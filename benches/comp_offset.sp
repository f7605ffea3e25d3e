* comparator offset at mid-rail
.param level={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
* comparator bias from the hub's reference through the IDAC's reference leg
iref iref 0 1.024u
vlow low 0 0
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low iout 0 idac_steer
riout iout 0 1Meg
xbias vbp nbias vdd 0 bias

* VDAC from the tap, through the string's Thevenin resistance, 10 kohm of tree and its capacitance
vdac dacsrc 0 {level}
rdac dacsrc vdac 260k
cdac vdac 0 0.1p

* INP from SENSE, through the coarse divider's 500 kohm (sensor equal to RM) and the pin's 5 pF
vinp inpsrc 0 {level}
rinp inpsrc inp 500k
cinp inp 0 5p

vcm cmsrc 0 0.9
rcm cmsrc vcm 1k
vsel selsrc 0 0
rsel selsrc selv 1k

* Clock starts high, so that the operating point finds the latch in reset, and falls once.
vclk clksrc 0 pulse({vdd} 0 0.3u 10n 10n 10u 20u)
rclk clksrc clk 1k

xdut inp vdac vcm selv clk out nbias vdd 0 comparator
* logic input
cload out 0 5f

* Start the set-reset latch with OUT low, because the operating point leaves it balanced.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* Gear integration, because trapezoidal integration rings on the latch nodes. Tight tolerances,
* because at the default ones the integration error decides inputs up to 0.3 mV from the threshold.
.options method=gear reltol=1e-5 vntol=1e-8

.control
save v(out) v(vdd) v(dacsrc)

* Declare the loop vectors before the first analysis, so that they stay in the constant plot.
let supply = 0
let level = 0
let lower = 0
let upper = 0
let input = 0
let start = 0
let decision = 0
let valid = 1
let trial = 0
let offset = 0
let resolution = 0

* read the level
op
let supply = v(vdd)
let level = v(dacsrc)

* Decide once from reset at each input of a binary search. A search that ends next to either
* end of the span has not found the threshold inside it.
let lower = level - 5m
let upper = level + 5m
let trial = 0
while trial lt 11
  let input = (lower + upper)/2
  alter vinp dc = $&input
  tran 10n 1.5u 0 50n
  let start = vecmax(v(out)*(time lt 0.29u))
  let decision = v(out)[length(v(out)) - 1]
  if start gt 0.1*supply | (decision gt 0.1*supply & decision lt 0.9*supply)
    let valid = 0
  end
  if decision gt 0.5*supply
    let upper = input
  else
    let lower = input
  end
  let trial = trial + 1
end
if lower lt level - 5m + 1u | upper gt level + 5m - 1u
  let valid = 0
end

* Take the middle of the last step, half a step below the lowest input that decided high.
let offset = ((lower + upper)/2 - level)*1000
let resolution = (upper - lower)*1e6
echo "threshold within $&resolution uV"
if valid = 1
  echo "offset_mv = $&offset"
else
  echo "a decision was not clean or the span missed the threshold, no figure"
end
.endc
.end
