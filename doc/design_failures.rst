Design failures
===============

Each failure below was met while the first cut was simulated at tt, unless a
corner is named. The figures come from single-corner runs of the schematic
through ``tools/run_bench.py``.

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
are now thick-oxide devices, and the pseudoresistor is two long NMOS in series
whose gate comes from a replica that runs 25 nA at 5000 times their W/L. Its
forward current is about 5 pA, which sets Rb near 6 GOhm at every corner (6.45
GOhm at tt) and leaves a 5 mV shift of the virtual grounds at tt. Because 5 pA
needs seconds to move 20 pF, the chopper clock now holds the vg short (CALV)
for about 25 us after power-up.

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

Transient stops at clock edges
------------------------------

Every transient with the supply fed through 10 Ohm stops with a timestep too
small within the first clock edges, also for the chopper clock alone. With a
1 mOhm feed the amplifier ran 300 us, and the 3 ms calibration run still
stopped at 2.8 ms (tt, 5 CPU-minutes). A 2 pF or 10 pF decoupling capacitor,
looser tolerances, trapezoidal integration and an initial condition on VDD did
not cure it. This is open. The transient benches use the 1 mOhm feed and say so.

Long-channel inputs leave no headroom
-------------------------------------

Long-channel inputs were tried first for their matching. The kit's
long-channel threshold is far below the short-channel one (an NMOS of 2 um by
1 um needs only 0.08 V at ff_hot for 50 nA), which leaves no window for o1 at
ff_hot. The slice inputs are 0.3 um by 0.13 um, which puts o1 inside the window
of about 0.18 V to 0.28 V at ff_hot.

Flicker noise of the short-channel inputs
-----------------------------------------

The unchopped input-referred noise at 10 kHz is 363 nV/rtHz at tt (noise
bench, schematic), against a limit of 80 nV/rtHz. The cause has not been
analysed yet. The 0.04 um2 input devices are the first suspect, because their
flicker corner lies far above 10 kHz.
