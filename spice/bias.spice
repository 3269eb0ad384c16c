* bias
.subckt bias IBIAS VBN VBP VCMI VCN VCP VB2 VCMO VRB VDD VSS

* input mirror
XP0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=4u      $ 100 nA from the pin, four bias units
XP1 VCMI IBIAS VDD VDD sg13_lv_pmos w=1u l=4u       $ 25 nA, XRB adds the other 25 nA
XP2 VCN IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA
XP3 VB2 IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA
XP4 VCP IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA
XP5 VBN IBIAS VDD VDD sg13_lv_pmos w=1u l=4u        $ 25 nA

* replicas
* Each diode copies the device that its line biases, so the levels track corner and temperature.
XD1 VCMI VCMI VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ slice NMOS input at 50 nA
XD2 VCN VCN VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ same density at 25 nA, a quiet copy for the cascodes
XD3 VB2 VB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ stage-2 input density, the o1 reference
XD4 VCP VCP VSS VSS sg13_lv_nmos w=0.5u l=0.25u     $ about 0.13 V below VCMI, splits the PMOS stack evenly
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
.ends bias
