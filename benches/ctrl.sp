ctrl: the control with its decoder and precharge cells, each block on its own supply
.include ../spice/queltra_ctrl.spice
.include ../spice/queltra_decoder.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_addrlatch.spice
.include ../build/netlist/queltra_datalatch.spice
.include ../build/netlist/queltra_writetimer.spice
.include ../build/netlist/queltra_precharge.spice
.include ../build/netlist/queltra_repcell.spice
.include ../build/netlist/queltra_timer.spice
.include ../spice/queltra_replica.spice
.include sg13g2_stdcell.spice

.param period=10n

* supplies from zero, so the latches and the run state power up as they fall
vdd vdd 0 pwl(0 0 1n {vdd})
vctrl vctrl 0 pwl(0 0 1n {vdd})
vdec vdec 0 pwl(0 0 1n {vdd})
vcol vcol 0 pwl(0 0 1n {vdd})

* clock
vclk clk_src 0 pulse(0 {vdd} {0.2*period} 0.1n 0.1n {0.5*period-0.1n} {period})
xbclk clk clk_src vdd 0 sg13g2_buf_4

* inputs at each edge, changing at the falling clock edge before it: idle, idle with every input
* moving, write 5 (0x5A3C), read 6, read 3, write 10 (0x55CC), write 12 (0xA5C3), idle, idle; from
* one access to the next two address bits and eight data bits change
vcen cen_src 0 pwl(0 {vdd} {1.7*period} {vdd} {1.7*period+0.1n} 0 {6.7*period} 0
+ {6.7*period+0.1n} {vdd})
xbcen cen cen_src vdd 0 sg13g2_buf_4
vwen wen_src 0 pwl(0 {vdd} {0.7*period} {vdd} {0.7*period+0.1n} 0 {2.7*period} 0
+ {2.7*period+0.1n} {vdd} {4.7*period} {vdd} {4.7*period+0.1n} 0)
xbwen wen wen_src vdd 0 sg13g2_buf_4
va0 a0_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {2.7*period} {vdd} {2.7*period+0.1n}
+ 0 {3.7*period} 0 {3.7*period+0.1n} {vdd} {4.7*period} {vdd} {4.7*period+0.1n} 0)
xba0 a0 a0_src vdd 0 sg13g2_buf_4
va1 a1_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {2.7*period} 0 {2.7*period+0.1n} {vdd} {5.7*period} {vdd} {5.7*period+0.1n} 0)
xba1 a1 a1_src vdd 0 sg13g2_buf_4
va2 a2_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {3.7*period} {vdd} {3.7*period+0.1n}
+ 0 {5.7*period} 0 {5.7*period+0.1n} {vdd})
xba2 a2 a2_src vdd 0 sg13g2_buf_4
va3 a3_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {4.7*period} 0 {4.7*period+0.1n} {vdd})
xba3 a3 a3_src vdd 0 sg13g2_buf_4
vd0 d0_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {3.7*period} 0 {3.7*period+0.1n} {vdd} {4.7*period} {vdd} {4.7*period+0.1n} 0 {5.7*period} 0
+ {5.7*period+0.1n} {vdd})
xbd0 d0 d0_src vdd 0 sg13g2_buf_4
vd1 d1_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {2.7*period} 0 {2.7*period+0.1n} {vdd} {4.7*period} {vdd} {4.7*period+0.1n} 0 {5.7*period} 0
+ {5.7*period+0.1n} {vdd})
xbd1 d1 d1_src vdd 0 sg13g2_buf_4
vd2 d2_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {2.7*period} {vdd} {2.7*period+0.1n}
+ 0 {3.7*period} 0 {3.7*period+0.1n} {vdd} {5.7*period} {vdd} {5.7*period+0.1n} 0)
xbd2 d2 d2_src vdd 0 sg13g2_buf_4
vd3 d3_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {5.7*period} {vdd} {5.7*period+0.1n}
+ 0)
xbd3 d3 d3_src vdd 0 sg13g2_buf_4
vd4 d4_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {3.7*period} {vdd} {3.7*period+0.1n}
+ 0)
xbd4 d4 d4_src vdd 0 sg13g2_buf_4
vd5 d5_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {2.7*period} {vdd} {2.7*period+0.1n}
+ 0)
xbd5 d5 d5_src vdd 0 sg13g2_buf_4
vd6 d6_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {2.7*period} 0 {2.7*period+0.1n} {vdd} {3.7*period} {vdd} {3.7*period+0.1n} 0 {4.7*period} 0
+ {4.7*period+0.1n} {vdd})
xbd6 d6 d6_src vdd 0 sg13g2_buf_4
vd7 d7_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {4.7*period} 0 {4.7*period+0.1n} {vdd})
xbd7 d7 d7_src vdd 0 sg13g2_buf_4
vd8 d8_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd} {1.7*period+0.1n}
+ 0 {2.7*period} 0 {2.7*period+0.1n} {vdd})
xbd8 d8 d8_src vdd 0 sg13g2_buf_4
vd9 d9_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {4.7*period} {vdd} {4.7*period+0.1n}
+ 0)
xbd9 d9 d9_src vdd 0 sg13g2_buf_4
vd10 d10_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd}
+ {1.7*period+0.1n} 0 {3.7*period} 0 {3.7*period+0.1n} {vdd})
xbd10 d10 d10_src vdd 0 sg13g2_buf_4
vd11 d11_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {2.7*period} {vdd}
+ {2.7*period+0.1n} 0 {3.7*period} 0 {3.7*period+0.1n} {vdd} {4.7*period} {vdd} {4.7*period+0.1n}
+ 0)
xbd11 d11 d11_src vdd 0 sg13g2_buf_4
vd12 d12_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {2.7*period} {vdd}
+ {2.7*period+0.1n} 0 {4.7*period} 0 {4.7*period+0.1n} {vdd} {5.7*period} {vdd} {5.7*period+0.1n}
+ 0)
xbd12 d12 d12_src vdd 0 sg13g2_buf_4
vd13 d13_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd}
+ {1.7*period+0.1n} 0 {5.7*period} 0 {5.7*period+0.1n} {vdd})
xbd13 d13 d13_src vdd 0 sg13g2_buf_4
vd14 d14_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {3.7*period} {vdd}
+ {3.7*period+0.1n} 0 {4.7*period} 0 {4.7*period+0.1n} {vdd} {5.7*period} {vdd} {5.7*period+0.1n}
+ 0)
xbd14 d14 d14_src vdd 0 sg13g2_buf_4
vd15 d15_src 0 pwl(0 0 {0.7*period} 0 {0.7*period+0.1n} {vdd} {1.7*period} {vdd}
+ {1.7*period+0.1n} 0 {2.7*period} 0 {2.7*period+0.1n} {vdd} {3.7*period} {vdd} {3.7*period+0.1n}
+ 0 {5.7*period} 0 {5.7*period+0.1n} {vdd})
xbd15 d15 d15_src vdd 0 sg13g2_buf_4

xctrl clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae
+ ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11
+ dr12 dr13 dr14 dr15 preb wlen rden wren latch vctrl 0 queltra_ctrl

xdecoder ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 wlen rden wren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15
+ vdec 0 queltra_decoder

* row loads: 16 cells (6.4 fF of N3 gate, 0.7 fF of N4, 3.3 fF of N5 each) and 16 fF of wire
xcwl0 wl0 0 cparasitic C=118f
xcwl1 wl1 0 cparasitic C=118f
xcwl2 wl2 0 cparasitic C=118f
xcwl3 wl3 0 cparasitic C=118f
xcwl4 wl4 0 cparasitic C=118f
xcwl5 wl5 0 cparasitic C=118f
xcwl6 wl6 0 cparasitic C=118f
xcwl7 wl7 0 cparasitic C=118f
xcwl8 wl8 0 cparasitic C=118f
xcwl9 wl9 0 cparasitic C=118f
xcwl10 wl10 0 cparasitic C=118f
xcwl11 wl11 0 cparasitic C=118f
xcwl12 wl12 0 cparasitic C=118f
xcwl13 wl13 0 cparasitic C=118f
xcwl14 wl14 0 cparasitic C=118f
xcwl15 wl15 0 cparasitic C=118f
xcrwl0 rwl0 0 cparasitic C=27f
xcrwl1 rwl1 0 cparasitic C=27f
xcrwl2 rwl2 0 cparasitic C=27f
xcrwl3 rwl3 0 cparasitic C=27f
xcrwl4 rwl4 0 cparasitic C=27f
xcrwl5 rwl5 0 cparasitic C=27f
xcrwl6 rwl6 0 cparasitic C=27f
xcrwl7 rwl7 0 cparasitic C=27f
xcrwl8 rwl8 0 cparasitic C=27f
xcrwl9 rwl9 0 cparasitic C=27f
xcrwl10 rwl10 0 cparasitic C=27f
xcrwl11 rwl11 0 cparasitic C=27f
xcrwl12 rwl12 0 cparasitic C=27f
xcrwl13 rwl13 0 cparasitic C=27f
xcrwl14 rwl14 0 cparasitic C=27f
xcrwl15 rwl15 0 cparasitic C=27f
xcfb0 fb0 0 cparasitic C=69f
xcfb1 fb1 0 cparasitic C=69f
xcfb2 fb2 0 cparasitic C=69f
xcfb3 fb3 0 cparasitic C=69f
xcfb4 fb4 0 cparasitic C=69f
xcfb5 fb5 0 cparasitic C=69f
xcfb6 fb6 0 cparasitic C=69f
xcfb7 fb7 0 cparasitic C=69f
xcfb8 fb8 0 cparasitic C=69f
xcfb9 fb9 0 cparasitic C=69f
xcfb10 fb10 0 cparasitic C=69f
xcfb11 fb11 0 cparasitic C=69f
xcfb12 fb12 0 cparasitic C=69f
xcfb13 fb13 0 cparasitic C=69f
xcfb14 fb14 0 cparasitic C=69f
xcfb15 fb15 0 cparasitic C=69f

* precharge and write drivers of the 16 columns, about 20 fF on each bitline
xpre0 bl0 blb0 preb wren dr0 vcol 0 queltra_precharge
xpre1 bl1 blb1 preb wren dr1 vcol 0 queltra_precharge
xpre2 bl2 blb2 preb wren dr2 vcol 0 queltra_precharge
xpre3 bl3 blb3 preb wren dr3 vcol 0 queltra_precharge
xpre4 bl4 blb4 preb wren dr4 vcol 0 queltra_precharge
xpre5 bl5 blb5 preb wren dr5 vcol 0 queltra_precharge
xpre6 bl6 blb6 preb wren dr6 vcol 0 queltra_precharge
xpre7 bl7 blb7 preb wren dr7 vcol 0 queltra_precharge
xpre8 bl8 blb8 preb wren dr8 vcol 0 queltra_precharge
xpre9 bl9 blb9 preb wren dr9 vcol 0 queltra_precharge
xpre10 bl10 blb10 preb wren dr10 vcol 0 queltra_precharge
xpre11 bl11 blb11 preb wren dr11 vcol 0 queltra_precharge
xpre12 bl12 blb12 preb wren dr12 vcol 0 queltra_precharge
xpre13 bl13 blb13 preb wren dr13 vcol 0 queltra_precharge
xpre14 bl14 blb14 preb wren dr14 vcol 0 queltra_precharge
xpre15 bl15 blb15 preb wren dr15 vcol 0 queltra_precharge
xcbl0 bl0 0 cparasitic C=20f
xcbl1 bl1 0 cparasitic C=20f
xcbl2 bl2 0 cparasitic C=20f
xcbl3 bl3 0 cparasitic C=20f
xcbl4 bl4 0 cparasitic C=20f
xcbl5 bl5 0 cparasitic C=20f
xcbl6 bl6 0 cparasitic C=20f
xcbl7 bl7 0 cparasitic C=20f
xcbl8 bl8 0 cparasitic C=20f
xcbl9 bl9 0 cparasitic C=20f
xcbl10 bl10 0 cparasitic C=20f
xcbl11 bl11 0 cparasitic C=20f
xcbl12 bl12 0 cparasitic C=20f
xcbl13 bl13 0 cparasitic C=20f
xcbl14 bl14 0 cparasitic C=20f
xcbl15 bl15 0 cparasitic C=20f
xcblb0 blb0 0 cparasitic C=20f
xcblb1 blb1 0 cparasitic C=20f
xcblb2 blb2 0 cparasitic C=20f
xcblb3 blb3 0 cparasitic C=20f
xcblb4 blb4 0 cparasitic C=20f
xcblb5 blb5 0 cparasitic C=20f
xcblb6 blb6 0 cparasitic C=20f
xcblb7 blb7 0 cparasitic C=20f
xcblb8 blb8 0 cparasitic C=20f
xcblb9 blb9 0 cparasitic C=20f
xcblb10 blb10 0 cparasitic C=20f
xcblb11 blb11 0 cparasitic C=20f
xcblb12 blb12 0 cparasitic C=20f
xcblb13 blb13 0 cparasitic C=20f
xcblb14 blb14 0 cparasitic C=20f
xcblb15 blb15 0 cparasitic C=20f

* the replica column and its timer at code 2, the code that the search keeps at tt, on the bench
* supply
xreplica preb wlen rden rblb vdd 0 queltra_replica
xtimer rblb 0 vdd 0 sae vdd 0 queltra_timer

* column-wide wires, and 16 sense amplifiers' latch enables
xcpreb preb 0 cparasitic C=16f
xcwren wren 0 cparasitic C=16f
xclatch latch 0 cparasitic C=51f

* 16 sense amplifiers (5.2 fF each at tt) and the wire on SAE
xcsae sae 0 cparasitic C=100f

.tran 20p {9*period}
.save v(clk) v(cen) v(preb) v(wlen) v(rden) v(wren) v(latch) v(sae) v(xreplica.rwlrep) v(blb6)
+ v(wl6) v(wl10) v(wl3) v(wl12) v(fb10) v(fb12) v(xpre6.en)
+ v(ar0) v(ar1) v(ar2) v(ar3) v(arb0) v(arb1) v(arb2) v(arb3)
+ v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dr7) v(dr8) v(dr9) v(dr10) v(dr11)
+ v(dr12) v(dr13) v(dr14) v(dr15) i(vctrl) i(vdec) i(vcol)

* read timing, reads of rows 6 and 3
.meas tran clk_wlen_r1 trig v(clk) val='vdd/2' rise=1 td={3.1*period} targ v(wlen) val='vdd/2' rise=1 td={3.1*period}
.meas tran clk_wlen_r2 trig v(clk) val='vdd/2' rise=1 td={4.1*period} targ v(wlen) val='vdd/2' rise=1 td={4.1*period}
.meas tran clk_to_wlen_ns param='max(clk_wlen_r1, clk_wlen_r2)*1e9'
.meas tran clk_rden_r1 trig v(clk) val='vdd/2' rise=1 td={3.1*period} targ v(rden) val='vdd/2' rise=1 td={3.1*period}
.meas tran clk_rden_r2 trig v(clk) val='vdd/2' rise=1 td={4.1*period} targ v(rden) val='vdd/2' rise=1 td={4.1*period}
.meas tran clk_to_rden_ns param='max(clk_rden_r1, clk_rden_r2)*1e9'
.meas tran clk_wl_r1 trig v(clk) val='vdd/2' rise=1 td={3.1*period} targ v(wl6) val='vdd/2' rise=1 td={3.1*period}
.meas tran clk_wl_r2 trig v(clk) val='vdd/2' rise=1 td={4.1*period} targ v(wl3) val='vdd/2' rise=1 td={4.1*period}
.meas tran clk_to_wordline_ns param='max(clk_wl_r1, clk_wl_r2)*1e9'
.meas tran rep_wl_r1 trig v(xreplica.rwlrep) val='vdd/2' rise=1 td={3.1*period} targ v(wl6) val='vdd/2' rise=1 td={3.1*period}
.meas tran rep_wl_r2 trig v(xreplica.rwlrep) val='vdd/2' rise=1 td={4.1*period} targ v(wl3) val='vdd/2' rise=1 td={4.1*period}
.meas tran wordline_after_replica_ns param='max(rep_wl_r1, rep_wl_r2)*1e9'
.meas tran rden_latch_r1 trig v(rden) val='vdd/2' rise=1 td={3.1*period} targ v(latch) val='vdd/2' rise=1 td={3.1*period}
.meas tran rden_latch_r2 trig v(rden) val='vdd/2' rise=1 td={4.1*period} targ v(latch) val='vdd/2' rise=1 td={4.1*period}
.meas tran rden_to_latch_ns param='max(rden_latch_r1, rden_latch_r2)*1e9'
.meas tran latch_sae_r1 trig v(latch) val='vdd/2' rise=1 td={3.1*period} targ v(sae) val='vdd/2' rise=1 td={3.1*period}
.meas tran latch_sae_r2 trig v(latch) val='vdd/2' rise=1 td={4.1*period} targ v(sae) val='vdd/2' rise=1 td={4.1*period}
.meas tran latch_before_sae_ns param='min(latch_sae_r1, latch_sae_r2)*1e9'
.meas tran sae_rden_r1 trig v(sae) val='vdd/2' rise=1 td={3.1*period} targ v(rden) val='vdd/2' fall=1 td={3.1*period}
.meas tran sae_rden_r2 trig v(sae) val='vdd/2' rise=1 td={4.1*period} targ v(rden) val='vdd/2' fall=1 td={4.1*period}
.meas tran sae_to_rden_ns param='max(sae_rden_r1, sae_rden_r2)*1e9'
.meas tran sae_wl_r1 trig v(sae) val='vdd/2' rise=1 td={3.1*period} targ v(wl6) val='vdd/2' fall=1 td={3.1*period}
.meas tran sae_wl_r2 trig v(sae) val='vdd/2' rise=1 td={4.1*period} targ v(wl3) val='vdd/2' fall=1 td={4.1*period}
.meas tran sae_to_wordline_ns param='max(sae_wl_r1, sae_wl_r2)*1e9'

* LATCH falls after RDEN and before SAE (here the stand-in's fall)
.meas tran rden_lfall_r1 trig v(rden) val='vdd/2' fall=1 td={3.1*period} targ v(latch) val='vdd/2' fall=1 td={3.1*period}
.meas tran rden_lfall_r2 trig v(rden) val='vdd/2' fall=1 td={4.1*period} targ v(latch) val='vdd/2' fall=1 td={4.1*period}
.meas tran rden_to_latch_fall_ns param='min(rden_lfall_r1, rden_lfall_r2)*1e9'
.meas tran lfall_sae_r1 trig v(latch) val='vdd/2' fall=1 td={3.1*period} targ v(sae) val='vdd/2' fall=1 td={3.1*period}
.meas tran lfall_sae_r2 trig v(latch) val='vdd/2' fall=1 td={4.1*period} targ v(sae) val='vdd/2' fall=1 td={4.1*period}
.meas tran latch_fall_before_sae_ns param='min(lfall_sae_r1, lfall_sae_r2)*1e9'
.meas tran wl_preb_r1 trig v(wl6) val='vdd/2' fall=1 td={3.1*period} targ v(preb) val='vdd/2' fall=1 td={3.1*period}
.meas tran wl_preb_r2 trig v(wl3) val='vdd/2' fall=1 td={4.1*period} targ v(preb) val='vdd/2' fall=1 td={4.1*period}
.meas tran read_wordline_to_precharge_ns param='min(wl_preb_r1, wl_preb_r2)*1e9'
.meas tran rend_r1 trig v(clk) val='vdd/2' rise=1 td={3.1*period} targ v(preb) val='vdd/2' fall=1 td={3.1*period}
.meas tran rend_r2 trig v(clk) val='vdd/2' rise=1 td={4.1*period} targ v(preb) val='vdd/2' fall=1 td={4.1*period}
.meas tran read_end_ns param='max(rend_r1, rend_r2)*1e9'
.meas tran read_slack_ns param='period*1e9 - read_end_ns'

* write timing, writes of rows 10 and 12; column 6 writes a 1 both times
.meas tran clk_wren_w1 trig v(clk) val='vdd/2' rise=1 td={5.1*period} targ v(wren) val='vdd/2' rise=1 td={5.1*period}
.meas tran clk_wren_w2 trig v(clk) val='vdd/2' rise=1 td={6.1*period} targ v(wren) val='vdd/2' rise=1 td={6.1*period}
.meas tran clk_to_wren_ns param='max(clk_wren_w1, clk_wren_w2)*1e9'
.meas tran fb_wl_w1 trig v(fb10) val='vdd/2' fall=1 td={5.1*period} targ v(wl10) val='vdd/2' rise=1 td={5.1*period}
.meas tran fb_wl_w2 trig v(fb12) val='vdd/2' fall=1 td={6.1*period} targ v(wl12) val='vdd/2' rise=1 td={6.1*period}
.meas tran fb_to_wordline_ns param='min(fb_wl_w1, fb_wl_w2)*1e9'
.meas tran pulse_w1 trig v(wl10) val='vdd/2' rise=1 td={5.1*period} targ v(wl10) val='vdd/2' fall=1 td={5.1*period}
.meas tran pulse_w2 trig v(wl12) val='vdd/2' rise=1 td={6.1*period} targ v(wl12) val='vdd/2' fall=1 td={6.1*period}
.meas tran write_pulse_ns param='min(pulse_w1, pulse_w2)*1e9'
.meas tran wl_fb_w1 trig v(wl10) val='vdd/2' fall=1 td={5.1*period} targ v(fb10) val='vdd/2' rise=1 td={5.1*period}
.meas tran wl_fb_w2 trig v(wl12) val='vdd/2' fall=1 td={6.1*period} targ v(fb12) val='vdd/2' rise=1 td={6.1*period}
.meas tran wordline_to_fb_ns param='min(wl_fb_w1, wl_fb_w2)*1e9'
.meas tran wl_drv_w1 trig v(wl10) val='vdd/2' fall=1 td={5.1*period} targ v(xpre6.en) val='vdd/2' fall=1 td={5.1*period}
.meas tran wl_drv_w2 trig v(wl12) val='vdd/2' fall=1 td={6.1*period} targ v(xpre6.en) val='vdd/2' fall=1 td={6.1*period}
.meas tran wordline_to_driver_ns param='min(wl_drv_w1, wl_drv_w2)*1e9'
.meas tran fb_preb_w1 trig v(fb10) val='vdd/2' rise=1 td={5.1*period} targ v(preb) val='vdd/2' fall=1 td={5.1*period}
.meas tran fb_preb_w2 trig v(fb12) val='vdd/2' rise=1 td={6.1*period} targ v(preb) val='vdd/2' fall=1 td={6.1*period}
.meas tran fb_to_precharge_ns param='min(fb_preb_w1, fb_preb_w2)*1e9'
.meas tran drv_preb_w1 trig v(xpre6.en) val='vdd/2' fall=1 td={5.1*period} targ v(preb) val='vdd/2' fall=1 td={5.1*period}
.meas tran drv_preb_w2 trig v(xpre6.en) val='vdd/2' fall=1 td={6.1*period} targ v(preb) val='vdd/2' fall=1 td={6.1*period}
.meas tran driver_to_precharge_ns param='min(drv_preb_w1, drv_preb_w2)*1e9'
.meas tran wend_w1 trig v(clk) val='vdd/2' rise=1 td={5.1*period} targ v(preb) val='vdd/2' fall=1 td={5.1*period}
.meas tran wend_w2 trig v(clk) val='vdd/2' rise=1 td={6.1*period} targ v(preb) val='vdd/2' fall=1 td={6.1*period}
.meas tran write_end_ns param='max(wend_w1, wend_w2)*1e9'
.meas tran write_slack_ns param='period*1e9 - write_end_ns'
.meas tran blb_up_w1 when v(blb6)='0.9*vdd' rise=1 td={5.1*period}
.meas tran blb_up_w2 when v(blb6)='0.9*vdd' rise=1 td={6.1*period}
.meas tran bitline_slack_ns param='min(6.2*period - blb_up_w1, 7.2*period - blb_up_w2)*1e9'
.meas tran min_slack_ns param='min(min(read_slack_ns, write_slack_ns), bitline_slack_ns)'

* idle after power-up, and idle after the accesses
.meas tran idle_preb max v(preb) from={1.05*period} to={1.95*period}
.meas tran idle_wlen max v(wlen) from={1.05*period} to={1.95*period}
.meas tran idle_rden max v(rden) from={1.05*period} to={1.95*period}
.meas tran idle_wren max v(wren) from={1.05*period} to={1.95*period}
.meas tran idle_latch max v(latch) from={1.05*period} to={1.95*period}
.meas tran late_preb max v(preb) from={7.1*period} to={8.95*period}
.meas tran late_wlen max v(wlen) from={7.1*period} to={8.95*period}
.meas tran late_wren max v(wren) from={7.1*period} to={8.95*period}
.meas tran idle_ok param='(idle_preb < 0.1*vdd) * (idle_wlen < 0.1*vdd) * (idle_rden < 0.1*vdd)
+ * (idle_wren < 0.1*vdd) * (idle_latch < 0.1*vdd) * (late_preb < 0.1*vdd) * (late_wlen < 0.1*vdd)
+ * (late_wren < 0.1*vdd)'

* enables of the other mode stay low
.meas tran wren_r1 max v(wren) from={3.1*period} to={3.95*period}
.meas tran wren_r2 max v(wren) from={4.1*period} to={4.95*period}
.meas tran rden_w1 max v(rden) from={5.1*period} to={5.95*period}
.meas tran rden_w2 max v(rden) from={6.1*period} to={6.95*period}
.meas tran latch_w1 max v(latch) from={5.1*period} to={5.95*period}
.meas tran latch_w2 max v(latch) from={6.1*period} to={6.95*period}
.meas tran mode_ok param='(wren_r1 < 0.1*vdd) * (wren_r2 < 0.1*vdd) * (rden_w1 < 0.1*vdd)
+ * (rden_w2 < 0.1*vdd) * (latch_w1 < 0.1*vdd) * (latch_w2 < 0.1*vdd)'

* registers as the wordline enable falls; the first write's data stays through the reads after it
.meas tran addr_r1 find par('1*(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={3.1*period}
.meas tran addr_r2 find par('1*(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={4.1*period}
.meas tran addr_w1 find par('1*(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={5.1*period}
.meas tran addr_w2 find par('1*(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={6.1*period}
.meas tran addrb_r1 find par('1*(v(arb0) > vdd/2) + 2*(v(arb1) > vdd/2) + 4*(v(arb2) > vdd/2) + 8*(v(arb3) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={3.1*period}
.meas tran addrb_w2 find par('1*(v(arb0) > vdd/2) + 2*(v(arb1) > vdd/2) + 4*(v(arb2) > vdd/2) + 8*(v(arb3) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={6.1*period}
.meas tran data_r1 find par('1*(v(dr0) > vdd/2) + 2*(v(dr1) > vdd/2) + 4*(v(dr2) > vdd/2) + 8*(v(dr3) > vdd/2)
+ + 16*(v(dr4) > vdd/2) + 32*(v(dr5) > vdd/2) + 64*(v(dr6) > vdd/2) + 128*(v(dr7) > vdd/2)
+ + 256*(v(dr8) > vdd/2) + 512*(v(dr9) > vdd/2) + 1024*(v(dr10) > vdd/2)
+ + 2048*(v(dr11) > vdd/2) + 4096*(v(dr12) > vdd/2) + 8192*(v(dr13) > vdd/2)
+ + 16384*(v(dr14) > vdd/2) + 32768*(v(dr15) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={3.1*period}
.meas tran data_r2 find par('1*(v(dr0) > vdd/2) + 2*(v(dr1) > vdd/2) + 4*(v(dr2) > vdd/2) + 8*(v(dr3) > vdd/2)
+ + 16*(v(dr4) > vdd/2) + 32*(v(dr5) > vdd/2) + 64*(v(dr6) > vdd/2) + 128*(v(dr7) > vdd/2)
+ + 256*(v(dr8) > vdd/2) + 512*(v(dr9) > vdd/2) + 1024*(v(dr10) > vdd/2)
+ + 2048*(v(dr11) > vdd/2) + 4096*(v(dr12) > vdd/2) + 8192*(v(dr13) > vdd/2)
+ + 16384*(v(dr14) > vdd/2) + 32768*(v(dr15) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={4.1*period}
.meas tran data_w1 find par('1*(v(dr0) > vdd/2) + 2*(v(dr1) > vdd/2) + 4*(v(dr2) > vdd/2) + 8*(v(dr3) > vdd/2)
+ + 16*(v(dr4) > vdd/2) + 32*(v(dr5) > vdd/2) + 64*(v(dr6) > vdd/2) + 128*(v(dr7) > vdd/2)
+ + 256*(v(dr8) > vdd/2) + 512*(v(dr9) > vdd/2) + 1024*(v(dr10) > vdd/2)
+ + 2048*(v(dr11) > vdd/2) + 4096*(v(dr12) > vdd/2) + 8192*(v(dr13) > vdd/2)
+ + 16384*(v(dr14) > vdd/2) + 32768*(v(dr15) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={5.1*period}
.meas tran data_w2 find par('1*(v(dr0) > vdd/2) + 2*(v(dr1) > vdd/2) + 4*(v(dr2) > vdd/2) + 8*(v(dr3) > vdd/2)
+ + 16*(v(dr4) > vdd/2) + 32*(v(dr5) > vdd/2) + 64*(v(dr6) > vdd/2) + 128*(v(dr7) > vdd/2)
+ + 256*(v(dr8) > vdd/2) + 512*(v(dr9) > vdd/2) + 1024*(v(dr10) > vdd/2)
+ + 2048*(v(dr11) > vdd/2) + 4096*(v(dr12) > vdd/2) + 8192*(v(dr13) > vdd/2)
+ + 16384*(v(dr14) > vdd/2) + 32768*(v(dr15) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td={6.1*period}
.meas tran reg_ok param='(abs(addr_r1 - 6) < 0.3) * (abs(addr_r2 - 3) < 0.3) * (abs(addr_w1 - 10) < 0.3)
+ * (abs(addr_w2 - 12) < 0.3) * (abs(addrb_r1 - 9) < 0.3) * (abs(addrb_w2 - 3) < 0.3)
+ * (abs(data_r1 - 23100) < 0.3) * (abs(data_r2 - 23100) < 0.3) * (abs(data_w1 - 21964) < 0.3)
+ * (abs(data_w2 - 42435) < 0.3)'

* energy of each cycle, from when its inputs change to when the next inputs change; a write's
* last few tenths of a nanosecond fall in the next cycle
.meas tran q_ctrl_1 integ i(vctrl) from={0.7*period} to={1.7*period}
.meas tran q_dec_1 integ i(vdec) from={0.7*period} to={1.7*period}
.meas tran q_col_1 integ i(vcol) from={0.7*period} to={1.7*period}
.meas tran q_ctrl_2 integ i(vctrl) from={1.7*period} to={2.7*period}
.meas tran q_dec_2 integ i(vdec) from={1.7*period} to={2.7*period}
.meas tran q_col_2 integ i(vcol) from={1.7*period} to={2.7*period}
.meas tran q_ctrl_3 integ i(vctrl) from={2.7*period} to={3.7*period}
.meas tran q_dec_3 integ i(vdec) from={2.7*period} to={3.7*period}
.meas tran q_col_3 integ i(vcol) from={2.7*period} to={3.7*period}
.meas tran q_ctrl_4 integ i(vctrl) from={3.7*period} to={4.7*period}
.meas tran q_dec_4 integ i(vdec) from={3.7*period} to={4.7*period}
.meas tran q_col_4 integ i(vcol) from={3.7*period} to={4.7*period}
.meas tran q_ctrl_5 integ i(vctrl) from={4.7*period} to={5.7*period}
.meas tran q_dec_5 integ i(vdec) from={4.7*period} to={5.7*period}
.meas tran q_col_5 integ i(vcol) from={4.7*period} to={5.7*period}
.meas tran q_ctrl_6 integ i(vctrl) from={5.7*period} to={6.7*period}
.meas tran q_dec_6 integ i(vdec) from={5.7*period} to={6.7*period}
.meas tran q_col_6 integ i(vcol) from={5.7*period} to={6.7*period}
.meas tran q_ctrl_7 integ i(vctrl) from={6.7*period} to={7.7*period}
.meas tran q_dec_7 integ i(vdec) from={6.7*period} to={7.7*period}
.meas tran q_col_7 integ i(vcol) from={6.7*period} to={7.7*period}
.meas tran q_ctrl_8 integ i(vctrl) from={7.7*period} to={8.7*period}
.meas tran q_dec_8 integ i(vdec) from={7.7*period} to={8.7*period}
.meas tran q_col_8 integ i(vcol) from={7.7*period} to={8.7*period}
.meas tran ctrl_read_pj param='-(q_ctrl_3 + q_ctrl_4)/2*vdd*1e12'
.meas tran ctrl_write_pj param='-(q_ctrl_5 + q_ctrl_6)/2*vdd*1e12'
.meas tran ctrl_access_pj param='(ctrl_read_pj + ctrl_write_pj)/2'
.meas tran ctrl_idle_pj param='-q_ctrl_8*vdd*1e12'
.meas tran ctrl_idle_inputs_pj param='-q_ctrl_1*vdd*1e12'
.meas tran decoder_read_pj param='-(q_dec_3 + q_dec_4)/2*vdd*1e12'
.meas tran decoder_write_pj param='-(q_dec_5 + q_dec_6)/2*vdd*1e12'
.meas tran decoder_access_pj param='(decoder_read_pj + decoder_write_pj)/2'
.meas tran decoder_idle_pj param='-q_dec_8*vdd*1e12'
.meas tran precharge_write_pj param='-(q_col_5 + q_col_6)/2*vdd*1e12'
.end
