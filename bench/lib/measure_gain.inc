* chopped gain, power and calibration length

* Fourier terms at fsig of the output and of the input at the pins
Bgos gos 0 V=(v(outp) - v(outn)) * sin(2 * pi * fsig * time)
Bgoc goc 0 V=(v(outp) - v(outn)) * cos(2 * pi * fsig * time)
Bgis gis 0 V=(v(inp) - v(inn)) * sin(2 * pi * fsig * time)
Bgic gic 0 V=(v(inp) - v(inn)) * cos(2 * pi * fsig * time)
.meas tran out_sin integ v(gos) from={tw0} to={tw1}
.meas tran out_cos integ v(goc) from={tw0} to={tw1}
.meas tran in_sin integ v(gis) from={tw0} to={tw1}
.meas tran in_cos integ v(gic) from={tw0} to={tw1}

* Find the end of the window, so that a window past the end of the run fails
* every figure below. integ and avg stop at the end of the run without a word.
* The end is looked for 1 ns early, because the last time point of a run that
* ends on the window can fall a rounding error short of it.
.meas tran window_end when time={tw1 - 1n}

* Look for DONE only up to settle_min before the window, so that a DONE
* that rises later, or never, fails every figure of the window below.
.param settle_min=1m
.meas tran done_time when v(done)={vdd / 2} rise=1 to={tw0 - settle_min}
.meas tran window_length param='window_end - tw0 + 0 * done_time'

* amplitudes and gain
.meas tran out_amp param='2 * sqrt(out_sin * out_sin + out_cos * out_cos) / window_length'
.meas tran in_amp param='2 * sqrt(in_sin * in_sin + in_cos * in_cos) / window_length'
.meas tran gain_db param='20 * log10(out_amp / in_amp)'

* supply power in the same window
.meas tran supply_c integ i(VSUP) from={tw0} to={tw1}
.meas tran power_uw param='-supply_c / window_length * vdd * 1e6'

* whole clock periods with CAL high
.meas tran cal_start when v(xdut.cal)={vdd / 2} rise=1
.meas tran cal_end when v(xdut.cal)={vdd / 2} fall=1
.meas tran cal_cycles param='floor((cal_end - cal_start) * fclk + 0.5)'
