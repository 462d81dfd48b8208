* input buffers, the macro and its output loads, shared by the macro benches
vdd vdd 0 {vdd}

* the macro's blocks have supply sources of their own, so their energy excludes the bench
vcontrol vdd_control 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
varray vdd_array 0 {vdd}
vcolumns vdd_columns 0 {vdd}
vreplica vdd_replica 0 {vdd}
vtimer vdd_timer 0 {vdd}

* every input through a kit buffer
Xbuffer_clk CLK clk_in vdd 0 sg13g2_buf_4
Xbuffer_cen CEN cen_in vdd 0 sg13g2_buf_1
Xbuffer_wen WEN wen_in vdd 0 sg13g2_buf_1
Xbuffer_a0 A0 a0_in vdd 0 sg13g2_buf_1
Xbuffer_a1 A1 a1_in vdd 0 sg13g2_buf_1
Xbuffer_a2 A2 a2_in vdd 0 sg13g2_buf_1
Xbuffer_a3 A3 a3_in vdd 0 sg13g2_buf_1
Xbuffer_d0 D0 d0_in vdd 0 sg13g2_buf_1
Xbuffer_d1 D1 d1_in vdd 0 sg13g2_buf_1
Xbuffer_d2 D2 d2_in vdd 0 sg13g2_buf_1
Xbuffer_d3 D3 d3_in vdd 0 sg13g2_buf_1
Xbuffer_d4 D4 d4_in vdd 0 sg13g2_buf_1
Xbuffer_d5 D5 d5_in vdd 0 sg13g2_buf_1
Xbuffer_d6 D6 d6_in vdd 0 sg13g2_buf_1
Xbuffer_d7 D7 d7_in vdd 0 sg13g2_buf_1
Xbuffer_d8 D8 d8_in vdd 0 sg13g2_buf_1
Xbuffer_d9 D9 d9_in vdd 0 sg13g2_buf_1
Xbuffer_d10 D10 d10_in vdd 0 sg13g2_buf_1
Xbuffer_d11 D11 d11_in vdd 0 sg13g2_buf_1
Xbuffer_d12 D12 d12_in vdd 0 sg13g2_buf_1
Xbuffer_d13 D13 d13_in vdd 0 sg13g2_buf_1
Xbuffer_d14 D14 d14_in vdd 0 sg13g2_buf_1
Xbuffer_d15 D15 d15_in vdd 0 sg13g2_buf_1
vtrim0 trim0_in 0 {trim0*vdd}
Xbuffer_trim0 TRIM0 trim0_in vdd 0 sg13g2_buf_1
vtrim1 trim1_in 0 {trim1*vdd}
Xbuffer_trim1 TRIM1 trim1_in vdd 0 sg13g2_buf_1
vtrim2 trim2_in 0 {trim2*vdd}
Xbuffer_trim2 TRIM2 trim2_in vdd 0 sg13g2_buf_1

* queltra_core is the macro with its supplies apart, queltra ties them to one VDD
Xmacro CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ vdd_control vdd_decoder vdd_array vdd_columns vdd_replica vdd_timer 0 queltra_core

* each output loads a kit inverter (2.9 fF, more than a flip-flop's D pin) and 10 fF
Xload_gate0 load_q0 Q0 vdd 0 sg13g2_inv_1
Xload_wire0 Q0 0 cparasitic C=10f
Xload_gate1 load_q1 Q1 vdd 0 sg13g2_inv_1
Xload_wire1 Q1 0 cparasitic C=10f
Xload_gate2 load_q2 Q2 vdd 0 sg13g2_inv_1
Xload_wire2 Q2 0 cparasitic C=10f
Xload_gate3 load_q3 Q3 vdd 0 sg13g2_inv_1
Xload_wire3 Q3 0 cparasitic C=10f
Xload_gate4 load_q4 Q4 vdd 0 sg13g2_inv_1
Xload_wire4 Q4 0 cparasitic C=10f
Xload_gate5 load_q5 Q5 vdd 0 sg13g2_inv_1
Xload_wire5 Q5 0 cparasitic C=10f
Xload_gate6 load_q6 Q6 vdd 0 sg13g2_inv_1
Xload_wire6 Q6 0 cparasitic C=10f
Xload_gate7 load_q7 Q7 vdd 0 sg13g2_inv_1
Xload_wire7 Q7 0 cparasitic C=10f
Xload_gate8 load_q8 Q8 vdd 0 sg13g2_inv_1
Xload_wire8 Q8 0 cparasitic C=10f
Xload_gate9 load_q9 Q9 vdd 0 sg13g2_inv_1
Xload_wire9 Q9 0 cparasitic C=10f
Xload_gate10 load_q10 Q10 vdd 0 sg13g2_inv_1
Xload_wire10 Q10 0 cparasitic C=10f
Xload_gate11 load_q11 Q11 vdd 0 sg13g2_inv_1
Xload_wire11 Q11 0 cparasitic C=10f
Xload_gate12 load_q12 Q12 vdd 0 sg13g2_inv_1
Xload_wire12 Q12 0 cparasitic C=10f
Xload_gate13 load_q13 Q13 vdd 0 sg13g2_inv_1
Xload_wire13 Q13 0 cparasitic C=10f
Xload_gate14 load_q14 Q14 vdd 0 sg13g2_inv_1
Xload_wire14 Q14 0 cparasitic C=10f
Xload_gate15 load_q15 Q15 vdd 0 sg13g2_inv_1
Xload_wire15 Q15 0 cparasitic C=10f
