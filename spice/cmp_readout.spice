* comparator readout
.subckt cmp_readout INP INN EN ENB OUT VBN VDD VSS

* tail, on only in calibration
XT tn VBN ts VSS sg13_lv_nmos w=1u l=4u          $ bias unit, 25 nA
XE ts EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ cuts the tail outside calibration

* input pair with mirror load
* Inputs sit at the output common mode, so NMOS inputs leave their tail ample headroom.
XA da INP tn VSS sg13_lv_nmos w=0.5u l=0.5u      $ moderate length, the decision is slow enough
XB db INN tn VSS sg13_lv_nmos w=0.5u l=0.5u      $ matched to XA
XLA da da top VDD sg13_lv_pmos w=0.5u l=0.5u     $ mirror master
XLB db da top VDD sg13_lv_pmos w=0.5u l=0.5u     $ mirror copy, db rises when INP is above INN

* Cut the load supply too, because the parked output would otherwise draw
* current through XB in reverse.
XEP top ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ switch only

* park the output low when disabled
XP db ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ holds the inverter input at VSS, so no static current

* output inverters
XI1N ob db VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum
XI1P ob db VDD VDD sg13_lv_pmos w=0.3u l=1u      $ long, limits the crowbar current of the slow edge
XI2N OUT ob VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XI2P OUT ob VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ twice the NMOS

* estimated wire loads
Cw1 db VSS 2f
Cw2 OUT VSS 5f
.ends cmp_readout
