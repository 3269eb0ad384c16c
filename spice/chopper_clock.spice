* chopper clock
.subckt chopper_clock CLK CAL CALB VBP PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B CRST CRSTB
+ CALV CALP CALPB VDD VSS

* Every gate is thick oxide, because a thin-oxide gate held at the supply
* leaks several nA per square micrometre at 70 C. Only the bias mirrors,
* whose gates sit near a threshold, are thin oxide to match the bias diodes.
*
* Every switched gate is a short device, and each line that needs a slow edge
* is driven by a current-starved inverter: a short switching pair at the
* output with a long, always-on limiter between each switch and its rail.
* A long-channel driver gate would couple its own fast input edge into the
* line through its large gate-drain capacitance, which kicked the phase lines
* 0.4 to 0.5 V past the rails at every edge. Logic is built from transmission
* gate selectors instead of series stacks, so that no internal node floats at
* DC in any state of the inputs.
*
* No node of this block may move faster than the simulator can follow.
* Every switching event after a ramp (the phase ramp, the power-up ramp and
* the release ramps) happens between the breakpoints of the inputs, where
* ngspice may be taking steps of several hundred ns. The kit's PSP models
* have no voltage limiting, so a Newton step on a fast node in such a step
* flies past the rails; a few such steps in a chain reached megavolts, the
* models returned NaN and the transient stopped. So every chain of stages
* starts from an RC curve of a few hundred ns (the phase ramp itself, and a
* filter after the detector of each slow release ramp), whose curvature
* makes the truncation-error control hold the step near 40 ns while the
* stages switch; the detectors of slow ramps carry 200 fF, and after the RC
* curve the slew rises stage by stage (about 20 V/us, 120 V/us, then the
* line driver).

* request phase 1 while the clock is high or the choppers are held (CALP)
XRQN request CALPB CLK VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes CLK while CALP is low
XRQP request CALP CLK VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes CLK while CALP is low
XRQH request CALPB VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, holds the request high while CALP

* Filter the request into the ramp through an always-on transmission gate
* of long devices (about 1 MOhm) and 300 fF. The ramp is an RC curve, not a
* linear current-source ramp, so that the truncation-error control keeps the
* time step near 40 ns while the ramp crosses the detector thresholds, a few
* hundred ns after each clock edge. A poly resistor was tried first; its
* model stopped the operating points at ss_cold.
XRRN request VDD ramp VSS sg13_hv_nmos w=0.3u l=8u $ always on, the resistor near VSS, 0.45 V in about 190 ns at tt
XRRP request VSS ramp VDD sg13_hv_pmos w=0.3u l=3u $ always on, the resistor near VDD
XCR ramp VSS cap_cmim w=14u l=14u $ 300 fF, large against the detector gates

* Detect the ramp at two thresholds. Phase 2 ends where the ramp rises past
* the low one, and phase 1 starts where it reaches the high one, so the time
* between them is the non-overlap.
XLN phase2 ramp VSS VSS sg13_hv_nmos w=2u l=0.45u $ strong, trips near 0.49 V (0.48 to 0.45 V over the corners)
XLP phase2 ramp VDD VDD sg13_hv_pmos w=0.3u l=2u $ weak, sets the low threshold and the slow edge of phase2
XHN phase1_b ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ weak, sets the high threshold and the slow edge of phase1_b
XHP phase1_b ramp VDD VDD sg13_hv_pmos w=2u l=0.45u $ strong, trips near 0.67 V (0.59 to 0.80 V over the corners)
XCL phase2 VSS cap_cmim w=5.7u l=5.7u $ 50 fF, bounds the slew when the step is long
XCH phase1_b VSS cap_cmim w=5.7u l=5.7u $ 50 fF, as XCL

* Sharpen both polarities of the detected phases in graded stages: about
* 20 V/us, then about 120 V/us into the driver switches. The last stage of
* each pair only makes the complement, unloaded, so that the NMOS and PMOS
* gates of each chopper switch turn off within about 2 ns of each other and
* their charge injection cancels (10 ns apart they kicked the floating Cin
* plates and vg by 5 mV).
XP2N phase2_b phase2 VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, slow stage, about 1 uA
XP2P phase2_b phase2 VDD VDD sg13_hv_pmos w=0.6u l=4u $ twice the NMOS width, balanced edges
XCP2B phase2_b VSS cap_cmim w=5.7u l=5.7u $ 50 fF, about 20 V/us
XP2CN phase2_c phase2_b VSS VSS sg13_hv_nmos w=0.3u l=1u $ medium stage, about 3 uA
XP2CP phase2_c phase2_b VDD VDD sg13_hv_pmos w=0.6u l=1u $ twice the NMOS width, balanced edges
XCP2C phase2_c VSS cap_cmim w=3.6u l=3.6u $ 20 fF, about 120 V/us into two drivers
XP2DN phase2_d phase2_c VSS VSS sg13_hv_nmos w=0.3u l=1u $ complement of phase2_c within about 2 ns, no added load
XP2DP phase2_d phase2_c VDD VDD sg13_hv_pmos w=0.6u l=1u $ as XP2CP
XP1N phase1 phase1_b VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, slow stage, about 1 uA
XP1P phase1 phase1_b VDD VDD sg13_hv_pmos w=0.6u l=4u $ twice the NMOS width, balanced edges
XCP1 phase1 VSS cap_cmim w=5.7u l=5.7u $ 50 fF, about 20 V/us
XP1CN phase1_c phase1 VSS VSS sg13_hv_nmos w=0.3u l=1u $ medium stage, about 3 uA
XP1CP phase1_c phase1 VDD VDD sg13_hv_pmos w=0.6u l=1u $ twice the NMOS width, balanced edges
XCP1C phase1_c VSS cap_cmim w=3.6u l=3.6u $ 20 fF, about 120 V/us into a driver and an inverter
XP1DN phase1_d phase1_c VSS VSS sg13_hv_nmos w=0.3u l=1u $ complement of phase1_c within about 2 ns, no added load
XP1DP phase1_d phase1_c VDD VDD sg13_hv_pmos w=0.6u l=1u $ as XP1CP

* open the input and feedback phase 1 while CALP
XITN input1 CALPB phase1_d VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes phase 1 while CALP is low
XITP input1 CALP phase1_d VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes phase 1 while CALP is low
XITL input1 CALP VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, holds phase 1 open while CALP
XI1BN input1_b input1 VSS VSS sg13_hv_nmos w=0.3u l=1u $ complement of input1 within about 2 ns, no added load
XI1BP input1_b input1 VDD VDD sg13_hv_pmos w=0.6u l=1u $ twice the NMOS width, balanced edges

* drive the input and feedback phases
XDI2BNS PI2B phase2_c di2b_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2BNL di2b_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ limiter, 20 to 50 ns into four switch gates
XDI2BPS PI2B phase2_c di2b_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2BPL di2b_p VSS VDD VDD sg13_hv_pmos w=0.6u l=4.2u $ limiter, 20 to 50 ns into four switch gates
XDI2NS PI2 phase2_d di2_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2NL di2_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ limiter, 20 to 50 ns into four switch gates
XDI2PS PI2 phase2_d di2_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2PL di2_p VSS VDD VDD sg13_hv_pmos w=0.6u l=4.0u $ limiter, 20 to 50 ns into four switch gates
XDI1NS PI1 input1_b di1_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI1NL di1_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ limiter, 20 to 50 ns into four switch gates
XDI1PS PI1 input1_b di1_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI1PL di1_p VSS VDD VDD sg13_hv_pmos w=0.6u l=4.0u $ limiter, 20 to 50 ns into four switch gates
XDI1BNS PI1B input1 di1b_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI1BNL di1b_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ limiter, 20 to 50 ns into four switch gates
XDI1BPS PI1B input1 di1b_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI1BPL di1b_p VSS VDD VDD sg13_hv_pmos w=0.6u l=4.2u $ limiter, 20 to 50 ns into four switch gates

* drive the output phases, phase 1 held while CALP
XDO2BNS PO2B phase2_c do2b_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO2BNL do2b_n VDD VSS VSS sg13_hv_nmos w=0.3u l=13.8u $ limiter, 20 to 50 ns into two switch gates
XDO2BPS PO2B phase2_c do2b_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO2BPL do2b_p VSS VDD VDD sg13_hv_pmos w=0.3u l=5.1u $ limiter, 20 to 50 ns into two switch gates
XDO2NS PO2 phase2_d do2_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO2NL do2_n VDD VSS VSS sg13_hv_nmos w=0.3u l=12u $ limiter, 20 to 50 ns into two switch gates
XDO2PS PO2 phase2_d do2_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO2PL do2_p VSS VDD VDD sg13_hv_pmos w=0.3u l=4.2u $ limiter, 20 to 50 ns into two switch gates
XDO1NS PO1 phase1_c do1_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1NL do1_n VDD VSS VSS sg13_hv_nmos w=0.3u l=12u $ limiter, 20 to 50 ns into two switch gates
XDO1PS PO1 phase1_c do1_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1PL do1_p VSS VDD VDD sg13_hv_pmos w=0.3u l=4.2u $ limiter, 20 to 50 ns into two switch gates
XDO1BNS PO1B phase1_d do1b_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1BNL do1b_n VDD VSS VSS sg13_hv_nmos w=0.3u l=13.8u $ limiter, 20 to 50 ns into two switch gates
XDO1BPS PO1B phase1_d do1b_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1BPL do1b_p VSS VDD VDD sg13_hv_pmos w=0.3u l=5.1u $ limiter, 20 to 50 ns into two switch gates

* Hold the vg short at power-up until a bias unit has charged 7.5 pF past the
* threshold of an inverter. While the short is held, VCMI drives both
* virtual grounds (about 42 pF) through its replica's 1/gm with a time
* constant of 22 to 26 us, and the hold must outlast about four of them at
* the fast corner, where the inverter trips earliest, so that vg leaves the
* short within 1 mV of VCMI's final level. The capacitor sets the time
* rather than a smaller current, because the op testbench lost its
* operating point at ss_cold with a timer current of 5 nA.
XPU power_ramp VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XCPU power_ramp VSS cap_cmim w=70.7u l=70.7u $ 7.5 pF, the hold ends 104 us into the run at ff_hot and 162 us at ss_cold
XPHN power_hold power_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XPHP power_hold power_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XCPH power_hold VSS cap_cmim w=11.5u l=11.5u $ 200 fF, bounds the slew of the release

* release the vg short a few microseconds after CAL falls
XVP1 short_top VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XVP2 short_ramp CAL short_top VDD sg13_hv_pmos w=0.3u l=0.45u $ switch only
XVN1 short_ramp CAL VSS VSS sg13_hv_nmos w=0.3u l=1u $ resets 200 fF within tens of ns
XVN2 short_ramp power_hold VSS VSS sg13_hv_nmos w=0.3u l=1u $ holds the ramp at power-up
XCV short_ramp VSS cap_cmim w=11.5u l=11.5u $ 200 fF, 25 nA reach the threshold in about 5 us

* sharpen the slow ramp into CALV
XD1N short_sense short_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XD1P short_sense short_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XCD1 short_sense VSS cap_cmim w=11.5u l=11.5u $ 200 fF, below 1 V/us even when the step is long
* As the phase ramp, an RC curve between the slow detector and the graded
* stages keeps the step short while they switch.
XDRN short_sense VDD short_rc VSS sg13_hv_nmos w=0.3u l=8u $ always on, as XRRN
XDRP short_sense VSS short_rc VDD sg13_hv_pmos w=0.3u l=3u $ always on, as XRRP
XCDR short_rc VDD cap_cmim w=14u l=14u $ 300 fF, to VDD so that short_rc rises with the supply, as short_sense does at power-up
XD2N short_sense_b short_rc VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, slow stage, about 1 uA
XD2P short_sense_b short_rc VDD VDD sg13_hv_pmos w=0.6u l=4u $ twice the NMOS width, balanced edges
XCD2 short_sense_b VSS cap_cmim w=5.7u l=5.7u $ 50 fF, about 20 V/us
XD3N short_sense_c short_sense_b VSS VSS sg13_hv_nmos w=0.3u l=1u $ medium stage, about 3 uA
XD3P short_sense_c short_sense_b VDD VDD sg13_hv_pmos w=0.6u l=1u $ twice the NMOS width, balanced edges
XCD3 short_sense_c VSS cap_cmim w=3.6u l=3.6u $ 20 fF, about 120 V/us
XD4N short_sense_d short_sense_c VSS VSS sg13_hv_nmos w=0.3u l=1u $ fast stage into one driver, no added load
XD4P short_sense_d short_sense_c VDD VDD sg13_hv_pmos w=0.6u l=1u $ as XD3P
XDVNS CALV short_sense_d dv_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDVNL dv_n VDD VSS VSS sg13_hv_nmos w=0.3u l=8.7u $ limiter, 20 to 50 ns into two small gates and the wire
XDVPS CALV short_sense_d dv_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDVPL dv_p VSS VDD VDD sg13_hv_pmos w=0.3u l=4.4u $ limiter, 20 to 50 ns into two small gates and the wire

* release the plates a few microseconds after CALV falls
XPP1 plate_top VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XPP2 plate_ramp CALV plate_top VDD sg13_hv_pmos w=0.3u l=0.45u $ switch only
XPN1 plate_ramp CALV VSS VSS sg13_hv_nmos w=0.3u l=1u $ resets 200 fF within tens of ns
XCP plate_ramp VSS cap_cmim w=11.5u l=11.5u $ 200 fF, 25 nA reach the threshold in about 5 us

* sharpen the slow ramp into CALP and CALPB
XE1N plate_sense plate_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XE1P plate_sense plate_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XCE1 plate_sense VSS cap_cmim w=11.5u l=11.5u $ 200 fF, below 1 V/us even when the step is long
XERN plate_sense VDD plate_rc VSS sg13_hv_nmos w=0.3u l=8u $ always on, as XRRN
XERP plate_sense VSS plate_rc VDD sg13_hv_pmos w=0.3u l=3u $ always on, as XRRP
XCER plate_rc VDD cap_cmim w=14u l=14u $ 300 fF, to VDD so that plate_rc rises with the supply, as plate_sense does at power-up
XE2N plate_sense_b plate_rc VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, slow stage, about 1 uA
XE2P plate_sense_b plate_rc VDD VDD sg13_hv_pmos w=0.6u l=4u $ twice the NMOS width, balanced edges
XCE2 plate_sense_b VSS cap_cmim w=5.7u l=5.7u $ 50 fF, about 20 V/us
XE3N plate_sense_c plate_sense_b VSS VSS sg13_hv_nmos w=0.3u l=1u $ medium stage, about 3 uA
XE3P plate_sense_c plate_sense_b VDD VDD sg13_hv_pmos w=0.6u l=1u $ twice the NMOS width, balanced edges
XCE3 plate_sense_c VSS cap_cmim w=3.6u l=3.6u $ 20 fF, about 120 V/us into a driver and an inverter
XE4N plate_sense_d plate_sense_c VSS VSS sg13_hv_nmos w=0.3u l=1u $ complement of plate_sense_c within about 2 ns, no added load
XE4P plate_sense_d plate_sense_c VDD VDD sg13_hv_pmos w=0.6u l=1u $ as XE3P
XDPBNS CALPB plate_sense_c dpb_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPBNL dpb_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.1u $ limiter, 20 to 50 ns into four switch gates and two selectors
XDPBPS CALPB plate_sense_c dpb_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPBPL dpb_p VSS VDD VDD sg13_hv_pmos w=0.6u l=3.7u $ limiter, 20 to 50 ns into four switch gates and two selectors
XDPNS CALP plate_sense_d dp_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPNL dp_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.1u $ limiter, 20 to 50 ns into four switch gates and two selectors
XDPPS CALP plate_sense_d dp_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPPL dp_p VSS VDD VDD sg13_hv_pmos w=0.6u l=3.6u $ limiter, 20 to 50 ns into four switch gates and two selectors

* Equalize while CAL and CLK are high, or while CALV outlasts CAL. CALV is
* high whenever CAL is, so CRST follows CLK during CAL and CALV otherwise.
XEKN equal CAL CLK VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes CLK during CAL
XEKP equal CALB CLK VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes CLK during CAL
XEVN equal CALB CALV VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes CALV outside CAL
XEVP equal CAL CALV VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes CALV outside CAL
XEBN equal_b equal VSS VSS sg13_hv_nmos w=0.3u l=1u $ complement of equal within about 2 ns, no added load, as XP2DN
XEBP equal_b equal VDD VDD sg13_hv_pmos w=0.6u l=1u $ twice the NMOS width, balanced edges

* drive the equalizer gates
XDCNS CRST equal_b dc_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDCNL dc_n VDD VSS VSS sg13_hv_nmos w=0.3u l=16u $ limiter, 20 to 50 ns into two small gates
XDCPS CRST equal_b dc_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDCPL dc_p VSS VDD VDD sg13_hv_pmos w=0.3u l=5.8u $ limiter, 20 to 50 ns into two small gates
XDCBNS CRSTB equal dcb_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDCBNL dcb_n VDD VSS VSS sg13_hv_nmos w=0.3u l=16.2u $ limiter, 20 to 50 ns into one small gate
XDCBPS CRSTB equal dcb_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDCBPL dcb_p VSS VDD VDD sg13_hv_pmos w=0.3u l=5.5u $ limiter, 20 to 50 ns into one small gate

* estimated wire loads
CWRQ request VSS 1f
CWR ramp VSS 1f
CWP2 phase2 VSS 2f
CWP2B phase2_b VSS 2f
CWP1 phase1 VSS 2f
CWP1B phase1_b VSS 2f
CWP2C phase2_c VSS 2f
CWP1C phase1_c VSS 2f
CWI1 input1 VSS 1f
CWI1B input1_b VSS 1f
CWPR power_ramp VSS 1f
CWPH power_hold VSS 1f
CWST short_top VSS 0.5f
CWSR short_ramp VSS 1f
CWSS short_sense VSS 1f
CWSB short_sense_b VSS 1f
CWPT plate_top VSS 0.5f
CWPLR plate_ramp VSS 1f
CWPS plate_sense VSS 1f
CWPB plate_sense_b VSS 1f
CWPC plate_sense_c VSS 1f
CWPD plate_sense_d VSS 1f
CWSC short_sense_c VSS 1f
CWSD short_sense_d VSS 1f
CWSRC short_rc VSS 1f
CWPRC plate_rc VSS 1f
CWP2D phase2_d VSS 2f
CWP1D phase1_d VSS 2f
CWEQ equal VSS 1f
CWEB equal_b VSS 1f
.ends chopper_clock
