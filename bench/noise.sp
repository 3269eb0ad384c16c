almslice noise: input-referred spot noise at 10 kHz, choppers held
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.option method=gear reltol=1e-3 gmin=1e-14

* The operating point at ss_cold needs more Newton and source steps than the
* defaults allow. Start from gmin stepping, as ac does, because plain Newton
* iterations from zero found no operating point at tt on the extracted array
* with its gate tracks re-routed.
.option itl1=1000 itl6=200 noopiter

.param wide=1

* supply, bias and static control
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
IBIAS ibias 0 100n
VCLK clk 0 {vdd}
VCAL cal 0 0
VCALB calb 0 {vdd}
VEN0 en0 0 {vdd}
VEN1 en1 0 {vdd}
VEN2 en2 0 {wide * vdd}
VEN3 en3 0 {wide * vdd}
VEN4 en4 0 {wide * vdd}
VEN5 en5 0 {wide * vdd}
VEN6 en6 0 {wide * vdd}
VEN7 en7 0 {wide * vdd}
BENB0 enb0 0 V={vdd} - v(en0)
BENB1 enb1 0 V={vdd} - v(en1)
BENB2 enb2 0 V={vdd} - v(en2)
BENB3 enb3 0 V={vdd} - v(en3)
BENB4 enb4 0 V={vdd} - v(en4)
BENB5 enb5 0 V={vdd} - v(en5)
BENB6 enb6 0 V={vdd} - v(en6)
BENB7 enb7 0 V={vdd} - v(en7)
VFLP flp 0 0
VFLPB flpb 0 {vdd}

* differential input source through 1 kOhm a side
VCM sinn 0 {vdd/2}
VIND sinp sinn 0 ac 1
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier with its loops closed
xamp vdd 0 inp inn outp outn ibias clk cal calb cmp
+ en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7
+ flp flp flp flp flp flp flp flp flpb flpb flpb flpb flpb flpb flpb flpb
+ outp outn t1 t1 t2 t2 almslice_amp
CLP outp 0 4.5p
CLN outn 0 4.5p

.control
set num_threads=1
noise v(outp,outn) VIND dec 20 100 100k
setplot noise1
* point 40 of 20 a decade from 100 Hz is 10 kHz
let f_spot = frequency[40]
let vn_nv = inoise_spectrum[40] * 1e9
print f_spot vn_nv
.endc
.end
