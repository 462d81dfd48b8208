array_split: reads of rows 0 and 1 of the extracted 16 x 16 array, every bitline timed
.include ../netlist/queltra_array.spice
.include ../build/netlist/queltra_bitcell.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* precharge released at 1 ns for row 0 and at 3.5 ns for row 1
vpreb preb_in 0 pwl(0 0 1n 0 1.05n {vdd} 2.4n {vdd} 2.45n 0 3.5n 0 3.55n {vdd})
vrow0 row0_in 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.3n {vdd} 2.35n 0)
vrow1 row1_in 0 pwl(0 0 4n 0 4.05n {vdd})
Xbpreb PREB preb_in vdd 0 sg13g2_buf_4
Xbwl0 WL0 row0_in vdd 0 sg13g2_buf_8
Xbrwl0 RWL0 row0_in vdd 0 sg13g2_buf_8
Xbwl1 WL1 row1_in vdd 0 sg13g2_buf_8
Xbrwl1 RWL1 row1_in vdd 0 sg13g2_buf_8

* other rows idle, FB high everywhere
xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 queltra_array

* Each line is precharged by a kit three-state buffer, released by PREB, and
* loaded with a kit inverter as a stand-in for the sense amplifier's input.
Xprecharge_bl0 BL0 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb0 BLB0 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl1 BL1 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb1 BLB1 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl2 BL2 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb2 BLB2 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl3 BL3 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb3 BLB3 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl4 BL4 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb4 BLB4 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl5 BL5 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb5 BLB5 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl6 BL6 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb6 BLB6 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl7 BL7 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb7 BLB7 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl8 BL8 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb8 BLB8 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl9 BL9 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb9 BLB9 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl10 BL10 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb10 BLB10 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl11 BL11 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb11 BLB11 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl12 BL12 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb12 BLB12 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl13 BL13 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb13 BLB13 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl14 BL14 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb14 BLB14 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_bl15 BL15 vdd PREB vdd 0 sg13g2_ebufn_2
Xprecharge_blb15 BLB15 vdd PREB vdd 0 sg13g2_ebufn_2
Xload_bl0 load_bl0 BL0 vdd 0 sg13g2_inv_1
Xload_blb0 load_blb0 BLB0 vdd 0 sg13g2_inv_1
Xload_bl1 load_bl1 BL1 vdd 0 sg13g2_inv_1
Xload_blb1 load_blb1 BLB1 vdd 0 sg13g2_inv_1
Xload_bl2 load_bl2 BL2 vdd 0 sg13g2_inv_1
Xload_blb2 load_blb2 BLB2 vdd 0 sg13g2_inv_1
Xload_bl3 load_bl3 BL3 vdd 0 sg13g2_inv_1
Xload_blb3 load_blb3 BLB3 vdd 0 sg13g2_inv_1
Xload_bl4 load_bl4 BL4 vdd 0 sg13g2_inv_1
Xload_blb4 load_blb4 BLB4 vdd 0 sg13g2_inv_1
Xload_bl5 load_bl5 BL5 vdd 0 sg13g2_inv_1
Xload_blb5 load_blb5 BLB5 vdd 0 sg13g2_inv_1
Xload_bl6 load_bl6 BL6 vdd 0 sg13g2_inv_1
Xload_blb6 load_blb6 BLB6 vdd 0 sg13g2_inv_1
Xload_bl7 load_bl7 BL7 vdd 0 sg13g2_inv_1
Xload_blb7 load_blb7 BLB7 vdd 0 sg13g2_inv_1
Xload_bl8 load_bl8 BL8 vdd 0 sg13g2_inv_1
Xload_blb8 load_blb8 BLB8 vdd 0 sg13g2_inv_1
Xload_bl9 load_bl9 BL9 vdd 0 sg13g2_inv_1
Xload_blb9 load_blb9 BLB9 vdd 0 sg13g2_inv_1
Xload_bl10 load_bl10 BL10 vdd 0 sg13g2_inv_1
Xload_blb10 load_blb10 BLB10 vdd 0 sg13g2_inv_1
Xload_bl11 load_bl11 BL11 vdd 0 sg13g2_inv_1
Xload_blb11 load_blb11 BLB11 vdd 0 sg13g2_inv_1
Xload_bl12 load_bl12 BL12 vdd 0 sg13g2_inv_1
Xload_blb12 load_blb12 BLB12 vdd 0 sg13g2_inv_1
Xload_bl13 load_bl13 BL13 vdd 0 sg13g2_inv_1
Xload_blb13 load_blb13 BLB13 vdd 0 sg13g2_inv_1
Xload_bl14 load_bl14 BL14 vdd 0 sg13g2_inv_1
Xload_blb14 load_blb14 BLB14 vdd 0 sg13g2_inv_1
Xload_bl15 load_bl15 BL15 vdd 0 sg13g2_inv_1
Xload_blb15 load_blb15 BLB15 vdd 0 sg13g2_inv_1

* Checkerboard, '1' where row plus column is odd. Every column's falling line then
* sits next to a neighbour's reference line, and rows 0 and 1 between them time
* every BL and BLB. The run starts from these levels (uic), because the operating
* point fails at ss_cold.
.ic v(xarray.xr0c0_q)=0 v(xarray.xr0c0_qb)={vdd} v(xarray.xr0c1_q)={vdd} v(xarray.xr0c1_qb)=0 v(xarray.xr0c2_q)=0 v(xarray.xr0c2_qb)={vdd} v(xarray.xr0c3_q)={vdd} v(xarray.xr0c3_qb)=0 v(xarray.xr0c4_q)=0 v(xarray.xr0c4_qb)={vdd} v(xarray.xr0c5_q)={vdd} v(xarray.xr0c5_qb)=0 v(xarray.xr0c6_q)=0 v(xarray.xr0c6_qb)={vdd} v(xarray.xr0c7_q)={vdd} v(xarray.xr0c7_qb)=0 v(xarray.xr0c8_q)=0 v(xarray.xr0c8_qb)={vdd} v(xarray.xr0c9_q)={vdd} v(xarray.xr0c9_qb)=0 v(xarray.xr0c10_q)=0 v(xarray.xr0c10_qb)={vdd} v(xarray.xr0c11_q)={vdd} v(xarray.xr0c11_qb)=0 v(xarray.xr0c12_q)=0 v(xarray.xr0c12_qb)={vdd} v(xarray.xr0c13_q)={vdd} v(xarray.xr0c13_qb)=0 v(xarray.xr0c14_q)=0 v(xarray.xr0c14_qb)={vdd} v(xarray.xr0c15_q)={vdd} v(xarray.xr0c15_qb)=0
.ic v(xarray.xr1c0_q)={vdd} v(xarray.xr1c0_qb)=0 v(xarray.xr1c1_q)=0 v(xarray.xr1c1_qb)={vdd} v(xarray.xr1c2_q)={vdd} v(xarray.xr1c2_qb)=0 v(xarray.xr1c3_q)=0 v(xarray.xr1c3_qb)={vdd} v(xarray.xr1c4_q)={vdd} v(xarray.xr1c4_qb)=0 v(xarray.xr1c5_q)=0 v(xarray.xr1c5_qb)={vdd} v(xarray.xr1c6_q)={vdd} v(xarray.xr1c6_qb)=0 v(xarray.xr1c7_q)=0 v(xarray.xr1c7_qb)={vdd} v(xarray.xr1c8_q)={vdd} v(xarray.xr1c8_qb)=0 v(xarray.xr1c9_q)=0 v(xarray.xr1c9_qb)={vdd} v(xarray.xr1c10_q)={vdd} v(xarray.xr1c10_qb)=0 v(xarray.xr1c11_q)=0 v(xarray.xr1c11_qb)={vdd} v(xarray.xr1c12_q)={vdd} v(xarray.xr1c12_qb)=0 v(xarray.xr1c13_q)=0 v(xarray.xr1c13_qb)={vdd} v(xarray.xr1c14_q)={vdd} v(xarray.xr1c14_qb)=0 v(xarray.xr1c15_q)=0 v(xarray.xr1c15_qb)={vdd}
.ic v(xarray.xr2c0_q)=0 v(xarray.xr2c0_qb)={vdd} v(xarray.xr2c1_q)={vdd} v(xarray.xr2c1_qb)=0 v(xarray.xr2c2_q)=0 v(xarray.xr2c2_qb)={vdd} v(xarray.xr2c3_q)={vdd} v(xarray.xr2c3_qb)=0 v(xarray.xr2c4_q)=0 v(xarray.xr2c4_qb)={vdd} v(xarray.xr2c5_q)={vdd} v(xarray.xr2c5_qb)=0 v(xarray.xr2c6_q)=0 v(xarray.xr2c6_qb)={vdd} v(xarray.xr2c7_q)={vdd} v(xarray.xr2c7_qb)=0 v(xarray.xr2c8_q)=0 v(xarray.xr2c8_qb)={vdd} v(xarray.xr2c9_q)={vdd} v(xarray.xr2c9_qb)=0 v(xarray.xr2c10_q)=0 v(xarray.xr2c10_qb)={vdd} v(xarray.xr2c11_q)={vdd} v(xarray.xr2c11_qb)=0 v(xarray.xr2c12_q)=0 v(xarray.xr2c12_qb)={vdd} v(xarray.xr2c13_q)={vdd} v(xarray.xr2c13_qb)=0 v(xarray.xr2c14_q)=0 v(xarray.xr2c14_qb)={vdd} v(xarray.xr2c15_q)={vdd} v(xarray.xr2c15_qb)=0
.ic v(xarray.xr3c0_q)={vdd} v(xarray.xr3c0_qb)=0 v(xarray.xr3c1_q)=0 v(xarray.xr3c1_qb)={vdd} v(xarray.xr3c2_q)={vdd} v(xarray.xr3c2_qb)=0 v(xarray.xr3c3_q)=0 v(xarray.xr3c3_qb)={vdd} v(xarray.xr3c4_q)={vdd} v(xarray.xr3c4_qb)=0 v(xarray.xr3c5_q)=0 v(xarray.xr3c5_qb)={vdd} v(xarray.xr3c6_q)={vdd} v(xarray.xr3c6_qb)=0 v(xarray.xr3c7_q)=0 v(xarray.xr3c7_qb)={vdd} v(xarray.xr3c8_q)={vdd} v(xarray.xr3c8_qb)=0 v(xarray.xr3c9_q)=0 v(xarray.xr3c9_qb)={vdd} v(xarray.xr3c10_q)={vdd} v(xarray.xr3c10_qb)=0 v(xarray.xr3c11_q)=0 v(xarray.xr3c11_qb)={vdd} v(xarray.xr3c12_q)={vdd} v(xarray.xr3c12_qb)=0 v(xarray.xr3c13_q)=0 v(xarray.xr3c13_qb)={vdd} v(xarray.xr3c14_q)={vdd} v(xarray.xr3c14_qb)=0 v(xarray.xr3c15_q)=0 v(xarray.xr3c15_qb)={vdd}
.ic v(xarray.xr4c0_q)=0 v(xarray.xr4c0_qb)={vdd} v(xarray.xr4c1_q)={vdd} v(xarray.xr4c1_qb)=0 v(xarray.xr4c2_q)=0 v(xarray.xr4c2_qb)={vdd} v(xarray.xr4c3_q)={vdd} v(xarray.xr4c3_qb)=0 v(xarray.xr4c4_q)=0 v(xarray.xr4c4_qb)={vdd} v(xarray.xr4c5_q)={vdd} v(xarray.xr4c5_qb)=0 v(xarray.xr4c6_q)=0 v(xarray.xr4c6_qb)={vdd} v(xarray.xr4c7_q)={vdd} v(xarray.xr4c7_qb)=0 v(xarray.xr4c8_q)=0 v(xarray.xr4c8_qb)={vdd} v(xarray.xr4c9_q)={vdd} v(xarray.xr4c9_qb)=0 v(xarray.xr4c10_q)=0 v(xarray.xr4c10_qb)={vdd} v(xarray.xr4c11_q)={vdd} v(xarray.xr4c11_qb)=0 v(xarray.xr4c12_q)=0 v(xarray.xr4c12_qb)={vdd} v(xarray.xr4c13_q)={vdd} v(xarray.xr4c13_qb)=0 v(xarray.xr4c14_q)=0 v(xarray.xr4c14_qb)={vdd} v(xarray.xr4c15_q)={vdd} v(xarray.xr4c15_qb)=0
.ic v(xarray.xr5c0_q)={vdd} v(xarray.xr5c0_qb)=0 v(xarray.xr5c1_q)=0 v(xarray.xr5c1_qb)={vdd} v(xarray.xr5c2_q)={vdd} v(xarray.xr5c2_qb)=0 v(xarray.xr5c3_q)=0 v(xarray.xr5c3_qb)={vdd} v(xarray.xr5c4_q)={vdd} v(xarray.xr5c4_qb)=0 v(xarray.xr5c5_q)=0 v(xarray.xr5c5_qb)={vdd} v(xarray.xr5c6_q)={vdd} v(xarray.xr5c6_qb)=0 v(xarray.xr5c7_q)=0 v(xarray.xr5c7_qb)={vdd} v(xarray.xr5c8_q)={vdd} v(xarray.xr5c8_qb)=0 v(xarray.xr5c9_q)=0 v(xarray.xr5c9_qb)={vdd} v(xarray.xr5c10_q)={vdd} v(xarray.xr5c10_qb)=0 v(xarray.xr5c11_q)=0 v(xarray.xr5c11_qb)={vdd} v(xarray.xr5c12_q)={vdd} v(xarray.xr5c12_qb)=0 v(xarray.xr5c13_q)=0 v(xarray.xr5c13_qb)={vdd} v(xarray.xr5c14_q)={vdd} v(xarray.xr5c14_qb)=0 v(xarray.xr5c15_q)=0 v(xarray.xr5c15_qb)={vdd}
.ic v(xarray.xr6c0_q)=0 v(xarray.xr6c0_qb)={vdd} v(xarray.xr6c1_q)={vdd} v(xarray.xr6c1_qb)=0 v(xarray.xr6c2_q)=0 v(xarray.xr6c2_qb)={vdd} v(xarray.xr6c3_q)={vdd} v(xarray.xr6c3_qb)=0 v(xarray.xr6c4_q)=0 v(xarray.xr6c4_qb)={vdd} v(xarray.xr6c5_q)={vdd} v(xarray.xr6c5_qb)=0 v(xarray.xr6c6_q)=0 v(xarray.xr6c6_qb)={vdd} v(xarray.xr6c7_q)={vdd} v(xarray.xr6c7_qb)=0 v(xarray.xr6c8_q)=0 v(xarray.xr6c8_qb)={vdd} v(xarray.xr6c9_q)={vdd} v(xarray.xr6c9_qb)=0 v(xarray.xr6c10_q)=0 v(xarray.xr6c10_qb)={vdd} v(xarray.xr6c11_q)={vdd} v(xarray.xr6c11_qb)=0 v(xarray.xr6c12_q)=0 v(xarray.xr6c12_qb)={vdd} v(xarray.xr6c13_q)={vdd} v(xarray.xr6c13_qb)=0 v(xarray.xr6c14_q)=0 v(xarray.xr6c14_qb)={vdd} v(xarray.xr6c15_q)={vdd} v(xarray.xr6c15_qb)=0
.ic v(xarray.xr7c0_q)={vdd} v(xarray.xr7c0_qb)=0 v(xarray.xr7c1_q)=0 v(xarray.xr7c1_qb)={vdd} v(xarray.xr7c2_q)={vdd} v(xarray.xr7c2_qb)=0 v(xarray.xr7c3_q)=0 v(xarray.xr7c3_qb)={vdd} v(xarray.xr7c4_q)={vdd} v(xarray.xr7c4_qb)=0 v(xarray.xr7c5_q)=0 v(xarray.xr7c5_qb)={vdd} v(xarray.xr7c6_q)={vdd} v(xarray.xr7c6_qb)=0 v(xarray.xr7c7_q)=0 v(xarray.xr7c7_qb)={vdd} v(xarray.xr7c8_q)={vdd} v(xarray.xr7c8_qb)=0 v(xarray.xr7c9_q)=0 v(xarray.xr7c9_qb)={vdd} v(xarray.xr7c10_q)={vdd} v(xarray.xr7c10_qb)=0 v(xarray.xr7c11_q)=0 v(xarray.xr7c11_qb)={vdd} v(xarray.xr7c12_q)={vdd} v(xarray.xr7c12_qb)=0 v(xarray.xr7c13_q)=0 v(xarray.xr7c13_qb)={vdd} v(xarray.xr7c14_q)={vdd} v(xarray.xr7c14_qb)=0 v(xarray.xr7c15_q)=0 v(xarray.xr7c15_qb)={vdd}
.ic v(xarray.xr8c0_q)=0 v(xarray.xr8c0_qb)={vdd} v(xarray.xr8c1_q)={vdd} v(xarray.xr8c1_qb)=0 v(xarray.xr8c2_q)=0 v(xarray.xr8c2_qb)={vdd} v(xarray.xr8c3_q)={vdd} v(xarray.xr8c3_qb)=0 v(xarray.xr8c4_q)=0 v(xarray.xr8c4_qb)={vdd} v(xarray.xr8c5_q)={vdd} v(xarray.xr8c5_qb)=0 v(xarray.xr8c6_q)=0 v(xarray.xr8c6_qb)={vdd} v(xarray.xr8c7_q)={vdd} v(xarray.xr8c7_qb)=0 v(xarray.xr8c8_q)=0 v(xarray.xr8c8_qb)={vdd} v(xarray.xr8c9_q)={vdd} v(xarray.xr8c9_qb)=0 v(xarray.xr8c10_q)=0 v(xarray.xr8c10_qb)={vdd} v(xarray.xr8c11_q)={vdd} v(xarray.xr8c11_qb)=0 v(xarray.xr8c12_q)=0 v(xarray.xr8c12_qb)={vdd} v(xarray.xr8c13_q)={vdd} v(xarray.xr8c13_qb)=0 v(xarray.xr8c14_q)=0 v(xarray.xr8c14_qb)={vdd} v(xarray.xr8c15_q)={vdd} v(xarray.xr8c15_qb)=0
.ic v(xarray.xr9c0_q)={vdd} v(xarray.xr9c0_qb)=0 v(xarray.xr9c1_q)=0 v(xarray.xr9c1_qb)={vdd} v(xarray.xr9c2_q)={vdd} v(xarray.xr9c2_qb)=0 v(xarray.xr9c3_q)=0 v(xarray.xr9c3_qb)={vdd} v(xarray.xr9c4_q)={vdd} v(xarray.xr9c4_qb)=0 v(xarray.xr9c5_q)=0 v(xarray.xr9c5_qb)={vdd} v(xarray.xr9c6_q)={vdd} v(xarray.xr9c6_qb)=0 v(xarray.xr9c7_q)=0 v(xarray.xr9c7_qb)={vdd} v(xarray.xr9c8_q)={vdd} v(xarray.xr9c8_qb)=0 v(xarray.xr9c9_q)=0 v(xarray.xr9c9_qb)={vdd} v(xarray.xr9c10_q)={vdd} v(xarray.xr9c10_qb)=0 v(xarray.xr9c11_q)=0 v(xarray.xr9c11_qb)={vdd} v(xarray.xr9c12_q)={vdd} v(xarray.xr9c12_qb)=0 v(xarray.xr9c13_q)=0 v(xarray.xr9c13_qb)={vdd} v(xarray.xr9c14_q)={vdd} v(xarray.xr9c14_qb)=0 v(xarray.xr9c15_q)=0 v(xarray.xr9c15_qb)={vdd}
.ic v(xarray.xr10c0_q)=0 v(xarray.xr10c0_qb)={vdd} v(xarray.xr10c1_q)={vdd} v(xarray.xr10c1_qb)=0 v(xarray.xr10c2_q)=0 v(xarray.xr10c2_qb)={vdd} v(xarray.xr10c3_q)={vdd} v(xarray.xr10c3_qb)=0 v(xarray.xr10c4_q)=0 v(xarray.xr10c4_qb)={vdd} v(xarray.xr10c5_q)={vdd} v(xarray.xr10c5_qb)=0 v(xarray.xr10c6_q)=0 v(xarray.xr10c6_qb)={vdd} v(xarray.xr10c7_q)={vdd} v(xarray.xr10c7_qb)=0 v(xarray.xr10c8_q)=0 v(xarray.xr10c8_qb)={vdd} v(xarray.xr10c9_q)={vdd} v(xarray.xr10c9_qb)=0 v(xarray.xr10c10_q)=0 v(xarray.xr10c10_qb)={vdd} v(xarray.xr10c11_q)={vdd} v(xarray.xr10c11_qb)=0 v(xarray.xr10c12_q)=0 v(xarray.xr10c12_qb)={vdd} v(xarray.xr10c13_q)={vdd} v(xarray.xr10c13_qb)=0 v(xarray.xr10c14_q)=0 v(xarray.xr10c14_qb)={vdd} v(xarray.xr10c15_q)={vdd} v(xarray.xr10c15_qb)=0
.ic v(xarray.xr11c0_q)={vdd} v(xarray.xr11c0_qb)=0 v(xarray.xr11c1_q)=0 v(xarray.xr11c1_qb)={vdd} v(xarray.xr11c2_q)={vdd} v(xarray.xr11c2_qb)=0 v(xarray.xr11c3_q)=0 v(xarray.xr11c3_qb)={vdd} v(xarray.xr11c4_q)={vdd} v(xarray.xr11c4_qb)=0 v(xarray.xr11c5_q)=0 v(xarray.xr11c5_qb)={vdd} v(xarray.xr11c6_q)={vdd} v(xarray.xr11c6_qb)=0 v(xarray.xr11c7_q)=0 v(xarray.xr11c7_qb)={vdd} v(xarray.xr11c8_q)={vdd} v(xarray.xr11c8_qb)=0 v(xarray.xr11c9_q)=0 v(xarray.xr11c9_qb)={vdd} v(xarray.xr11c10_q)={vdd} v(xarray.xr11c10_qb)=0 v(xarray.xr11c11_q)=0 v(xarray.xr11c11_qb)={vdd} v(xarray.xr11c12_q)={vdd} v(xarray.xr11c12_qb)=0 v(xarray.xr11c13_q)=0 v(xarray.xr11c13_qb)={vdd} v(xarray.xr11c14_q)={vdd} v(xarray.xr11c14_qb)=0 v(xarray.xr11c15_q)=0 v(xarray.xr11c15_qb)={vdd}
.ic v(xarray.xr12c0_q)=0 v(xarray.xr12c0_qb)={vdd} v(xarray.xr12c1_q)={vdd} v(xarray.xr12c1_qb)=0 v(xarray.xr12c2_q)=0 v(xarray.xr12c2_qb)={vdd} v(xarray.xr12c3_q)={vdd} v(xarray.xr12c3_qb)=0 v(xarray.xr12c4_q)=0 v(xarray.xr12c4_qb)={vdd} v(xarray.xr12c5_q)={vdd} v(xarray.xr12c5_qb)=0 v(xarray.xr12c6_q)=0 v(xarray.xr12c6_qb)={vdd} v(xarray.xr12c7_q)={vdd} v(xarray.xr12c7_qb)=0 v(xarray.xr12c8_q)=0 v(xarray.xr12c8_qb)={vdd} v(xarray.xr12c9_q)={vdd} v(xarray.xr12c9_qb)=0 v(xarray.xr12c10_q)=0 v(xarray.xr12c10_qb)={vdd} v(xarray.xr12c11_q)={vdd} v(xarray.xr12c11_qb)=0 v(xarray.xr12c12_q)=0 v(xarray.xr12c12_qb)={vdd} v(xarray.xr12c13_q)={vdd} v(xarray.xr12c13_qb)=0 v(xarray.xr12c14_q)=0 v(xarray.xr12c14_qb)={vdd} v(xarray.xr12c15_q)={vdd} v(xarray.xr12c15_qb)=0
.ic v(xarray.xr13c0_q)={vdd} v(xarray.xr13c0_qb)=0 v(xarray.xr13c1_q)=0 v(xarray.xr13c1_qb)={vdd} v(xarray.xr13c2_q)={vdd} v(xarray.xr13c2_qb)=0 v(xarray.xr13c3_q)=0 v(xarray.xr13c3_qb)={vdd} v(xarray.xr13c4_q)={vdd} v(xarray.xr13c4_qb)=0 v(xarray.xr13c5_q)=0 v(xarray.xr13c5_qb)={vdd} v(xarray.xr13c6_q)={vdd} v(xarray.xr13c6_qb)=0 v(xarray.xr13c7_q)=0 v(xarray.xr13c7_qb)={vdd} v(xarray.xr13c8_q)={vdd} v(xarray.xr13c8_qb)=0 v(xarray.xr13c9_q)=0 v(xarray.xr13c9_qb)={vdd} v(xarray.xr13c10_q)={vdd} v(xarray.xr13c10_qb)=0 v(xarray.xr13c11_q)=0 v(xarray.xr13c11_qb)={vdd} v(xarray.xr13c12_q)={vdd} v(xarray.xr13c12_qb)=0 v(xarray.xr13c13_q)=0 v(xarray.xr13c13_qb)={vdd} v(xarray.xr13c14_q)={vdd} v(xarray.xr13c14_qb)=0 v(xarray.xr13c15_q)=0 v(xarray.xr13c15_qb)={vdd}
.ic v(xarray.xr14c0_q)=0 v(xarray.xr14c0_qb)={vdd} v(xarray.xr14c1_q)={vdd} v(xarray.xr14c1_qb)=0 v(xarray.xr14c2_q)=0 v(xarray.xr14c2_qb)={vdd} v(xarray.xr14c3_q)={vdd} v(xarray.xr14c3_qb)=0 v(xarray.xr14c4_q)=0 v(xarray.xr14c4_qb)={vdd} v(xarray.xr14c5_q)={vdd} v(xarray.xr14c5_qb)=0 v(xarray.xr14c6_q)=0 v(xarray.xr14c6_qb)={vdd} v(xarray.xr14c7_q)={vdd} v(xarray.xr14c7_qb)=0 v(xarray.xr14c8_q)=0 v(xarray.xr14c8_qb)={vdd} v(xarray.xr14c9_q)={vdd} v(xarray.xr14c9_qb)=0 v(xarray.xr14c10_q)=0 v(xarray.xr14c10_qb)={vdd} v(xarray.xr14c11_q)={vdd} v(xarray.xr14c11_qb)=0 v(xarray.xr14c12_q)=0 v(xarray.xr14c12_qb)={vdd} v(xarray.xr14c13_q)={vdd} v(xarray.xr14c13_qb)=0 v(xarray.xr14c14_q)=0 v(xarray.xr14c14_qb)={vdd} v(xarray.xr14c15_q)={vdd} v(xarray.xr14c15_qb)=0
.ic v(xarray.xr15c0_q)={vdd} v(xarray.xr15c0_qb)=0 v(xarray.xr15c1_q)=0 v(xarray.xr15c1_qb)={vdd} v(xarray.xr15c2_q)={vdd} v(xarray.xr15c2_qb)=0 v(xarray.xr15c3_q)=0 v(xarray.xr15c3_qb)={vdd} v(xarray.xr15c4_q)={vdd} v(xarray.xr15c4_qb)=0 v(xarray.xr15c5_q)=0 v(xarray.xr15c5_qb)={vdd} v(xarray.xr15c6_q)={vdd} v(xarray.xr15c6_qb)=0 v(xarray.xr15c7_q)=0 v(xarray.xr15c7_qb)={vdd} v(xarray.xr15c8_q)={vdd} v(xarray.xr15c8_qb)=0 v(xarray.xr15c9_q)=0 v(xarray.xr15c9_qb)={vdd} v(xarray.xr15c10_q)={vdd} v(xarray.xr15c10_qb)=0 v(xarray.xr15c11_q)=0 v(xarray.xr15c11_qb)={vdd} v(xarray.xr15c12_q)={vdd} v(xarray.xr15c12_qb)=0 v(xarray.xr15c13_q)=0 v(xarray.xr15c13_qb)={vdd} v(xarray.xr15c14_q)={vdd} v(xarray.xr15c14_qb)=0 v(xarray.xr15c15_q)=0 v(xarray.xr15c15_qb)={vdd}

.control
save v(vdd) v(WL0) v(WL1) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3) v(BL4) v(BLB4) v(BL5) v(BLB5) v(BL6) v(BLB6) v(BL7) v(BLB7) v(BL8) v(BLB8) v(BL9) v(BLB9) v(BL10) v(BLB10) v(BL11) v(BLB11) v(BL12) v(BLB12) v(BL13) v(BLB13) v(BL14) v(BLB14) v(BL15) v(BLB15)
tran 10p 5n uic

let half = 0.5 * v(vdd)[0]
let split_one_ps = 0
let split_zero_ps = 0
let slowest_ps = 0
let worst_column = -1
let reference_droop_mv = 0
let lost = 0

* Row 0 first, then row 1, and bit is the value read from column 0, flipping each
* column. The reference line's droop is its fall below its precharged level
* while the wordline is up (0.7 ns).
foreach row 0 1
  let t_wordline = -1
  meas tran t_wordline when v(WL$row)=$&half rise=1
  if t_wordline < 0
    let lost = lost + 1
  end
  let t_quiet = 1.5e-9 + 2.5e-9 * $row
  let t_late = t_wordline + 0.7e-9
  let bit = $row
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = (2 * bit - 1) * (v(BL$column) - v(BLB$column))
    let reference = bit * v(BL$column) + (1 - bit) * v(BLB$column)

    * a failed meas keeps the value it had, so each starts below zero
    let t_split = -1
    let start = 1
    meas tran start find split at=$&t_quiet
    meas tran t_split when split=0.1 rise=1 td=$&t_wordline
    if abs(start) > 0.01 | t_split < t_wordline
      let lost = lost + 1
      echo "column $column, row $row: no split"
    else
      meas tran reference_start find reference at=$&t_quiet
      meas tran reference_low min reference from=$&t_wordline to=$&t_late
      let split_ps = (t_split - t_wordline) * 1e12
      let droop_mv = (reference_start - reference_low) * 1e3
      echo "column $column, row $row, bit $&bit: $&split_ps ps, reference droop $&droop_mv mV"
      if bit > 0.5 & split_ps > split_one_ps
        let split_one_ps = split_ps
      end
      if bit < 0.5 & split_ps > split_zero_ps
        let split_zero_ps = split_ps
      end
      if split_ps > slowest_ps
        let slowest_ps = split_ps
        let worst_column = $column
      end
      if droop_mv > reference_droop_mv
        let reference_droop_mv = droop_mv
      end
    end
    let bit = 1 - bit
  end
end

* no figure unless every line was precharged and split
if lost = 0
  echo "split_one_ps = $&split_one_ps"
  echo "split_zero_ps = $&split_zero_ps"
  echo "worst_column = $&worst_column"
  echo "reference_droop_mv = $&reference_droop_mv"
else
  echo "$&lost lines without a split, no figure"
end
.endc
.end
