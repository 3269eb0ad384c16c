## Real-number model

The model (`model/almslice_model.sv`) describes the amplifier by its
differential voltages: vg at the virtual grounds, x at the stage-2 inputs
and vd = OUTP - OUTN. Slice k is a transconductance gm_k with an input offset
vos_k, so the enabled slices give a current into o1 of

    I1 = sum over enabled k of gm_k (vg + f_k (vos_k + vos_chop)),   f_k = -1 where FLP[k] is set

vos_chop is an offset that the drawn array adds to every slice while the
choppers run. The operating point cannot see it and calibration cannot
measure it, because the choppers stop in calibration, but FLP inverts it
with the slice. With FLP low it adds to the uncalibrated ripple, and a
balanced flip word cancels it. The comparator sees the slice offsets vos_k
alone. The uncalibrated ripple of a run without mismatch gives the size of
vos_chop, and the phase of its output waveform against CLK gives the sign:
vos_chop is positive when that waveform follows the one of a positive slice
offset. Fitted to the mc_cal run without mismatch of the CI run of 2ff709b
(4.84 mV uncalibrated, 0.054 mV calibrated), it reads +61.0 uV. Over the 16
mismatch samples of that run it brought the model's uncalibrated ripple
closer to the transistors' (mean error 7.7 to 5.1 mV) but moved the
calibrated ripple of 7 of the 10 samples with the same flip word further
away (4.1 to 4.8 mV), so it is not one equal value for every slice. The
model bench and calstats leave it at zero.

The input, feedback and output choppers share the sign s = +1 while CLK is
high. Between two edges the circuit is linear with constant inputs:

    (cin + cp + cfb) dvg/dt + s cfb dvd/dt                    = 0
    (co1 + cm) dx/dt + cm dvd/dt                              = s I1 - 2 x / ro1
    s cfb dvg/dt + cm dx/dt + (cl + cm + cfb) dvd/dt          = gm_stage2 (x - vos_stage2)

With u = s vg in place of vg, the equations of phase -1 are those of
phase +1 driven by s I, so one set of propagators serves both phases. The
model computes them once per parameter set and set of enabled slices, with
a matrix exponential over a half period and over one sampling step, and
then advances the state by one half period at every chopper edge. A run of
several milliseconds costs a few hundred edges. At each edge every chopper
swaps its pair while the charge on vg, on the stage-2 inputs and on the
outputs is kept. Because co1 sits on the slice side of the output chopper,
its charge changes sign at the edge. Only the half periods that overlap a
measurement window are taken in sampling steps of `fine_step` (1 us), and
the ripple is measured as the transistor testbenches measure it: the mean
over three whole clock periods of the peak-to-peak value of OUTP - OUTN. A
window must start on the sampling grid of the chopper edges. The floor
enters as a square wave of its peak-to-peak value in phase with the
choppers.

In calibration the loop is parked and the controller's own RTL
(`rtl/almslice_cal.sv`, unchanged) drives the comparator model
(`model/almslice_comparator.sv`). While CLK is high, o1 and the outputs are
equalized. In the low half the group current charges o1 (co1 each side, ro1
across), stage 2 drives the outputs with gm_stage2 (x - vos_stage2),
limited to i2 a side, into cl, and the readout follows the sign of
OUTP - OUTN with 3.6 mV of hysteresis (`hyst`). The comparator integrates
the whole low half at the falling edge in zero time, in steps of 0.5 us,
and schedules CMP for the moment that the readout changes, 1 ns before the
rising edge at the latest. The controller samples CMP at the rising edge.
Because the low half is taken equal to the high half that precedes it, the
comparator stops with an error on a clock whose halves differ by more than
1 %. The release leaves every node balanced.

### The output waveform

The output is not a bare triangle. The stage-2 input must carry
x = (cl + cm) I / (cm gm_stage2) to ramp the output at I / cm, and that
voltage changes sign with the chopper. Through the Miller capacitor it
appears at the output as a step of 2 (cl + cm) I / (cm gm_stage2) at every
edge, opposite to the ramp that follows, which settles with about
cl / gm_stage2 (a few microseconds). The step is the right-half-plane zero of
the Miller stage (gm_stage2 / cm). Seen at o1, the same voltage is nearly
constant (o1 = s x), so o1p - o1n sits tens of millivolts off zero, with the
stage-2 offset as a square wave on top. The feedback chopper returns the
step to vg in phase with the offset, which raises the ramp by about 20 %.
With gm_stage2 = 0.84 uS the step is about twice the triangle, and the
ripple is about 2.6 to 2.9 times the bare triangle Gm1 Vos / (2 fclk cm).

### Parameters

| Name | Meaning | Unit | Model bench (each mismatch sample) | calstats (tt, no mismatch) |
|---|---|---|---|---|
| fclk | chopper and calibration clock | Hz | deck | deck |
| gm0 .. gm7 | transconductance of each slice alone | S | in place, small-signal current into a differential short of o1 | as the model bench |
| vos0 .. vos7 | offset of each slice alone, positive makes CMP high | V | in place, operating point with the servo | drawn with sigma |
| cm, cin, cfb | Miller, input and feedback capacitance of one side | F | stand-alone kit devices of the same size | as the model bench |
| cp | other capacitance on one virtual ground | F | in place, vg capacitance less cin and cfb | as the model bench |
| co1 | one o1 node to ground | F | in place, o1 capacitance with the outputs grounded, less cm | as the model bench |
| ro1 | o1p to o1n, every slice enabled | Ohm | in place, small-signal | as the model bench |
| gm_stage2, i2 | one stage-2 input device and its current | S, A | stand-alone device at the levels of the block run | as the model bench |
| vos_stage2 | stage-2 offset referred to o1 | V | line through the nine operating points of the servo | as the model bench |
| cl | load of one output with the readout | F | 4.5 pF plus a stand-alone readout input | as the model bench |
| floor | calibrated ripple of a run without mismatch, peak to peak | V | run with the kit's MOS mismatch coefficients at zero | its own calibrated ripple |
| vos_chop | offset of every slice while the choppers run, inverted by FLP (default 0) | V | not used | not used |
| sigma | offset sigma of one slice | V | not used | kit's threshold mismatch coefficients of the slice inputs, weighted by their share of Gm |
| tidle, trst, tsettle | idle time, RST_N rise, settling after DONE | s | 0, 20 us, 1 ms | 1 ms idle |
| vin | DC input difference (default 0) | V | not used | not used |
| hyst | readout hysteresis, full width (default 3.6e-3) | V | not used | not used |
| fine_step | sampling step in the windows, a divisor of the half period (default 1e-6) | s | not used | not used |

trst defaults to 20 us, or to tidle + 3 / fclk + 20 us when tidle is given,
as in mc_cal. Note that slice 2's parameters are gm2 and vos2, so the stage-2
transconductance and offset are named gm_stage2 and vos_stage2.

Run the model with

    python3 tools/run_model.py --params FILE [--out FOLDER]
    python3 tools/run_model.py --params FILE --draws N --seed S [--sigma V]

The first prints `ripple_uncal_mv` (with tidle > 0), `ripple_cal_mv`,
`cmp_cycle_1` to `cmp_cycle_14` and `flip_word`; the second draws every
slice offset from a normal distribution with $dist_normal from the seed and
prints `ripple_uncal_mean_mv`, `ripple_cal_mean_mv`, `ripple_ratio` and
`draws`. `tests/run_model_tests.py` checks the parameter reader, a
one-slice case against its hand-computed triangle and step, and vos_chop
alone, which gives the same ripple with FLP low and none with the balanced
flip word that calibration then leaves. The draws run at about 140 a second
on one core.

### What it leaves out

The model has no noise, no charge injection or clock feedthrough other than
the floor, no non-overlap time at the chopper edges, and no common mode.
Stage 2 is linear outside calibration, and the pseudoresistors are left out
(their time constant is about 0.1 s). vos_chop is one value for every
slice, while the drawn array's chopping offset may differ from slice to
slice. The comparator has no kickback and no CRST charge injection.
