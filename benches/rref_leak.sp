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
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 low low low low low vdd 0 rdac
cload vdac 0 2p

* reference and parallel strings on SENSE
xarray rmt rlt sense rpb 0 refarray
xrefsw vdd vt rmt rlt enr selm sell 0 refsw
xparsw vdd vt rpb enp ent 0 rpsw

* IDAC switched off on SENSE, with the hub's reference current
iref iref 0 1.024u
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low sense 0 idac_steer

* sensor with its ammeter, and a check current
rsensor sense sensor_low 1Meg
vsensor sensor_low 0 0
iinject 0 sense 0

* Tight tolerances, because the leakage is a difference of two nearly equal currents.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
* read RM with its select switch from sensors of 1 and 10 Mohm
op
let drop = v(vt) - v(sense)
let current = i(vsensor)
alter rsensor resistance = 10Meg
op
let rm = (op1.drop - (v(vt) - v(sense)))/(op1.current - i(vsensor))
let leak_na = 1e9*(i(vsensor) - (v(vt) - v(sense))/rm)

* inject 0.5 nA and check that the measure moves by exactly that
alter iinject dc = 0.5n
op
let moved_na = 1e9*(i(vsensor) - (v(vt) - v(sense))/op2.rm) - op2.leak_na
let rm_mohm = op2.rm/1e6
let leak_na = op2.leak_na
echo "RM $&rm_mohm Mohm, injected 0.5 nA read as $&moved_na nA"
if abs(moved_na - 0.5) < 0.01 & rm_mohm > 0.5 & rm_mohm < 2
  echo "leak_na = $&leak_na"
else
  echo "check failed, no figure"
end
.endc

.end
