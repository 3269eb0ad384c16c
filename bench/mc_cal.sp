almslice mc_cal: output ripple before and after calibration, inputs at rest
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/spice/almslice_core.spice
.include $ROOT/spice/almslice.spice
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
* Integrate with gear and bound the step at 1 us (the tran line below),
* because with mismatch the clock's CAL entry and release chains stopped
* trapezoidal runs with a timestep too small in 2 of 16 samples even with
* the bound, and without the bound the decisions stopped them.
.option method=gear reltol=1e-4

.param wide=1 alone=-1 vdc=0
.param fclk=10k tidle=1m tsettle=1m
.param tu0={tidle} trst={tu0 + 3 / fclk + 20u}
.param tdone={ceil(trst * fclk) / fclk + 16 / fclk}
.param tc0={tdone + tsettle + 2u} tstop={tc0 + 3 / fclk}
.csparam tstop={tstop}

* supply and bias
VSUP vsup 0 {vdd}
RSUP vsup vdd 1m
IBIAS ibias 0 100n

.include $ROOT/bench/lib/logic_inputs.inc

* inputs at rest at half the supply, or vdc apart
VINP sinp 0 {(vdd + vdc) / 2}
VINN sinn 0 {(vdd - vdc) / 2}
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier, controller and loads
xcore vdd 0 inp inn outp outn ibias clk en0 en1 en2 en3 en4 en5 en6 en7
+ flp0 flp1 flp2 flp3 flp4 flp5 flp6 flp7 cal cmp almslice_core
xlogic cmp mode rst_n clk done_raw cal flp7 flp6 flp5 flp4 flp3 flp2 flp1 flp0
+ enl7 enl6 enl5 enl4 enl3 enl2 enl1 enl0 almslice_logic
xdone done_raw done done_b vdd 0 ctl_buffer
CLP outp 0 4.5p
CLN outn 0 4.5p

* one slice alone
* With alone set to a slice, that slice is enabled instead of the
* controller's choice, and a servo from the outputs across the virtual
* grounds holds the outputs balanced, so vgp - vgn reads the slice's offset.
* The servo sets only the difference, through 2 MOhm, far below the
* pseudoresistors, whose current limit of a few pA would otherwise let the
* operating point settle with the outputs railed. Its gain of 0.01 keeps vg
* within 12 mV of balance. CLK is low at the operating point, so the output
* chopper crosses and OUTP falls as vgp rises. The operating point has CAL
* and every FLP low.
.param ron={(alone < 0) ? 1 : 1e12} roff={(alone < 0) ? 1e12 : 1}
.param gservo={(alone < 0) ? 0 : 5n} rservo={(alone < 0) ? 1e15 : 2meg}
REN0 enl0 en0 {ron}
REN1 enl1 en1 {ron}
REN2 enl2 en2 {ron}
REN3 enl3 en3 {ron}
REN4 enl4 en4 {ron}
REN5 enl5 en5 {ron}
REN6 enl6 en6 {ron}
REN7 enl7 en7 {ron}
VAL0 al0 0 {(alone == 0) * vdd}
VAL1 al1 0 {(alone == 1) * vdd}
VAL2 al2 0 {(alone == 2) * vdd}
VAL3 al3 0 {(alone == 3) * vdd}
VAL4 al4 0 {(alone == 4) * vdd}
VAL5 al5 0 {(alone == 5) * vdd}
VAL6 al6 0 {(alone == 6) * vdd}
VAL7 al7 0 {(alone == 7) * vdd}
RAL0 al0 en0 {roff}
RAL1 al1 en1 {roff}
RAL2 al2 en2 {roff}
RAL3 al3 en3 {roff}
RAL4 al4 en4 {roff}
RAL5 al5 en5 {roff}
RAL6 al6 en6 {roff}
RAL7 al7 en7 {roff}
GSV xcore.xamp.vgp xcore.xamp.vgn outn outp {gservo}
RSV xcore.xamp.vgp xcore.xamp.vgn {rservo}

* charge-balanced start, at the idle levels of tt
.ic v(xcore.xamp.vgp)=0.1684 v(xcore.xamp.vgn)=0.1684 v(xcore.xamp.o1p)=0.392 v(xcore.xamp.o1n)=0.392
.ic v(outp)={vdd / 2} v(outn)={vdd / 2}

.control
set num_threads=1

* offsets of the slices alone
let slice = 0
while slice < 8
  alterparam alone = $&slice
  reset
  op
  let offset_uv = -1e6 * (v(xcore.xamp.vgp) - v(xcore.xamp.vgn))
  set number = "$&slice"
  echo "slice_offset_{$number}_uv = $&offset_uv"
  let slice = slice + 1
end
alterparam alone = -1
reset

* Restore the transient tolerance, because a d_cosim instance lowers trtol to 1.
set xtrtol=7
save v(outp) v(outn) v(done) v(cal) v(cmp) v(clk) v(rst_n) v(xcore.xamp.vcmo)
save v(flp0) v(flp1) v(flp2) v(flp3) v(flp4) v(flp5) v(flp6) v(flp7)
save v(xcore.xamp.o1p) v(xcore.xamp.o1n) v(xcore.xamp.vgp) v(xcore.xamp.vgn)

* calibration transient
tran 1u $&tstop 0 1u
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(outp) v(outn) v(xcore.xamp.vcmo) v(cal) v(done)
wrdata decisions.txt v(clk) v(rst_n) v(cal) v(cmp) v(flp0) v(flp1) v(flp2) v(flp3) v(flp4) v(flp5) v(flp6) v(flp7)
wrdata internal.txt v(xcore.xamp.o1p) v(xcore.xamp.o1n) v(xcore.xamp.vgp) v(xcore.xamp.vgn)
quit
.endc
.end
