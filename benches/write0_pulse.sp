write0_pulse: eight write-0 cells on one row inside the real wordline pulse, with the control, row group and write drivers
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include ../spice/queltra_decoder.spice
.include ../spice/queltra_ctrl.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* two idle cycles, then a write of 0x0000 to word 0 at 25 ns, as in the write1 bench
vclk clk_in 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vcen cen_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
vwen wen_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
vlow low_in 0 0
Xbuffer_clk CLK clk_in vdd 0 sg13g2_buf_4
Xbuffer_cen CEN cen_in vdd 0 sg13g2_buf_1
Xbuffer_wen WEN wen_in vdd 0 sg13g2_buf_1
Xbuffer_low LOW low_in vdd 0 sg13g2_buf_1

Xctrl CLK CEN WEN LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11
+ DR12 DR13 DR14 DR15 PREB WLEN RDEN WREN LATCH vdd 0 queltra_ctrl

* the control's other loads as in the write1 bench, which drives two columns of its own, so they are
* on the heavy side here: three more row groups, the other columns, the replica and 16 sense amplifiers
XcPREB PREB 0 cparasitic C=50f
XcWLEN WLEN 0 cparasitic C=16f
XcRDEN RDEN 0 cparasitic C=20f
XcWREN WREN 0 cparasitic C=42f
XcLATCH LATCH 0 cparasitic C=51f

* the row group of word 0; the other three rows stay deselected
Xgroup AR0 AR1 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN WL WL1 WL2 WL3 RWL RWL1 RWL2 RWL3 FB FB1 FB2 FB3
+ vdd 0 queltra_rowgroup

* columns 0 to 7 each write a 0 over a 1 through their own write driver; the other 15 cells of
* each column are its junction load, with the wire, since the write driver holds the bitline
Xprecharge0 BL0 BLB0 PREB WREN DR0 vdd 0 queltra_precharge
Xcell0 BL0 BLB0 WL RWL FB vdd 0 queltra_bitcell
XcBL0 BL0 0 cparasitic C=20f
XcBLB0 BLB0 0 cparasitic C=20f
Xprecharge1 BL1 BLB1 PREB WREN DR1 vdd 0 queltra_precharge
Xcell1 BL1 BLB1 WL RWL FB vdd 0 queltra_bitcell
XcBL1 BL1 0 cparasitic C=20f
XcBLB1 BLB1 0 cparasitic C=20f
Xprecharge2 BL2 BLB2 PREB WREN DR2 vdd 0 queltra_precharge
Xcell2 BL2 BLB2 WL RWL FB vdd 0 queltra_bitcell
XcBL2 BL2 0 cparasitic C=20f
XcBLB2 BLB2 0 cparasitic C=20f
Xprecharge3 BL3 BLB3 PREB WREN DR3 vdd 0 queltra_precharge
Xcell3 BL3 BLB3 WL RWL FB vdd 0 queltra_bitcell
XcBL3 BL3 0 cparasitic C=20f
XcBLB3 BLB3 0 cparasitic C=20f
Xprecharge4 BL4 BLB4 PREB WREN DR4 vdd 0 queltra_precharge
Xcell4 BL4 BLB4 WL RWL FB vdd 0 queltra_bitcell
XcBL4 BL4 0 cparasitic C=20f
XcBLB4 BLB4 0 cparasitic C=20f
Xprecharge5 BL5 BLB5 PREB WREN DR5 vdd 0 queltra_precharge
Xcell5 BL5 BLB5 WL RWL FB vdd 0 queltra_bitcell
XcBL5 BL5 0 cparasitic C=20f
XcBLB5 BLB5 0 cparasitic C=20f
Xprecharge6 BL6 BLB6 PREB WREN DR6 vdd 0 queltra_precharge
Xcell6 BL6 BLB6 WL RWL FB vdd 0 queltra_bitcell
XcBL6 BL6 0 cparasitic C=20f
XcBLB6 BLB6 0 cparasitic C=20f
Xprecharge7 BL7 BLB7 PREB WREN DR7 vdd 0 queltra_precharge
Xcell7 BL7 BLB7 WL RWL FB vdd 0 queltra_bitcell
XcBL7 BL7 0 cparasitic C=20f
XcBLB7 BLB7 0 cparasitic C=20f
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0

* rest of the row, each column writing a 0
Xr8 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr9 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr10 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr11 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr12 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr13 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr14 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr15 vdd vdd WL RWL FB vdd 0 queltra_bitcell

* row wire at the planned pitch, as in the write1 bench
XcWL WL 0 cparasitic C=16.00f
XcRWL RWL 0 cparasitic C=16.00f
XcFB FB 0 cparasitic C=16.00f

.control
save v(vdd) v(WL) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q) v(xcell6.q) v(xcell7.q)
tran 0.1n 40n
let supply = v(vdd)[0]
let half = supply / 2

* a failed meas keeps the value it had, so each starts below zero and only a real time is printed
let t_pulse = -1
meas tran t_pulse trig v(WL) val=$&half rise=1 td=21n targ v(WL) val=$&half fall=1 td=21n
if t_pulse gt 0
  let value = 1e9 * t_pulse
  echo "write_pulse_ns = $&value"
end
let cell = 0
while cell lt 8
  set c = "$&cell"
  let t_write0 = -1
  meas tran t_write0 trig v(WL) val=$&half rise=1 td=21n targ v(xcell{$c}.q) val=$&half fall=1 td=21n
  meas tran q_end find v(xcell{$c}.q) at=38n
  if (t_write0 gt 0) and (t_pulse gt 0)
    let value = 1e9 * (t_pulse - t_write0)
    set name = write0_margin{$c}_ns
    echo "$name = $&value"
  end
  let value = q_end / supply
  set name = write0_q{$c}_share
  echo "$name = $&value"
  let cell = cell + 1
end
.endc
.end
