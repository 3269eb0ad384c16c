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

* bias diode and the clock block for the charge injection run
IBP vbp 0 25n
XBP vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u
VCLK clk_src 0 pulse(0 {vdd} 60u 10n 10n {50u-10n} 100u)
RCLK clk_src clk 1k
RCAL off cal 1k
RCALB on calb 1k
XCLOCK clk cal calb vbp q1 q1b q2 q2b r1 r1b r2 r2b crst crstb
+ calv calp calpb vdd 0 chopper_clock

* input chopper into Cin, feedback chopper into Cfb, output chopper into stage 2
VCMI cmi 0 {vdd/2}
RIP cmi ip 1k
RIN cmi in 1k
XCHIN ip in cip cin q1 q1b q2 q2b vdd 0 chopper
CCIP cip 0 20p
CCIN cin 0 20p
VFB cmi fb 0
XCHFB fb fb fbp fbn q1 q1b q2 q2b vdd 0 chopper
CFBP fbp 0 0.2p
CFBN fbn 0 0.2p
VO1 o1 0 0.27
RO1P o1 o1p 100k
RO1N o1 o1n 100k
XCHOUT o1p o1n sp sn r1 r1b r2 r2b vdd 0 chopper
CSP sp 0 50f
CSN sn 0 50f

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

* Charge left on the open side of each chopper at the end of the non-overlap,
* after phase 2 opens at the clock rise and after phase 1 opens at the fall.
echo "running the clock into the choppers"
tran 1n 130u 0 20n
let lo = 0.1*v(vdd)[length(v(vdd))-1]
set lo = "$&lo"
* after phase 2 opens at the clock rise
meas tran t_in when v(q1)=$lo rise=1 td=59u
meas tran t_out when v(r1)=$lo rise=1 td=59u
let t_in_end = t_in-5n
let t_out_end = t_out-5n
meas tran vip0 find v(cip) at=59u
meas tran vin0 find v(cin) at=59u
meas tran vip1 find v(cip) at=$&t_in_end
meas tran vin1 find v(cin) at=$&t_in_end
meas tran vfp0 find v(fbp) at=59u
meas tran vfn0 find v(fbn) at=59u
meas tran vfp1 find v(fbp) at=$&t_in_end
meas tran vfn1 find v(fbn) at=$&t_in_end
meas tran vsp0 find v(sp) at=59u
meas tran vsn0 find v(sn) at=59u
meas tran vsp1 find v(sp) at=$&t_out_end
meas tran vsn1 find v(sn) at=$&t_out_end
let qin_cm = 20p*((vip1-vip0)+(vin1-vin0))/2*1e15
let qin_diff = 20p*((vip1-vip0)-(vin1-vin0))*1e15
let qfb_cm = 0.2p*((vfp1-vfp0)+(vfn1-vfn0))/2*1e15
let qout_cm = 50f*((vsp1-vsp0)+(vsn1-vsn0))/2*1e15
echo "q_in_cm_rise_fc = $&qin_cm"
echo "q_in_diff_rise_fc = $&qin_diff"
echo "q_fb_cm_rise_fc = $&qfb_cm"
echo "q_out_cm_rise_fc = $&qout_cm"

* after phase 1 opens at the clock fall
meas tran t_in when v(q2)=$lo rise=1 td=109u
meas tran t_out when v(r2)=$lo rise=1 td=109u
let t_in_end = t_in-5n
let t_out_end = t_out-5n
meas tran vip0 find v(cip) at=109u
meas tran vin0 find v(cin) at=109u
meas tran vip1 find v(cip) at=$&t_in_end
meas tran vin1 find v(cin) at=$&t_in_end
meas tran vfp0 find v(fbp) at=109u
meas tran vfn0 find v(fbn) at=109u
meas tran vfp1 find v(fbp) at=$&t_in_end
meas tran vfn1 find v(fbn) at=$&t_in_end
meas tran vsp0 find v(sp) at=109u
meas tran vsn0 find v(sn) at=109u
meas tran vsp1 find v(sp) at=$&t_out_end
meas tran vsn1 find v(sn) at=$&t_out_end
let qin_cm = 20p*((vip1-vip0)+(vin1-vin0))/2*1e15
let qin_diff = 20p*((vip1-vip0)-(vin1-vin0))*1e15
let qfb_cm = 0.2p*((vfp1-vfp0)+(vfn1-vfn0))/2*1e15
let qout_cm = 50f*((vsp1-vsp0)+(vsn1-vsn0))/2*1e15
echo "q_in_cm_fall_fc = $&qin_cm"
echo "q_in_diff_fall_fc = $&qin_diff"
echo "q_fb_cm_fall_fc = $&qfb_cm"
echo "q_out_cm_fall_fc = $&qout_cm"
.endc
.end
