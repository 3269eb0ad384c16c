VIP without its AC source
VDCP vip 0 0.2
VDCN vindc 0 0.2
VACN vin vindc 0 ac 0
CP vip 0 2p
CN vin 0 3p

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
