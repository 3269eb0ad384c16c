virtual grounds of 2 pF and 3 pF, with a resistive part
VDCP vipdc 0 0.2
VACP vip vipdc 0 ac 0
VDCN vindc 0 0.2
VACN vin vindc 0 ac 0
CP vip 0 2p
CN vin 0 3p
RP vip 0 100k
RN vin 0 1meg

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
