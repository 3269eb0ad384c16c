* second-stage common-mode feedback
.subckt cmfb2 INP INN VREF VCTL VB2 VDD VSS

* output sensing
* Equal capacitors set the sense node in band, pseudoresistors at DC. Their odd I-V keeps
* the midpoint for a purely differential swing of any size.
XC1 INP vs cap_cmim w=18.2u l=18.2u                 $ 0.5 pF, small beside the 4.5 pF load
XC2 INN vs cap_cmim w=18.2u l=18.2u
XR1 INP vs pseudores_sense
XR2 INN vs pseudores_sense

* error amplifier
* The tail is half a stage-2 input device on the stage-2 input level, so the
* pair balances at VREF when the loads carry the stage-2 current.
XT tn VB2 tm VSS sg13_lv_nmos w=0.15u l=10u         $ two in series make half a stage-2 input, about 50 nA
XT2 tm VB2 VSS VSS sg13_lv_nmos w=0.15u l=10u       $ series part
XA da vs tn VSS sg13_lv_nmos w=1u l=1u              $ long channel, low VGS leaves the tail its headroom
XB VCTL VREF tn VSS sg13_lv_nmos w=1u l=1u          $ matched to XA
XLA da da VDD VDD sg13_lv_pmos w=1u l=1u            $ diode load
XLB VCTL VCTL VDD VDD sg13_lv_pmos w=1u l=1u        $ diode master of the stage-2 loads, a quarter of each

* estimated wire loads
Cw1 VCTL VSS 10f
Cw2 vs VSS 2f
Cw3 tm VSS 1f
.ends cmfb2
