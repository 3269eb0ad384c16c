* chopper clock
.subckt chopper_clock CLK CAL CALB VBN VBP PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B CRST CRSTB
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

* request phase 1 while the clock is high or the choppers are held (CALP)
XRQN request CALPB CLK VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes CLK while CALP is low
XRQP request CALP CLK VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes CLK while CALP is low
XRQH request CALPB VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, holds the request high while CALP
XRBN request_b request VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, into two small switch gates
XRBP request_b request VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, into two small switch gates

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
XP2N phase2_b phase2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into two driver switches
XP2P phase2_b phase2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into two driver switches
XP2CN phase2_c phase2_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into two driver switches
XP2CP phase2_c phase2_b VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into two driver switches
XP1N phase1 phase1_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, into a driver, a selector and an inverter
XP1P phase1 phase1_b VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, into a driver, a selector and an inverter
XP1CN phase1_c phase1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into one driver
XP1CP phase1_c phase1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into one driver

* open the input and feedback phase 1 while CALP
XITN input1 CALPB phase1 VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes phase 1 while CALP is low
XITP input1 CALP phase1 VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes phase 1 while CALP is low
XITL input1 CALP VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, holds phase 1 open while CALP
XI1BN input1_b input1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into one driver
XI1BP input1_b input1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into one driver

* drive the input and feedback phases
XDI2BNS PI2B phase2_c di2b_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2BNL di2b_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ limiter, 20 to 50 ns into four switch gates
XDI2BPS PI2B phase2_c di2b_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2BPL di2b_p VSS VDD VDD sg13_hv_pmos w=0.6u l=4.2u $ limiter, 20 to 50 ns into four switch gates
XDI2NS PI2 phase2_b di2_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDI2NL di2_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.8u $ limiter, 20 to 50 ns into four switch gates
XDI2PS PI2 phase2_b di2_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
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
XDO2NS PO2 phase2_b do2_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO2NL do2_n VDD VSS VSS sg13_hv_nmos w=0.3u l=12u $ limiter, 20 to 50 ns into two switch gates
XDO2PS PO2 phase2_b do2_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO2PL do2_p VSS VDD VDD sg13_hv_pmos w=0.3u l=4.2u $ limiter, 20 to 50 ns into two switch gates
XDO1NS PO1 phase1_c do1_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1NL do1_n VDD VSS VSS sg13_hv_nmos w=0.3u l=12u $ limiter, 20 to 50 ns into two switch gates
XDO1PS PO1 phase1_c do1_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1PL do1_p VSS VDD VDD sg13_hv_pmos w=0.3u l=4.2u $ limiter, 20 to 50 ns into two switch gates
XDO1BNS PO1B phase1 do1b_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1BNL do1b_n VDD VSS VSS sg13_hv_nmos w=0.3u l=13.8u $ limiter, 20 to 50 ns into two switch gates
XDO1BPS PO1B phase1 do1b_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDO1BPL do1b_p VSS VDD VDD sg13_hv_pmos w=0.3u l=5.1u $ limiter, 20 to 50 ns into two switch gates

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

* sharpen the slow ramp into CALV
XD1N short_sense short_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XD1P short_sense short_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XD2N short_sense_b short_sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into one driver
XD2P short_sense_b short_sense VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into one driver
XDVNS CALV short_sense_b dv_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDVNL dv_n VDD VSS VSS sg13_hv_nmos w=0.3u l=8.7u $ limiter, 20 to 50 ns into two small gates and the wire
XDVPS CALV short_sense_b dv_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDVPL dv_p VSS VDD VDD sg13_hv_pmos w=0.3u l=4.4u $ limiter, 20 to 50 ns into two small gates and the wire

* release the plates a few microseconds after CALV falls
XPP1 plate_top VBP VDD VDD sg13_lv_pmos w=1u l=4u $ copy of the PMOS bias unit, 25 nA
XPP2 plate_ramp CALV plate_top VDD sg13_hv_pmos w=0.3u l=0.45u $ switch only
XPN1 plate_ramp CALV VSS VSS sg13_hv_nmos w=0.3u l=1u $ resets 200 fF within tens of ns
XCP plate_ramp VSS cap_cmim w=11.5u l=11.5u $ 200 fF, 25 nA reach the threshold in about 5 us

* sharpen the slow ramp into CALP and CALPB
XE1N plate_sense plate_ramp VSS VSS sg13_hv_nmos w=0.3u l=4u $ long, little current on the slow ramp
XE1P plate_sense plate_ramp VDD VDD sg13_hv_pmos w=0.3u l=1u $ long, little current on the slow ramp
XE2N plate_sense_b plate_sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into a driver and an inverter
XE2P plate_sense_b plate_sense VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into a driver and an inverter
XE3N plate_sense_c plate_sense_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into one driver
XE3P plate_sense_c plate_sense_b VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into one driver
XDPBNS CALPB plate_sense_c dpb_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPBNL dpb_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.6u $ limiter, 20 to 50 ns into four switch gates and two selectors
XDPBPS CALPB plate_sense_c dpb_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPBPL dpb_p VSS VDD VDD sg13_hv_pmos w=0.6u l=3.95u $ limiter, 20 to 50 ns into four switch gates and two selectors
XDPNS CALP plate_sense_b dp_n VSS sg13_hv_nmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPNL dp_n VDD VSS VSS sg13_hv_nmos w=0.3u l=7.1u $ limiter, 20 to 50 ns into four switch gates and two selectors
XDPPS CALP plate_sense_b dp_p VDD sg13_hv_pmos w=0.3u l=0.45u $ switch, little gate-drain charge into the line
XDPPL dp_p VSS VDD VDD sg13_hv_pmos w=0.6u l=3.6u $ limiter, 20 to 50 ns into four switch gates and two selectors

* Equalize while CAL and CLK are high, or while CALV outlasts CAL. CALV is
* high whenever CAL is, so CRST follows CLK during CAL and CALV otherwise.
XEKN equal CAL CLK VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes CLK during CAL
XEKP equal CALB CLK VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes CLK during CAL
XEVN equal CALB CALV VSS sg13_hv_nmos w=0.3u l=0.45u $ selector, passes CALV outside CAL
XEVP equal CAL CALV VDD sg13_hv_pmos w=0.3u l=0.45u $ selector, passes CALV outside CAL
XEBN equal_b equal VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ short, a few ns into one driver
XEBP equal_b equal VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ short, a few ns into one driver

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
CWRB request_b VSS 1f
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
CWEQ equal VSS 1f
CWEB equal_b VSS 1f
.ends chopper_clock
