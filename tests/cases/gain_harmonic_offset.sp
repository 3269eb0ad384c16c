gain of 100 with a third harmonic and an offset
.param vdd=1.2 fclk=10k fsig=100 tw0=10m tw1=20m

* calibration pulse of 14 clock periods
.subckt calibration
Vcal cal 0 PWL(0 0 1m 0 {1m + 10n} {vdd} 2.4m {vdd} {2.4m + 10n} 0)
.ends
xdut calibration

* DONE as calibration ends
Vdone done 0 PWL(0 0 2.4m 0 {2.4m + 10n} {vdd})

* supply load of 1 uA
VSUP vsup 0 {vdd}
RLOAD vsup 0 1.2meg

* 2 mV differential input at mid supply
VINP inp 0 SIN({vdd / 2} 1m {fsig})
VINN inn 0 SIN({vdd / 2} -1m {fsig})

* outputs at 100 times the input, an equal term at 3 fsig and 100 mV apart
Boutp outp 0 V=0.65 + 0.1 * sin(2 * pi * fsig * time) + 0.1 * sin(6 * pi * fsig * time)
Boutn outn 0 V=0.55 - 0.1 * sin(2 * pi * fsig * time) - 0.1 * sin(6 * pi * fsig * time)

.include $ROOT/bench/lib/measure_gain.inc

* 20 ms run
.tran 1u 20m 0 10u
.end
