low-active DONE
.param vdd=1.2 fclk=10k fsig=100 tw0=2.9m tw1=12.9m

* calibration pulse of 14 clock periods
.subckt calibration
Vcal cal 0 PWL(0 0 0.4m 0 {0.4m + 10n} {vdd} 1.8m {vdd} {1.8m + 10n} 0)
.ends
xdut calibration

* DONE high until 1.8 ms, then low
Vdone done 0 PWL(0 {vdd} 1.8m {vdd} {1.8m + 10n} 0)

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

* run to the end of one input period
.tran 1u 12.9m 0 10u
.end
