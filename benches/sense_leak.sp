Leakage out of SENSE in the top step

* supply and controls, top step
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
renr high enr 100
rselm low selm 100
rsell low sell 100
renp low enp 100
rent high ent 100

* RDAC on VT at code 255, the last trial of an open sensor
rd7 high d7 100
rd6 high d6 100
rd5 high d5 100
rd4 high d4 100
rd3 high d3 100
rd2 high d2 100
rd1 high d1 100
rd0 high d0 100
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 low low low low low vdd 0 rdac

* reference and parallel strings on SENSE
xarray rmt rlt sense rpb 0 refarray
xrefsw vdd vt rmt rlt enr selm sell 0 refsw
xparsw vdd vt rpb enp ent 0 rpsw

* IDAC switched off on SENSE, with the hub's reference current
iref iref 0 1.024u
xidac vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac
xsteer vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low sense 0 idac_steer

* comparator on SENSE and the tap, held in reset by a high clock
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
rclk high clk 1k
xbias vbp ibias vdd 0 bias
xcmp sense vdac vcm low clk cmp ibias vdd 0 comparator

* open sensor and a check current
iinject sense 0 0

* replica of the string unit, to turn the drop across RP into its current
* It must keep the width and length of RP's unit.
vunit unit_top 0 1
xunit unit_top 0 0 sky130_fd_pr__res_high_po w=0.69 l=83.82

.control
op
let runit = -1/i(vunit)
let leak = (v(rpb) - v(sense))/(256*runit)
let leak_na = 1e9*leak
let drop_mv = 1e3*(v(vt) - v(sense))
let lsb_mv = 1e3*v(vt)/256
echo "SENSE $&drop_mv mV below VT, against $&lsb_mv mV for one code"

* draw 0.5 nA more out of SENSE and check that the measure moves by exactly that
alter iinject dc = 0.5n
op
let moved_na = 1e9*(v(rpb) - v(sense))/(256*op1.runit) - op1.leak_na
let leak_na = op1.leak_na
echo "check: injected 0.5 nA read as $&moved_na nA"
if abs(moved_na - 0.5) < 0.01
  echo "leak_na = $&leak_na"
else
  echo "check failed, no figure"
end
.endc

.end
