almslice ac: closed-loop gain, bandwidth and the margins of its three loops
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.option method=gear reltol=1e-3 gmin=1e-14

.param wide=1 cal_slices=0

* supply, bias and static control
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VCAL cal 0 {(cal_slices > 0) ? vdd : 0}
VCALB calb 0 {(cal_slices > 0) ? 0 : vdd}
VEN0 en0 0 {((cal_slices > 0) ? (cal_slices > 0) : 1) * vdd}
VEN1 en1 0 {((cal_slices > 0) ? (cal_slices > 1) : 1) * vdd}
VEN2 en2 0 {((cal_slices > 0) ? (cal_slices > 2) : wide) * vdd}
VEN3 en3 0 {((cal_slices > 0) ? (cal_slices > 3) : wide) * vdd}
VEN4 en4 0 {((cal_slices > 0) ? 0 : wide) * vdd}
VEN5 en5 0 {((cal_slices > 0) ? 0 : wide) * vdd}
VEN6 en6 0 {((cal_slices > 0) ? 0 : wide) * vdd}
VEN7 en7 0 {((cal_slices > 0) ? 0 : wide) * vdd}
BENB0 enb0 0 V={vdd} - v(en0)
BENB1 enb1 0 V={vdd} - v(en1)
BENB2 enb2 0 V={vdd} - v(en2)
BENB3 enb3 0 V={vdd} - v(en3)
BENB4 enb4 0 V={vdd} - v(en4)
BENB5 enb5 0 V={vdd} - v(en5)
BENB6 enb6 0 V={vdd} - v(en6)
BENB7 enb7 0 V={vdd} - v(en7)
VFLP flp 0 0
VFLPB flpb 0 {vdd}
VSEL sel 0 {cal_slices}

* Hold CLK high, so that in the calibration configuration CRST equalizes o1
* and the outputs. With the loop open and the outputs free there is no
* operating point inside the rails.
VCLK clk 0 {vdd}

* The calibration configuration reaches its operating point only after more
* Newton and source steps than the defaults allow. Start from gmin stepping
* (noopiter), because plain Newton iterations from zero lose the narrow-mode
* operating point at tt and no fallback recovers it.
.option itl1=1000 itl6=200 noopiter

* differential input through 1 kOhm a side
VINP sinp 0 {vdd/2} ac 0.5
VINN sinn 0 {vdd/2} ac 0.5 180
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier with its three loops opened
* Each loop runs through a unity buffer plus an injected voltage, so every
* loop is closed at DC and when its injection is off. Replica loads stand in
* for what the buffered side no longer loads.
xamp vdd 0 inp inn outp outn ibamp clk cal calb cmp
+ en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7
+ flp flp flp flp flp flp flp flp flpb flpb flpb flpb flpb flpb flpb flpb
+ fbp fbn t1o t1i t2o t2i almslice_amp
IBAMP ibamp 0 100n
CLP outp 0 4.5p
CLN outn 0 4.5p

* Miller plates in the calibration configuration
* With CAL the input-side plates of the Miller capacitors float by design.
* At ss_cold only femtoamperes of switch leakage set their DC level, and
* Newton never converges on them. Tie each plate through 10 GOhm to a copy of
* its stage-2 input, its own level in normal operation, where the closed
* switch leaves no voltage across the tie. 10 GOhm against 40 pF is open above
* 0.4 Hz. With 1 TOhm the extracted array's one-slice configuration at tt
* still found no operating point.
EMPA mpaq 0 xamp.s2p 0 1
EMNA mnaq 0 xamp.s2n 0 1
RMPA mpaq xamp.xstage2.mpa 10G
RMNA mnaq xamp.xstage2.mna 10G


* differential loop, opened at the feedback chopper input
EDP fbp injp outp 0 1
EDN fbn injn outn 0 1
VIDP injp 0 0 ac 0
VIDN injn 0 0 ac 0
CRDP outp 0 0.2p
CRDN outn 0 0.2p

* first-stage common-mode loop, opened at the slice tail gates
E1 t1i inj1 t1o 0 1
VI1 inj1 0 0 ac 0
XR10 0 t1g0 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG10 t1o t1g0 {((cal_slices > 0) ? (cal_slices > 0) : 1) ? 1 : 1e12}
RH10 vdd t1g0 {((cal_slices > 0) ? (cal_slices > 0) : 1) ? 1e12 : 1}
XR11 0 t1g1 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG11 t1o t1g1 {((cal_slices > 0) ? (cal_slices > 1) : 1) ? 1 : 1e12}
RH11 vdd t1g1 {((cal_slices > 0) ? (cal_slices > 1) : 1) ? 1e12 : 1}
XR12 0 t1g2 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG12 t1o t1g2 {((cal_slices > 0) ? (cal_slices > 2) : wide) ? 1 : 1e12}
RH12 vdd t1g2 {((cal_slices > 0) ? (cal_slices > 2) : wide) ? 1e12 : 1}
XR13 0 t1g3 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG13 t1o t1g3 {((cal_slices > 0) ? (cal_slices > 3) : wide) ? 1 : 1e12}
RH13 vdd t1g3 {((cal_slices > 0) ? (cal_slices > 3) : wide) ? 1e12 : 1}
XR14 0 t1g4 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG14 t1o t1g4 {((cal_slices > 0) ? 0 : wide) ? 1 : 1e12}
RH14 vdd t1g4 {((cal_slices > 0) ? 0 : wide) ? 1e12 : 1}
XR15 0 t1g5 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG15 t1o t1g5 {((cal_slices > 0) ? 0 : wide) ? 1 : 1e12}
RH15 vdd t1g5 {((cal_slices > 0) ? 0 : wide) ? 1e12 : 1}
XR16 0 t1g6 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG16 t1o t1g6 {((cal_slices > 0) ? 0 : wide) ? 1 : 1e12}
RH16 vdd t1g6 {((cal_slices > 0) ? 0 : wide) ? 1e12 : 1}
XR17 0 t1g7 vdd vdd sg13_lv_pmos w=2u l=2u ng=4
RG17 t1o t1g7 {((cal_slices > 0) ? 0 : wide) ? 1 : 1e12}
RH17 vdd t1g7 {((cal_slices > 0) ? 0 : wide) ? 1e12 : 1}

* second-stage common-mode loop, opened at the stage-2 load gates
E2 t2i inj2 t2o 0 1
VI2 inj2 0 0 ac 0
XR21 0 t2o vdd vdd sg13_lv_pmos w=4u l=1u ng=4
XR22 0 t2o vdd vdd sg13_lv_pmos w=4u l=1u ng=4

* pseudoresistor at the VCMI level, 1 mV across it
IBR ibr 0 100n
xbr ibr vbnr vbpr vcmir vcnr vcpr vb2r vcmor vrbr vdd 0 bias
ERB rbx 0 vcmir 0 1
VRB rba rbx 1m
xrb rba vcmir vrbr 0 pseudores

.control
set num_threads=1
op
if v(sel) > 0.5
  set calmode = 1
else
  set calmode = 0
end
let rb_ohm = 1m / abs(i(VRB))
print rb_ohm

* Read each margin as 180 degrees less the phase lag at the first unity
* crossing, with the lag taken between 0 and 360 degrees.

* first-stage common-mode loop
alter @VINP[acmag] = 0
alter @VINN[acmag] = 0
alter @VI1[acmag] = 1
ac dec 20 1 10meg
let t1 = -v(t1o) / v(t1i)
let t1db = db(t1)
let t1ph = 180 / pi * cph(t1)
meas ac ph_cmfb1 find t1ph when t1db=0 fall=1
let pm_cmfb1_deg = 180 + ph_cmfb1 - 360 * ceil(ph_cmfb1 / 360)
print pm_cmfb1_deg

* second-stage common-mode loop
alter @VI1[acmag] = 0
alter @VI2[acmag] = 1
ac dec 20 1 10meg
let t2 = -v(t2o) / v(t2i)
let t2db = db(t2)
let t2ph = 180 / pi * cph(t2)
meas ac ph_cmfb2 find t2ph when t2db=0 fall=1
let pm_cmfb2_deg = 180 + ph_cmfb2 - 360 * ceil(ph_cmfb2 / 360)
print pm_cmfb2_deg

* main loop and closed-loop response, normal operation only
if $calmode = 0
  alter @VI2[acmag] = 0
  alter @VIDP[acmag] = 0.5
  alter @VIDN[acmag] = 0.5
  alter @VIDN[acphase] = 180
  ac dec 20 1 10meg
  let tdm = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
  let tdmdb = db(tdm)
  let tdmph = 180 / pi * cph(tdm)
  meas ac ph_dm find tdmph when tdmdb=0 fall=1
  let pm_deg = 180 + ph_dm - 360 * ceil(ph_dm / 360)
  print pm_deg
  alter @VIDP[acmag] = 0
  alter @VIDN[acmag] = 0
  alter @VINP[acmag] = 0.5
  alter @VINN[acmag] = 0.5
  ac dec 20 1 10meg
  let cldb = db(v(outp) - v(outn))
  meas ac gain_db find cldb at=10
  let bwlevel = gain_db - 3
  meas ac bw_hz when cldb=bwlevel fall=last
end
.endc
.end
