write1: write-1 of one cell with the real control, row driver and write driver, mismatch
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include ../spice/queltra_ctrl.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* two idle cycles, then a write of a 1 to word 0 at 25 ns
vclk clk_in 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vcen cen_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
vwen wen_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
vd0 d0_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlow low_in 0 0
Xbuffer_clk CLK clk_in vdd 0 sg13g2_buf_4
Xbuffer_cen CEN cen_in vdd 0 sg13g2_buf_1
Xbuffer_wen WEN wen_in vdd 0 sg13g2_buf_1
Xbuffer_d0 D0 d0_in vdd 0 sg13g2_buf_1
Xbuffer_low LOW low_in vdd 0 sg13g2_buf_1

Xctrl CLK CEN WEN LOW LOW LOW LOW D0 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11
+ DR12 DR13 DR14 DR15 PREB WLEN RDEN WREN LATCH vdd 0 queltra_ctrl

* the control's loads: 16 row drivers and 16 columns stand behind these
XcPREB PREB 0 cparasitic C=120f
XcWLEN WLEN 0 cparasitic C=50f
XcRDEN RDEN 0 cparasitic C=50f
XcWREN WREN 0 cparasitic C=60f
XcLATCH LATCH 0 cparasitic C=40f

Xrow ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN WL RWL FB vdd 0 queltra_rowdrv
Xprecharge BL BLB PREB WREN DR0 vdd 0 queltra_precharge

* cell under test, first on its bitline, holding a 0
Xcell BL BLB WL RWL FB vdd 0 queltra_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* rest of the column, rows not selected, checkerboard
Xc1 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc2 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc3 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc4 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc5 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc6 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc7 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc8 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc9 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc10 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc11 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc12 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc13 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc14 BL BLB 0 0 vdd vdd 0 queltra_bitcell
Xc15 BL BLB 0 0 vdd vdd 0 queltra_bitcell
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0

* rest of the row, each column writing a 1
Xr1 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr2 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr3 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr4 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr5 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr6 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr7 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr8 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr9 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr10 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr11 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr12 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr13 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr14 vdd 0 WL RWL FB vdd 0 queltra_bitcell
Xr15 vdd 0 WL RWL FB vdd 0 queltra_bitcell

* wire loads at the planned pitch
XcBL BL 0 cparasitic C=12.80f
XcBLB BLB 0 cparasitic C=12.80f
XcWL WL 0 cparasitic C=16.00f
XcRWL RWL 0 cparasitic C=16.00f
XcFB FB 0 cparasitic C=16.00f

.tran 0.1n 40n
.save v(WL) v(FB) v(PREB) v(BLB) v(xcell.q) v(xcell.qb) v(xprecharge.en) v(xprecharge.enb)

* an unfinished write leaves t_write1 and the figures on it unmeasured
.meas tran t_write1 trig v(WL) val={vdd/2} rise=1 targ v(xcell.q) val={vdd/2} rise=1
.meas tran write1_ns param='t_write1*1e9'
.meas tran t_pulse trig v(WL) val={vdd/2} rise=1 targ v(WL) val={vdd/2} fall=1
.meas tran write1_margin_ns param='(t_pulse-t_write1)*1e9'
.meas tran write_pulse_ns param='t_pulse*1e9'

* fb must be low before the wordline rises
.meas tran t_fb_wl trig v(FB) val={vdd/2} fall=1 targ v(WL) val={vdd/2} rise=1
.meas tran fb_to_wl_ns param='t_fb_wl*1e9'

* the write's end order at the row: wordline down, then fb up, then precharge
.meas tran t_wl_fb trig v(WL) val={vdd/2} fall=1 targ v(FB) val={vdd/2} rise=1
.meas tran wl_to_fb_ns param='t_wl_fb*1e9'
.meas tran t_fb_preb trig v(FB) val={vdd/2} rise=1 targ v(PREB) val={vdd/2} fall=1 td=21n
.meas tran fb_to_precharge_ns param='t_fb_preb*1e9'

* the write driver lets go between fb rising and precharge returning
.meas tran t_fb_pullup trig v(FB) val={vdd/2} rise=1 targ v(xprecharge.enb) val={vdd/2} rise=1 td=21n
.meas tran t_fb_pulldown trig v(FB) val={vdd/2} rise=1 targ v(xprecharge.en) val={vdd/2} fall=1 td=21n
.meas tran fb_to_driver_ns param='min(t_fb_pullup, t_fb_pulldown)*1e9'
.meas tran driver_to_precharge_ns param='(t_fb_preb-max(t_fb_pullup, t_fb_pulldown))*1e9'

* the cell must still hold its 1 after precharge
.meas tran q_end find v(xcell.q) at=38n
.meas tran write1_level param='q_end/vdd'
