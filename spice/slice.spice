* first-stage slice
.subckt slice VIP VIN VOP VON EN ENB FLP FLPB VBP VCP VCN VDD VSS

* input flip switches
* Thick oxide, because a thin-oxide gate held at a rail leaks into the
* virtual ground. The channel sits at VCMI, so an NMOS alone passes it.
XSI1 VIP FLPB gp VSS sg13_hv_nmos w=1u l=0.45u    $ 16 kOhm at ss_cold, a third of the noise budget
XSI2 VIN FLPB gn VSS sg13_hv_nmos w=1u l=0.45u    $ matched to XSI1
XSI3 VIP FLP gn VSS sg13_hv_nmos w=1u l=0.45u     $ crossed pair, as XSI1
XSI4 VIN FLP gp VSS sg13_hv_nmos w=1u l=0.45u     $ crossed pair, as XSI1

* inverter halves
XMN1 dn1 gp VSS VSS sg13_lv_nmos w=2u l=1u        $ 2 um2, eight leak 0.4 pA at ff_hot, the gate current grows with area
XMN2 dn2 gn VSS VSS sg13_lv_nmos w=2u l=1u        $ matched to XMN1
XMP1 dp1 gp tail tail sg13_hv_pmos w=6u l=4u      $ 24 um2, its VSG lifts the tail clear of o1 at ff_hot
XMP2 dp2 gn tail tail sg13_hv_pmos w=6u l=4u      $ matched to XMP1

* cascodes
XMC1 h1 cn dn1 VSS sg13_lv_nmos w=1u l=1u         $ twice the VCN replica, holds the input drain at 0.14 V
XMC2 h2 cn dn2 VSS sg13_lv_nmos w=1u l=1u         $ matched to XMC1
XMC3 h1 VCP dp1 VDD sg13_lv_pmos w=4u l=1u        $ twice the VCP replica
XMC4 h2 VCP dp2 VDD sg13_lv_pmos w=4u l=1u        $ matched to XMC3

* tail
XMT tail tg VDD VDD sg13_lv_pmos w=2u l=2u ng=4   $ 100 nA, four fingers of the CMFB1 mirror master
XET1 tg EN VBP VSS sg13_lv_nmos w=0.15u l=0.13u   $ passes VBP when enabled
XET2 tg ENB VBP VDD sg13_lv_pmos w=0.15u l=0.13u  $ PMOS half, VBP sits near VDD
XEO tg EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u    $ turns the tail off when disabled

* cascode enable
XEC1 cn EN VCN VSS sg13_lv_nmos w=0.15u l=0.13u   $ passes VCN when enabled
XEC2 cn ENB VCN VDD sg13_lv_pmos w=0.15u l=0.13u  $ PMOS half
XEC3 cn ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ grounds the cascodes when disabled

* output flip switches
* the output swings a few millivolts near the o1 level, so NMOS switches pass it
XSO1 h2 FLPB VOP VSS sg13_lv_nmos w=0.3u l=0.13u  $ straight
XSO2 h1 FLPB VON VSS sg13_lv_nmos w=0.3u l=0.13u  $ straight
XSO3 h1 FLP VOP VSS sg13_lv_nmos w=0.3u l=0.13u   $ crossed
XSO4 h2 FLP VON VSS sg13_lv_nmos w=0.3u l=0.13u   $ crossed

.ends slice
