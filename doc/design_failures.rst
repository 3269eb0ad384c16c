Design failures
===============

Each failure below was met while the first and second cuts were simulated at
tt, unless a corner is named. The figures come from single-corner runs of the
schematic through ``tools/run_bench.py``.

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

Transient stops at clock edges
------------------------------

The 20 ms transient at tt still stops with a timestep too small, with cause
unrecorded. With the current clock it stops most often 2 to 5 us after CAL
falls (1.80 ms), where the vg short and plate short ramps trip their
detectors, and otherwise a few hundred ns after a clock edge, where the main
ramp trips its detectors. Trap and gear, a step limit of 0.5, 2 or 10 us,
trtol of 7 or 100, itl4 of 100, KLU, pivrel of 0.1, gmin of 1e-15, rshunt,
a 10 Ohm feed and an ideal supply only move the stop. Runs outside CI, each a
copy of the design with one block replaced, narrowed it down:

- With a behavioural clock (B sources with the same logic and delays, lines
  driven through 1 MOhm) the deck ran the whole 20 ms at about 11 CPU-s per
  simulated ms.
- With the transistor clock added beside the behavioural one, driving dummy
  capacitors only, it ran 4 ms three times with three step limits.
- With one group of transistor clock lines (input phases, output phases, or
  CALV and CALP) joined to the amplifier and the rest behavioural, the deck
  with its 10 us step limit stopped again within 2 ms, while with a 2 us limit
  each of these ran 4 ms. With CRST alone joined both ran 4 ms. With every
  line joined it stops with either limit.
- Feeding the clock's bias or supply from ideal sources, removing the MIM
  capacitors' series resistance, adding 20 fF to every line, or driving every
  line through 1.5 MOhm from a fast inverter did not remove the stop. A run
  without d_cosim (controller outputs as fixed sources) stopped as well, with
  trouble at node vdd.

So the stop needs the transistor clock's detector chain and its switches on
the amplifier's high-impedance nodes in one Newton system. Its mechanism is
not known yet, and the tran, startup and their rows stay open.
