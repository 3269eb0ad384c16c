* amplifier core
.subckt almslice_core VDD VSS INP INN OUTP OUTN IBIAS CLK
+ en0 en1 en2 en3 en4 en5 en6 en7
+ flp0 flp1 flp2 flp3 flp4 flp5 flp6 flp7
+ CAL CMP

* control buffers
xbcal CAL cal_t cal_b VDD VSS ctl_buffer
xbe0 en0 EN0_T EN0_B VDD VSS ctl_buffer
xbf0 flp0 FLP0_T FLP0_B VDD VSS ctl_buffer
xbe1 en1 EN1_T EN1_B VDD VSS ctl_buffer
xbf1 flp1 FLP1_T FLP1_B VDD VSS ctl_buffer
xbe2 en2 EN2_T EN2_B VDD VSS ctl_buffer
xbf2 flp2 FLP2_T FLP2_B VDD VSS ctl_buffer
xbe3 en3 EN3_T EN3_B VDD VSS ctl_buffer
xbf3 flp3 FLP3_T FLP3_B VDD VSS ctl_buffer
xbe4 en4 EN4_T EN4_B VDD VSS ctl_buffer
xbf4 flp4 FLP4_T FLP4_B VDD VSS ctl_buffer
xbe5 en5 EN5_T EN5_B VDD VSS ctl_buffer
xbf5 flp5 FLP5_T FLP5_B VDD VSS ctl_buffer
xbe6 en6 EN6_T EN6_B VDD VSS ctl_buffer
xbf6 flp6 FLP6_T FLP6_B VDD VSS ctl_buffer
xbe7 en7 EN7_T EN7_B VDD VSS ctl_buffer
xbf7 flp7 FLP7_T FLP7_B VDD VSS ctl_buffer

* amplifier with its loops closed
xamp VDD VSS INP INN OUTP OUTN IBIAS CLK cal_t cal_b CMP
+ EN0_T EN1_T EN2_T EN3_T EN4_T EN5_T EN6_T EN7_T
+ EN0_B EN1_B EN2_B EN3_B EN4_B EN5_B EN6_B EN7_B
+ FLP0_T FLP1_T FLP2_T FLP3_T FLP4_T FLP5_T FLP6_T FLP7_T
+ FLP0_B FLP1_B FLP2_B FLP3_B FLP4_B FLP5_B FLP6_B FLP7_B
+ OUTP OUTN t1 t1 t2 t2 almslice_amp
.ends almslice_core
