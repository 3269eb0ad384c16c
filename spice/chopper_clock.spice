* chopper clock
.subckt chopper_clock CLK CAL CALB VBN VBP PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B CRST CRSTB
+ CALV CALVB CALP CALPB VDD VSS

* buffer the clock
XCKB CLK CKB VDD VSS chopper_clock_inv
XCK CKB CK VDD VSS chopper_clock_inv

* hold CALV for a starved delay after CAL falls
XDV CALB CALVS VBN VDD VSS chopper_clock_slow_fall
XCALV CALVS PORB CALV VDD VSS chopper_clock_nand2
XCALVB CALV CALVB VDD VSS chopper_clock_inv

* Hold CALV at power-up until a ramp of the bias unit current crosses the
* Schmitt trigger. The charge that the supply ramp couples onto the virtual
* grounds would otherwise take seconds to leave through the pseudoresistors.
XPU PU VBP VDD VDD sg13_lv_pmos w=1u l=4u $ bias unit, 25 nA
XCPU PU VSS cap_cmim w=25.8u l=25.8u $ 1 pF for about 25 us
XPUS PU POR VDD VSS chopper_clock_schmitt
XPUB POR PORB VDD VSS chopper_clock_inv

* hold CALP for a second delay after CALV falls
XDP CALVS CALPS VBN VDD VSS chopper_clock_slow_fall
XCALP CALPS CALP VDD VSS chopper_clock_inv
XCALPB CALP CALPB VDD VSS chopper_clock_inv

* equalize while CAL and CLK, or while CALV outlasts CAL
XRST CAL CK CALV CALB RSTN VDD VSS chopper_clock_aoi22
XCRST RSTN CRST VDD VSS chopper_clock_inv
XCRSTB CRST CRSTB VDD VSS chopper_clock_inv

* input and feedback phases, both open while CALP
XPI1 CKB CALP DI2 PI1N VDD VSS chopper_clock_nor3
XPI1B PI1N PI1B VDD VSS chopper_clock_inv
XPI1T PI1B PI1 VDD VSS chopper_clock_inv
XPI2 CK CALP DI1 PI2N VDD VSS chopper_clock_nor3
XPI2B PI2N PI2B VDD VSS chopper_clock_inv
XPI2T PI2B PI2 VDD VSS chopper_clock_inv

* Take each phase back into the other gate only after a delay, so that one
* phase can close only after the other has opened.
XDI1 PI1B DI1S VDD VSS chopper_clock_delay
XDI1T DI1S DI1 VDD VSS chopper_clock_inv
XDI2 PI2B DI2S VDD VSS chopper_clock_delay
XDI2T DI2S DI2 VDD VSS chopper_clock_inv

* output phases, held in phase 1 while CALP
XCKPB CK CALP CKPB VDD VSS chopper_clock_nor2
XCKP CKPB CKP VDD VSS chopper_clock_inv
XPO1 CKPB DO2 PO1N VDD VSS chopper_clock_nor2
XPO1B PO1N PO1B VDD VSS chopper_clock_inv
XPO1T PO1B PO1 VDD VSS chopper_clock_inv
XPO2 CKP DO1 PO2N VDD VSS chopper_clock_nor2
XPO2B PO2N PO2B VDD VSS chopper_clock_inv
XPO2T PO2B PO2 VDD VSS chopper_clock_inv
XDO1 PO1B DO1S VDD VSS chopper_clock_delay
XDO1T DO1S DO1 VDD VSS chopper_clock_inv
XDO2 PO2B DO2S VDD VSS chopper_clock_delay
XDO2T DO2S DO2 VDD VSS chopper_clock_inv
.ends chopper_clock

* minimum inverter
.subckt chopper_clock_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives 20 fF in well under 1 ns
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for mobility
.ends chopper_clock_inv

* two-input NOR
.subckt chopper_clock_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XPA MID A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ stack of two, speed is not critical
XPB Y B MID VDD sg13_lv_pmos w=0.6u l=0.13u $ stack of two, speed is not critical
.ends chopper_clock_nor2

* two-input NAND
.subckt chopper_clock_nand2 A B Y VDD VSS
XNA Y A MID VSS sg13_lv_nmos w=0.3u l=0.13u $ stack of two, speed is not critical
XNB MID B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ stack of two, speed is not critical
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
.ends chopper_clock_nand2

* three-input NOR
.subckt chopper_clock_nor3 A B C Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XPA MID1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ stack of three, speed is not critical
XPB MID2 B MID1 VDD sg13_lv_pmos w=0.6u l=0.13u $ stack of three, speed is not critical
XPC Y C MID2 VDD sg13_lv_pmos w=0.6u l=0.13u $ stack of three, speed is not critical
.ends chopper_clock_nor3

* and-or-invert, Y = not (A B + C D)
.subckt chopper_clock_aoi22 A B C D Y VDD VSS
XNA Y A NAB VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XNB NAB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XNC Y C NCD VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XND NCD D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XPA TOP A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
XPB TOP B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
XPC Y C TOP VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
XPD Y D TOP VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
.ends chopper_clock_aoi22

* Schmitt inverter for the slow ramps of the delay cells
.subckt chopper_clock_schmitt A Y VDD VSS
XN1 NS A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XN2 Y A NS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum
XN3 VDD Y NS VSS sg13_lv_nmos w=0.3u l=0.13u $ sets the upper trip point
XP1 PS A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
XP2 Y A PS VDD sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
XP3 VSS Y PS VDD sg13_lv_pmos w=0.6u l=0.13u $ sets the lower trip point
.ends chopper_clock_schmitt

* Starved inverter whose output falls at the mirrored VBN current and rises
* at once. The current source sits at the bottom, so that it draws current only
* while the ramp runs.
.subckt chopper_clock_starve A RAMP VBN VDD VSS
XP RAMP A VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ fast recharge
XN RAMP A TAIL VSS sg13_lv_nmos w=0.3u l=0.13u $ switch only
XS TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u $ copy of the bias diode, 25 nA
.ends chopper_clock_starve

* long delay of a falling edge (in is the complement, out is true and inverted)
.subckt chopper_clock_slow_fall AB YB VBN VDD VSS
XST AB RAMP VBN VDD VSS chopper_clock_starve
XCAP RAMP VSS cap_cmim w=10u l=10u $ 150 fF for about 5 us at 25 nA
XSCH RAMP YB VDD VSS chopper_clock_schmitt

* estimated wire loads
CWR RAMP VSS 1f
.ends chopper_clock_slow_fall

* Delay both edges by four long-channel inverters for the phase non-overlap.
* A current-starved delay with a Schmitt trigger was used first, and ngspice
* stopped with a timestep too small at its clock edges.
.subckt chopper_clock_delay A Y VDD VSS
XI1 A D1 VDD VSS chopper_clock_inv_slow
XI2 D1 D2 VDD VSS chopper_clock_inv_slow
XI3 D2 D3 VDD VSS chopper_clock_inv_slow
XI4 D3 Y VDD VSS chopper_clock_inv_slow
.ends chopper_clock_delay

* long-channel inverter
.subckt chopper_clock_inv_slow A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=1u $ long, a few ns into the next gate
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=1u $ twice the NMOS for mobility
.ends chopper_clock_inv_slow
