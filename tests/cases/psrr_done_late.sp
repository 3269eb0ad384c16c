DONE rising 0.992 ms before the supply window
.param vdd=1.2 vtone=20m fsup=200 tsettle=1m ts0=2.802m tg0=7.802m

* DONE rising at 1.81 ms
VDONE done 0 PWL(0 0 1.81m 0 {1.81m + 10n} {vdd})

* supply with 20 mV at fsup over the supply window
VSUP vsup 0 {vdd}
VTON vton vsup SIN(0 {vtone} {fsup} {ts0})
VTOFF vdd vton SIN(0 {-vtone} {fsup} {ts0 + 1 / fsup})
RLOAD vdd 0 1.2meg

* 2 mV differential input over the gain window
VINP inp 0 SIN({vdd / 2} 1m {fsup} {tg0})
VINN inn 0 SIN({vdd / 2} -1m {fsup} {tg0})

* outputs with 100 uV from the supply, then 100 times the input
Bsup sup 0 V=50u * sin(2 * pi * fsup * (time - ts0)) * (time > ts0) * (time < ts0 + 1 / fsup)
Bsig sig 0 V=0.1 * sin(2 * pi * fsup * (time - tg0)) * (time > tg0)
Boutp outp 0 V=0.6 + v(sup) + v(sig)
Boutn outn 0 V=0.6 - v(sup) - v(sig)

.include $ROOT/bench/lib/measure_psrr.inc

* 12.81 ms run
.tran 1u 12.81m 0 10u
.end
