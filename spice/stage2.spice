* second stage
.subckt stage2 VIP VIN VOP VON CAL CALB CRST CRSTB VCTL VDD VSS

* common-source pair
* Long and narrow, so the input level sits far enough above VCMI for the
* slice NMOS input and cascode below o1.
XN1 VON VIP VSS VSS sg13_lv_nmos w=0.15u l=10u     $ 100 nA at 0.3 V at ff_hot
XN2 VOP VIN VSS VSS sg13_lv_nmos w=0.15u l=10u     $ matched to XN1
XP1 VON VCTL VDD VDD sg13_lv_pmos w=4u l=1u ng=4   $ 100 nA, four fingers of the CMFB2 mirror master
XP2 VOP VCTL VDD VDD sg13_lv_pmos w=4u l=1u ng=4   $ matched to XP1

* Miller capacitors, 40 pF a side
* In calibration both plates float, so each capacitor keeps its normal-operation voltage.
XCP1 mpa mpb cap_cmim w=73u l=73u                  $ 8 pF, five make 40 pF and stay under the MIM size limit
XCP2 mpa mpb cap_cmim w=73u l=73u
XCP3 mpa mpb cap_cmim w=73u l=73u
XCP4 mpa mpb cap_cmim w=73u l=73u
XCP5 mpa mpb cap_cmim w=73u l=73u
XCN1 mna mnb cap_cmim w=73u l=73u
XCN2 mna mnb cap_cmim w=73u l=73u
XCN3 mna mnb cap_cmim w=73u l=73u
XCN4 mna mnb cap_cmim w=73u l=73u
XCN5 mna mnb cap_cmim w=73u l=73u

* Miller switches
XSA1 VIP CALB mpa VSS sg13_lv_nmos w=1u l=0.13u    $ input side near VCMI, 30 kOhm puts the zero above 100 kHz
XSA2 VIN CALB mna VSS sg13_lv_nmos w=1u l=0.13u
XSB1 VON CALB mpb VSS sg13_lv_nmos w=1u l=0.13u    $ output side swings 0.1 to 1.2 V, so a full gate
XSB2 VON CAL mpb VDD sg13_lv_pmos w=2u l=0.13u
XSB3 VOP CALB mnb VSS sg13_lv_nmos w=1u l=0.13u
XSB4 VOP CAL mnb VDD sg13_lv_pmos w=2u l=0.13u

* reset switches
XRI VIP CRST VIN VSS sg13_lv_nmos w=0.3u l=0.13u   $ equalizes the stage-2 inputs
XRO1 VOP CRST VON VSS sg13_lv_nmos w=0.5u l=0.13u  $ equalizes the outputs within a microsecond
XRO2 VOP CRSTB VON VDD sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
Cw1 VIP VSS 5f
Cw2 VIN VSS 5f
Cw3 VOP VSS 20f
Cw4 VON VSS 20f
.ends stage2
