* comparator noise estimate
.param level={vdd/2}

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise of the preamplifier tracking with the latch in reset. The latch samples
* the second stage at the falling clock edge, so the output noise of that stage is integrated from
* 1 Hz to 10 GHz, far beyond its poles, and referred to INP by the stage's gain at 1 Hz. The
* source resistors stand for the tap and the divider and make their own noise.

* supplies and bias
vsupply vdd 0 {vdd}
* comparator bias from the hub's reference through the IDAC's reference leg
iref iref 0 1.024u
vlow low 0 0
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low iout 0 idac_steer
riout iout 0 1Meg
xbias vbp nbias vdd 0 bias

* VDAC through the tap's source impedance, INP through the divider's, both set per level below
vdac dacsrc 0 {level}
rdac dacsrc vdac 250k
cdac vdac 0 0.1p
vinp inpsrc 0 dc {level} ac 1
rinp inpsrc inp 500k
cinp inp 0 5p

vcm cmsrc 0 0.9
rcm cmsrc vcm 1k
vsel selsrc 0 0
rsel selsrc selv 1k

* clock held high, latch in reset
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

xdut inp vdac vcm selv clk out nbias vdd 0 comparator
* logic input
cload out 0 5f

* The set-reset latch holds either state in reset, so start it in one.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* a lone poly unit and a plain resistor, each with 1 uA through it, to show that the kit's
* resistors make noise
ipoly 0 polytop 1u
vpoly polybot 0 dc 0 ac 1
xpoly polytop polybot 0 sky130_fd_pr__res_high_po w=1 l=410
iplain 0 plaintop dc 1u ac 1
rplain plaintop 0 1Meg

* Use the sparse solver, because KLU breaks .noise.
.options sparse

.control
let supply = 0
let level = 0
let rtap = 0
let rdivider = 0
let gain = 0
let estimate = 0
let worst = 0
let valid = 1
let spoly = 0
let rpoly = 0
let rplain = 0
let ratio = 0

* check the poly unit's noise against a plain resistor's, both per ohm
op
let supply = v(vdd)
let rpoly = v(polytop)/1u
let rplain = v(plaintop)/1u
noise v(polytop) vpoly lin 1 1k 1k
let spoly = onoise_spectrum^2/rpoly
noise v(plaintop) iplain lin 1 1k 1k
let ratio = spoly/(onoise_spectrum^2/rplain)
echo "poly unit of $&rpoly ohm makes $&ratio times the thermal noise of a plain resistor"
if ratio lt 0.9 | ratio gt 1.1
  let valid = 0
end

* estimate at 0.1, 0.5 and 0.9 VDD with the tap's and the divider's source impedances
foreach fraction 0.1 0.5 0.9
  let level = $fraction*supply
  let rtap = 1Meg*$fraction*(1 - $fraction) + 10k
  let rdivider = 1Meg*$fraction
  if $fraction gt 0.85
    let rdivider = 10.24Meg*$fraction
  end
  alter vdac dc = $&level
  alter vinp dc = $&level
  alter rdac resistance = $&rtap
  alter rinp resistance = $&rdivider
  ac lin 1 1 1
  let gain = abs(v(xdut.pa) - v(xdut.pb))
  noise v(xdut.pa, xdut.pb) vinp dec 10 1 10g
  let estimate = 1000*onoise_total/gain
  echo "level $fraction VDD: gain $&gain, $&estimate mV rms"
  if estimate gt worst
    let worst = estimate
  end
end

if valid = 1
  echo "noise_estimate_mv = $&worst"
else
  echo "the poly check failed, no figure"
end
.endc
.end
