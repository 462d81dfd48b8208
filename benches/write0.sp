write0: write-0 of one cell on a full bitline with its row driver and write driver, wordline held 20 ns
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* controls through kit buffers
vpreb preb_in 0 pwl(0 0 2n 0 2.1n {vdd})
vwren wren_in 0 pwl(0 0 2n 0 2.1n {vdd})
vwlen wlen_in 0 pwl(0 0 2.5n 0 2.6n {vdd})
vdr dr_in 0 0
Xbpreb PREB preb_in vdd 0 sg13g2_buf_4
Xbwren WREN wren_in vdd 0 sg13g2_buf_4
Xbwlen WLEN wlen_in vdd 0 sg13g2_buf_4
Xbdr DR dr_in vdd 0 sg13g2_buf_1

Xrow vdd vdd vdd vdd WLEN 0 WREN WL RWL FB vdd 0 queltra_rowdrv
Xprecharge BL BLB PREB WREN DR vdd 0 queltra_precharge

* cell under test, first on its bitline
Xcell BL BLB WL RWL FB vdd 0 queltra_bitcell

* rest of the column, rows not selected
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

* rest of the row, each column writing a 0 with its blb held high
Xr1 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr2 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr3 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr4 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr5 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr6 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr7 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr8 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr9 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr10 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr11 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr12 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr13 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr14 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xr15 vdd vdd WL RWL FB vdd 0 queltra_bitcell

* wire loads at the planned pitch
XcBL BL 0 cparasitic C=12.80f
XcBLB BLB 0 cparasitic C=12.80f
XcWL WL 0 cparasitic C=16.00f
XcRWL RWL 0 cparasitic C=16.00f
XcFB FB 0 cparasitic C=16.00f

* cell under test holds a 1, the column a checkerboard
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.save v(WL) v(FB) v(BLB) v(xcell.q) v(xcell.qb)
.csparam half={vdd/2}

* the run ends once q is well past half supply, and an unfinished write runs the whole window
* and leaves t_write0, and so write0_ns, unmeasured
.control
stop when v(xcell.q) < 0.25
tran 20p 23n

* a failed meas keeps the value it had, so each starts below zero and only a real time is printed
let t_write0 = -1
let t_fb_wl = -1
meas tran t_write0 trig v(WL) val=$&half rise=1 targ v(xcell.q) val=$&half fall=1
meas tran t_fb_wl trig v(FB) val=$&half fall=1 targ v(WL) val=$&half rise=1
if t_fb_wl > 0
  let value = t_fb_wl*1e9
  echo "fb_to_wl_ns = $&value"
end
if t_write0 > 0
  let value = t_write0*1e9
  echo "write0_ns = $&value"
end
.endc
.end
