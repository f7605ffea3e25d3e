RL to RM ratio from two operating points

* supply and controls
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vselm selm_source 0 {vdd}
vsell sell_source 0 0
renr high enr 100
rselm selm_source selm 100
rsell sell_source sell 100

* sensor with its ammeter
rsensor sense sensor_low 1Meg
vsensor sensor_low 0 0

* reference with both strings on SENSE
xarray rmt rlt sense rpb 0 refarray
xrefsw vdd vt rmt rlt enr selm sell 0 refsw

.control
* read RM with a 1 Mohm sensor
op
let supply = v(vdd)
let rm = (v(rmt) - v(sense))/i(vsensor)
let rm_drop = v(rmt) - v(sense)
let rl_idle_drop = abs(v(rlt) - v(sense))
let rm_current = i(vsensor)

* read RL with a 10 kohm sensor
alter vselm dc = 0
alter vsell dc = $&supply
alter rsensor resistance = 10k
op
let rl = (v(rlt) - v(sense))/i(vsensor)
let rl_drop = v(rlt) - v(sense)
let rm_idle_drop = abs(v(rmt) - v(sense))
let rl_current = i(vsensor)
let rm = op1.rm
let rm_drop = op1.rm_drop
let rl_rm_ratio = rl/rm

* Current in the deselected string would be counted against the selected one, so it must be negligible.
let rl_idle_share = op1.rl_idle_drop/rl/op1.rm_current
let rm_idle_share = rm_idle_drop/rm/rl_current
echo "RM $&rm ohm at $&rm_drop V, RL $&rl ohm at $&rl_drop V"
echo "idle string shares $&rl_idle_share and $&rm_idle_share"
if rm_drop > 0.2 & rl_drop > 0.2 & rl_idle_share < 1e-5 & rm_idle_share < 1e-5
  echo "rl_rm_ratio = $&rl_rm_ratio"
else
  echo "check failed, no figure"
end
.endc

.end
