* queltra_ctrl testbench
.include ../spice/queltra_ctrl.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramp from zero, so the registers and the run state power up as they fall
vdd vdd 0 pwl(0 0 1n {vdd})

* clock, 10 ns period
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0
+ 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0
+ 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0 52n 0 52.1n {vdd} 57n {vdd} 57.1n 0
+ 62n 0 62.1n {vdd} 67n {vdd} 67.1n 0)
xbclk clk clk_src vdd 0 sg13g2_buf_4

* inputs: idle, idle with WEN low, read 5, write 10, read 3, write 12, idle
vcen cen_src 0 pwl(0 {vdd} 17.5n {vdd} 17.6n 0 57.5n 0 57.6n {vdd})
xbcen cen cen_src vdd 0 sg13g2_buf_4
vwen wen_src 0 pwl(0 {vdd} 7.5n {vdd} 7.6n 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0 57.5n 0 57.6n {vdd})
xbwen wen wen_src vdd 0 sg13g2_buf_4
va0 a0_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0)
xba0 a0 a0_src vdd 0 sg13g2_buf_4
va1 a1_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 47.5n {vdd} 47.6n 0)
xba1 a1 a1_src vdd 0 sg13g2_buf_4
va2 a2_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 27.5n {vdd} 27.6n 0 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0)
xba2 a2 a2_src vdd 0 sg13g2_buf_4
va3 a3_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0)
xba3 a3 a3_src vdd 0 sg13g2_buf_4
vd0 d0_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd0 d0 d0_src vdd 0 sg13g2_buf_4
vd1 d1_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0)
xbd1 d1 d1_src vdd 0 sg13g2_buf_4
vd2 d2_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd2 d2 d2_src vdd 0 sg13g2_buf_4
vd3 d3_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0)
xbd3 d3 d3_src vdd 0 sg13g2_buf_4
vd4 d4_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0)
xbd4 d4 d4_src vdd 0 sg13g2_buf_4
vd5 d5_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd5 d5 d5_src vdd 0 sg13g2_buf_4
vd6 d6_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0)
xbd6 d6 d6_src vdd 0 sg13g2_buf_4
vd7 d7_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd7 d7 d7_src vdd 0 sg13g2_buf_4
vd8 d8_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0)
xbd8 d8 d8_src vdd 0 sg13g2_buf_4
vd9 d9_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0)
xbd9 d9 d9_src vdd 0 sg13g2_buf_4
vd10 d10_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd10 d10 d10_src vdd 0 sg13g2_buf_4
vd11 d11_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd11 d11 d11_src vdd 0 sg13g2_buf_4
vd12 d12_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd12 d12 d12_src vdd 0 sg13g2_buf_4
vd13 d13_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd} 57.5n {vdd} 57.6n 0)
xbd13 d13 d13_src vdd 0 sg13g2_buf_4
vd14 d14_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0)
xbd14 d14 d14_src vdd 0 sg13g2_buf_4
vd15 d15_src 0 pwl(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0)
xbd15 d15 d15_src vdd 0 sg13g2_buf_4

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae
+ ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11
+ dr12 dr13 dr14 dr15 preb wlen rden wren latch vdd 0 queltra_ctrl

* loads
xcar0 ar0 0 cparasitic C=30f
xcar1 ar1 0 cparasitic C=30f
xcar2 ar2 0 cparasitic C=30f
xcar3 ar3 0 cparasitic C=30f
xcarb0 arb0 0 cparasitic C=30f
xcarb1 arb1 0 cparasitic C=30f
xcarb2 arb2 0 cparasitic C=30f
xcarb3 arb3 0 cparasitic C=30f
xcdr0 dr0 0 cparasitic C=10f
xcdr1 dr1 0 cparasitic C=10f
xcdr2 dr2 0 cparasitic C=10f
xcdr3 dr3 0 cparasitic C=10f
xcdr4 dr4 0 cparasitic C=10f
xcdr5 dr5 0 cparasitic C=10f
xcdr6 dr6 0 cparasitic C=10f
xcdr7 dr7 0 cparasitic C=10f
xcdr8 dr8 0 cparasitic C=10f
xcdr9 dr9 0 cparasitic C=10f
xcdr10 dr10 0 cparasitic C=10f
xcdr11 dr11 0 cparasitic C=10f
xcdr12 dr12 0 cparasitic C=10f
xcdr13 dr13 0 cparasitic C=10f
xcdr14 dr14 0 cparasitic C=10f
xcdr15 dr15 0 cparasitic C=10f
xcpreb preb 0 cparasitic C=120f
xcwlen wlen 0 cparasitic C=50f
xcrden rden 0 cparasitic C=50f
xcwren wren 0 cparasitic C=60f
xclatch latch 0 cparasitic C=40f

* sense enable stand-in for the replica timer
* SAE follows the read wordline by about 1.2 ns both ways, so it falls a little after PREB.
xsae0 sae0 wlen rden vdd 0 sg13g2_and2_1
xsae1 sae1 sae0 vdd 0 sg13g2_dlygate4sd3_1
xsae2 sae2 sae1 vdd 0 sg13g2_dlygate4sd3_1
xsae3 sae3 sae2 vdd 0 sg13g2_dlygate4sd3_1
xsae sae sae3 vdd 0 sg13g2_buf_2
xcsae sae 0 cparasitic C=20f

.tran 20p 66n uic

* read timing
.meas tran clk_wlen_r1 trig v(clk) val='vdd/2' rise=1 td=21n targ v(wlen) val='vdd/2' rise=1 td=21n
.meas tran clk_wlen_r2 trig v(clk) val='vdd/2' rise=1 td=41n targ v(wlen) val='vdd/2' rise=1 td=41n
.meas tran clk_to_wlen_ns param='max(clk_wlen_r1, clk_wlen_r2)*1e9'
.meas tran clk_rden_r1 trig v(clk) val='vdd/2' rise=1 td=21n targ v(rden) val='vdd/2' rise=1 td=21n
.meas tran clk_rden_r2 trig v(clk) val='vdd/2' rise=1 td=41n targ v(rden) val='vdd/2' rise=1 td=41n
.meas tran clk_to_rden_ns param='max(clk_rden_r1, clk_rden_r2)*1e9'
.meas tran sae_latch_r1 trig v(sae) val='vdd/2' rise=1 td=21n targ v(latch) val='vdd/2' rise=1 td=21n
.meas tran sae_latch_r2 trig v(sae) val='vdd/2' rise=1 td=41n targ v(latch) val='vdd/2' rise=1 td=41n
.meas tran sae_to_latch_ns param='max(sae_latch_r1, sae_latch_r2)*1e9'
.meas tran latch_r1 trig v(latch) val='vdd/2' rise=1 td=21n targ v(latch) val='vdd/2' fall=1 td=21n
.meas tran latch_r2 trig v(latch) val='vdd/2' rise=1 td=41n targ v(latch) val='vdd/2' fall=1 td=41n
.meas tran latch_high_ns param='min(latch_r1, latch_r2)*1e9'
.meas tran wlen_preb_r1 trig v(wlen) val='vdd/2' fall=1 td=21n targ v(preb) val='vdd/2' fall=1 td=21n
.meas tran wlen_preb_r2 trig v(wlen) val='vdd/2' fall=1 td=41n targ v(preb) val='vdd/2' fall=1 td=41n
.meas tran read_wlen_to_preb_ns param='min(wlen_preb_r1, wlen_preb_r2)*1e9'
.meas tran end_r1 trig v(clk) val='vdd/2' rise=1 td=21n targ v(preb) val='vdd/2' fall=1 td=21n
.meas tran end_r2 trig v(clk) val='vdd/2' rise=1 td=41n targ v(preb) val='vdd/2' fall=1 td=41n
.meas tran read_end_ns param='max(end_r1, end_r2)*1e9'

* write timing
.meas tran wren_wlen_w1 trig v(wren) val='vdd/2' rise=1 td=31n targ v(wlen) val='vdd/2' rise=1 td=31n
.meas tran wren_wlen_w2 trig v(wren) val='vdd/2' rise=1 td=51n targ v(wlen) val='vdd/2' rise=1 td=51n
.meas tran wren_to_wlen_ns param='min(wren_wlen_w1, wren_wlen_w2)*1e9'
.meas tran pulse_w1 trig v(wlen) val='vdd/2' rise=1 td=31n targ v(wlen) val='vdd/2' fall=1 td=31n
.meas tran pulse_w2 trig v(wlen) val='vdd/2' rise=1 td=51n targ v(wlen) val='vdd/2' fall=1 td=51n
.meas tran write_pulse_ns param='min(pulse_w1, pulse_w2)*1e9'
.meas tran wlen_wren_w1 trig v(wlen) val='vdd/2' fall=1 td=31n targ v(wren) val='vdd/2' fall=1 td=31n
.meas tran wlen_wren_w2 trig v(wlen) val='vdd/2' fall=1 td=51n targ v(wren) val='vdd/2' fall=1 td=51n
.meas tran wlen_to_wren_ns param='min(wlen_wren_w1, wlen_wren_w2)*1e9'
.meas tran wren_preb_w1 trig v(wren) val='vdd/2' fall=1 td=31n targ v(preb) val='vdd/2' fall=1 td=31n
.meas tran wren_preb_w2 trig v(wren) val='vdd/2' fall=1 td=51n targ v(preb) val='vdd/2' fall=1 td=51n
.meas tran wren_to_preb_ns param='min(wren_preb_w1, wren_preb_w2)*1e9'
.meas tran end_w1 trig v(clk) val='vdd/2' rise=1 td=31n targ v(preb) val='vdd/2' fall=1 td=31n
.meas tran end_w2 trig v(clk) val='vdd/2' rise=1 td=51n targ v(preb) val='vdd/2' fall=1 td=51n
.meas tran write_end_ns param='max(end_w1, end_w2)*1e9'

* idle after power-up, second cycle
.meas tran idle_preb max v(preb) from=12n to=21.9n
.meas tran idle_wlen max v(wlen) from=12n to=21.9n
.meas tran idle_rden max v(rden) from=12n to=21.9n
.meas tran idle_wren max v(wren) from=12n to=21.9n
.meas tran idle_latch max v(latch) from=12n to=21.9n
.meas tran idle_ok param='(idle_preb < 0.1*vdd) * (idle_wlen < 0.1*vdd) * (idle_rden < 0.1*vdd)
+ * (idle_wren < 0.1*vdd) * (idle_latch < 0.1*vdd)'

* enables of the other mode stay low
.meas tran wren_r1 max v(wren) from=21n to=31n
.meas tran wren_r2 max v(wren) from=41n to=51n
.meas tran rden_w1 max v(rden) from=31n to=41n
.meas tran rden_w2 max v(rden) from=51n to=61n
.meas tran latch_w1 max v(latch) from=31n to=41n
.meas tran latch_w2 max v(latch) from=51n to=61n
.meas tran mode_ok param='(wren_r1 < 0.1*vdd) * (wren_r2 < 0.1*vdd) * (rden_w1 < 0.1*vdd)
+ * (rden_w2 < 0.1*vdd) * (latch_w1 < 0.1*vdd) * (latch_w2 < 0.1*vdd)'

* registers as the wordline falls
.meas tran addr_r1 find par('(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)') when v(wlen)='vdd/2' fall=1 td=21n
.meas tran addr_w1 find par('(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)') when v(wlen)='vdd/2' fall=1 td=31n
.meas tran addr_r2 find par('(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)') when v(wlen)='vdd/2' fall=1 td=41n
.meas tran addr_w2 find par('(v(ar0) > vdd/2) + 2*(v(ar1) > vdd/2) + 4*(v(ar2) > vdd/2) + 8*(v(ar3) > vdd/2)') when v(wlen)='vdd/2' fall=1 td=51n
.meas tran addrb_r1 find par('(v(arb0) > vdd/2) + 2*(v(arb1) > vdd/2) + 4*(v(arb2) > vdd/2) + 8*(v(arb3) > vdd/2)') when v(wlen)='vdd/2' fall=1 td=21n
.meas tran addrb_w2 find par('(v(arb0) > vdd/2) + 2*(v(arb1) > vdd/2) + 4*(v(arb2) > vdd/2) + 8*(v(arb3) > vdd/2)') when v(wlen)='vdd/2' fall=1 td=51n
.meas tran data_w1 find par('(v(dr0) > vdd/2) + 2*(v(dr1) > vdd/2) + 4*(v(dr2) > vdd/2) + 8*(v(dr3) > vdd/2)
+ + 16*(v(dr4) > vdd/2) + 32*(v(dr5) > vdd/2) + 64*(v(dr6) > vdd/2) + 128*(v(dr7) > vdd/2)
+ + 256*(v(dr8) > vdd/2) + 512*(v(dr9) > vdd/2) + 1024*(v(dr10) > vdd/2) + 2048*(v(dr11) > vdd/2)
+ + 4096*(v(dr12) > vdd/2) + 8192*(v(dr13) > vdd/2) + 16384*(v(dr14) > vdd/2) + 32768*(v(dr15) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td=31n
.meas tran data_w2 find par('(v(dr0) > vdd/2) + 2*(v(dr1) > vdd/2) + 4*(v(dr2) > vdd/2) + 8*(v(dr3) > vdd/2)
+ + 16*(v(dr4) > vdd/2) + 32*(v(dr5) > vdd/2) + 64*(v(dr6) > vdd/2) + 128*(v(dr7) > vdd/2)
+ + 256*(v(dr8) > vdd/2) + 512*(v(dr9) > vdd/2) + 1024*(v(dr10) > vdd/2) + 2048*(v(dr11) > vdd/2)
+ + 4096*(v(dr12) > vdd/2) + 8192*(v(dr13) > vdd/2) + 16384*(v(dr14) > vdd/2) + 32768*(v(dr15) > vdd/2)')
+ when v(wlen)='vdd/2' fall=1 td=51n
.meas tran reg_ok param='(abs(addr_r1 - 5) < 0.3) * (abs(addr_w1 - 10) < 0.3) * (abs(addr_r2 - 3) < 0.3)
+ * (abs(addr_w2 - 12) < 0.3) * (abs(addrb_r1 - 10) < 0.3) * (abs(addrb_w2 - 3) < 0.3)
+ * (abs(data_w1 - 42435) < 0.3) * (abs(data_w2 - 15525) < 0.3)'
.end
