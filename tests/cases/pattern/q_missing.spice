* line_buffer stand-in: no Q ports
.subckt line_buffer CLK WE SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4
+ SEL3 SEL2 SEL1 SEL0 D7 D6 D5 D4 D3 D2 D1 D0 VDD VSS
ain [CLK WE SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ D7 D6 D5 D4 D3 D2 D1 D0] [clk_d we_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] bridge_in

* ADDRESS
aa0 [sel1_d sel3_d sel5_d sel7_d sel9_d sel11_d sel13_d sel15_d] a0 or8
aa1 [sel2_d sel3_d sel6_d sel7_d sel10_d sel11_d sel14_d sel15_d] a1 or8
aa2 [sel4_d sel5_d sel6_d sel7_d sel12_d sel13_d sel14_d sel15_d] a2 or8
aa3 [sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d] a3 or8

* STORE AND READ LATCH
awrite [clk_d we_d] write and2
aread [clk_d ~we_d] read and2
aone one pullup
aram [d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d] [m0 m1 m2 m3 m4 m5 m6 m7] [a0 a1 a2 a3] write [one] ram
alatch0 m0 read null null q0_d qb0_d latch
alatch1 m1 read null null q1_d qb1_d latch
alatch2 m2 read null null q2_d qb2_d latch
alatch3 m3 read null null q3_d qb3_d latch
alatch4 m4 read null null q4_d qb4_d latch
alatch5 m5 read null null q5_d qb5_d latch
alatch6 m6 read null null q6_d qb6_d latch
alatch7 m7 read null null q7_d qb7_d latch
aout [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] [Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] bridge_out

.model bridge_in adc_bridge(in_low=0.5 in_high=0.7)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model or8 d_or(rise_delay=50p fall_delay=50p)
.model and2 d_and(rise_delay=50p fall_delay=50p)
.model pullup d_pullup
.model ram d_ram(select_value=1 ic=0 read_delay=200p)
.model latch d_dlatch(data_delay=50p enable_delay=50p)
.ends
