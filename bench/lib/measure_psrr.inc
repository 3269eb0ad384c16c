* supply rejection and gain at fsup
* The deck defines vdd, the supply tone vtone at fsup, tsettle, the supply
* window start ts0 and the gain window start tg0. Each window lasts one period
* of fsup.

* Fourier terms at fsup of the output, the supply and the input at the pins
Bpos pos 0 V=(v(outp) - v(outn)) * sin(2 * pi * fsup * time)
Bpoc poc 0 V=(v(outp) - v(outn)) * cos(2 * pi * fsup * time)
Bpvs pvs 0 V=(v(vdd) - vdd) * sin(2 * pi * fsup * time)
Bpvc pvc 0 V=(v(vdd) - vdd) * cos(2 * pi * fsup * time)
Bpis pis 0 V=(v(inp) - v(inn)) * sin(2 * pi * fsup * time)
Bpic pic 0 V=(v(inp) - v(inn)) * cos(2 * pi * fsup * time)

* supply window
.meas tran supply_out_sin integ v(pos) from={ts0} to={ts0 + 1 / fsup}
.meas tran supply_out_cos integ v(poc) from={ts0} to={ts0 + 1 / fsup}
.meas tran tone_sin integ v(pvs) from={ts0} to={ts0 + 1 / fsup}
.meas tran tone_cos integ v(pvc) from={ts0} to={ts0 + 1 / fsup}

* gain window
.meas tran gain_out_sin integ v(pos) from={tg0} to={tg0 + 1 / fsup}
.meas tran gain_out_cos integ v(poc) from={tg0} to={tg0 + 1 / fsup}
.meas tran in_sin integ v(pis) from={tg0} to={tg0 + 1 / fsup}
.meas tran in_cos integ v(pic) from={tg0} to={tg0 + 1 / fsup}

* Find the end of each window, so that a window past the end of the run fails
* every figure below, because integ stops at the end of the run without a
* word. Each end is looked for 1 ns early, since the last time point of a run
* that ends on a window can fall a rounding error short of it.
.meas tran supply_end when time={ts0 + 1 / fsup - 1n}
.meas tran gain_end when time={tg0 + 1 / fsup - 1n}

* check that DONE rose at least tsettle before the supply window
.meas tran done_at when v(done)={vdd / 2} rise=1 to={ts0 - tsettle}

* Tie both window lengths to the DONE check, so that a late DONE fails every
* figure below.
.meas tran supply_length param='supply_end - ts0 + 0 * done_at'
.meas tran gain_length param='gain_end - tg0 + 0 * done_at'

* amplitudes
.meas tran supply_out_amp param='2 * sqrt(supply_out_sin * supply_out_sin + supply_out_cos * supply_out_cos) / supply_length'
.meas tran tone_amp param='2 * sqrt(tone_sin * tone_sin + tone_cos * tone_cos) / supply_length'
.meas tran gain_out_amp param='2 * sqrt(gain_out_sin * gain_out_sin + gain_out_cos * gain_out_cos) / gain_length'
.meas tran in_amp param='2 * sqrt(in_sin * in_sin + in_cos * in_cos) / gain_length'

* Drop a tone at the pin more than 10 % off vtone, so that a supply without
* its tone fails psrr_db instead of reading a huge rejection or none.
.meas tran tone_checked param='abs(tone_amp / vtone - 1) < 0.1 ? tone_amp : 0'

* figures
.meas tran gain_200_db param='20 * log10(gain_out_amp / in_amp)'
.meas tran supply_out_uv param='supply_out_amp * 1e6'
.meas tran supply_tone_mv param='tone_amp * 1e3'
.meas tran psrr_db param='20 * log10(gain_out_amp / in_amp * tone_checked / supply_out_amp)'
