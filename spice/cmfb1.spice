* first-stage common-mode feedback
.subckt cmfb1 INP INN VREF VCTL CAL VCMI VCN VDD VSS

* tail from a slice input replica
* The pair balances at VREF only if its tail equals one slice input current,
* because the sensing side must then carry a quarter of each slice tail.
* Copy one slice input at its cascoded drain level rather than the bias mirror.
XRI ri VCMI VSS VSS sg13_lv_nmos w=2u l=1u         $ slice NMOS input
XRC rc VCN ri VSS sg13_lv_nmos w=1u l=1u            $ slice NMOS cascode
XRD rc rc VDD VDD sg13_lv_pmos w=2u l=4u            $ mirror master of the tail
XT ts rc VDD VDD sg13_lv_pmos w=2u l=4u             $ one slice input current, about 50 nA
XS1 ds INP ts VDD sg13_lv_pmos w=0.3u l=0.13u       $ half of the sensing side, gate at the o1 level
XS2 ds INN ts VDD sg13_lv_pmos w=0.3u l=0.13u       $ other half
XR dr VREF ts VDD sg13_lv_pmos w=0.6u l=0.13u       $ reference side, equal to both halves
XLS ds ds VSS VSS sg13_lv_nmos w=0.5u l=2u          $ diode load, 25 nA at balance
XLR dr dr VSS VSS sg13_lv_nmos w=0.5u l=2u          $ matched to XLS

* tail driver
* The cascode holds the copy at the drain level of its diode master.
XM7 mc ds VSS VSS sg13_lv_nmos w=0.5u l=2u          $ mirrors the sensing side 1 to 1
XM7C VCTL VCN mc VSS sg13_lv_nmos w=1u l=0.5u       $ slice cascode size, drops VCN by about 0.2 V
XM8 VCTL VCTL VDD VDD sg13_lv_pmos w=0.5u l=2u      $ diode master of the slice tails, a quarter of each

* calibration compensation
* With the Miller capacitors parked the o1 load falls about 50 times, so a capacitor is switched onto each side.
XCC1 INP cp cap_cmim w=25.8u l=25.8u                $ 1 pF
XCC2 INN cn cap_cmim w=25.8u l=25.8u
XSC1 cp CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSC2 cn CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
Cw1 VCTL VSS 10f
Cw2 ds VSS 2f
.ends cmfb1
