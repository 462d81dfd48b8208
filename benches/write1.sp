write1: a write-1 and a write-0 on one row with the real control, row group and write drivers, mismatch
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include ../build/netlist/queltra_addrlatch.spice
.include ../build/netlist/queltra_datalatch.spice
.include ../build/netlist/queltra_writetimer.spice
.include ../spice/queltra_decoder.spice
.include ../spice/queltra_ctrl.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* a write of 0x0001 to word 0 at 2 ns, from the low phase ahead of it: the operating point opens
* the input latches, and run starts low as it would after an idle cycle
vclk clk_in 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
vcen cen_in 0 pwl(0 0 7n 0 7.1n {vdd})
vwen wen_in 0 pwl(0 0 7n 0 7.1n {vdd})
vd0 d0_in 0 {vdd}
vlow low_in 0 0
Xbuffer_clk CLK clk_in vdd 0 sg13g2_buf_4
Xbuffer_cen CEN cen_in vdd 0 sg13g2_buf_1
Xbuffer_wen WEN wen_in vdd 0 sg13g2_buf_1
Xbuffer_d0 D0 d0_in vdd 0 sg13g2_buf_1
Xbuffer_low LOW low_in vdd 0 sg13g2_buf_1

.ic v(xctrl.run)=0

Xctrl CLK CEN WEN LOW LOW LOW LOW D0 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11
+ DR12 DR13 DR14 DR15 PREB WLEN RDEN WREN LATCH vdd 0 queltra_ctrl

* the control's other loads: three more row groups, 14 more columns, the replica and 16 sense amplifiers
XcPREB PREB 0 cparasitic C=50f
XcWLEN WLEN 0 cparasitic C=16f
XcRDEN RDEN 0 cparasitic C=20f
XcWREN WREN 0 cparasitic C=42f
XcLATCH LATCH 0 cparasitic C=51f

* the row group of word 0; the other three rows stay deselected
Xgroup AR0 AR1 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN WL WL1 WL2 WL3 RWL RWL1 RWL2 RWL3 FB FB1 FB2 FB3
+ vdd 0 queltra_rowgroup

* column 0 writes a 1, column 1 writes a 0
Xprecharge BL BLB PREB WREN DR0 vdd 0 queltra_precharge
Xprecharge0 BL0 BLB0 PREB WREN DR1 vdd 0 queltra_precharge

* cells under test, first on their bitlines: a 0 to be overwritten with a 1, and a 1 with a 0
Xcell BL BLB WL RWL FB vdd 0 queltra_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
Xcell0 BL0 BLB0 WL RWL FB vdd 0 queltra_bitcell
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0

* the other 15 cells of each column as their junction load, with the wire, since the write driver
* holds each bitline
XcBL BL 0 cparasitic C=20f
XcBLB BLB 0 cparasitic C=20f
XcBL0 BL0 0 cparasitic C=20f
XcBLB0 BLB0 0 cparasitic C=20f

* rest of the row, each column writing a 1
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

* row wire at the planned pitch; the wordline's 30 ohm of Metal3 is left out, so its far end is WL
XcWL WL 0 cparasitic C=16.00f
XcRWL RWL 0 cparasitic C=16.00f
XcFB FB 0 cparasitic C=16.00f

* N3's threshold at this corner and sample: a lone N3-sized device, diode-connected at 100 nA per
* square, holds its gate at the threshold for the whole run
Ithreshold vdd threshold 40n
XMthreshold threshold threshold 0 0 sg13_lv_nmos w=0.6u l=1.5u ng=1 m=1

.tran 0.1n 17n
.save v(WL) v(FB) v(PREB) v(BLB) v(xcell.q) v(xcell0.q) v(xprecharge.en) v(xprecharge.enb)
+ v(threshold)

.meas tran vth_n3 find v(threshold) at=1n

* an unfinished write leaves its time and the figures on it unmeasured
.meas tran t_write1 trig v(WL) val={vdd/2} rise=1 td=1n targ v(xcell.q) val={vdd/2} rise=1 td=1n
.meas tran t_write0 trig v(WL) val={vdd/2} rise=1 td=1n targ v(xcell0.q) val={vdd/2} fall=1 td=1n
.meas tran t_pulse trig v(WL) val={vdd/2} rise=1 td=1n targ v(WL) val={vdd/2} fall=1 td=1n
.meas tran write1_ns param='t_write1*1e9'
.meas tran write0_ns param='t_write0*1e9'
.meas tran write1_margin_ns param='(t_pulse-t_write1)*1e9'
.meas tran write0_margin_ns param='(t_pulse-t_write0)*1e9'
.meas tran write_pulse_ns param='t_pulse*1e9'

* FB is low before the wordline reaches N3's threshold
.meas tran t_fb_down when v(FB)={vdd/2} fall=1 td=1n
.meas tran t_wl_up when v(WL)=v(threshold) rise=1 td=1n
.meas tran fb_to_wl_ns param='(t_wl_up-t_fb_down)*1e9'

* the write's end at the row: the wordline below N3's threshold, then FB and the driver's release
* in either order, then precharge
.meas tran t_wl_down when v(WL)=v(threshold) fall=1 td=1n
.meas tran t_fb_up when v(FB)={vdd/2} rise=1 td=1n
.meas tran t_pulldown_off when v(xprecharge.en)={vdd/2} fall=1 td=1n
.meas tran t_pullup_off when v(xprecharge.enb)={vdd/2} rise=1 td=1n
.meas tran t_precharge when v(PREB)={vdd/2} fall=1 td=1n
.meas tran wl_to_fb_ns param='(t_fb_up-t_wl_down)*1e9'
.meas tran wl_to_driver_ns param='(min(t_pulldown_off, t_pullup_off)-t_wl_down)*1e9'
.meas tran fb_to_precharge_ns param='(t_precharge-t_fb_up)*1e9'
.meas tran driver_to_precharge_ns param='(t_precharge-max(t_pulldown_off, t_pullup_off))*1e9'

* both cells still hold what was written after precharge has returned
.meas tran q1_end find v(xcell.q) at=15n
.meas tran q0_end find v(xcell0.q) at=15n
.meas tran write1_level param='q1_end/vdd'
.meas tran write0_level param='1-q0_end/vdd'
.end
