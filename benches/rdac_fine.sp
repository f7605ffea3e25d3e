RDAC vernier steps from operating points

* supply and a stiff VT
vdd vdd 0 {vdd}
vref vt 0 {vdd}

* tap code on D and vernier code on V, each bit decoded from a swept level
* Half a code is added before each floor, so that a level a rounding below an integer keeps its bits.
vtap tap 0 0
vcode code 0 0
vfine fine 0 0
bd7 d7 0 v = {vdd}*(floor((v(tap) + 0.5)/128) - 2*floor((v(tap) + 0.5)/256))
bd6 d6 0 v = {vdd}*(floor((v(tap) + 0.5)/64) - 2*floor((v(tap) + 0.5)/128))
bd5 d5 0 v = {vdd}*(floor((v(tap) + 0.5)/32) - 2*floor((v(tap) + 0.5)/64))
bd4 d4 0 v = {vdd}*(floor((v(tap) + 0.5)/16) - 2*floor((v(tap) + 0.5)/32))
bd3 d3 0 v = {vdd}*(floor((v(tap) + 0.5)/8) - 2*floor((v(tap) + 0.5)/16))
bd2 d2 0 v = {vdd}*(floor((v(tap) + 0.5)/4) - 2*floor((v(tap) + 0.5)/8))
bd1 d1 0 v = {vdd}*(floor((v(tap) + 0.5)/2) - 2*floor((v(tap) + 0.5)/4))
bd0 d0 0 v = {vdd}*(floor((v(tap) + 0.5)/1) - 2*floor((v(tap) + 0.5)/2))
bv3 v3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bv2 v2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bv1 v1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bv0 v0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))

xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 v3 v2 v1 v0 fine vdd 0 rdac

* Tight tolerances, because a fine step is 0.4 mV and its error is read to a thousandth of it.
* Keep the sparse solver. Every point of this circuit needs gmin stepping, and under KLU at
* these tolerances both gmin and source stepping failed in fine mode.
.options reltol=1e-6 vntol=1e-9 abstol=1e-12

.control
save v(vdd) v(vt) v(tap) v(code) v(vdac) v(xdac.tap1) v(xdac.tap27) v(xdac.tap129) v(xdac.tap231)

* read the three taps in the standard mode, every section shorted
dc vtap 26 230 102
let error = abs(256*v(vdac)/v(vt) - v(tap))
let standard = vecmax(error)
let supply = v(vdd)[0]
echo "standard mode: $&error LSB from k/256 of VT at taps 26, 128 and 230"
set supply = "$&supply"
set standard = "$&standard"
set failed = 0
set worst = 0

* Step the vernier code from 0 to 15 in fine mode at the taps nearest 0.1, 0.5 and 0.9 VT,
* then at tap 0 for its own figure alone.
alter vfine dc = $supply
foreach tap 26 128 230 0
  let above = $tap + 1
  set above = "$&above"
  alter vtap dc = $tap
  dc vcode 0 15 1

  * Take each step against 1/16 of the tap's own segment at the lower code.
  let level = v(vdac)
  let segment = v(xdac.tap$above) - v(vdac)
  let dnl = (level[1,15] - level[0,14])/(segment[0,14]/16) - 1
  let size = vecmax(abs(dnl))
  echo "tap $tap, fine DNL from code 1 to 15: $&dnl"

  * A segment far from VT/256.9375 means the string or the operating point failed.
  let share = segment*256.9375/v(vt)
  let spread = vecmax(abs(share - 1))
  let points = length(level)
  if points = 16 & spread < 0.05
    echo "fine_dnl_tap$tap = $&size"
    if $tap > 0 & size > $worst
      set worst = "$&size"
    end
  else
    echo "tap $tap: $&points points, segment off by $&spread of VT/256.9375, no figure"
    if $tap > 0
      set failed = 1
    end
  end
end

* Print the figures only when every tap was read
if $failed = 0
  echo "fine_dnl = $worst"
  echo "standard_error_lsb = $standard"
else
  echo "a check failed, no figure"
end
.endc

.end
