slice array cap: capacitance that the enabled array presents at each virtual ground
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/bias.spice
.option gmin=1e-14

* supplies
* The array has its own supply, so that its current gives the tail current.
VSUP vdd 0 {vdd}
VARR vdda 0 {vdd}

* bias block at 100 nA
IBIAS ibias 0 100n
xbias ibias vbn vbpb vcmi vcn vcp vb2 vcmo vrb vdd 0 bias

* tail gate from a replica of one slice tail at 100 nA
XMR vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=4
IREP vbp 0 100n

* every slice enabled, straight inputs
VEN en 0 {vdd}
VENB enb 0 0
VFLP flp 0 0
VFLPB flpb 0 {vdd}

* inputs at VCMI, with the AC sources in series
EIP vipdc 0 vcmi 0 1
VACP vip vipdc 0 ac 0
EIN vindc 0 vcmi 0 1
VACN vin vindc 0 ac 0

* outputs held at the VB2 level, where o1 sits
EOP vop 0 vb2 0 1
EON von 0 vb2 0 1

* array
xarray vip vin vop von en en en en en en en en enb enb enb enb enb enb enb enb
+ flp flp flp flp flp flp flp flp flpb flpb flpb flpb flpb flpb flpb flpb
+ vbp vcp vcn vdda 0 slice_array

.control
set num_threads=1
op

* Take each slice's tail current from the array's supply, which carries
* nothing else once every slice is enabled.
let tail_na = -1e9 * i(VARR) / 8
let vcmi_mv = 1000 * v(vcmi)
let vb2_mv = 1000 * v(vb2)
let vbp_mv = 1000 * v(vbp)
print tail_na vcmi_mv vb2_mv vbp_mv
.endc

.include $ROOT/bench/lib/measure_vg_cap.inc
.end
