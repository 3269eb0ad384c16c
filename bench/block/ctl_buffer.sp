ctl_buffer delay and edges into 20 fF
.option method=gear reltol=1e-4 num_threads=1

VDD vdd 0 {vdd}
RSUP vdd vdda 10

* drive from a controller output cell, high from 20 ns to 200 ns
VIN in_src 0 PWL(0 0 20n 0 20.2n {vdd} 200n {vdd} 200.2n 0)
RIN in_src in 1k

XBUF in out outb vdda 0 ctl_buffer
CLOAD out 0 20f
CLOADB outb 0 20f

.control
set num_threads=1
save v(vdd) v(in) v(out) v(outb) i(VDD)
tran 5p 400n

* find the switching threshold from the supply
meas tran supply FIND v(vdd) AT=10n
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* preset every figure, since a failed meas keeps its old value
let tpd_out_rise = -1
let tpd_out_fall = -1
let tpd_outb_fall = -1
let tpd_outb_rise = -1
let tr_out = -1
let tf_out = -1
let tr_outb = -1
let tf_outb = -1

* delays from IN
meas tran tpd_out_rise TRIG v(in) VAL=$&half RISE=1 TARG v(out) VAL=$&half RISE=1
meas tran tpd_out_fall TRIG v(in) VAL=$&half FALL=1 TARG v(out) VAL=$&half FALL=1
meas tran tpd_outb_fall TRIG v(in) VAL=$&half RISE=1 TARG v(outb) VAL=$&half FALL=1
meas tran tpd_outb_rise TRIG v(in) VAL=$&half FALL=1 TARG v(outb) VAL=$&half RISE=1

* edges from 10 % to 90 %
meas tran tr_out TRIG v(out) VAL=$&low RISE=1 TARG v(out) VAL=$&high RISE=1
meas tran tf_out TRIG v(out) VAL=$&high FALL=1 TARG v(out) VAL=$&low FALL=1
meas tran tr_outb TRIG v(outb) VAL=$&low RISE=1 TARG v(outb) VAL=$&high RISE=1
meas tran tf_outb TRIG v(outb) VAL=$&high FALL=1 TARG v(outb) VAL=$&low FALL=1

* leakage in both static states
meas tran leak_high AVG i(VDD) FROM=150n TO=195n
meas tran leak_low AVG i(VDD) FROM=350n TO=395n

let figures = vector(8)
let figures[0] = tpd_out_rise
let figures[1] = tpd_out_fall
let figures[2] = tpd_outb_fall
let figures[3] = tpd_outb_rise
let figures[4] = tr_out
let figures[5] = tf_out
let figures[6] = tr_outb
let figures[7] = tf_outb
if vecmin(figures) < 0
  echo "error: a delay or edge was not found"
  quit 1
end

* report in picoseconds and picoamperes drawn from the supply
let tpd_out_rise_ps = tpd_out_rise*1e12
let tpd_out_fall_ps = tpd_out_fall*1e12
let tpd_outb_fall_ps = tpd_outb_fall*1e12
let tpd_outb_rise_ps = tpd_outb_rise*1e12
let tr_out_ps = tr_out*1e12
let tf_out_ps = tf_out*1e12
let tr_outb_ps = tr_outb*1e12
let tf_outb_ps = tf_outb*1e12
let leak_high_pa = -leak_high*1e12
let leak_low_pa = -leak_low*1e12
echo "tpd_out_rise_ps = $&tpd_out_rise_ps"
echo "tpd_out_fall_ps = $&tpd_out_fall_ps"
echo "tpd_outb_fall_ps = $&tpd_outb_fall_ps"
echo "tpd_outb_rise_ps = $&tpd_outb_rise_ps"
echo "tr_out_ps = $&tr_out_ps"
echo "tf_out_ps = $&tf_out_ps"
echo "tr_outb_ps = $&tr_outb_ps"
echo "tf_outb_ps = $&tf_outb_ps"
echo "leak_high_pa = $&leak_high_pa"
echo "leak_low_pa = $&leak_low_pa"
quit 0
.endc

.end
