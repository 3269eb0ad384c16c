* comparator readout
.subckt cmp_readout INP INN EN ENB OUT VBN VDD VSS

* tail, on only in calibration
XT tn VBN ts VSS sg13_lv_nmos w=1u l=4u          $ bias unit, 25 nA
XE ts EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ cuts the tail outside calibration

* input pair
* Inputs sit at the output common mode, so NMOS inputs leave their tail ample headroom.
XA da INP tn VSS sg13_lv_nmos w=1u l=2u          $ long, its output resistance holds the latch at ff_hot
XB db INN tn VSS sg13_lv_nmos w=1u l=2u          $ matched to XA

* Cross-coupled loads 1.2 times the diodes make the pair bistable, so the
* decision holds while CRST equalizes the outputs and no node rests mid-supply.
XLA da da top VDD sg13_lv_pmos w=1u l=2u         $ diode load
XLB db db top VDD sg13_lv_pmos w=1u l=2u         $ matched to XLA
XKA da db top VDD sg13_lv_pmos w=1.2u l=2u       $ cross load, sets the hysteresis
XKB db da top VDD sg13_lv_pmos w=1.2u l=2u       $ matched to XKA

* Pace the decision, as the clock paces its chains. On 100 fF the latch
* regenerates over about a microsecond, so a flip spans several time steps
* of the mismatch testbenches' 1 us bound. With only its own few femtofarads
* it flipped inside one step, and the kit's models, which have no voltage
* limiting, threw Newton past the rails and stopped the transient.
XCA da VSS cap_cmim w=8.2u l=8.2u                 $ 100 fF
XCB db VSS cap_cmim w=8.2u l=8.2u                 $ matched to XCA

* rail-to-rail output stage
XOA oa da top VDD sg13_lv_pmos w=1u l=2u         $ copies the current of XLA
XOB ob db top VDD sg13_lv_pmos w=1u l=2u         $ copies the current of XLB
XMB ob ob VSS VSS sg13_lv_nmos w=1u l=2u         $ mirror master
XMA oa ob VSS VSS sg13_lv_nmos w=1u l=2u         $ oa rises when INP is above INN
XCO oa VSS cap_cmim w=8.2u l=8.2u                 $ 100 fF, about 0.25 V/us from the mirror current

* Cut the load supply too, because the parked output would otherwise draw
* current through the output stage.
XEP top ENB VDD VDD sg13_hv_pmos w=0.6u l=0.45u  $ thick oxide, the thin-oxide switch leaked 5 nA at ff_hot

* park the loads and the output low when disabled
* Floating load nodes stopped the operating point of the whole amplifier.
XPA da ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ switch only
XPB db ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ matched to XPA
XP oa ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ holds the inverter input at VSS, so no static current

* output inverters
XI1N oi oa VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ short, its higher threshold keeps the parked leakage low
XI1P oi oa VDD VDD sg13_lv_pmos w=0.3u l=1u      $ long, limits the crowbar current of the slow edge
XI2N OUT oi VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XI2P OUT oi VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ twice the NMOS

* grade the output slews
XCI oi VSS cap_cmim w=8.2u l=8.2u                 $ 100 fF, a few V/us
XCQ OUT VSS cap_cmim w=5.7u l=5.7u                $ 50 fF, a few tens of V/us into the logic

* estimated wire loads
Cw1 da VSS 2f
Cw2 db VSS 2f
Cw3 oa VSS 2f
Cw4 OUT VSS 5f
.ends cmp_readout
