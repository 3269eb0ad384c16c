virtual grounds of 3 pF and 2 pF
VDCP vipdc 0 0.2
VACP vip vipdc 0 ac 0
VDCN vindc 0 0.2
VACN vin vindc 0 ac 0
CP vip 0 3p
CN vin 0 2p

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
