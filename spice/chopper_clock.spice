* chopper clock
.subckt chopper_clock CLK CAL CALB VBN VBP PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B CRST CRSTB
+ CALV CALVB CALP CALPB VDD VSS

* Every gate is thick oxide, because a thin-oxide gate held at the supply
* leaks several nA per square micrometre at 70 C. Only the bias mirrors,
* whose gates sit near a threshold, are thin oxide to match the bias diodes.

* request phase 1 while the clock is high or the choppers are held
XRN1 request_b CLK VSS VSS sg13_hv_nmos w=0.3u l=1u $ long, a few ns into two switch gates
XRN2 request_b CALP VSS VSS sg13_hv_nmos w=0.3u l=1u $ long, a few ns into two switch gates
XRP1 request_mid CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u $ stack of two, twice the single PMOS
XRP2 request_b CALP request_mid VDD sg13_hv_pmos w=0.6u l=0.45u $ stack of two, twice the single PMOS

* slew the request at one bias unit each way
XSP1 ramp_top VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XSP2 ramp request_b ramp_top VDD sg13_hv_pmos w=0.3u l=0.45u $ switch only
XSN2 ramp request_b ramp_bottom VSS sg13_hv_nmos w=0.3u l=0.45u $ switch only
XSN1 ramp_bottom VBN VSS VSS sg13_lv_nmos w=1u l=4u $ copy of the NMOS bias unit, 25 nA
XCR ramp VSS cap_cmim w=3u l=3u $ 14 fF, with the detector gates about 0.6 V/us

* Detect the ramp at two thresholds. Phase 2 ends where the ramp rises past
* the low one, and phase 1 starts where it reaches the high one, so the time
* between them is the non-overlap.
XLN phase2 ramp VSS VSS sg13_hv_nmos w=2u l=0.45u $ strong, trips near 0.45 V
XLP phase2 ramp VDD VDD sg13_hv_pmos w=0.3u l=4u $ weak, sets the low threshold
XHN phase1_b ramp VSS VSS sg13_hv_nmos w=0.3u l=8u $ weak, sets the high threshold
XHP phase1_b ramp VDD VDD sg13_hv_pmos w=2u l=0.45u $ strong, trips near 0.7 V

* sharpen both polarities of the detected phases
XP2N phase2_b phase2 VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XP2P phase2_b phase2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ matches the NMOS
XP2CN phase2_c phase2_b VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XP2CP phase2_c phase2_b VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ matches the NMOS
XP1N phase1 phase1_b VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XP1P phase1 phase1_b VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ matches the NMOS
XP1CN phase1_c phase1 VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XP1CP phase1_c phase1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ matches the NMOS

* open the input and feedback phase 1 while CALP
XI1N1 input1 phase1_c VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XI1N2 input1 CALP VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XI1P1 input1_mid phase1_c VDD VDD sg13_hv_pmos w=0.6u l=0.45u $ stack of two, twice the single PMOS
XI1P2 input1 CALP input1_mid VDD sg13_hv_pmos w=0.6u l=0.45u $ stack of two, twice the single PMOS
XI1BN input1_b input1 VSS VSS sg13_hv_nmos w=0.3u l=2u $ small, about 10 ns into the drivers
XI1BP input1_b input1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ matches the NMOS

* drive the input and feedback phases
XDI2BN PI2B phase2_c VSS VSS sg13_hv_nmos w=0.3u l=8.3u $ long, 20 to 50 ns into four switch gates
XDI2BP PI2B phase2_c VDD VDD sg13_hv_pmos w=0.6u l=4.5u $ long, 20 to 50 ns into four switch gates
XDI2N PI2 phase2_b VSS VSS sg13_hv_nmos w=0.3u l=8.3u $ long, 20 to 50 ns into four switch gates
XDI2P PI2 phase2_b VDD VDD sg13_hv_pmos w=0.6u l=4.3u $ long, 20 to 50 ns into four switch gates
XDI1N PI1 input1_b VSS VSS sg13_hv_nmos w=0.3u l=8.3u $ long, 20 to 50 ns into four switch gates
XDI1P PI1 input1_b VDD VDD sg13_hv_pmos w=0.6u l=4.3u $ long, 20 to 50 ns into four switch gates
XDI1BN PI1B input1 VSS VSS sg13_hv_nmos w=0.3u l=8.3u $ long, 20 to 50 ns into four switch gates
XDI1BP PI1B input1 VDD VDD sg13_hv_pmos w=0.6u l=4.5u $ long, 20 to 50 ns into four switch gates

* drive the output phases, phase 1 held while CALP
XDO2BN PO2B phase2_c VSS VSS sg13_hv_nmos w=0.3u l=13.8u $ long, 20 to 50 ns into two switch gates
XDO2BP PO2B phase2_c VDD VDD sg13_hv_pmos w=0.3u l=5.1u $ long, 20 to 50 ns into two switch gates
XDO2N PO2 phase2_b VSS VSS sg13_hv_nmos w=0.3u l=12u $ long, 20 to 50 ns into two switch gates
XDO2P PO2 phase2_b VDD VDD sg13_hv_pmos w=0.3u l=4.2u $ long, 20 to 50 ns into two switch gates
XDO1N PO1 phase1_c VSS VSS sg13_hv_nmos w=0.3u l=12u $ long, 20 to 50 ns into two switch gates
XDO1P PO1 phase1_c VDD VDD sg13_hv_pmos w=0.3u l=4.2u $ long, 20 to 50 ns into two switch gates
XDO1BN PO1B phase1 VSS VSS sg13_hv_nmos w=0.3u l=13.8u $ long, 20 to 50 ns into two switch gates
XDO1BP PO1B phase1 VDD VDD sg13_hv_pmos w=0.3u l=5.1u $ long, 20 to 50 ns into two switch gates

* Hold the vg short at power-up until a bias unit has charged 1.5 pF past the
* threshold of an inverter, a few tens of microseconds after the bias starts.
XPU power_ramp VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XCPU power_ramp VSS cap_cmim w=31.6u l=31.6u $ 1.5 pF for about 30 us
XPHN power_hold power_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XPHP power_hold power_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp

* release the vg short a few microseconds after CAL falls
XVP1 short_top VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XVP2 short_ramp CAL short_top VDD sg13_hv_pmos w=0.3u l=0.45u $ switch only
XVN1 short_ramp CAL VSS VSS sg13_hv_nmos w=0.3u l=1u $ resets 200 fF within tens of ns
XVN2 short_ramp power_hold VSS VSS sg13_hv_nmos w=0.3u l=1u $ holds the ramp at power-up
XCV short_ramp VSS cap_cmim w=11.5u l=11.5u $ 200 fF, 25 nA reach the threshold in about 5 us

* sharpen the slow ramp into CALV and CALVB
XD1N short_sense short_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XD1P short_sense short_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XD2N short_sense_b short_sense VSS VSS sg13_hv_nmos w=0.3u l=8u $ slow, keeps the driver from kicking its output past the rail
XD2P short_sense_b short_sense VDD VDD sg13_hv_pmos w=0.3u l=1.8u $ matches the NMOS
XD3N short_sense_c short_sense_b VSS VSS sg13_hv_nmos w=0.3u l=8u $ slow, keeps the driver from kicking its output past the rail
XD3P short_sense_c short_sense_b VDD VDD sg13_hv_pmos w=0.3u l=1.8u $ matches the NMOS
XDVBN CALVB short_sense_c VSS VSS sg13_hv_nmos w=0.3u l=16u $ long, 20 to 50 ns into the wire
XDVBP CALVB short_sense_c VDD VDD sg13_hv_pmos w=0.3u l=7u $ long, 20 to 50 ns into the wire

* Drive CALV with short devices for an edge of about 10 ns. With a 30 to 60 ns
* edge the whole amplifier stopped with a timestep too small as the vg short opened.
XDVN CALV short_sense_b VSS VSS sg13_hv_nmos w=0.3u l=1u $ short, about 10 ns into four small gates
XDVP CALV short_sense_b VDD VDD sg13_hv_pmos w=0.6u l=0.45u $ twice the NMOS for weaker holes

* release the plates a few microseconds after CALV falls
XPP1 plate_top VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XPP2 plate_ramp CALV plate_top VDD sg13_hv_pmos w=0.3u l=0.45u $ switch only
XPN1 plate_ramp CALV VSS VSS sg13_hv_nmos w=0.3u l=1u $ resets 200 fF within tens of ns
XCP plate_ramp VSS cap_cmim w=11.5u l=11.5u $ 200 fF, 25 nA reach the threshold in about 5 us

* sharpen the slow ramp into CALP and CALPB
XE1N plate_sense plate_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XE1P plate_sense plate_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XE2N plate_sense_b plate_sense VSS VSS sg13_hv_nmos w=0.3u l=8u $ slow, keeps the driver from kicking its output past the rail
XE2P plate_sense_b plate_sense VDD VDD sg13_hv_pmos w=0.3u l=1.8u $ matches the NMOS
XE3N plate_sense_c plate_sense_b VSS VSS sg13_hv_nmos w=0.3u l=8u $ slow, keeps the driver from kicking its output past the rail
XE3P plate_sense_c plate_sense_b VDD VDD sg13_hv_pmos w=0.3u l=1.8u $ matches the NMOS
XDPBN CALPB plate_sense_c VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ long, 20 to 50 ns into four switch gates
XDPBP CALPB plate_sense_c VDD VDD sg13_hv_pmos w=0.6u l=4.3u $ long, 20 to 50 ns into four switch gates
XDPN CALP plate_sense_b VSS VSS sg13_hv_nmos w=0.3u l=6.3u $ long, 20 to 50 ns into four switch gates
XDPP CALP plate_sense_b VDD VDD sg13_hv_pmos w=0.6u l=3.2u $ long, 20 to 50 ns into four switch gates

* Equalize while CAL and CLK are high, or while CALV outlasts CAL. CALV is
* high whenever CAL is, so the rule reduces to CALV and (CLK or not CAL).
XCN1 equal_b CALV equal_mid VSS sg13_hv_nmos w=0.3u l=4u $ stack of two, slow for the same reason
XCN2 equal_mid CLK VSS VSS sg13_hv_nmos w=0.3u l=4u $ stack of two, slow for the same reason
XCN3 equal_mid CALB VSS VSS sg13_hv_nmos w=0.3u l=4u $ stack of two, slow for the same reason
XCP1 equal_b CALV VDD VDD sg13_hv_pmos w=0.3u l=1.8u $ matches the NMOS stack
XCP2 equal_top CLK VDD VDD sg13_hv_pmos w=0.6u l=1.8u $ stack of two, twice the single PMOS
XCP3 equal_b CALB equal_top VDD sg13_hv_pmos w=0.6u l=1.8u $ stack of two, twice the single PMOS
XCEN equal equal_b VSS VSS sg13_hv_nmos w=0.3u l=8u $ slow, keeps the driver from kicking its output past the rail
XCEP equal equal_b VDD VDD sg13_hv_pmos w=0.3u l=1.8u $ matches the NMOS

* drive the equalizer gates
XDCN CRST equal_b VSS VSS sg13_hv_nmos w=0.3u l=15u $ long, 20 to 50 ns into two small gates
XDCP CRST equal_b VDD VDD sg13_hv_pmos w=0.3u l=5.8u $ long, 20 to 50 ns into two small gates
XDCBN CRSTB equal VSS VSS sg13_hv_nmos w=0.3u l=15u $ long, 20 to 50 ns into one small gate
XDCBP CRSTB equal VDD VDD sg13_hv_pmos w=0.3u l=5.8u $ long, 20 to 50 ns into one small gate

* estimated wire loads
CWRB request_b VSS 1f
CWRM request_mid VSS 0.5f
CWRT ramp_top VSS 0.5f
CWRO ramp_bottom VSS 0.5f
CWR ramp VSS 1f
CWP2 phase2 VSS 2f
CWP2B phase2_b VSS 2f
CWP1 phase1 VSS 2f
CWP1B phase1_b VSS 2f
CWP2C phase2_c VSS 2f
CWP1C phase1_c VSS 2f
CWI1 input1 VSS 1f
CWI1B input1_b VSS 2f
CWI1M input1_mid VSS 0.5f
CWPR power_ramp VSS 1f
CWPH power_hold VSS 1f
CWST short_top VSS 0.5f
CWSR short_ramp VSS 1f
CWSS short_sense VSS 1f
CWSB short_sense_b VSS 1f
CWSC short_sense_c VSS 1f
CWPT plate_top VSS 0.5f
CWPLR plate_ramp VSS 1f
CWPS plate_sense VSS 1f
CWPB plate_sense_b VSS 1f
CWPC plate_sense_c VSS 1f
CWEM equal_mid VSS 0.5f
CWET equal_top VSS 0.5f
CWEB equal_b VSS 1f
CWEQ equal VSS 1f
.ends chopper_clock
