* almslice top level
.subckt almslice VDD VSS INP INN OUTP OUTN IBIAS CLK RST_N MODE DONE

* amplifier core
xcore VDD VSS INP INN OUTP OUTN IBIAS CLK EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7 CAL CMP almslice_core

* controller
xlogic CMP MODE RST_N CLK done_raw CAL FLP7 FLP6 FLP5 FLP4 FLP3 FLP2 FLP1 FLP0
+ EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 almslice_logic

* done output
xdone done_raw DONE done_b VDD VSS ctl_buffer

.ends almslice

* controller in simulation
* The deck defines the d_cosim model almslice_cal_cosim, since its library
* path depends on the checkout. The library holds one controller state, so
* a deck can contain only one almslice.
.subckt almslice_logic CMP MODE RST_N CLK DONE CAL FLP7 FLP6 FLP5 FLP4 FLP3 FLP2 FLP1 FLP0
+ EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
ain [CMP MODE RST_N CLK] [cmp_d mode_d rst_n_d clk_d] almslice_logic_in
acal [cmp_d mode_d rst_n_d clk_d]
+ [done_d cal_d flp7_d flp6_d flp5_d flp4_d flp3_d flp2_d flp1_d flp0_d
+  en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d] almslice_cal_cosim
aout [done_d cal_d flp7_d flp6_d flp5_d flp4_d flp3_d flp2_d flp1_d flp0_d
+  en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [DONE CAL FLP7 FLP6 FLP5 FLP4 FLP3 FLP2 FLP1 FLP0
+  EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0] almslice_logic_out

* Model the controller's input and output cells. Thresholds sit at half the
* supply, and output edges of 2 ns are those of a minimum low-power cell
* into one buffer input.
.model almslice_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model almslice_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.ends almslice_logic
