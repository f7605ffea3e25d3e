RP with its VT switch

* supply and VT
vdd vdd 0 {vdd}
vvt vt 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* top step, SENSE held near 0.92 VT
renp_on low enp_on 100
rent_on high ent_on 100
xon vdd vt sense_on enp_on ent_on 0 rpar
vsense_on sense_on 0 {0.92*vdd}

* coarse step, ENT off with 10 Mohm against RM, where SENSE sits at 0.91 VT
renp_off low enp_off 100
rent_off low ent_off 100
xoff vdd vt sense_off enp_off ent_off 0 rpar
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
