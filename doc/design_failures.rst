Design failures
===============

Each failure below was met while the first and second cuts were simulated at
tt, unless a corner is named. The figures come from single-corner runs of the
schematic outside CI.

Switch terminals in the wrong order
-----------------------------------

The slice flip switches and the stage-2 Miller and reset switches were typed
with drain, source and gate in that order, while the kit's MOS subcircuits take
drain, gate, source and bulk. The first stage drew 3 uA and its input gates sat
at 0.59 V. A one-slice operating point with o1 held at VB2 showed it. The
switch lines were reordered.

Gate leakage into the virtual grounds
-------------------------------------

With anti-series diode pseudoresistors the closed-loop operating point put vgp
and vgn at 0.57 V instead of VCMI (0.37 V), so the NMOS inputs took all the
current and o1 sat at 10 mV. A thin-oxide flip switch held on leaks about 1 pA
from its gate into the virtual ground at ff_hot, and the PMOS inputs leak about
0.3 pA per micrometre of width by edge tunnelling. The diode pseudoresistor is
about 4 GOhm at ff_hot but 350 GOhm at tt and 14 TOhm at ss_cold, so sub-pA
currents move the virtual grounds by hundreds of millivolts. The flip switches
are now thick-oxide devices, and the pseudoresistor is a chain biased from a
replica (next section). Because its current limit of a few pA needs seconds to
move 20 pF, the chopper clock now holds the vg short (CALV) for about 25 us
after power-up.

Pseudoresistor replica off by 60 times at ff_hot
------------------------------------------------

The first replica-biased chain (two thin-oxide NMOS of 0.15 um by 4 um, gate
from a wide replica at 25 nA) gave 6.45 GOhm at tt but 0.10 GOhm at ff_hot, so
the gain at 10 Hz fell to 38.6 dB (wide) and 35.9 dB (narrow). Two causes were
found. The narrow chain devices have a lower threshold than the wide replica,
and at ff_hot the replica ran at a gate voltage of 0.7 mV, so it was far from
saturation and its forward current was about 12 times its drain current. A
thin-oxide device of 0.15 um by 4 um also conducts about 0.5 nA at zero gate
voltage at ff_hot, which no replica can correct. The chain is now ten
thick-oxide NMOS of 0.3 um by 4 um, and the replica is 628 fingers of the same
size. Rb is 5.7 GOhm at tt, 7.0 GOhm at ss_cold and 5.9 GOhm at ff_hot
(rb_ohm of the ac testbench).

Second operating point of the virtual grounds
---------------------------------------------

With the chain limited to a few pA, a second operating point exists with the
virtual grounds about 170 mV high. The NMOS inputs then take all the current,
o1 falls to a few millivolts, the PMOS tails open fully and the PMOS input gates
leak more than the chain can carry. Plain operating points landed in it at tt
and ff_hot. Halving the PMOS input width halved their gate leakage and the
shift of the intended state at ff_hot (from 24 mV to 8 mV). The ac, noise and
op testbenches now give start values for the operating point, and the power-up
short selects the intended state in a transient. The state itself is still
there and is on the pending list.

Operating point at ss_cold
--------------------------

Every operating point at ss_cold failed to converge with reltol of 1e-4. With
reltol of 1e-3 and gmin of 1e-14 it converges at all three corners. The
operating points of the calibration configuration (cal_slices of 1 and 4) still
fail at ss_cold, and at tt they come out with the outputs and VCMO near 0 V.

Comparator readout current when parked
--------------------------------------

The parked readout drew 4.2 uA. Its output was pulled to VSS, so the second
input device conducted in reverse from the tail into the output node while the
mirror load stayed on. The PMOS load supply is now cut with ENB as well.

First-stage common mode off its reference
-----------------------------------------

o1 settled 43 mV above VB2, so stage 2 ran at 2.6 times its current and CMFB2
saturated with the outputs at 0.46 V. The diode-loaded CMFB1 pair balances only
if its tail is twice the current that the tail driver needs, and the bias
mirrors were 30 to 50 percent off through drain-voltage mismatch and the
narrow-width effect. The sense-pair tail is now a copy of one slice input with
its cascode, the tail-driver mirror is cascoded, the slice tail is four fingers
of the 0.5 um master, and the CMFB2 tail is half a stage-2 input on VB2. o1 now
sits 15 mV below VB2 and the outputs at 0.598 V, at 1.29 uA from the supply.

First-cut transient stops at clock edges
----------------------------------------

Every transient with the supply fed through 10 Ohm stops with a timestep too
small within the first clock edges, also for the chopper clock alone. A 2 pF
or 10 pF decoupling capacitor, looser tolerances and an initial condition on
VDD did not cure it. With a 1 mOhm feed and gear integration the 3 ms
calibration run stopped at 2.8 ms. With trapezoidal integration one 3 ms run
at tt went through, calibrated in 14 cycles and drew 1.57 uW, but the 20 ms
run of the present circuit stops at 2.0 ms, at the first clock edges after
DONE. The chopper clock alone stopped the same way with the 10 Ohm feed.
Bisection showed that its current-starved non-overlap delays with Schmitt
triggers were the part that stopped it, and they were replaced with chains of
four long-channel inverters, after which the clock alone runs with 10 Ohm. The
whole amplifier still stopped at clock edges. Trapezoidal integration with
chgtol of 1e-18 and abstol of 1e-15 and controller output edges of 2 ns carried
a 4 ms run at tt through calibration (14 cycles), at about 2.9 CPU-minutes per
simulated millisecond. The 1.55 uW drawn in that run does not describe the
amplifier, because its outputs had collapsed to about 30 mV of common mode. The 20 ms run of the sign-off still
stops at 8.0 ms. This is open. The transient testbenches use the 1 mOhm feed
and say so.

Long-channel inputs leave no headroom
-------------------------------------

Long-channel inputs were tried first for their matching. The kit's
long-channel threshold is far below the short-channel one (an NMOS of 2 um by
1 um needs only 0.08 V at ff_hot for 50 nA), which leaves no window for o1 at
ff_hot. The slice inputs are 0.3 um by 0.13 um, which puts o1 inside the window
of about 0.18 V to 0.28 V at ff_hot.

Flicker noise of the short-channel inputs
-----------------------------------------

The unchopped input-referred noise at 10 kHz is 550 nV/rtHz at tt (noise
bench, schematic, after the PMOS inputs were halved; 363 nV/rtHz before),
against a limit of 80 nV/rtHz. The cause has not been analysed in full. The
small input devices are one suspect, because their flicker corner lies far
above 10 kHz. The thick-oxide flip switches are the other, since they sit in
series with each input gate and their resistance, about 81 kOhm at tt and
126 MOhm at ss_cold by estimate, adds its thermal noise at the gate.

Headroom at ff_hot
------------------

The op testbench gives -41 mV of VDS - VDSsat for the slice NMOS inputs at
ff_hot and -40 mV at ff, 70 C and 1.1 V. o1 sits at 222 mV, and the NMOS input
and cascode need two PSP saturation voltages of 143 mV each. By the plan's rule
of 3 UT per device the margin is +13 mV. The cascode bias and the o1 level have
not been changed yet.

Feedback chopper shorted by its own node names
----------------------------------------------

The feedback chopper was placed as ``xchfb FBP FBN fbp fbn``. SPICE node names
ignore case, so both sides of the chopper were one node and Cfb hung directly
on the outputs. The feedback was never chopped, and in CAL the calibration
switches tied both outputs to VCMO. A margin run of the calibration
configuration found it (CMFB2 loop gain of one at 180 degrees). The inner
nodes are now cfbp and cfbn.

Chopper clock cost and edges
----------------------------

The clock of 135 minimum-size MOSFETs set the cost of the transient. It was
rebuilt as one ramp slewed at 25 nA with two detector thresholds for the
non-overlap and long thick-oxide drivers, 84 devices in all. Long thin-oxide
inverters first drew 7.7 nA at tt and 78 nA at ff_hot through gate leakage,
so every gate but the bias mirrors is thick oxide.

Clock lines kicked past the rails
---------------------------------

The long-channel drivers (0.3 um by 4 to 16 um) coupled their own input edge
into the line through their large gate-drain capacitance before their weak
current could answer. Full-circuit transients at tt showed PO1 at -0.53 V,
PO2B at 1.70 V and PI1B at 1.61 V at every clock edge, CALVB at -0.45 V and
CRST at 1.56 V at the calibration release, and the drain junctions of the
drivers forward biased. Slower sharpeners had not cured it. Each line is now
driven by a current-starved inverter: a short switching pair at the output and
a long, always-on limiter between each switch and its rail, so the input sees
only the small Miller charge of a 0.45 um device. In the clock block bench
every line stays within 30 mV of its rails at tt, ss_cold and ff_hot, and
every edge lies between 20.0 and 49.3 ns, CALV included (20.9 to 44.4 ns), so
CALV no longer needs its 10 ns edge. CALVB drove nothing and was removed.
The clock has 104 devices.

Bare o1 during the non-overlap
------------------------------

With 250 ns to 600 ns of non-overlap the output chopper leaves o1 floating,
and the first-stage current swung it by up to 0.6 V at every clock edge.
0.5 pF on each o1 node holds it.

Operating point without start values
------------------------------------

Every operating point of the closed amplifier failed at tt and fell back to
ngspice's transient operating point, which printed a state with vg 0.45 V
high and o1 near 0 V. The cause was the middle node of an off thick-oxide
PMOS stack in the chopper clock's equalizer gate, which has no conductance at
all at DC; the request and phase-1 gates had the same kind of stack. A shunt
of 1e15 Ohm on every node stood in for a fix at first. The gates are now
transmission-gate selectors (CRST follows CLK during CAL and CALV outside it,
the request follows CLK unless CALP holds it), so every node is driven in
every state. op, ac and noise now converge with no shunt and no start values:
ac at tt, ss_cold and ff_hot in both modes and in the calibration
configuration at tt and ff_hot, noise at all three corners, and op at all
three corners once it may take 1000 Newton steps and 200 source steps
(``itl1`` and ``itl6``), as ac already did, and runs with the default abstol.
With abstol of 1e-15 the op at ss_cold converged in the testbench's own
netlist but not in the sign-off netlist, whose elements come in another
order. The calibration configuration at ss_cold still fell back to a
transient operating point, which did not finish (see Miller plates without a
DC level in calibration).

Input gate leakage
------------------

Slice NMOS inputs of 4 um2 leaked 0.89 pA into each virtual ground at ff_hot,
over the 0.5 pA budget, because their gate current rises at the low drain
voltage that the cascode leaves. Inputs of 2 um2 leak 0.32 pA.

Headroom at ff_hot with the planned o1 level
--------------------------------------------

An o1 of 0.21 V at ff_hot, from 3 UT per device, gives a negative margin
against PSP's saturation voltage of about 4.2 UT. The stage-2 inputs run at
about 160 times the slice density instead, which puts o1 at 0.32 V at ff_hot.

Comparator readout
------------------

A cross-coupled load of 1.1 times the diodes lost its latch at ff_hot, and
the output stage sat at mid-supply drawing 2.8 uA. Loads of 1.2 times and
2 um inputs hold it. The disabled comparator's floating load nodes stopped
the ac operating point at tt, so they are parked low with ENB.

Second-cut transient stops at clock edges
-----------------------------------------

The 20 ms transient at tt stopped with a timestep too small, cause
unrecorded, most often 2 to 5 us after CAL fell (1.80 ms) and otherwise a
few hundred ns after a clock edge. Trap and gear, step limits of 0.5 to
10 us, trtol, itl4, KLU, pivrel, gmin, rshunt, the supply feed and
replacing blocks by behavioural copies only moved the stop.

Cause, found outside CI with ngspice's debug output (``set ngdebug``) and a
wrapper library around the kit's PSP evaluation function that reported NaN
residuals and terminal voltages beyond the rails (an experiment, not part of
the project): the solution became NaN in the Newton iterations of the step
that failed. The iterations had thrown the detector outputs, the clock lines
and the driver-internal nodes 3 to 9 V past the rails, then the amplifier's
nodes to megavolts, where the model's gate-current and junction terms gave
NaN. The kit's PSP models have no voltage limiting, unlike SPICE's own MOS
models, and ngspice starts the iterations of each retried, shorter step from
the last iterate, so once it was NaN every shorter step failed as well. The
iterations ran away wherever a fast stage (microamps into a few fF) switched
inside a long step: the clock's ramps are linear, so nothing curves while
they approach a detector threshold, and the step had grown to 0.2 to 0.7 us
when the detector and every stage after it flipped within one step.

A second cause: ngspice 45 computes the corners of a periodic PULSE from its
period in floating point and loses the end of some rising edges as
breakpoints. A deck with the bench's CLK source into 1 kOhm and 10 fF stepped
from 700.000 us straight to 700.146 us, and with other delays other edges
were lost; in the transient a 1 us step then spanned the CLK edge and every
stage that it drives (a stop at exactly 0.7 ms at ss_cold).

Fix: every chain of stages in the clock starts from an RC curve of a few
hundred ns (the phase ramp is now the request filtered through an always-on
transmission gate of long devices and 300 fF, and the same filter follows
the detector of each slow release ramp), whose curvature makes the
truncation-error control hold the step near 40 ns while the stages after it
switch. The detectors of the slow release and
power-up ramps carry 200 fF, so that they move less than 1 V in a long
step, the phase detectors 50 fF, and after the RC curve the slew rises stage
by stage (about 20 V/us, then 120 V/us, then the line driver). Capacitors on
the stages alone were not enough: linear slews do not curve, the step stayed
at 0.2 to 0.7 us, and a medium stage overshot to -3.2 V at ss_cold. The last
inverter of each complementary pair is left unloaded, because with 20 fF on
it the NMOS and PMOS gates of the chopper switches turned off 10 ns apart and
their uncancelled charge kicked the floating Cin plates and vg by 5 mV at
every edge. The testbenches take CLK from a PWL that lists every corner of
every period (bench/lib/clock_pwl.inc, generated by tools/clock_pwl.py). An
intermediate version, without the RC curve after the release detectors,
stopped the startup testbench at ss_cold in a 2 us step across the release
of CALP; a 1 us step limit hid that and was taken out again once the RC
curve was there. The startup supply ramp is still written in 0.5 us steps: a
single straight ramp still stops at ss_cold near 3 us.

The RC curves were first made with the kit's high-resistance poly resistor
(1.33 MOhm). Its model warned that the voltage across it exceeded its vmax
in the Newton iterations, and the operating points of ac and noise at
ss_cold and of the calibration configuration at tt no longer converged (the
sign-off run of 0243652). Transmission gates of long thick-oxide devices
(8 um NMOS, 3 um PMOS) give the same curve and converge.

Output common mode creeping after power-up
------------------------------------------

The startup testbench at tt settles in 260.8 us, against 250 us. The bias is
settled within 30 us, but after the power-up hold releases the vg short (about
33 us after the supply) the o1 and output common modes creep up for about
260 us, and the output common mode idles about 80 mV above VCMO until the
calibration shorts vg again. vg keeps the offset of about 20 mV above VCMI
that it had at the release, and the pseudoresistors need about 0.1 s to remove
it. A longer hold (4.5 pF instead of 1.5 pF) was tried earlier and stopped the
transient at its release. This is open.

With the paced clock the startup testbench runs at every corner (ss_cold
settles in 288.6 us, sign-off run of fe43bf7), but at tt and ff_hot o1's common mode is never within
10 mV of its idle value: during each non-overlap, while the input chopper
leaves the Cin plates floating and the output chopper leaves o1 unloaded,
the plates and vg drift down by about 8 mV and o1 rises by up to 70 mV, and
the idle o1 level sits about 70 mV above the old clock's. The kick at the
start of each non-overlap shrank from 5.6 to 2.8 mV when the complementary
gates were aligned (see the transient stops above), but the drift is not
explained yet. At first the bias lines VCN and VCP moved 12 mV with it;
1 pF on each now holds them within 3 mV.

The offset of vg came from a power-up hold that ended before VCMI had
settled, which is resolved, and the slow creep at ss_cold comes from VCMO,
which is still open (see the two sections below). The non-overlap glitch
is still there (16 to 26 mV on o1 in the last idle period, back within
2 us), but the startup measure now blanks 5 us after every phase-line
edge, so the glitch no longer counts as a level that has not settled.

Power-up hold shorter than VCMI's settling
------------------------------------------

While the vg short is held, VCMI drives both virtual grounds (about 42 pF)
through the 1/gm of its replica diode (0.56 MOhm at tt, a time constant of
22 us at ss_cold to 26 us at ff_hot). The hold timer charged 1.5 pF from a
bias unit of 25 nA and released vg 27 us after the supply's 90 % point at
tt, with VCMI still 13.7 mV above its final value. vg kept that error
(14.3 mV against VCMI 50 us later), and o1 sat about 60 mV below VB2 until
calibration shorted vg again. A timer of a quarter current (four bias units
in series) released at 87 us at ff_hot with VCMI 1.06 mV off, because the
timer's inverter trips earliest there.

At ss_cold the supply ramp kicks vg to 0.48 V through Cin, and the vg
short of 0.3 um width discharges it only by about 60 us (vg still 190 mV
above VCMI at 20 us), so VCMI's own settling starts late there.

Fix: the timer charges 7.5 pF from the same bias unit, which releases the
short at 104 us at ff_hot, 126 us at tt and 162 us at ss_cold, with VCMI
within 0.8 mV of its final value (0.77 mV at ff, 1.1 V and 70 C, where
the inverter trips earliest, in a run with the stronger VCMO divider
below). A vg short of 0.9 um drained the kick by
40 us at ss_cold and left VCMI within 0.11 mV there, but together with the
stronger VCMO divider below it cost the ac testbench the operating point of
the calibration configuration with four slices at tt, so the short stays at
0.3 um. startup reports the error of vgp and vgn against VCMI 5 us and
50 us after the release as an own row of at most 2 mV. The error is read 5 us after
CALV falls, because the opening switch kicks VCMI by about 1 mV for a few
hundred ns, which a first version read at the crossing of CALV as a 1.6 mV
error at tt.

The timer first ran from a fifth of the bias current (five bias units in
series, or one device of 1 um by 20 um) into the same 1.5 pF. The op
testbench then lost its operating point at ss_cold and ff_hot (gmin and
source stepping failed, and the transient operating point landed in the
state with vg 50 to 70 mV high), while the startup runs were fine. The
likely reason is that gmin holds the timer's node low in the first steps
of gmin stepping, so the timer current decides at which step the hold and
release chain flips. This was not traced further. A capacitor sets no DC
condition, so the larger capacitor leaves the operating point as it was.

Slow output common-mode reference at ss_cold
--------------------------------------------

VCMO comes from four stacked diodes of 0.15 um by 10 um, which carry 0.46 nA
at tt and 9 pA at ss_cold. During the power-up hold VCMO also holds the Cfb
plates, so at ss_cold it is still 230 mV low 110 us after the supply, and
with the hold of 162 us it settles only 214 us after the supply's 90 %
point. The output common mode, which follows VCMO through CMFB2, is still
moving at the end of the idle window, and startup reads 390 us at ss_cold.
The plates also carry the wrong charge into the release, which leaves vg
1.6 mV above VCMI 50 us later. This is open.

Two diodes of 0.15 um by 40 um (4 nA at ss_cold, 14 nA at tt and 29 nA at
ff_hot, 17 nW at tt) settle VCMO within 35 us of the supply's 90 % point at
every corner, and with them startup read 134.6, 159.1 and 165.5 us at tt,
ss_cold and ff_hot, with vg_release_error at 0.31, 0.80 and 0.37 mV. The
op testbench converged with them at all three corners, and so did the ac
testbench (wide, narrow and, except at ss_cold, the calibration
configurations). But the operating point of the func testbench at ss_cold
then failed (too many iterations without convergence, no time point),
which the old divider passes, so the change was taken out. Like the
timer above, these diodes sit on a knife edge of the operating points.
With a five-unit timer they stopped the startup testbench at ss_cold with
a timestep too small at 14.3 us, while no node moved faster than 0.14 V/us,
and diodes of 0.3 um by 40 um cost the op testbench its operating point at
tt. A stronger VCMO needs start values or a defined start in the
testbenches that take an operating point, or a divider that the solver
finds as easily as the present one.

A second attempt took the same two diodes after the transient testbenches
had moved to gmin of 1e-14, which the extracted array needs. The func
operating point at ss_cold then converged (20 us harness, ss_cold, tt and
ff_hot), startup at ss_cold read 159.1 us, and ac at ss_cold and ff_hot met
every row, but on the extracted array the op testbench at tt and the ac
calibration configuration with one slice at tt lost their operating points.
A third attempt with longer diodes (0.15 um by 60 and 80 um) read 154.2 and
148.5 us at ss_cold, and the ac calibration configuration at tt still found
no operating point, also with gmin of 1e-13 or 1e-15 or without noopiter.
The four-diode divider stays, and startup at ss_cold stays open (runs
outside CI of the extracted array, main after 0d8d4c8).

Startup measure blind to the settled circuit
--------------------------------------------

The startup measure compared every waveform with its mean over the last
idle clock period. In each non-overlap o1's common mode rises by 16 to
26 mV and comes back within 2 us, so o1 never counted as settled at tt and
ff_hot, although the circuit had settled. The measure now compares o1's and
the outputs' common mode with the same time within the last clock period,
and skips 5 us after every edge of the chopper's phase lines, taken from
the lines themselves so that the edge at the power-up release, which is not
tied to CLK, is skipped too. Where only the matching time within the last
period falls in a skipped window (during the power-up hold, which has no
edges), the level must be within 10 mV of the level before those edges or
after them. On a test case that settles at 211 us, skipping those points
read 209.9 us and comparing them with the glitch read 212 us. The biases
are still compared with their mean at every point.

Gain window lost at the end of the run
--------------------------------------

A 20 ms run with a behavioural clock, made outside CI, reached 20 ms, but its
gain and power measures failed, because ``window_end`` looked for the time of
the window end and the last time point fell a rounding error short of it. The
measure now looks 1 ns early, and the test case ``window_end_rounded`` (a run
that ends 0.5 ns short of the window) gives 40.0 dB and 1.2 uW, where the old
measure failed it.

Transient stops at the decisions with mismatch
----------------------------------------------

Every transient before mc_cal ran without mismatch, where no group has an
offset and the comparator never changes its decision. The first mc_cal deck,
with trapezoidal integration and a 10 us step limit, stopped with a timestep
too small in two of four samples at tt (seeds 1 to 4). In sample 1 the latch
node da had drifted by 18 mV over steps of 2.5 to 5 us, 5 us after a falling
CLK edge, and the step in which the latch began to regenerate failed. A run
that saved every node showed nothing moving faster than 0.03 V/us at the last
accepted point, so the Newton iterations of the next step ran away from
there. The cause is the one of the second-cut stops (above): the kit's PSP
models have no voltage limiting, and ngspice's OSDI interface evaluates each
device at the last iterate, with no predictor of its own, so once one
solution fails every shorter retry starts from the diverged iterate.

Capacitors of 100 fF on the latch nodes (a regeneration of about a
microsecond), 100 fF on the mirror output and 100 fF and 50 fF on the two
inverters did not remove the stops on their own: sample 1 then stopped at
2.565 ms, and sample 3 at 1.601 ms, 1.4 us after CAL rose, in the clock's
plate chain (plate_sense_b moving at 4.8 V/us at mid-supply in steps of
55 ns). On these two samples, run outside CI, itl4 of 50 and of 4 stopped at
the same times, gear alone passed the CAL entry of sample 3 but stopped
later (2.661 ms), and a 1 us step bound with trapezoidal integration ran both
samples through (109 CPU-s for 3 ms, about 36 CPU-s per simulated ms). With
the bound, 14 of 16 samples ran to the end, but sample 15 stopped 10 us after
CAL fell, in the release chain, and sample 16 1.46 us after CAL rose, in the
CAL entry chain, where the steps are already far below 1 us. Gear with the
1 us bound ran both of those samples to the end (266 CPU-s each, including
the eight operating points of the slice offsets).

Fix: the comparator keeps its paced latch and output stages, and the
transients with mismatch (mc_cal and psrr) integrate with gear and bound the
step at 1 us. psrr first kept trapezoidal integration with the bound, with
which its 8 samples at tt ran to the end, but the two samples of a run at
ss_cold stopped 14 and 16 us after CAL fell, in the release chain. The
transients without mismatch (tran, func, startup) keep trapezoidal
integration. All 16 samples of mc_cal at tt then ran to the end,
and so did the first two samples at ss_cold (calibration only, outside CI),
whose 14 decisions equal those of the same seeds at tt. CMP settled at most
48.2 us after the falling CLK edge at tt, in a cycle whose group had 72 uV
of offset and whose CMP changed twice, and at most 25.4 us after it at
ss_cold, within the half period of 50 us. With gear and the bound,
calibration costs about 63 CPU-s per simulated ms, the idle chopping before
it about 42 and the chopping after DONE about 30 (one sample timed outside
CI with ngspice's rusage while other runs shared the machine). Over the
first 3 ms of samples 1 and 3, gear cost 136 CPU-s against 109 for
trapezoidal integration, both with the bound.

Servo of the slice offsets with the wrong sign
----------------------------------------------

mc_cal reads each slice's offset from an operating point with that slice
alone and a servo from the outputs across the virtual grounds. CLK is low at
the operating point, so the output chopper crosses and OUTP falls as vgp
rises, and the first servo was positive feedback. With a loop gain of 1,
ngspice found the unstable balance in most operating points (its values were
right), and one slice settled with the outputs railed and vgp 0.6 V below
VSS. With a gain of 0.01 every slice read the servo's limit of 11 mV with
the wrong sign, which the decision count showed as 6 to 10 wrong decisions
in every sample. The servo now has the sign of negative feedback, and the
measure fails on any slice that reads beyond the servo's 12 mV.

Output common mode after calibration at ss_cold
-----------------------------------------------

In the func testbench at ss_cold (no mismatch), the output common mode rose
to 1.01 V, 490 mV above VCMO, within 15 us of DONE and stayed more than
50 mV off for 318 us, while o1 fell to near 0 V and vgn kicked to 0.5 V (run
outside CI of fe43bf7). The gain in the window, 1.1 ms after DONE, was still
39.90 dB. tt and ff_hot stay within 48 mV of VCMO after DONE. At DONE the
four slices that the last calibration cycle left off are enabled again, as
the release sequence reconnects the Miller capacitors.

With the comparator's pacing capacitors (sign-off run of 8c9e7d1) the jump
is 322 mV, and the output common mode then stays 283 mV above VCMO to the
end of the run, with the gain at 39.83 dB. vg's common mode leaves the
release 4.8 mV above its level in CAL and o1 about 15 mV below, and CMFB2
does not bring the outputs back. CMFB2 senses the outputs through 0.5 pF
capacitors whose sense node takes its DC level from pseudoresistors, so a
charge that the release pumps onto that node would shift the regulated
common mode until the pseudoresistors bleed it away, which takes far longer
than the run at ss_cold. That is the likely mechanism, but the sense node
was not saved in these runs, so it is not shown. The comparator takes no
part in the release, so its capacitors moved the release's timing or its
charge only indirectly. This is open.

Narrow-mode operating point of the ac testbench at tt
-----------------------------------------------------

With the comparator's pacing capacitors in place, the ac testbench at tt in
narrow mode lost its operating point (the sign-off run of d5fee1c): plain
Newton iterations, gmin stepping, source stepping and the transient
fallback all failed, while wide mode and the other corners converged as
before. The capacitors add no DC path, only nodes, so the start of the
iterations decided it. The testbench now starts from gmin stepping
(``noopiter``), and all its operating points converge again with the same
figures as before (40.03 dB, 213.8 Hz and 87.22 deg at tt in narrow mode),
except those of the calibration configuration at ss_cold, which did not
converge before either.

Slice array layout
------------------

The notes below were met while the slice array was drawn. DRC, LVS and the
extraction were run through the array's own configuration.

**Implant notches in the thin PMOS row.** The first drawing covered each
slice's thin PMOS with a pSD rectangle sized from a fixed 0.18 um margin. The
PCells of the 0.15 um devices reach 0.04 um past it, so a notch of 0.04 um
was left at the end of each slice's group (pSD.b, 0.31 um, eight places). The
group's implant is now the bounding box of the PCells' own pSD.

**Metal1 landings under the minimum area.** The Via1 landings at the foot of
the source and drain strips were 0.29 um squares. On the 0.15 um and 0.3 um
wide devices the strip lies inside the landing, so the metal was 0.084 um2
against 0.09 um2 (M1.d, 160 places). The landings are now 0.31 um squares.

**Metal3 off the 5 nm grid.** A net with a single terminal in a channel got a
short track centred between two coordinates, which put its ends off the
5 nm drawing grid (44 places). Every coordinate and every device origin is
now snapped to 5 nm.

**First floorplan at 19,456 um2.** The first cut set the PMOS islands side
by side in one 263 um row and the thin devices of all slices in two rows
whose slices did not line up, so the Metal3 tracks ran the whole width and
the channels took 37 to 49 tracks. The two units of an island are now stacked
(the upper one shifted by 0.5 um so that their Metal2 drops stay apart), and
each slice's thin NMOS and thin PMOS share one 22 um column. The array
measures 177.4 by 67.1 um (11,908 um2).

**PMOS input centroids 0.25 um off the centre.** With the upper unit of each
island shifted by 0.5 um, the right half of the PMOS array was first drawn as
a mirror image of the left. The mirror turns the shift around, so each
input's two units averaged 0.25 um to one side of the array centre, and the
two inputs of a slice sat 0.5 um apart. The right-half islands are now
translated copies with their two units swapped, which puts every input's
centroid on the centre and keeps every unit in one orientation. The drawing
script now computes the centroids and stops when one is more than 5 nm off.

**Calibration operating point without the estimated wire loads.** In a copy
of the models configuration that simulates the extracted array, the ac
testbench at tt found its operating points in normal operation and with one
slice in calibration, but not with four slices: gmin stepping, source
stepping and the transient fallback all failed, and the run hit its 8-minute
time-out. The same deck run directly in ngspice gave the same failure with
the schematic array once its estimated wire loads were removed, converged
with them (71.25 deg for CMFB1), and converged on the extracted array with
its capacitors removed (70.10 deg). Capacitors carry no DC current, so the
likely cause is the order in which the solver works through the matrix, and
the operating point of the four-slice calibration configuration is marginal
at tt, as it already was at ss_cold. This is open.

Offset from uneven gate tracks in the drawn array
-------------------------------------------------

The first drawing packed each row's Metal3 channel by left edge alone. A
slice's gate tracks run the length of their row, and they landed beside
whatever net of the slice came next: in slice 0 gp lay beside the tail
(34.9 fF) and gn beside dp1 (31.0 fF), against 3.5 fF from gn to the tail,
and the NMOS channel had the same kind of unevenness. mc_cal without mismatch
on that extraction read 88.77 mV of uncalibrated ripple, with vgp 1.1 mV above
vgn and o1 32 mV apart through the idle chopping, against 0.99 uV on the
schematic, and a calibrated floor of 0.33 mV against 0.85 uV (CI run of
085ef2a, and a schematic run outside CI). The operating points of a slice
alone read no offset, because the error needs the chopping, and the offset
flips with FLP like a device offset, so calibration cancelled most of it and
no row failed. It was found by reading the uncalibrated ripple of the run
without mismatch, and the neighbours of each gate track in the extraction.
Each slice's tracks now get channel tracks of their own in a mirrored order
(tail, dp1, gp, gn, dp2 under the PMOS row; dn1, gp, gn, dn2 under the NMOS
row) that no other net reuses. gp and gn of a slice now differ by at most
5 fF, the array grew from 11,908 to 12,132 um2, VIP and VIN gained 72 and
63 fF beside the static FLP lines (vg_cap 1.158 pF at tt against 0.918),
and the same run reads 4.84 mV uncalibrated and 0.054 mV calibrated (signoff
sim at tt outside CI). On the re-routed extraction the noise testbench at tt
and op at ss_cold found no operating point from plain Newton iterations and
fell back to a transient one. Both now start from gmin stepping, as ac
already did, and converge at tt, ss_cold and ff_hot (64.32, 70.37 and
62.99 nV/rtHz). In the CI run of 47f32eb, psrr's mismatch sample 3 stopped
with a timestep too small at 1.8086 ms, 8.6 us after CAL fell, in the clock's
release chain, like the stops of the second cut. The same sample ran mc_cal
to its end, and every psrr sample had run on the array as first drawn. This
is open.

Miller plates without a DC level in calibration
-----------------------------------------------

Both ac runs of the calibration configuration at ss_cold fell back to a
transient operating point and used their whole time-out of 8 minutes.
Operating-point decks of the same netlist (in build/, with the iteration
limits of the testbench) showed dynamic gmin stepping converging down to a
diagonal gmin of about 7e-14 S and failing below it. Two diagnostic runs with
a shunt of 1e11 and 1e13 Ohm on every node converged, and differed most at the
stage-2 Miller plates, the drains and tails of the disabled slices and
CMFB2's sense node. Of the changes tried, only closing the input-side Miller
switches (XSA1 and XSA2 of stage2) let the operating point converge. It still
failed with the comparator disabled, with a start on the comparator's latch
nodes, with a start on the Miller plates (``.nodeset``, which gmin stepping
drops after its first step) and with the output-side Miller switches closed.
The comparator's latch is not the cause: with the outputs equalized by CRST
it rests at its balanced point (da and db at 0.75 V at ss_cold), and that
point converges.

In CAL the Miller switches are open and the input-side plates float by
design, so that each capacitor keeps its voltage. At 0 C the only DC path to
them is the subthreshold current of a switch with its gate at 0 V and
junction leakage, a few femtoamperes, so the node's conductance is far below
every other node's and Newton does not converge on its voltage. At tt and
ff_hot the same plates converged only slowly (42 s for each run at tt).

Fix: the ac testbench ties each input-side plate through 1 TOhm to a unity
copy of its stage-2 input, which is the plate's level in normal operation. The
copy draws no current from the amplifier, and 1 TOhm against the 40 pF is
open above 4 mHz, so a Miller switch that failed to close would still show in
the normal-mode margins. The circuit is unchanged. All six runs of the
calibration configuration now converge from gmin stepping, in 5 to 18 s each,
and the normal-mode figures at ss_cold are as before (40.10 and 40.04 dB,
1004 and 190.7 Hz, 76.56 and 87.11 deg).

On the extracted array the one-slice configuration at tt again found no
operating point through 1 TOhm and used its whole time-out in CI (run of
286d581). With 10 GOhm, still open above 0.4 Hz against 40 pF, all six
calibration runs converge at tt, ss_cold and ff_hot on the extraction, and
the figures equal those of the runs that converged with 1 TOhm (86.09 and
68.10 deg for CMFB1 at tt).

Slice operating points of mc_cal at ss_cold
-------------------------------------------

The operating points of a slice alone with the offset servo still fall back
to a transient operating point at ss_cold, which costs minutes for each slice.
The cause is not the Miller plates above, because CAL is low at these
operating points and the Miller switches are closed. In an operating-point
deck of slice 0 of one mismatch sample, dynamic gmin stepping reached the
testbench's gmin of 1e-12 S and failed at the last step without it. Runs with
a shunt of 1e11 and 1e12 Ohm on every node (diagnosis only) converged and
differed most at the tails and PMOS drains of the seven disabled slices (up to
0.35 V) and at CMFB2's sense node, which only leakage defines at 0 C. That
operating point converged with a gmin of 1e-14 and with the ac testbench's
options (gmin of 1e-14, 1000 Newton and 200 source steps, gmin stepping
first), but failed with gmin of 1e-14 and gmin stepping first, so the result
hangs on the path of the iterations. A loop over all eight slices of two
samples with gmin set to 1e-14 in the control section failed on every slice.
No robust start has been found yet. This is open.

Loop sign of the real-number model
----------------------------------

The first cut of the model diverged within a few clock periods. The feedback
chopper had been given the sign of the input chopper, but the Miller stage is
non-inverting from the o1 current to OUTP - OUTN, so that sign closed a
positive loop. The model's feedback chopper now pairs vgp with the opposite
output, as `almslice_amp` crosses it, and its idle waveform then followed the
transistors' of mc_cal sample 1.

Model deck and stand-alone devices in one netlist
-------------------------------------------------

With the stand-alone stage-2 device and slice input in the model deck itself,
every operating point of a slice alone on mismatch sample 2 of the extraction
lost gmin and source stepping, also with those devices held at fixed levels
or at 0 V, while mc_cal's deck converged on the same sample. The stand-alone
devices now run in a deck of their own (`bench/model_devices.sp`) at the
levels that the model deck prints.

Calibration with CAL low after the block analyses
-------------------------------------------------

With the nine operating points and eleven ac analyses of the model deck ahead
of its transient, sample 1 of the extraction calibrated with its CAL line at
0 V: the controller stepped and set FLP, but CMP never rose. The transient now
runs first, and the block analyses hold CAL and FLP low through 1 Ohm. The
cause of the low CAL line is not found.

Stage-2 offset through the weak servo
-------------------------------------

The servo of the slice offsets has a gain of 0.01, so it leaves the outputs
100 times the offset apart, and stage 2's gain is only 64 to 71 on the
extraction. The stage-2 input difference alone then misread the stage-2
offset. A straight line through the nine operating points now gives the
offset at balanced outputs.

Floor run stopped in the release chain
--------------------------------------

On mismatch sample 4 of the extraction, the model bench's floor run (the
kit's MOS mismatch coefficients at zero) stopped with a timestep too small at
1.71028 ms, 10 us after DONE (run outside CI of 114af15), as the second-cut
transients did at clock edges. The next version of the deck, which reads Co1
with vg shorted, ran the same sample to its end. A transient of the model
bench that stops now runs once more under a 0.8 us step bound, and the bench
prints how many did.

Co1 reading on mismatch sample 2
--------------------------------

The slice operating points of mismatch sample 2 of the extraction converge
only through ngspice's transient fallback. When the model deck shorted vg
through 1 F while it read the o1 load (as calibration shorts vg), that
fallback failed with a timestep too small and the reading came out NaN (run
outside CI of 5a4ca3e), and the sample also outlasted the bench's
60 minutes beside eight other runs. The deck reads Co1 without the vg short
again, as in 114af15, where sample 2 ran to its end, and the bench's time-out
is 120 minutes. Without the short Co1 reads 1.1 to 1.85 pF over the four
samples, so the comparator of the model sees a Co1 that the vg short would
have set near 1.05 pF.

Rerun note voided by signoff
----------------------------

In the CI run of e584cab the floor run of mismatch sample 4 stopped with a
timestep too small at 1.71 ms, and its rerun under a 0.8 us step bound ran
to its end and gave 1.534 % of error. The bench's progress line quoted
ngspice's error line, and signoff voids a run whose output holds such a line,
so model_agreement read one of four samples without a value and failed. The
progress line now gives only the time of the stop and names the kept
`stopped.log`. This change was not run in CI before it was committed.

Whole CI outlasted two hours
----------------------------

The CI run of e584cab was stopped at its limit of 7,200 s, in the faults
stage. Its spec stage alone took 5,465 s on 8 cores (37,400 s of single-run
time: psrr 14,233, mc_cal 10,953, model 4,991, func 4,012), and its tail was
model sample 2, whose calibration transient, block analyses and floor ran
one after another for 1,953 s. The stage-2 equalizer fault then runs the
four model samples again. A sample of the model bench now runs its
calibration transient, its block analyses in two runs (slices 0 to 4, and
slices 5 to 8 with the stand-alone devices) and its floor side by side on
one mismatch draw, so that it takes the time of its longest run.

With that, the CI run of 8d334bd took about 115 minutes on 8 cores: its
spec stage 5,770 s with every core busy nearly throughout (the single runs
add up to about 44,400 s), and its faults stage 1,007 s, in which signoff
reruns model_agreement for the stage-2 equalizer fault with two samples at a
time, and the two block runs of sample 2 (679 and 635 s, slice operating
points through ngspice's transient fallback) were its tail. The block
analyses now go in three runs of three points. Listing the benches longest
first did not change the order in which the runs start: a CI run of
9ea4d57, stopped after ten minutes, had started ac, noise, startup, tran,
func and mc_cal first as before, which follows the order of the
specification's rows, so the benches stand in their first order again.
The whole run stays bound by its CPU time, which neither change lowers:
the CI run of 178c99e took 108.3 minutes (spec stage 5,530 s, faults
stage 905 s). A cut at that depth is still open (pending: cpu_budget); the
slice operating points that reach a solution only through ngspice's
transient fallback make most of the model bench's block time on sample 2.
