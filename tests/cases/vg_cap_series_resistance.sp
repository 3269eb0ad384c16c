2 pF a side behind 10 MOhm from each source
VDCP vipdc 0 0.2
VACP sp vipdc 0 ac 0
RSP sp vip 10meg
VDCN vindc 0 0.2
VACN sn vindc 0 ac 0
RSN sn vin 10meg
CP vip 0 2p
CN vin 0 2p

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
