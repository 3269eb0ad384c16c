chopper on-resistance and leakage
.option num_threads=1

* supply and phase drives
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 10
VON on_src 0 {vdd}
VOFF off_src 0 0
RON on_src on 1k
ROFF off_src off 1k

* sweep level and a 1 mV drop across each closed gate
VX x 0 0.6
EX xd 0 vol='V(x)+1m'

* phase 1 closed: A_P to B_P
VMP1 xd bp1 0
VMN1 xd bn1 0
XC1 x x bp1 bn1 on off off on vdd 0 chopper

* phase 2 closed: A_P to B_N
VMP2 xd bp2 0
VMN2 xd bn2 0
XC2 x x bp2 bn2 off on on off vdd 0 chopper

* both phases open, A side swung 0.45 V either way from mid-supply
VAH ah 0 {vdd/2+0.45}
VAL al 0 {vdd/2-0.45}
VMID mid 0 {vdd/2}
VLH mid lh 0
VLL mid ll 0
XC3 ah ah lh lh off on off on vdd 0 chopper
XC4 al al ll ll off on off on vdd 0 chopper

.control
set num_threads=1

* measure off current at mid-supply on the B side
op
let half = v(vdd)/2
set half = $&half
let leak_hi = abs(i(VLH))/2
let leak_lo = abs(i(VLL))/2
let ileak_fa = 1e15*vecmax(leak_hi)
if leak_lo > leak_hi
  let ileak_fa = 1e15*leak_lo
end
echo "ileak_fa = $&ileak_fa"

* sweep the signal level
dc VX 0.1 1.1 5m
let ron1 = 1m/i(VMP1)
let ron2 = 1m/i(VMN2)
meas dc ron_ohm find ron1 at=$half
meas dc ron_ph2_ohm find ron2 at=$half
meas dc ron_lo_ohm find ron1 at=0.15
meas dc ron_hi_ohm find ron1 at=1.05
meas dc ron_max_ohm max ron1 from=0.15 to=1.05
let ron_kohm = ron_ohm/1k
let ron_ph2_kohm = ron_ph2_ohm/1k
let ron_lo_kohm = ron_lo_ohm/1k
let ron_hi_kohm = ron_hi_ohm/1k
let ron_max_kohm = ron_max_ohm/1k
echo "ron_kohm = $&ron_kohm"
echo "ron_ph2_kohm = $&ron_ph2_kohm"
echo "ron_lo_kohm = $&ron_lo_kohm"
echo "ron_hi_kohm = $&ron_hi_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
