* first-stage slice
.subckt slice VIP VIN VOP VON EN ENB FLP FLPB VBP VCP VCN VDD VSS

* input flip switches
* Thick oxide, because a thin-oxide switch held on leaks about 1 pA from its
* gate into the virtual ground at ff_hot, which the pseudoresistor turns into
* volts. The gates sit near VCMI, so an NMOS alone passes them.
XSI1 VIP FLPB gp VSS sg13_hv_nmos w=0.3u l=0.45u  $ minimum thick-oxide size, the load is one gate pair
XSI2 VIN FLPB gn VSS sg13_hv_nmos w=0.3u l=0.45u  $ matched to XSI1
XSI3 VIP FLP gn VSS sg13_hv_nmos w=0.3u l=0.45u   $ crossed pair, as XSI1
XSI4 VIN FLP gp VSS sg13_hv_nmos w=0.3u l=0.45u   $ crossed pair, as XSI1

* inverter halves
* short channels: the long-channel threshold leaves no headroom window at ff_hot
XMN1 dn1 gp VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ 50 nA near weak inversion, VGS about 0.36 V at tt
XMN2 dn2 gn VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ matched to XMN1
XMP1 dp1 gp tail VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum width, its gate edge leaks into the virtual ground in proportion to W
XMP2 dp2 gn tail VDD sg13_lv_pmos w=0.15u l=0.13u $ matched to XMP1

* cascodes
* long channels: their low threshold leaves VDS for the inputs below and above
XMC1 h1 cn dn1 VSS sg13_lv_nmos w=1u l=0.5u       $ VGS about 0.2 V, so XMN1 keeps about 0.15 V
XMC2 h2 cn dn2 VSS sg13_lv_nmos w=1u l=0.5u       $ matched to XMC1
XMC3 h1 VCP dp1 VDD sg13_lv_pmos w=4u l=1u        $ VSG about 0.28 V at tt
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
* the output swings a few millivolts near VCMI, so NMOS switches pass it
XSO1 h2 FLPB VOP VSS sg13_lv_nmos w=0.3u l=0.13u  $ straight
XSO2 h1 FLPB VON VSS sg13_lv_nmos w=0.3u l=0.13u  $ straight
XSO3 h1 FLP VOP VSS sg13_lv_nmos w=0.3u l=0.13u   $ crossed
XSO4 h2 FLP VON VSS sg13_lv_nmos w=0.3u l=0.13u   $ crossed

* estimated wire loads
Cw1 gp VSS 2f
Cw2 gn VSS 2f
Cw3 h1 VSS 2f
Cw4 h2 VSS 2f
Cw5 tail VSS 1f
.ends slice
