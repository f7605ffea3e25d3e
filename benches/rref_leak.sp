Off-switch leakage into SENSE

* supply and controls, coarse step
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
renr high enr 100
rselm high selm 100
rsell low sell 100
renp low enp 100
rent low ent 100

* RDAC on VT at code 128
rd7 high d7 100
rd6 low d6 100
rd5 low d5 100
rd4 low d4 100
rd3 low d3 100
rd2 low d2 100
rd1 low d1 100
rd0 low d0 100
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 rdac
cload vdac 0 2p

* reference and parallel strings on SENSE
xref vdd vt sense enr selm sell 0 rref
xpar vdd vt sense enp ent 0 rpar

* IDAC switched off on SENSE, with the hub's reference current
iref iref 0 1.024u
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low sense 0 idac_steer

* 10 Mohm sensor with its ammeter, and a check current
rsensor sense sensor_low 10Meg
vsensor sensor_low 0 0
iinject 0 sense 0

* replica of the reference unit, to turn the drop across RM into its current
* It must keep the width and length of the unit in the reference string.
vunit unit_top 0 1
xunit unit_top 0 0 sky130_fd_pr__res_high_po w=0.69 l=83.82

.control
op
let runit = -1/i(vunit)
let irm = (v(xref.rm0) - v(sense))/(25*runit)
let leak = i(vsensor) - irm
let leak_na = 1e9*leak

* inject 0.5 nA and check that the measure moves by exactly that
alter iinject dc = 0.5n
op
let irm = (v(xref.rm0) - v(sense))/(25*op1.runit)
let moved_na = 1e9*(i(vsensor) - irm) - op1.leak_na
let leak_na = op1.leak_na
echo "check: injected 0.5 nA read as $&moved_na nA"
if abs(moved_na - 0.5) < 0.01
  echo "leak_na = $&leak_na"
else
  echo "check failed, no figure"
end
.endc

.end
