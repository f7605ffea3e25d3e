* VCM load through the reference select

* supplies and bias
vsupply vdd 0 {vdd}
iref iref 0 1.024u
vlow low 0 0
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low iout 0 idac_steer
riout iout 0 1Meg
xbias vbp nbias vdd 0 bias

* VCM with its ammeter, VDAC and INP from sources
vcm vcm 0 0.9
vdac dacsrc 0 0
rdac dacsrc vdac 1k
vinp inpsrc 0 0.9
rinp inpsrc inp 1k
vsel selsrc 0 0
rsel selsrc selv 1k
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

xdut inp vdac vcm selv clk out nbias vdd 0 comparator
cload out 0 5f

* The set-reset latch holds either state in reset, so start it in one.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* Tight tolerances, because the currents are picoamperes
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
let supply = 0
let level = 0
let current = 0
let divider = 0
let high = 0
op
let supply = v(vdd)

* divider steps, VDAC selected and VCM's switches off, VDAC anywhere from 0 V to VDD
foreach fraction 0 0.25 0.5 0.75 1
  let level = $fraction*supply
  alter vdac dc = $&level
  op
  let current = 1e9*i(vcm)
  echo "VDAC selected, VDAC at $fraction VDD: VCM sinks $&current nA"
  if abs(current) gt divider
    let divider = abs(current)
  end
end

* high step, VCM selected, VDAC at 0 V because VT is grounded
alter vsel dc = $&supply
alter vdac dc = 0
op
let high = abs(1e9*i(vcm))
echo "VCM selected, VDAC at 0 V: VCM sinks $&high nA"

* VCM selected with VDAC at VDD, a state that the logic does not produce
alter vdac dc = $&supply
op
let current = 1e9*i(vcm)
echo "VCM selected, VDAC at VDD: VCM sinks $&current nA"

echo "vcm_divider_na = $&divider"
echo "vcm_high_na = $&high"
.endc
.end
