* Cindel detector and pump check

* bias and pump
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vmid ibias_n ibias_p iref_cp bias
xcp vdd 0 up upb dn dnb b4 b3 b2 b1 b0 iref_cp ibias_n vcp cp

* reference and feedback clocks through a real source
vref ref_source 0 pulse(0 {vdd} 5n 30p 30p 12.47n 25n)
vfb fb_source 0 pulse(0 {vdd} 5n 30p 30p 12.47n 25n)
rref ref_source ref 100
rfb fb_source fb 100
cref ref 0 2f
cfb fb 0 2f
xpfd vdd 0 ref fb pfd_up pfd_upb pfd_dn pfd_dnb near pfd

* steer the pump from fixed levels or from the detector
* State 0 steers down only, 1 up only, 2 both and 3 neither.
vstate state 0 0
bup up_level 0 v = {vdd} * (v(state) > 0.5) * (v(state) < 2.5)
bupb upb_level 0 v = {vdd} - v(up_level)
bdn dn_level 0 v = {vdd} * ((v(state) < 0.5) + (v(state) > 1.5) * (v(state) < 2.5))
bdnb dnb_level 0 v = {vdd} - v(dn_level)
rup_level up_level up 1
rupb_level upb_level upb 1
rdn_level dn_level dn 1
rdnb_level dnb_level dnb 1
rup_pfd pfd_up up 1e12
rupb_pfd pfd_upb upb 1e12
rdn_pfd pfd_dn dn 1e12
rdnb_pfd pfd_dnb dnb 1e12

* code bits
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* hold vcp, or load it with 30 pF like the filter
vvcp vcp_source 0 {vdd/2}
rvcp vcp_source vcp 1e-3
cload vcp 0 30p
* The transient lets vcp float on 100 MOhm, which moves less than 1 aC a cycle.

.option method=trap
.control
set num_threads=1

* find the supply and the sweep's index ranges
op
let supply_value = v(vdd)
let top_value = v(vdd) - 0.45
let points = floor((top_value - 0.45) / 0.05 + 1e-6) + 1
let last0 = points - 1
let first1 = points
let last1 = 2 * points - 1
let first2 = 2 * points
let last2 = 3 * points - 1
let first3 = 3 * points
let last3 = 4 * points - 1
let middle = floor(points / 2)
set supply = "$&supply_value"
set top = "$&top_value"
set last0 = "$&last0"
set first1 = "$&first1"
set last1 = "$&last1"
set first2 = "$&first2"
set last2 = "$&last2"
set first3 = "$&first3"
set last3 = "$&last3"
set middle = "$&middle"

* sweep vcp at code 10 in every switch state
alter vb4 dc = 0
alter vb3 dc = $supply
alter vb2 dc = 0
alter vb1 dc = $supply
alter vb0 dc = 0
dc vvcp 0.45 $top 0.05 vstate 0 3 1
let down_current = -vvcp#branch[0,$last0]
let up_current = vvcp#branch[$first1,$last1]
let both_current = vvcp#branch[$first2,$last2]
let off_current = vvcp#branch[$first3,$last3]
let mismatch = 200 * (up_current - down_current) / (up_current + down_current)
let mismatch_max = vecmax(abs(mismatch))
let up_min = vecmin(up_current) * 1e6
let up_max = vecmax(up_current) * 1e6
let net = vecmax(abs(both_current)) * 1e9
let leakage = vecmax(abs(off_current)) * 1e12
echo "up_min_ua_code10 = $&up_min"
echo "up_max_ua_code10 = $&up_max"
echo "mismatch_pct_code10 = $&mismatch_max"
echo "both_on_net_na_code10 = $&net"
echo "leakage_pa_code10 = $&leakage"
set mismatch10 = "$&mismatch_max"

* sweep vcp at code 20 in every switch state
alter vb4 dc = $supply
alter vb3 dc = 0
alter vb2 dc = $supply
alter vb1 dc = 0
alter vb0 dc = 0
dc vvcp 0.45 $top 0.05 vstate 0 3 1
let down_current = -vvcp#branch[0,$last0]
let up_current = vvcp#branch[$first1,$last1]
let both_current = vvcp#branch[$first2,$last2]
let off_current = vvcp#branch[$first3,$last3]
let mismatch = 200 * (up_current - down_current) / (up_current + down_current)
let mismatch_max = vecmax(abs(mismatch))
let up_min = vecmin(up_current) * 1e6
let up_max = vecmax(up_current) * 1e6
let net = vecmax(abs(both_current)) * 1e9
let leakage = vecmax(abs(off_current)) * 1e12
echo "up_min_ua_code20 = $&up_min"
echo "up_max_ua_code20 = $&up_max"
echo "mismatch_pct_code20 = $&mismatch_max"
echo "both_on_net_na_code20 = $&net"
echo "leakage_pa_code20 = $&leakage"
set mismatch20 = "$&mismatch_max"
let icp_mid = up_current[$middle]
set icp20 = "$&icp_mid"

* sweep vcp at code 31 in every switch state
alter vb4 dc = $supply
alter vb3 dc = $supply
alter vb2 dc = $supply
alter vb1 dc = $supply
alter vb0 dc = $supply
dc vvcp 0.45 $top 0.05 vstate 0 3 1
let down_current = -vvcp#branch[0,$last0]
let up_current = vvcp#branch[$first1,$last1]
let both_current = vvcp#branch[$first2,$last2]
let off_current = vvcp#branch[$first3,$last3]
let mismatch = 200 * (up_current - down_current) / (up_current + down_current)
let mismatch_max = vecmax(abs(mismatch))
let up_min = vecmin(up_current) * 1e6
let up_max = vecmax(up_current) * 1e6
let net = vecmax(abs(both_current)) * 1e9
let leakage = vecmax(abs(off_current)) * 1e12
echo "up_min_ua_code31 = $&up_min"
echo "up_max_ua_code31 = $&up_max"
echo "mismatch_pct_code31 = $&mismatch_max"
echo "both_on_net_na_code31 = $&net"
echo "leakage_pa_code31 = $&leakage"
set mismatch31 = "$&mismatch_max"

* take the worst mismatch
compose mismatches values $mismatch10 $mismatch20 $mismatch31
let mismatch_worst = vecmax(mismatches)
echo "mismatch_pct = $&mismatch_worst"

* run the detector into 30 pF at code 20 and zero phase offset
alter vb4 dc = $supply
alter vb3 dc = 0
alter vb2 dc = $supply
alter vb1 dc = 0
alter vb0 dc = 0
alter rup_level = 1e12
alter rupb_level = 1e12
alter rdn_level = 1e12
alter rdnb_level = 1e12
alter rup_pfd = 1
alter rupb_pfd = 1
alter rdn_pfd = 1
alter rdnb_pfd = 1
alter rvcp = 1e8
tran 5p 355n 0 10p
meas tran vcp_start find v(vcp) at=167.5n
meas tran vcp_end find v(vcp) at=342.5n
let charge = 30e-12 * (vcp_end - vcp_start) / 7
let charge_fc = charge * 1e15
let phase_ps = charge / $icp20 * 1e12
let icp20_ua = $icp20 * 1e6
echo "icp_ua_code20 = $&icp20_ua"
echo "net_charge_fc = $&charge_fc"
echo "static_phase_ps_code20 = $&phase_ps"
.endc
.end
