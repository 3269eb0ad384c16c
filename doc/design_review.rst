Design review findings
======================

This table follows the findings DR1 to DR11 of the design review of the
almslice plan, three later cases (R1 to R3) that were found by reading the
plan and the specification, and the findings DR12 to DR22 of the review of the
first cut, with DR23, DR24, DR29, DR33 and DR34 of the review of the second cut. Each row
gives the fix that was built or the reason why there is none yet, the run
that covers it and its status. A row
whose test is not built yet, or whose figure is not met, is on the pending
list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 16 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - critical
     - Charge left on vgp and vgn when calibration ends acts as a
       first-stage offset that bleeds away only through Rb.
     - In CAL the Cin input plates are tied to INN, the Cfb output plates
       are held at VCMO and vgp, vgn are shorted to VCMI. CAL falls first
       (outputs equalized, Miller caps back), then CALV after a delay
       designed for about 5 us (vg short opens), then CALP after a second
       one (plates reconnect, choppers run). The delays were not measured.
     - mc_cal with and without a 2 mV input during calibration
     - mc_cal on two samples with a 2 mV DC input, outside CI: the same
       decisions and flip words, and a calibrated ripple of 20.9 and
       15.2 mV against 19.2 and 5.7 mV without it (13.1 mV without
       mismatch), the step of the 200 mV output at each chopper edge
   * - DR2
     - critical
     - A stack with both tails leaves no headroom at ss_cold and 1.1 V.
     - Slice without the NMOS tail, NMOS inputs on VSS biased from VCMI,
       CMFB1 on the PMOS tails, stage 2 as an NMOS common-source pair.
     - op testbench (rows headroom and headroom_ff_1v1 of the project's
       configuration); ac at ff_hot
     - met at every corner on the extracted array (op), and on the
       schematic at the crossings ss and ff at 1.1 V and 70 C, ss at 1.3 V
       and 0 C and the passives' corners against the transistors' (op of
       config/crossings.toml outside CI, 17.8 mV at ff, 1.1 V, 70 C)
   * - DR3
     - major
     - A low Rb puts a high-pass into the feedback factor and lowers the
       gain at 10 Hz.
     - Chain of ten thick-oxide NMOS whose gates come from a replica of the
       same fingers, 5.7 GOhm at tt, 7.0 at ss_cold and 5.9 at ff_hot, with
       Cfb sized with its perimeter term.
     - ac prints rb_ohm beside gain_db
     - met in the ac runs of the schematic; narrow mode at ff_hot reads
       39.54 dB
   * - DR4
     - major
     - With the Miller caps parked the CMFB loops lose their margin, and
       a decision read from OUTP alone can flip on common-mode ringing.
     - 1 pF on each o1 node switched in with CAL for CMFB1. The decision
       is read from OUTP against OUTN. CMFB2 needs no switched
       compensation, because the equalized outputs keep the 4.5 pF loads
       and the sense capacitors that set its dominant pole, so parking the
       Miller capacitors leaves its loop almost unchanged.
     - ac with cal_slices = 1 and 4
     - met at every corner: CMFB1 87.5 / 71.3 deg at tt, 87.9 / 74.6 at
       ss_cold and 90.7 / 68.9 at ff_hot with one and four slices; CMFB2
       89.0 to 89.2 deg, with 42 to 44 dB of loop gain at 10 Hz and unity
       gain at 56 to 60 kHz (ac, schematic, runs outside CI of the circuit
       of c5547e5)
   * - DR5
     - major
     - Reconnecting Cfb before Cm lets the loop run uncompensated and
       disturbs the windows that start at DONE.
     - Release order as in DR1, windows start at least 1 ms after DONE.
     - func with both signs of the last decision, psrr at 0.5 ms and 1.5 ms
     - func built, its windows start 1.1 ms after DONE; on two mismatch
       samples at tt whose last decisions differ (CMP high and low) it
       reads 40.004 and 40.006 dB (runs outside CI); psrr at 0.5 ms
       and 1.5 ms after DONE differs by 3.8 and 4.0 dB on two mismatch
       samples, and by at most 0.2 dB between 1 ms and 1.5 ms (pending)
   * - DR6
     - major
     - Equalizing only o1 leaves OUTP at the last rail and biases the
       next decision.
     - CRST equalizes the stage-2 inputs (o1 through the held output
       chopper) and the outputs while CLK is high in CAL.
     - mc_cal prints CMP of every cycle
     - no wrong decision among the 212 groups of at least 100 uV in the 16
       samples of mc_cal at tt (schematic, sign-off run of 8c9e7d1)
   * - DR7
     - major
     - A differential-difference CMFB2 is linear over only 71 mV.
     - CMFB2 senses the outputs through equal capacitors and anti-series
       pseudoresistors, which keep the midpoint for any differential swing.
     - tran with 5 mV and 10 mV inputs at ss_cold and ff_hot
     - built, bench not built
   * - DR8
     - major
     - The drawn array would get no DRC or LVS in a configuration of kind
       models.
     - Own configuration of kind analog for the array.
     - signoff run on the array configuration
     - not built
   * - DR9
     - major
     - A model without the non-offset floor, per-slice Gm or comparator
       dynamics misses the agreement row.
     - Model inputs as planned.
     - model_agreement on 20 seeds
     - not built
   * - DR10
     - major
     - The first planned logic fault moves no figure.
     - The planted logic fault targets quad 1 positive.
     - logic bench and calstats
     - not built
   * - DR11
     - minor
     - The planned run times exceed the CI budget.
     - Short windows, CPU time of each bench recorded.
     - timed sign-off run
     - partly, see the README
   * - R1
     - major
     - The Cin input plates float in CAL, so their charge when the vg short
       opens is not that of the input.
     - The plates are tied to INN while CALP is high, until after the vg
       short has opened.
     - func started from a supply ramp
     - fixed in the circuit, func not built
   * - R2
     - major
     - A supply step after calibration moves the slice currents and so the
       calibrated offsets.
     - None yet. The replica-biased pseudoresistor holds the virtual-ground
       common mode within about 5 mV of VCMI at tt, but no supply-step bench
       or vg common-mode loop exists.
     - supply-step bench
     - open
   * - R3
     - major
     - The uncalibrated mc_cal window would include the start-up transient.
     - The mc_cal bench must settle for at least 1 ms first, set o1 and the
       outputs in .ic and use equal whole clock periods in both windows.
     - mc_cal
     - built: .ic on vgp, vgn, o1 and the outputs at their idle levels at tt,
       1 ms of idle chopping, three whole clock periods in each window
   * - DR12
     - critical
     - Noise of 550 nV/rtHz at tt, set by the flicker of the tiny slice
       inputs and by flip switches of about 126 MOhm at ss_cold.
     - lv NMOS inputs of 2 um by 1 um (2 um2, below the planned 4 um2, for
       the leakage budget at ff_hot), hv PMOS inputs of 6 um by 4 um with
       their bulk on the tail, hv flip switches of 1 um by 0.45 um.
     - noise at every corner; op prints ron_flip_kohm
     - noise met without start values (57.3, 58.6 and 59.2 nV/rtHz at tt,
       ss_cold and ff_hot); flip switches 7.1 kOhm at tt, 16 kOhm at ss_cold
       from a single device, the op row pending at ss_cold
   * - DR13
     - critical
     - The 20 ms transient did not amplify, and the operating points needed
       start values because of a second state of the virtual grounds.
     - Thick-oxide gates on vg, a pseudoresistor whose current limit (about
       4.7 pA at tt) is over ten times the leakage, a first-stage hold
       capacitor on o1, and the feedback chopper put back in the loop (its
       inner nodes had the names of its outer ones).
     - tran row cm_error; op and noise without .nodeset
     - op, ac and noise without start values or shunts at every corner,
       once the clock logic had no floating stack node; the 20 ms transient
       runs to its end at tt with 40.01 dB and the output common mode within
       44 mV of VCMO from the start of calibration on (sign-off run of
       fe43bf7, schematic)
   * - DR14
     - critical
     - The transient cost about 440 CPU-s per simulated ms and stopped at
       8.0 ms.
     - Default chgtol and abstol with xtrtol=7, and a chopper clock of 114
       MOSFETs (111 thick-oxide) whose lines are driven by current-starved
       inverters and whose stage chains start from RC curves, so that the
       step stays short where they switch: 20.1 to 48.8 ns edges over tt,
       ss_cold and ff_hot, 148 to 336 ns of non-overlap, no line more than
       31 mV past its rails (clock block bench, runs outside CI). The
       testbenches list every CLK corner in a PWL.
     - CPU time of each bench in the README
     - the 20 ms tran runs to its end at tt (sign-off run of fe43bf7) at
       32.3 CPU-s per simulated ms against 30 (single run outside CI;
       pending)
   * - DR15
     - major
     - The calibration-configuration operating point had no solution inside
       the rails.
     - The ac testbench holds CLK high, so CRST is asserted in CAL.
     - ac with cal_slices 1 and 4 at every corner
     - figures at tt and ff_hot without start values, none at ss_cold,
       where the operating point still fails; CMFB2 compensation in CAL
       not built (pending)
   * - DR16
     - major
     - gain_narrow read 39.54 dB at ff_hot.
     - Cfb of 0.197 pF, which places the ideal gain 0.12 dB above 40 dB for
       the loop gain at 10 Hz.
     - ac in both modes at every corner
     - 40.09 dB wide at tt and 39.86 dB narrow at ff_hot in runs outside CI
   * - DR17
     - minor
     - The transient supply was fed through 1 mOhm.
     - 10 Ohm with 100 pF and 1 nF of decoupling was tried with the first
       two new clocks and stopped at the first clock edges. With the paced
       clock the tran at tt runs with 10 Ohm, but startup at ss_cold stops
       at 54 us (runs outside CI).
     - tran and startup
     - open, 1 mOhm kept (pending)
   * - DR18
     - minor
     - The README table hid the rows without a figure.
     - The table lists every row with its figure at each corner or the
       reason for none.
     - reading the README
     - fixed
   * - DR19
     - critical
     - A stage-2 input at the slice density put o1 below the headroom of the
       NMOS input and cascode at ff_hot.
     - Stage-2 inputs of 0.15 um by 10 um, about 160 times the slice density
       (above the planned 50 to 100, because PSP's saturation voltage is
       about 4.2 UT per device), and VB2 from four such devices in series.
     - op headroom rows; ac gain at every corner
     - +35 mV at tt, +39 mV at ss_cold, +21 mV at ff_hot, +18 mV at ff,
       70 C, 1.1 V
   * - DR20
     - major
     - Inputs of 16 um2 leak over 0.5 pA into vg, and a pseudoresistor with
       a fixed gate drive loses its current limit at ss_cold.
     - Inputs of 2 um2, and the pseudoresistor gates from a replica fed from
       IBIAS that stands on VCMI.
     - op rows vg_leakage, rb and vg_cm_error
     - 0.16, 0.065 and 0.32 pA, 5.6, 5.5 and 5.9 GOhm, 0.9, 0.35 and
       1.9 mV at tt, ss_cold and ff_hot in wide mode; in narrow mode the
       leakage is 0.63 pA at ff_hot (pending)
   * - DR21
     - major
     - The input common mode rising through Cin kicks vg at power-up.
     - The chopper clock holds the vg short and the Cin plate short after
       the supply until VCMI has settled (see DR23) and releases them in the
       calibration's order.
     - startup from a 10 us supply ramp
     - startup settles in 168.2 and 167.5 us at tt and ff_hot and in
       390 us at ss_cold (runs outside CI; pending)
   * - DR22
     - major
     - A group with no offset leaves CMP undefined.
     - cmp_readout has cross-coupled loads for about 3.6 mV of hysteresis
       at its input and a rail-to-rail output stage, so it holds a valid
       level with zero input.
     - cmp_readout block testbench; mc_cal
     - mc_cal counts the groups of at least 100 uV and the wrong decisions
       among them from the offset of each slice alone, read in the same run
       by an operating point with a servo; 212 counted and none wrong over
       16 samples at tt. Groups below 100 uV can change CMP twice in a cycle
       (16 and 48 us after the falling edge in one sample), the later change
       still before the sampling edge
   * - DR23
     - major
     - The power-up hold released vg while VCMI was still 15 mV above its
       final value at tt, so vg kept that error and o1 sat about 60 mV below
       VB2 until calibration.
     - The hold timer charges 7.5 pF and releases 104 to 162 us after the
       supply, so that VCMI and vg have settled at the release. VCMO, which
       holds the Cfb plates, still settles slowly at ss_cold (open).
     - startup row vg_release_error (vg against VCMI 5 and 50 us after the
       release, at most 2 mV)
     - 0.46, 1.64 and 0.36 mV at tt, ss_cold and ff_hot, with VCMI within
       0.8 mV of its final value at the release (runs outside CI); at
       ss_cold most of the error comes from the late VCMO
   * - DR24
     - major
     - The startup measure compared o1 with its mean over the last period,
       so the non-overlap glitch kept it from ever counting as settled.
     - The chopped levels are compared with the same time within the last
       clock period, outside 5 us after every phase-line edge. The biases
       stay continuous, and the glitch's peak is printed as o1_glitch_mv.
     - startup row startup, test cases of the measure
     - 168.2 and 167.5 us at tt and ff_hot, 390 us at ss_cold, where VCMO
       settles late (pending), glitch 18.2, 19.6 and 16.6 mV (runs outside
       CI)
   * - DR25
     - major
     - The ac runs of the calibration configuration at ss_cold found no
       operating point and used their whole time-out.
     - The nodes without a solution are the input-side plates of the
       stage-2 Miller capacitors, which float by design in CAL and see only
       femtoamperes of leakage at 0 C. The ac testbench ties each through
       10 GOhm to a unity copy of its stage-2 input, its level in normal
       operation, which is open above 0.4 Hz against 40 pF (1 TOhm was not
       enough for the extracted array at tt). The comparator's latch was not
       the cause.
     - ac with cal_slices 1 and 4 at every corner
     - met; the runs at ss_cold take 15 to 18 s each instead of the 8-minute
       time-out (see DR4 for the figures)
   * - DR26
     - minor
     - A runner of the project's own rebuilt the kit header, corners and
       seeds that signoff sim provides.
     - The make targets call signoff sim, and the crossing corners sit in
       config/crossings.toml, which CI does not run.
     - make tran, make startup, make mc-cal on a clean clone
     - built
   * - DR27
     - minor
     - The output difference steps at every chopper edge and settles in
       about 15 us.
     - The feedback chopper moves the output plate of each feedback
       capacitor to the other output, so its charge is shared with the
       load. The step is stated in the README, with no change to the
       circuit.
     - func at tt cut to 7.9 ms with 4.5 and 9 pF loads, outside CI
     - -6.0 % of the output level and -0.85 mV with 4.5 pF, -3.3 % and
       -0.59 mV with 9 pF (circuit of c5547e5, schematic)
   * - DR28
     - minor
     - CMFB1 is a proportional loop, so the output common mode sits away
       from VCMO.
     - No change while the rows hold. The README states the error.
     - tran row cm_error
     - about 20 mV above VCMO after DONE at tt; cm_error 47.97 mV at tt in
       the sign-off run of 8c9e7d1; 283 mV at ss_cold in func (pending)
   * - DR29
     - critical
     - An uncalibrated window that starts at time zero after an .ic on vg
       and the outputs only shows the Miller capacitors' step from o1, and
       flatters the ratio.
     - o1 joins the .ic at its balanced level, and the amplifier chops idle
       for 1 ms before the uncalibrated window.
     - mc_cal on one sample with 1 ms and 2 ms of idle chopping
     - on two samples outside CI the uncalibrated ripple reads 63.19 and
       30.03 mV with 1 ms and 63.15 and 29.66 mV with 2 ms, within 1.2 %
   * - DR30
     - major
     - A tail current halved in the slice netlist changes nothing that is
       simulated once the array is extracted.
     - The model-moving fault goes into a block that stays schematic.
     - model bench with and without the fault
     - not built yet; the model comes later (pending)
   * - DR31
     - major
     - Device probes inside the drawn array fail on its extraction.
     - op reads each enabled slice's node voltages and biases stand-alone
       devices of the schematic's sizes with them (one fixture a slice),
       for headroom and the flip-switch resistance. The slices are named
       from the array down, so that signoff renames the probes with the
       array's extracted nets.
     - op on the schematic and on the extracted array
     - on the schematic the six rows read as before at tt (35.167 mV,
       7.073 kOhm); on the extraction at tt headroom reads 38.8 mV, because
       the drawn inputs are split into units of another width
   * - DR32
     - major
     - One N-well for all PMOS inputs joins the eight tails.
     - Each island is its own N-well on its slice's tail, 1.8 um apart,
       with the dummy islands on VDD.
     - LVS of signoff/slice_array.toml
     - LVS matches 184 devices and 41 ports
   * - DR33
     - major
     - One sample per half period judged the startup row on a 50 us grid,
       and a release off the CLK grid could put a glitch into a sample.
     - Continuous comparison, blanked after the edges of the phase lines
       themselves, so the off-grid release edge is blanked too.
     - test case settle_glitches_211 (25 mV glitches after every edge, one
       edge off the CLK grid)
     - reads 211 us
   * - DR34
     - critical
     - With mismatch the transient stopped with a timestep too small where
       the comparator decided, so no calibration ran to DONE.
     - 100 fF on the comparator's latch nodes, mirror output and inverters,
       so that it regenerates over about a microsecond and its output slews
       in grades. The transients with mismatch (mc_cal, psrr) integrate with
       gear and bound the step at 1 us, because the clock's CAL entry and
       release chains still stopped 2 of 16 trapezoidal samples.
     - mc_cal on 16 samples, psrr on 8
     - every sample of mc_cal (16) and psrr (8) at tt runs to DONE and to
       the end of its windows (sign-off run of 8c9e7d1), and two samples of
       each at ss_cold outside CI; calibration costs about 63 CPU-s per
       simulated ms (pending)
