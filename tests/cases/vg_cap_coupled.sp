1 pF between the virtual grounds and 0.5 pF from VIP to ground
VDCP vipdc 0 0.2
VACP vip vipdc 0 ac 0
VDCN vindc 0 0.2
VACN vin vindc 0 ac 0
CPN vip vin 1p
CP vip 0 0.5p

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
