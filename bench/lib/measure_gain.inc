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
.meas tran gain_db param='20 * log10(sqrt(out_sin * out_sin + out_cos * out_cos) / sqrt(in_sin * in_sin + in_cos * in_cos))'

* supply power in the same window
.meas tran supply_a avg i(VSUP) from={tw0} to={tw1}
.meas tran power_uw param='-supply_a * vdd * 1e6'

* whole clock periods with CAL high
.meas tran cal_start when v(xdut.cal)={vdd / 2} rise=1
.meas tran cal_end when v(xdut.cal)={vdd / 2} fall=1
.meas tran cal_cycles param='floor((cal_end - cal_start) * fclk + 0.5)'
