RL's select switch against the range map

* RL is selected through its PMOS switch from VT, with SENSE held at 0.9 V as the range map
* takes it. The map's RL with its select switch is 10.078 kohm, of which 78 ohm is the switch
* (10 kohm of poly by design). The gain trim runs against RM and cannot follow RL's switch, so
* the switch's departure from those 78 ohm is an error of the low step: the architecture's budget
* gives it 0.3% of the path.
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
renr high enr 100
rselm low selm 100
rsell high sell 100
xsw vdd vt rmt rlt enr selm sell 0 refsw
xarray rmt rlt sense rpb 0 refarray
vsense sense 0 0.9
* RP's far end open, as in the low step with ENP off
rrpb rpb 0 1T

.control
op
let rsel_map = 78
let rl_map = 10.078e3
let i_rl = i(vsense)
let rl_select_ohm = (v(vt) - v(rlt))/i_rl
let rl_path_kohm = (v(vt) - v(sense))/i_rl/1e3
echo "low step: $&i_rl A through RL, VT at $&v(vt) V"
echo "rl_select_ohm = $&rl_select_ohm"
let rl_select_dev_pct = 100*(rl_select_ohm - rsel_map)/rl_map
echo "rl_path_kohm = $&rl_path_kohm"
echo "rl_select_dev_pct = $&rl_select_dev_pct"
.endc

.end
