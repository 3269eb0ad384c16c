* bias
.subckt bias IBIAS VBN VBP VCMI VCN VCP VB2 VCMO VRB VDD VSS

* input mirror
XP0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=4u      $ 100 nA from the pin, four bias units
XP1 VCMI IBIAS VDD VDD sg13_lv_pmos w=1u l=4u       $ 25 nA, XRB adds the other 25 nA
XP2 VCN IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA
XP3 VB2 IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA
XP4 rt IBIAS VDD VDD sg13_lv_pmos w=2u l=4u         $ 50 nA, half to the input replica, half to the cascode replica
XP5 VBN IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA

* slice input replica
XD1 VCMI VCMI VSS VSS sg13_lv_nmos w=2u l=1u        $ slice NMOS input at 50 nA, with the XRB current

* NMOS cascode level
* The lower device runs in triode under the cascode replica, so the slice
* cascode sources sit a fixed 0.14 V above VSS, just over the saturation
* voltage of the inputs at every corner.
XD2 VCN VCN cx VSS sg13_lv_nmos w=0.5u l=1u         $ half a slice NMOS cascode at half its current
XD2B cx VCN VSS VSS sg13_lv_nmos w=0.15u l=30u      $ long triode device, sets the input drain level

* stage-2 input replica
* Four devices in series act as one of four times the length, a quarter of
* the stage-2 current density at a quarter of its current.
XD3A VB2 VB2 b2a VSS sg13_lv_nmos w=0.15u l=10u     $ stage-2 input at 25 nA
XD3B b2a VB2 b2b VSS sg13_lv_nmos w=0.15u l=10u     $ series part
XD3C b2b VB2 b2c VSS sg13_lv_nmos w=0.15u l=10u     $ series part
XD3D b2c VB2 VSS VSS sg13_lv_nmos w=0.15u l=10u     $ series part

* PMOS cascode level
* rt copies the slice tail level, one PMOS input above VCMI. The triode
* device then drops a fixed level below it, which the slice PMOS inputs keep
* as drain-source voltage, and the cascode replica sets VCP beneath it.
XDP rt VCMI VSS rt sg13_hv_pmos w=3u l=4u           $ half a slice PMOS input at half its current
XD4B rt VCP px VDD sg13_lv_pmos w=0.15u l=4.5u       $ long triode device, sets the input drain level
XD4 px VCP VCP VDD sg13_lv_pmos w=2u l=1u           $ half a slice PMOS cascode at half its current
XN4 VCP VBN VSS VSS sg13_lv_nmos w=1u l=4u          $ 25 nA sink

* NMOS unit
XD5 VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u          $ NMOS bias unit, 25 nA

* pseudoresistor gate
* XRB stands on VCMI, as the pseudoresistor devices do, and runs 25 nA at
* 6280 times the width over length of their chain, so Rb follows the bias
* current and sits near 6 GOhm at every corner. Its fingers are as narrow as
* the chain devices, because the narrow-width threshold shift would otherwise
* move the ratio between corners.
XP7 VRB IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA
XRB VRB VRB VCMI VSS sg13_hv_nmos w=188.4u l=4u ng=628  $ 628 fingers of 0.3u/4u against a chain of ten

* PMOS unit
XN6 VBP VBN VSS VSS sg13_lv_nmos w=1u l=4u         $ 25 nA
XP6 VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u          $ PMOS bias unit

* output common-mode reference
* Four equal diodes, each in its own well, halve the supply whatever the corner.
XH1 h1 h1 VDD VDD sg13_lv_pmos w=0.15u l=10u         $ long and narrow, a few nA
XH2 VCMO VCMO h1 h1 sg13_lv_pmos w=0.15u l=10u
XH3 h3 h3 VCMO VCMO sg13_lv_pmos w=0.15u l=10u
XH4 VSS VSS h3 h3 sg13_lv_pmos w=0.15u l=10u

* Decouple the cascode levels. Every chopper edge kicks the slice cascode
* gates through their gate-drain capacitance while the slice outputs float
* in the non-overlap, which moved VCN and VCP by 12 mV at tt; 1 pF against
* the 16 cascode gates (about 0.15 pF) divides that kick by about seven,
* and the 25 nA that sets each level still charges it in about 40 us.
XCVN VCN VSS cap_cmim w=25.8u l=25.8u             $ 1 pF
XCVP VCP VSS cap_cmim w=25.8u l=25.8u             $ 1 pF, VCP follows VCMI, so it is held to VSS

* estimated wire loads
Cw1 rt VSS 2f
Cw2 cx VSS 1f
Cw3 px VSS 1f
.ends bias
