bias bank fast-to-slow current ratio

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {vdd}
ibias 0 ibias 10u
vfast fast 0 {vdd}

* BANK UNDER TEST
* vbn is held at vdd, so M7 has no drain voltage and the supply carries the vbp diode's current alone.
xbias ibias fast vbp vbn vdd 0 bias_bank
vhold vbn 0 {vdd}

.control
save vbp i(vsupply)
op
let fast_ua = -i(vsupply) * 1e6
echo "fast_ua = $&fast_ua"
set fast_value = $&fast_ua

alter vfast dc=0
op
let slow_ua = -i(vsupply) * 1e6
echo "slow_ua = $&slow_ua"

let ratio = $fast_value / slow_ua
let ratio_error_pct = 100 * (ratio / 8 - 1)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
