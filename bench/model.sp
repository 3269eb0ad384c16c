almslice model: slice parameters in place and the calibrated ripple of one sample
* The command of the model bench puts the kit's header and the netlist of the
* listed cells, the slice array among them, ahead of this deck, so that the
* netlist's definitions win. It also replaces the root variable and may set
* blocks=0 (the calibration transient alone) or calib=0 (the block analyses
* alone, of the slices from slicefirst to slicelast), so that these run side by side
* on one mismatch draw: the header's fixed seed and the same netlist give
* each run the same draw.
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/spice/almslice_core.spice
.include $ROOT/spice/almslice.spice
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
* Integrate as mc_cal does, gear under a 1 us step bound (see the tran line).
.option method=gear reltol=1e-4

* With blocks=0 the deck runs the calibration transient alone, with calib=0
* the block analyses alone.
.param blocks=1
.param calib=1
* The block analyses take the slices from slicefirst to slicelast, 8 meaning all eight
* at once, so that the command can share them out among runs.
.param slicefirst=0
.param slicelast=8
.param wide=1 alone=-1 vdc=0
* Calibration starts 20 us after the start instead of after mc_cal's idle
* millisecond and uncalibrated window, because only the calibrated ripple
* is compared. The 1 ms of settling after DONE and the three-period
* window are those of mc_cal.
.param fclk=10k tsettle=1m
.param trst=20u
.param tdone={ceil(trst * fclk) / fclk + 16 / fclk}
.param tc0={tdone + tsettle + 2u} tstop={tc0 + 3 / fclk}
.csparam tstop={tstop}
.csparam trst={trst}
.csparam tsettle={tsettle}
.csparam fclk={fclk}
.csparam blocks={blocks}
.csparam calib={calib}
.csparam slicefirst={slicefirst}
.csparam slicelast={slicelast}
.param tmax=1u
.csparam tmax={tmax}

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
xlogic cmp mode rst_n clk done_raw call flpl7 flpl6 flpl5 flpl4 flpl3 flpl2 flpl1 flpl0
+ enl7 enl6 enl5 enl4 enl3 enl2 enl1 enl0 almslice_logic
xdone done_raw done done_b vdd 0 ctl_buffer
CLP outp 0 4.5p
CLN outn 0 4.5p

* slices enabled alone, or all of them with alone=8
* As in mc_cal, a servo from the outputs across the virtual grounds holds
* the outputs balanced, so vgp - vgn reads the offset of what is enabled.
* These analyses follow the calibration transient, so CAL and every FLP
* are held low here instead of being left to the controller's last state.
* The servo senses the outputs through 1 GOhm and 1 F, so that it acts at
* DC only and opens every loop in the small-signal runs.
.param ron={(alone < 0) ? 1 : 1e12} roff={(alone < 0) ? 1e12 : 1}
.param gservo={(alone < 0) ? 0 : 5n} rservo={(alone < 0) ? 1e15 : 2meg}
.param rsense={(alone < 0) ? 1e15 : 1g}
REN0 enl0 en0 {ron}
REN1 enl1 en1 {ron}
REN2 enl2 en2 {ron}
REN3 enl3 en3 {ron}
REN4 enl4 en4 {ron}
REN5 enl5 en5 {ron}
REN6 enl6 en6 {ron}
REN7 enl7 en7 {ron}
VAL0 al0 0 {((alone == 0) || (alone == 8)) * vdd}
VAL1 al1 0 {((alone == 1) || (alone == 8)) * vdd}
VAL2 al2 0 {((alone == 2) || (alone == 8)) * vdd}
VAL3 al3 0 {((alone == 3) || (alone == 8)) * vdd}
VAL4 al4 0 {((alone == 4) || (alone == 8)) * vdd}
VAL5 al5 0 {((alone == 5) || (alone == 8)) * vdd}
VAL6 al6 0 {((alone == 6) || (alone == 8)) * vdd}
VAL7 al7 0 {((alone == 7) || (alone == 8)) * vdd}
RCL call cal {ron}
RCZ cal 0 {roff}
RFL0 flpl0 flp0 {ron}
RFL1 flpl1 flp1 {ron}
RFL2 flpl2 flp2 {ron}
RFL3 flpl3 flp3 {ron}
RFL4 flpl4 flp4 {ron}
RFL5 flpl5 flp5 {ron}
RFL6 flpl6 flp6 {ron}
RFL7 flpl7 flp7 {ron}
RFZ0 flp0 0 {roff}
RFZ1 flp1 0 {roff}
RFZ2 flp2 0 {roff}
RFZ3 flp3 0 {roff}
RFZ4 flp4 0 {roff}
RFZ5 flp5 0 {roff}
RFZ6 flp6 0 {roff}
RFZ7 flp7 0 {roff}
RAL0 al0 en0 {roff}
RAL1 al1 en1 {roff}
RAL2 al2 en2 {roff}
RAL3 al3 en3 {roff}
RAL4 al4 en4 {roff}
RAL5 al5 en5 {roff}
RAL6 al6 en6 {roff}
RAL7 al7 en7 {roff}
RSEP outp senp {rsense}
RSEN outn senn {rsense}
CSEP senp 0 1
CSEN senn 0 1
GSV xcore.xamp.vgp xcore.xamp.vgn senn senp {gservo}
RSV xcore.xamp.vgp xcore.xamp.vgn {rservo}

* small-signal probes, all off until the control section alters them
* CSH and VSH short o1 differentially, COP and CON ground the outputs.
IVG xcore.xamp.vgn xcore.xamp.vgp dc 0 ac 0
IO1 xcore.xamp.o1n xcore.xamp.o1p dc 0 ac 0
CSH xcore.xamp.o1p o1short 1e-21
VSH o1short xcore.xamp.o1n 0
COP outp 0 1e-21
CON outn 0 1e-21

* charge-balanced start, at the idle levels of tt
.ic v(xcore.xamp.vgp)=0.1684 v(xcore.xamp.vgn)=0.1684 v(xcore.xamp.o1p)=0.392 v(xcore.xamp.o1n)=0.392
.ic v(outp)={vdd / 2} v(outn)={vdd / 2}

.control
set num_threads=1

* The calibration transient runs first, because once, with the block
* analyses ahead of it, the controller calibrated while the CAL line
* stayed low, on the extracted array of a mismatch sample.
* Restore the transient tolerance, because a d_cosim instance lowers trtol to 1.
set xtrtol=7
save v(outp) v(outn) v(done) v(cal) v(cmp) v(clk) v(rst_n)
save v(flp0) v(flp1) v(flp2) v(flp3) v(flp4) v(flp5) v(flp6) v(flp7)

* calibration transient
if calib > 0.5
  echo "block_tstop = $&tstop"
  tran 1u $&tstop 0 $&tmax
  set wr_singlescale
  set wr_vecnames
  wrdata outputs.txt v(outp) v(outn) v(cal) v(done)
  wrdata decisions.txt v(clk) v(rst_n) v(cal) v(cmp) v(flp0) v(flp1) v(flp2) v(flp3) v(flp4) v(flp5) v(flp6) v(flp7)
  echo "block_transient_end = $&tstop"
end

* block analyses with every node saved, their counters in the constant plot
save all
setplot const
if blocks > 0.5

* each slice alone, then all eight
let slice = slicefirst
while slice < slicelast + 1
  alterparam alone = $&slice
  reset
  set number = "$&slice"

  * offset with the outputs balanced
  op
  let offset = -(v(xcore.xamp.vgp) - v(xcore.xamp.vgn))
  let s2diff = v(xcore.xamp.s2p) - v(xcore.xamp.s2n)
  echo "block_vos_{$number} = $&offset"
  let outdiff = v(outp) - v(outn)
  echo "block_s2diff_{$number} = $&s2diff"
  echo "block_outdiff_{$number} = $&outdiff"
  if slice = 8
    let level = v(xcore.xamp.s2p)
    echo "block_level_s2p = $&level"
    let level = v(outp)
    echo "block_level_outp = $&level"
    let level = v(outn)
    echo "block_level_outn = $&level"
    let level = v(xcore.xamp.vgp)
    echo "block_level_vgp = $&level"
    let level = v(xcore.xamp.vbn)
    echo "block_level_vbn = $&level"
  end

  * Gm and vg capacitance, o1 shorted differentially, current into vg
  alter CSH = 1
  alter IVG acmag=1
  ac lin 1 1k 1k
  let omega = 2 * pi * real(frequency)
  let vgd = v(xcore.xamp.vgp) - v(xcore.xamp.vgn)
  let gm_s = real(2 * i(VSH) / vgd)
  let gm_q = imag(2 * i(VSH) / vgd)
  let cvg_f = 2 * imag(1 / vgd) / omega
  echo "block_gm_{$number} = $&gm_s"
  echo "block_gmq_{$number} = $&gm_q"
  echo "block_cvg_{$number} = $&cvg_f"
  alter CSH = 1e-21
  alter IVG acmag=0

  * o1 load at 10 Hz, outputs grounded, current into o1
  * vg is not shorted here, although calibration shorts it. A 1 F short
  * broke the transient fallback of the operating point on mismatch
  * sample 2 of the extracted array, whose points need that fallback.
  if (slice = 0) | (slice = 8)
    alter COP = 1
    alter CON = 1
    alter IO1 acmag=1
    ac lin 1 10 10
    let omega = 2 * pi * real(frequency)
    let yo1 = 1 / (v(xcore.xamp.o1p) - v(xcore.xamp.o1n))
    let go1_s = real(yo1)
    let co1_f = 2 * imag(yo1) / omega
    echo "block_go1_{$number} = $&go1_s"
    echo "block_co1m_{$number} = $&co1_f"
    alter COP = 1e-21
    alter CON = 1e-21
    alter IO1 acmag=0
  end

  let slice = slice + 1
end
echo "block_analyses_end = 1"

end

quit
.endc
.end
