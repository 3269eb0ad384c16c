almslice model: stand-alone devices at the levels of the amplifier
* The command of the model bench puts the kit's header, the levels that the
* model deck printed (level_s2p, level_outp, level_outn, level_vgp,
* level_vbn, from the operating point with every slice enabled) and the
* netlist of the listed cells ahead of this deck. The devices stay out of
* the model deck, because with them in it the operating points of the slices
* alone lost gmin stepping on the extracted array of a mismatch sample.
* Each size is that of the device in the amplifier, stage-2, slice or
* readout netlist that it stands for.

VSUP vdd 0 {vdd}

* stage-2 input device, gate at s2p, drain at outn
VG2 g2 0 dc {level_s2p} ac 0
VD2 d2 0 {level_outn}
XN2R d2 g2 0 0 sg13_lv_nmos w=0.15u l=10u

* slice NMOS input, gate at vgp, drain at the 0.14 V that the slice's cascode holds
VGN gn 0 dc {level_vgp} ac 0
VDN dn 0 0.14
XMNR dn gn 0 0 sg13_lv_nmos w=2u l=1u

* comparator readout, inputs at the output levels
* It is read disabled, because enabled with equal inputs its latch left
* the operating point without a solution. Its input gates add femtofarads
* against the 4.5 pF load either way.
VRP rinp 0 dc {level_outp} ac 0
VRN rinn 0 {level_outn}
VRB rvbn 0 {level_vbn}
VRCAL rcal 0 0
VRCALB rcalb 0 {vdd}
xreadout rinp rinn rcal rcalb rcmp rvbn vdd 0 cmp_readout

* gain and Miller capacitors
VCI cin 0 dc 0 ac 0
XCI1 cin 0 cap_cmim w=66.6u l=66.6u
XCI2 cin 0 cap_cmim w=66.6u l=66.6u
XCI3 cin 0 cap_cmim w=66.6u l=66.6u
VCF cfb 0 dc 0 ac 0
XCF1 cfb 0 cap_cmim w=11.41u l=11.41u
VCM cm 0 dc 0 ac 0
XCM1 cm 0 cap_cmim w=73u l=73u
XCM2 cm 0 cap_cmim w=73u l=73u
XCM3 cm 0 cap_cmim w=73u l=73u
XCM4 cm 0 cap_cmim w=73u l=73u
XCM5 cm 0 cap_cmim w=73u l=73u

.control
set num_threads=1

* currents at the operating point
op
let i2_a = -i(VD2)
let in_a = -i(VDN)
echo "block_i2 = $&i2_a"
echo "block_in = $&in_a"

* Gm and capacitances at 1 kHz, every source at once, since each drives its own device
alter VG2 acmag=1
alter VGN acmag=1
alter VRP acmag=1
alter VCI acmag=1
alter VCF acmag=1
alter VCM acmag=1
ac lin 1 1k 1k
let omega = 2 * pi * real(frequency)
let gm2_s = real(-i(VD2))
let gmn_s = real(-i(VDN))
let creadout_f = abs(imag(i(VRP))) / omega
let cin_f = abs(imag(i(VCI))) / omega
let cfb_f = abs(imag(i(VCF))) / omega
let cm_f = abs(imag(i(VCM))) / omega
echo "block_gm2 = $&gm2_s"
echo "block_gmn = $&gmn_s"
echo "block_creadout = $&creadout_f"
echo "block_cin = $&cin_f"
echo "block_cfb = $&cfb_f"
echo "block_cm = $&cm_f"
echo "block_devices_end = 1"
quit
.endc
.end
