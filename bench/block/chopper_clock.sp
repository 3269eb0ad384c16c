chopper clock edges, non-overlap, hold, equalize and release order
.option num_threads=1
.option method=trap reltol=1e-4
.param period=100u
.param first=60u
.param lag=20n
.param calstart={first+2*period+lag}
.param calwidth={2*period}
.param ramp=10u

* supply ramp from zero and the PMOS bias diode
VDD vdd_src 0 pwl(0 0 {ramp} {vdd})
RDD vdd_src vdd 10
CDD vdd 0 100p
VMEAS vdd vdd_clock 0
IBP vbp 0 25n
XBP vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u

* clock and calibration pulse through 1 kOhm with 10 ns edges
VCLK clk_src 0 pulse(0 {vdd} {first} 10n 10n {period/2-10n} {period})
RCLK clk_src clk 1k
VCAL cal_src 0 pulse(0 {vdd} {calstart} 10n 10n {calwidth-10n} 1)
RCAL cal_src cal 1k
VCALB calb_src 0 pwl(0 0 {ramp} {vdd} {calstart} {vdd} {calstart+10n} 0
+ {calstart+calwidth} 0 {calstart+calwidth+10n} {vdd})
RCALB calb_src calb 1k

XCC clk cal calb vbp pi1 pi1b pi2 pi2b po1 po1b po2 po2b crst crstb
+ calv calp calpb vdd_clock 0 chopper_clock

* input chopper into Cin
VCM cm 0 {vdd/2}
RINP cm inp 1k
RINN cm inn 1k
XCHIN inp inn cinp cinn pi1 pi1b pi2 pi2b vdd 0 chopper
CINP cinp 0 20p
CINN cinn 0 20p

* feedback chopper into Cfb
XCHFB cm cm fbp fbn pi1 pi1b pi2 pi2b vdd 0 chopper
CFBP fbp 0 0.2p
CFBN fbn 0 0.2p

* output chopper from o1 into stage 2
VO1 o1 0 0.27
RO1P o1 o1p 100k
RO1N o1 o1n 100k
XCHOUT o1p o1n s2p s2n po1 po1b po2 po2b vdd 0 chopper
CS2P s2p 0 50f
CS2N s2n 0 50f

* calibration switch and equalizer gates
VCMI cmi 0 0.15
XSVP cmi calv cmi 0 sg13_hv_nmos w=0.3u l=0.45u
XSVN cmi calv cmi 0 sg13_hv_nmos w=0.3u l=0.45u
XSP1 cm calp cm 0 sg13_lv_nmos w=0.8u l=0.3u
XSP2 cm calpb cm vdd sg13_lv_pmos w=0.8u l=0.3u
XSP3 cm calp cm 0 sg13_lv_nmos w=0.8u l=0.3u
XSP4 cm calpb cm vdd sg13_lv_pmos w=0.8u l=0.3u
XSP5 cm calp cm 0 sg13_lv_nmos w=0.8u l=0.3u
XSP6 cm calpb cm vdd sg13_lv_pmos w=0.8u l=0.3u
XSP7 cm calp cm 0 sg13_lv_nmos w=0.8u l=0.3u
XSP8 cm calpb cm vdd sg13_lv_pmos w=0.8u l=0.3u
XRI o1 crst o1 0 sg13_lv_nmos w=0.3u l=0.13u
XRO1 cm crst cm 0 sg13_lv_nmos w=0.5u l=0.13u
XRO2 cm crstb cm vdd sg13_lv_pmos w=1u l=0.13u

* wire loads of the phase lines
CWPI1 pi1 0 10f
CWPI1B pi1b 0 10f
CWPI2 pi2 0 10f
CWPI2B pi2b 0 10f
CWPO1 po1 0 5f
CWPO1B po1b 0 5f
CWPO2 po2 0 5f
CWPO2B po2b 0 5f
CWCRST crst 0 5f
CWCRSTB crstb 0 5f
CWCALV calv 0 5f
CWCALP calp 0 10f
CWCALPB calpb 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(cal) v(calb) v(calv) v(calp) v(calpb) v(crst) v(crstb)
+ v(pi1) v(pi1b) v(pi2) v(pi2b) v(po1) v(po1b) v(po2) v(po2b) i(VMEAS)
+ v(xcc.request_b) v(xcc.ramp) v(xcc.phase2) v(xcc.phase1_b) v(xcc.power_ramp)
+ v(xcc.short_ramp) v(xcc.short_sense) v(xcc.plate_ramp) v(xcc.plate_sense) v(xcc.phase2_b) v(xcc.phase1) v(xcc.input1) v(xcc.equal_b)
echo "running the clock block from a supply ramp"
tran 1n 560u 0 20n uic
echo "measuring"
let supply = v(vdd)[length(v(vdd))-1]
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply
set lo = "$&lo"
set mid = "$&mid"
set hi = "$&hi"
let t_up = 60u+100u
let t_down = 60u+150u
set t_up = "$&t_up"
set t_down = "$&t_down"

* time every edge of the phases at one idle clock rise and fall
foreach name pi1 pi1b pi2 pi2b po1 po1b po2 po2b
  foreach edge rise fall
    foreach start $t_up $t_down
      meas tran t10 when v($name)=$lo $edge=1 td=$start
      meas tran t90 when v($name)=$hi $edge=1 td=$start
      let width = abs(t90-t10)
      if width < 1u
        let edge_ns = width*1e9
        echo "edge_{$name}_{$edge}_ns = $&edge_ns"
      end
    end
  end
end

* non-overlap of each switch pair, off to on, at both clock edges
define later(a, b) (a gt b)*a+(b ge a)*b
define sooner(a, b) (a lt b)*a+(b le a)*b
foreach pair i o
  foreach start $t_up $t_down
    if $start = $t_up
      set off = 2
      set on = 1
      set name = up
    else
      set off = 1
      set on = 2
      set name = down
    end
    meas tran off_n when v(p{$pair}{$off})=$lo fall=1 td=$start
    meas tran off_p when v(p{$pair}{$off}b)=$hi rise=1 td=$start
    meas tran on_n when v(p{$pair}{$on})=$lo rise=1 td=$start
    meas tran on_p when v(p{$pair}{$on}b)=$hi fall=1 td=$start
    meas tran off_mid when v(p{$pair}{$off})=$mid fall=1 td=$start
    meas tran on_mid when v(p{$pair}{$on})=$mid rise=1 td=$start
    let gap = (sooner(on_n, on_p)-later(off_n, off_p))*1e9
    let gap_mid = (on_mid-off_mid)*1e9
    echo "nov_{$pair}_{$name}_ns = $&gap"
    echo "nov_mid_{$pair}_{$name}_ns = $&gap_mid"
  end
end

* edges of the internal nodes
foreach name xcc.request_b xcc.phase2 xcc.phase1_b xcc.phase2_b xcc.phase1 xcc.input1
  meas tran t10 when v($name)=$lo rise=1 td=$t_up
  meas tran t90 when v($name)=$hi rise=1 td=$t_up
  let edge_ns = abs(t90-t10)*1e9
  echo "internal edge $name rise ns = $&edge_ns"
end

* hold while CALP
meas tran t_cal_rise when v(cal)=$mid rise=1
meas tran t_cal_fall when v(cal)=$mid fall=1
meas tran t_calp_fall when v(calp)=$mid fall=last
meas tran t_calv_fall when v(calv)=$mid fall=last
let t_hold = t_cal_rise+5u
let t_release = t_calp_fall-0.2u
meas tran hold_pi1 max v(pi1) from=$&t_hold to=$&t_release
meas tran hold_pi2 max v(pi2) from=$&t_hold to=$&t_release
meas tran hold_po2 max v(po2) from=$&t_hold to=$&t_release
meas tran hold_po1 min v(po1) from=$&t_hold to=$&t_release
meas tran hold_pi1b min v(pi1b) from=$&t_hold to=$&t_release
meas tran hold_pi2b min v(pi2b) from=$&t_hold to=$&t_release
echo "hold_pi1_max_v = $&hold_pi1"
echo "hold_pi2_max_v = $&hold_pi2"
echo "hold_po2_max_v = $&hold_po2"
echo "hold_po1_min_v = $&hold_po1"
echo "hold_pi1b_min_v = $&hold_pi1b"
echo "hold_pi2b_min_v = $&hold_pi2b"

* release order after CAL falls
let calv_delay_us = (t_calv_fall-t_cal_fall)*1e6
let calp_delay_us = (t_calp_fall-t_calv_fall)*1e6
echo "calv_delay_us = $&calv_delay_us"
echo "calp_delay_us = $&calp_delay_us"
meas tran t_resume when v(pi1)=$mid rise=1 td=$&t_calv_fall
let resume_us = (t_resume-t_calp_fall)*1e6
echo "resume_us = $&resume_us"

* edges of the calibration lines at the release
foreach name calv calp calpb crst crstb
  foreach edge rise fall
    meas tran t10 when v($name)=$lo $edge=last
    meas tran t90 when v($name)=$hi $edge=last
    let edge_ns = abs(t90-t10)*1e9
    echo "edge_{$name}_{$edge}_ns = $&edge_ns"
  end
end

* power-up hold
meas tran t_supply when v(vdd)=$hi rise=1
meas tran t_por_calv when v(calv)=$mid fall=1
meas tran t_por_calp when v(calp)=$mid fall=1
let por_calv_us = (t_por_calv-t_supply)*1e6
let por_calp_us = (t_por_calp-t_por_calv)*1e6
echo "por_calv_us = $&por_calv_us"
echo "por_calp_delay_us = $&por_calp_us"
let t_por_check = t_por_calv-0.2u
meas tran por_calv_min min v(calv) from=$&t_supply to=$&t_por_check
echo "por_calv_min_v = $&por_calv_min"

* compare CRST with its rule and count phase overlap
let high_clk = v(clk) gt mid
let high_cal = v(cal) gt mid
let high_calv = v(calv) gt mid
let rule = (high_cal and high_clk) or (high_calv and not high_cal)
let wrong = (v(crst) gt mid) ne rule
let both_pi = (v(pi1) gt lo) and (v(pi2) gt lo)
let both_po = (v(po1) gt lo) and (v(po2) gt lo)
meas tran crst_wrong integ wrong from=$&t_supply to=560u
meas tran pi_both integ both_pi from=$&t_supply to=560u
meas tran po_both integ both_po from=$&t_supply to=560u
let crst_wrong_ns = crst_wrong*1e9
let overlap_ns = (pi_both+po_both)*1e9
echo "crst_wrong_ns = $&crst_wrong_ns"
echo "overlap_ns = $&overlap_ns"

* static current of the clock in both clock halves, idle and in CAL
let t_a = 60u+110u
let t_b = 60u+140u
meas tran idd_idle_high avg i(VMEAS) from=$&t_a to=$&t_b
meas tran idd_idle_low avg i(VMEAS) from=220u to=250u
meas tran idd_cal_high avg i(VMEAS) from=380u to=400u
meas tran idd_cal_low avg i(VMEAS) from=420u to=450u
let idd_idle_na = 1e9*later(idd_idle_high, idd_idle_low)
let idd_cal_na = 1e9*later(idd_cal_high, idd_cal_low)
echo "idd_idle_na = $&idd_idle_na"
echo "idd_cal_na = $&idd_cal_na"
meas tran idd_period avg i(VMEAS) from=160u to=260u
let idd_period_na = 1e9*idd_period
echo "idd_period_na = $&idd_period_na"

* excursion of every line past its rails after the supply has settled
foreach name pi1 pi1b pi2 pi2b po1 po1b po2 po2b crst crstb calv calp calpb
  meas tran line_max max v($name) from=$&t_supply to=560u
  meas tran line_min min v($name) from=$&t_supply to=560u
  let above_mv = 1000*(line_max-supply)
  let below_mv = -1000*line_min
  echo "above_rail_{$name}_mv = $&above_mv"
  echo "below_rail_{$name}_mv = $&below_mv"
end
.endc
.end
