Design review findings
======================

This table follows the findings DR1 to DR11 of the design review of the
almslice plan and three later cases (R1 to R3) that were found by reading the
plan and the specification. Each row gives the fix that was built or the
reason why there is none yet, the run that covers it and its status after the
first cut. A row whose test is not built yet is on the pending list
(``signoff/pending``).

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
     - built, mc_cal not built
   * - DR2
     - critical
     - A stack with both tails leaves no headroom at ss_cold and 1.1 V.
     - Slice without the NMOS tail, NMOS inputs on VSS biased from VCMI,
       CMFB1 on the PMOS tails, stage 2 as an NMOS common-source pair.
     - op testbench (rows headroom and headroom_ff_1v1 of the project's
       configuration); ac at ff_hot
     - built; the op testbench gives -41 mV at ff_hot and -40 mV at ff,
       1.1 V, 70 C for the slice NMOS inputs (pending)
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
       is read from OUTP against OUTN. No switched compensation for CMFB2
       yet.
     - ac with cal_slices = 1 and 4
     - CMFB1 compensation built; the calibration-configuration runs give no
       figure yet (pending)
   * - DR5
     - major
     - Reconnecting Cfb before Cm lets the loop run uncompensated and
       disturbs the windows that start at DONE.
     - Release order as in DR1, windows start at least 1 ms after DONE.
     - func with both signs of the last decision, psrr at 0.5 ms and 1.5 ms
     - built, func and psrr not built
   * - DR6
     - major
     - Equalizing only o1 leaves OUTP at the last rail and biases the
       next decision.
     - CRST equalizes the stage-2 inputs (o1 through the held output
       chopper) and the outputs while CLK is high in CAL.
     - mc_cal prints CMP of every cycle
     - built, mc_cal not built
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
     - not built
