VIP driven through an ideal source that holds it
VDCP vipdc 0 0.2
VACP vipx vipdc 0 ac 0
VHOLD vip 0 0.2
VDCN vindc 0 0.2
VACN vin vindc 0 ac 0
CP vip 0 2p
CX vipx 0 1p
CN vin 0 3p

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
