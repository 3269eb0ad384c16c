* chopper
.subckt chopper A_P A_N B_P B_N PH1 PH1B PH2 PH2B VDD VSS

* Size every NMOS and PMOS alike, so that the overlap and channel charge of the
* complementary phases cancel. Minimum length switches worse at mid-supply
* because its threshold is far above the long-channel one.

* phase 1 straight through
XN1P B_P PH1 A_P VSS sg13_lv_nmos w=0.8u l=0.3u $ least area for 20 kOhm pair at ss_cold
XP1P B_P PH1B A_P VDD sg13_lv_pmos w=0.8u l=0.3u $ same charge as its NMOS
XN1N B_N PH1 A_N VSS sg13_lv_nmos w=0.8u l=0.3u $ least area for 20 kOhm pair at ss_cold
XP1N B_N PH1B A_N VDD sg13_lv_pmos w=0.8u l=0.3u $ same charge as its NMOS

* phase 2 crossed
XN2P B_N PH2 A_P VSS sg13_lv_nmos w=0.8u l=0.3u $ least area for 20 kOhm pair at ss_cold
XP2P B_N PH2B A_P VDD sg13_lv_pmos w=0.8u l=0.3u $ same charge as its NMOS
XN2N B_P PH2 A_N VSS sg13_lv_nmos w=0.8u l=0.3u $ least area for 20 kOhm pair at ss_cold
XP2N B_P PH2B A_N VDD sg13_lv_pmos w=0.8u l=0.3u $ same charge as its NMOS

* estimated wire loads
CWAP A_P VSS 1f
CWAN A_N VSS 1f
CWBP B_P VSS 1f
CWBN B_N VSS 1f
.ends chopper
