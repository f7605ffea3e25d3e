RP with its VT switch

* supply and VT
vdd vdd 0 {vdd}
vvt vt 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* top step, SENSE held near 0.92 VT
renp_on low enp_on 100
rent_on high ent_on 100
xarray_on rmt_on rlt_on sense_on rpb_on 0 refarray
xparsw_on vdd vt rpb_on enp_on ent_on 0 rpsw
vsense_on sense_on 0 {0.92*vdd}

* coarse step, ENT off with 10 Mohm against RM, where SENSE sits at 0.91 VT
renp_off low enp_off 100
rent_off low ent_off 100
xarray_off rmt_off rlt_off sense_off rpb_off 0 refarray
xparsw_off vdd vt rpb_off enp_off ent_off 0 rpsw
vsense_off sense_off 0 {0.91*vdd}

.control
op
let rpt_mohm = (v(vt) - v(sense_on))/i(vsense_on)/1e6
let ent_leak_pa = 1e12*i(vsense_off)
echo "top step: $&i(vsense_on) A through RP with $&v(sense_on) V on SENSE"
echo "rpt_mohm = $&rpt_mohm"
echo "ent_leak_pa = $&ent_leak_pa"
.endc

.end
