chopper clock phases and calibration release
.option num_threads=1
.option reltol=1e-4
.param period=100u
.param first=20u
.param lag=20n
.param calstart={first+period+lag}
.param calwidth={14*period}

* supply and bias diodes
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 10
IBN 0 vbn 25n
XBN vbn vbn 0 0 sg13_lv_nmos w=1u l=4u
IBP vbp 0 25n
XBP vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u

* clock and calibration pulse through 1 kOhm with 10 ns edges
VCLK clk_src 0 pulse(0 {vdd} {first} 10n 10n {period/2-10n} {period})
RCLK clk_src clk 1k
VCAL cal_src 0 pulse(0 {vdd} {calstart} 10n 10n {calwidth-10n} 1)
RCAL cal_src cal 1k
VCALB calb_src 0 pulse({vdd} 0 {calstart} 10n 10n {calwidth-10n} 1)
RCALB calb_src calb 1k

XCC clk cal calb vbn vbp pi1 pi1b pi2 pi2b po1 po1b po2 po2b crst crstb
+ calv calvb calp calpb vdd 0 chopper_clock

* chopper gate loads
CPI1 pi1 0 20f
CPI1B pi1b 0 20f
CPI2 pi2 0 20f
CPI2B pi2b 0 20f
CPO1 po1 0 20f
CPO1B po1b 0 20f
CPO2 po2 0 20f
CPO2B po2b 0 20f
CRST crst 0 20f
CRSTB crstb 0 20f
CCALV calv 0 20f
CCALVB calvb 0 20f
CCALP calp 0 20f
CCALPB calpb 0 20f

.control
set num_threads=1
save v(clk) v(cal) v(calv) v(calp) v(crst) v(pi1) v(pi2) v(po1) v(po2) i(VDD)
tran 5n 1.72m 0 0.5u
let half = v(vdd_src)/2
set half = $&half
let t_calfall = 20u+100u+20n+1.4m
set calfall = $&t_calfall

* check the calibration release
meas tran t_calv when v(calv)=$half fall=1
meas tran t_calp when v(calp)=$half fall=1
meas tran t_cal when v(cal)=$half fall=1
meas tran t_calrise when v(cal)=$half rise=1
let calv_delay_us = (t_calv-t_cal)*1e6
let calp_delay_us = (t_calp-t_calv)*1e6
echo "calv_delay_us = $&calv_delay_us"
echo "calp_delay_us = $&calp_delay_us"

* measure non-overlap before calibration at 20 us and 70 us
meas tran pi2_off1 when v(pi2)=$half fall=1
meas tran pi1_on1 when v(pi1)=$half rise=1
meas tran pi1_off1 when v(pi1)=$half fall=1
meas tran pi2_on1 when v(pi2)=$half rise=2
meas tran po2_off1 when v(po2)=$half fall=1
meas tran po1_on1 when v(po1)=$half rise=1
meas tran po1_off1 when v(po1)=$half fall=1
meas tran po2_on1 when v(po2)=$half rise=2
let nov_pi_rise_ns = (pi1_on1-pi2_off1)*1e9
let nov_pi_fall_ns = (pi2_on1-pi1_off1)*1e9
let nov_po_rise_ns = (po1_on1-po2_off1)*1e9
let nov_po_fall_ns = (po2_on1-po1_off1)*1e9
echo "nov_pi_rise_ns = $&nov_pi_rise_ns"
echo "nov_pi_fall_ns = $&nov_pi_fall_ns"
echo "nov_po_rise_ns = $&nov_po_rise_ns"
echo "nov_po_fall_ns = $&nov_po_fall_ns"

* check the hold while CALP is high
let t_hold = t_calrise+1u
let t_release = t_calp-50n
meas tran hold_pi1_max_v max v(pi1) from=$&t_hold to=$&t_release
meas tran hold_pi2_max_v max v(pi2) from=$&t_hold to=$&t_release
meas tran hold_po1_min_v min v(po1) from=$&t_hold to=$&t_release
meas tran hold_po2_max_v max v(po2) from=$&t_hold to=$&t_release

* time the first phase after release
meas tran t_resume when v(pi1)=$half rise=last
let resume_us = (t_resume-t_calp)*1e6
echo "resume_us = $&resume_us"

* compare CRST with its rule and count phase overlap
let high_clk = v(clk) gt half
let high_cal = v(cal) gt half
let high_calv = v(calv) gt half
let rule = (high_cal and high_clk) or (high_calv and not high_cal)
let wrong = (v(crst) gt half) ne rule
let both_pi = (v(pi1) gt half) and (v(pi2) gt half)
let both_po = (v(po1) gt half) and (v(po2) gt half)
meas tran crst_wrong integ wrong from=1u to=1.72m
meas tran pi_both integ both_pi from=1u to=1.72m
meas tran po_both integ both_po from=1u to=1.72m
let crst_wrong_ns = crst_wrong*1e9
let overlap_ns = (pi_both+po_both)*1e9
echo "crst_wrong_ns = $&crst_wrong_ns"
echo "overlap_ns = $&overlap_ns"

* measure supply current over one idle period and at rest
meas tran idd_avg avg i(VDD) from=20u to=120u
meas tran idd_rest avg i(VDD) from=40u to=60u
let idd_avg_na = -idd_avg*1e9
let idd_rest_na = -idd_rest*1e9
echo "idd_avg_na = $&idd_avg_na"
echo "idd_rest_na = $&idd_rest_na"
.endc
.end
