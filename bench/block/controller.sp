controller calibration sequence through d_cosim
.option method=gear reltol=1e-4 num_threads=1

VDD vdd 0 {vdd}

* clock, reset and mode through 1 kOhm with 10 ns edges
VCLK clk_src 0 PULSE(0 {vdd} 0 10n 10n 49.99u 100u)
RCLK clk_src clk 1k
VRST rst_src 0 PWL(0 0 20u 0 20.01u {vdd})
RRST rst_src rst_n 1k
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k

* Set each decision in the high half of its step. Calibration starts on the
* third rising edge after RST_N (300 us), so step s is sampled at 400 + 100 s us.
* Steps 0 to 13 read 0 0 1 1 0 0 1 1 1 1 0 0 0 1.
VCMP cmp_src 0 PWL(0 0
+ 525u 0 525.01u {vdd}
+ 725u {vdd} 725.01u 0
+ 925u 0 925.01u {vdd}
+ 1325u {vdd} 1325.01u 0
+ 1625u 0 1625.01u {vdd})
RCMP cmp_src cmp 1k

* controller
.model almslice_cal_cosim d_cosim(simulation="$ROOT/build/cosim/almslice_cal_cosim.so" delay=300p)
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

AIN [cmp mode rst_n clk] [cmp_d mode_d rst_n_d clk_d] logic_in
ACAL [cmp_d mode_d rst_n_d clk_d]
+ [done_d cal_d flp7_d flp6_d flp5_d flp4_d flp3_d flp2_d flp1_d flp0_d
+  en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] almslice_cal_cosim
AOUT [done_d cal_d flp7_d flp6_d flp5_d flp4_d flp3_d flp2_d flp1_d flp0_d
+  en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [done cal flp7 flp6 flp5 flp4 flp3 flp2 flp1 flp0
+  en7 en6 en5 en4 en3 en2 en1 en0] logic_out

.control
set num_threads=1
save v(vdd) v(cal) v(done) v(flp0) v(flp1) v(flp2) v(flp3) v(flp4) v(flp5) v(flp6) v(flp7)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
tran 1u 2m

* preset every figure, since a failed meas keeps its old value
let cal_rise = -1
let cal_fall = -1
let last = length(v(vdd)) - 1
let half = v(vdd)[0]/2
meas tran cal_rise WHEN v(cal)=$&half RISE=1
meas tran cal_fall WHEN v(cal)=$&half FALL=1
if cal_rise < 0 | cal_fall < 0
  echo "error: cal never rose and fell"
  quit 1
end

* read the outputs as logic levels at the end, 300 us after done
let flp_word = 0
let en_word = 0
let bit = 0
let weight = 1
repeat 8
  let level = v(flp$&bit)[last]
  let flp_word = flp_word + weight*(level gt half)
  let level = v(en$&bit)[last]
  let en_word = en_word + weight*(level gt half)
  let bit = bit + 1
  let weight = weight*2
end
let done_level = v(done)[last] gt half

* Steps 0 to 7 flip slices 0, 3, 4 and 7 (153). Pair 1 and pair 2 toggle
* (165), then both quads toggle (90).
let flp_expected = 90
let cal_cycles = (cal_fall - cal_rise)/100u
let cal_start_us = cal_rise*1e6
echo "cal_start_us = $&cal_start_us"
echo "cal_cycles = $&cal_cycles"
echo "flp_expected = $&flp_expected"
echo "flp_word = $&flp_word"
echo "en_word = $&en_word"
echo "done = $&done_level"
quit 0
.endc

.end
