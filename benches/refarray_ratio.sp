RP against RM from an operating point of the array

* RM and RP with 4 mV across each unit, SENSE at ground
vrm rmt 0 0.2
vrp rpb 0 1.024
vsense sense 0 0
xarray rmt rlt sense rpb 0 refarray

* RP is 256 units in series and RM two strings of 50 in parallel, so RP/RM is nominally 10.24.
.control
op
let rm = 0.2/(-i(vrm))
let rp = 1.024/(-i(vrp))
let ratio = rp/rm
let rp_rm_dev_pct = 100*(ratio/10.24 - 1)
echo "RM $&rm ohm, RP $&rp ohm, RP/RM $&ratio"
if rm > 0.5e6 & rm < 2e6 & rp > 5e6 & rp < 20e6
  echo "rp_rm_dev_pct = $&rp_rm_dev_pct"
else
  echo "check failed, no figure"
end
.endc

.end
