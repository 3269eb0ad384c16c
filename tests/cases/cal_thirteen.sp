calibration of 13 clock periods
.param vdd=1.2 fclk=10k fsig=100 tw0=10m tw1=20m

* calibration pulse of 13 clock periods
.subckt calibration
Vcal cal 0 PWL(0 0 1m 0 {1m + 10n} {vdd} 2.3m {vdd} {2.3m + 10n} 0)
.ends
xdut calibration

* DONE as calibration ends
Vdone done 0 PWL(0 0 2.3m 0 {2.3m + 10n} {vdd})

* supply load of 1 uA
VSUP vsup 0 {vdd}
RLOAD vsup 0 1.2meg

* 2 mV differential input at mid supply
VINP inp 0 SIN({vdd / 2} 1m {fsig})
VINN inn 0 SIN({vdd / 2} -1m {fsig})

* outputs at 100 times the input
Boutp outp 0 V=0.6 + 0.1 * sin(2 * pi * fsig * time)
Boutn outn 0 V=0.6 - 0.1 * sin(2 * pi * fsig * time)

.include $ROOT/bench/lib/measure_gain.inc

* 20 ms run
.tran 1u 20m 0 10u
.end
