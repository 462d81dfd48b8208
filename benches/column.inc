vdd vdd 0 {vdd}

* Each code's run starts from .ic with the lines precharged, in place of an operating point that
* took half of the run in gmin stepping. Precharge ends at 0.6 ns and the enables rise about 0.1 ns
* later through the control's gates. The read then ends as the control will end it: SAE through one
* sg13g2_dlygate4sd1_1 takes fire down, RDEN and WLEN fall, LATCH follows RDEN down, and precharge
* returns one more delay cell after RDEN.
vpreb preb_in 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.5n {vdd} 1.55n 0)
vfire fire_in 0 pwl(0 0 0.65n 0 0.7n {vdd})
vstart start_in 0 pwl(0 0 0.3n 0 0.35n {vdd})
vtrim0 trim0_in 0 dc 0
vtrim1 trim1_in 0 dc 0
vtrim2 trim2_in 0 dc 0
vlow low_in 0 0
Xbuffer_fire fire fire_in vdd 0 sg13g2_buf_1
Xbuffer_start START start_in vdd 0 sg13g2_buf_1
Xbuffer_trim0 TRIM0 trim0_in vdd 0 sg13g2_buf_1
Xbuffer_trim1 TRIM1 trim1_in vdd 0 sg13g2_buf_1
Xbuffer_trim2 TRIM2 trim2_in vdd 0 sg13g2_buf_1
Xbuffer_low LOW low_in vdd 0 sg13g2_buf_1

* precharge held off until one delay cell after RDEN has fallen
Xpreor preor preb_in rdend vdd 0 sg13g2_or2_1
Xbuffer_preb PREB preor vdd 0 sg13g2_buf_8

* the rest of the macro on PREB, estimated for 14 columns
XcPREB PREB 0 cparasitic C=110f

* WLEN and RDEN from the control's own gates and loads; fire ends once SAE has passed one delay
* cell, and a flip-flop keeps it ended after SAE falls, as the control's run state does
Xsaed saed SAE vdd 0 sg13g2_dlygate4sd1_1
Xended ended saed vdd START vdd 0 sg13g2_dfrbpq_1
Xgo go saed ended vdd 0 sg13g2_nor2_1
Xfire fireb fire go vdd 0 sg13g2_nand2_2
Xwlen WLEN fireb vdd vdd vdd 0 sg13g2_nand3_1
Xrden RDEN fireb vdd vdd 0 sg13g2_nand2_1

* their other loads: the group gates of the three idle groups, and the control's gates on RDEN
Xidlewlen1 idle_wlenb1 WLEN LOW vdd 0 sg13g2_nand2_1
Xidlewlen2 idle_wlenb2 WLEN LOW vdd 0 sg13g2_nand2_1
Xidlewlen3 idle_wlenb3 WLEN LOW vdd 0 sg13g2_nand2_1
Xidlerden1 idle_rdenb1 RDEN LOW vdd 0 sg13g2_nand2_1
Xidlerden2 idle_rdenb2 RDEN LOW vdd 0 sg13g2_nand2_1
Xidlerden3 idle_rdenb3 RDEN LOW vdd 0 sg13g2_nand2_1
Xrdend rdend RDEN vdd 0 sg13g2_dlygate4sd1_1
Xrstb rstb LOW RDEN LOW vdd 0 sg13g2_a21oi_1

* the data row that is read
* the group gate as in the decoder, row 3 of the group selected and its three other rows idle
Xgroup vdd vdd LOW LOW vdd vdd WLEN RDEN LOW idle_wl0 idle_wl1 idle_wl2 WL idle_rwl0 idle_rwl1 idle_rwl2 RWL
+ idle_fb0 idle_fb1 idle_fb2 FB vdd 0 queltra_rowgroup
* wire loads as extracted from the drawn array
XcWL WL 0 cparasitic C=21.3f
XcRWL RWL 0 cparasitic C=18.5f
XcFB FB 0 cparasitic C=25.3f

* column one reads a 1 and column zero a 0, checkerboard on the other rows
XcellONE0 BLONE BLBONE WL RWL FB vdd 0 queltra_bitcell
XcellONE1 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE2 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE3 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE4 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE5 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE6 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE7 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE8 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE9 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE10 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE11 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE12 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE13 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE14 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcellONE15 BLONE BLBONE LOW LOW vdd vdd 0 queltra_bitcell
XcBLONE BLONE 0 cparasitic C=17.2f
XcBLBONE BLBONE 0 cparasitic C=14.8f
XcolumnONE BLONE BLBONE PREB LOW LOW SAE LATCH QONE vdd 0 queltra_column
XcQONE QONE 0 cparasitic C=10f
XloadONE QONEB QONE vdd 0 sg13g2_inv_1

XcellZERO0 BLZERO BLBZERO WL RWL FB vdd 0 queltra_bitcell
XcellZERO1 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO2 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO3 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO4 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO5 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO6 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO7 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO8 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO9 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO10 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO11 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO12 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO13 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO14 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcellZERO15 BLZERO BLBZERO LOW LOW vdd vdd 0 queltra_bitcell
XcBLZERO BLZERO 0 cparasitic C=17.2f
XcBLBZERO BLBZERO 0 cparasitic C=14.8f
XcolumnZERO BLZERO BLBZERO PREB LOW LOW SAE LATCH QZERO vdd 0 queltra_column
XcQZERO QZERO 0 cparasitic C=10f
XloadZERO QZEROB QZERO vdd 0 sg13g2_inv_1

* the other 14 cells of row 0, on precharged lines
Xrowload0 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload1 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload2 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload3 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload4 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload5 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload6 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload7 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload8 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload9 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload10 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload11 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload12 vdd vdd WL RWL FB vdd 0 queltra_bitcell
Xrowload13 vdd vdd WL RWL FB vdd 0 queltra_bitcell

Xreplica PREB WLEN RDEN RBLB vdd 0 queltra_replica
Xtimer RBLB TRIM0 TRIM1 TRIM2 SAE vdd 0 queltra_timer

* LATCH rises with RDEN, so the output latch is transparent through the read, and falls after RDEN
Xlatchb latchb RDEN fireb vdd 0 sg13g2_nor2b_1
Xlatch LATCH latchb vdd 0 sg13g2_inv_8
* 14 more columns
XcLATCH LATCH 0 cparasitic C=50f

* 14 more sense amplifiers (5.2 fF each at tt), the wire and the control's inputs on SAE
XcSAE SAE 0 cparasitic C=95f

.ic v(blone)={vdd} v(blbone)={vdd} v(blzero)={vdd} v(blbzero)={vdd} v(rblb)={vdd} v(xreplica.rbl)={vdd}
.ic v(xreplica.rwlrepb)={vdd} v(xreplica.rwlrep)=0 v(saed)=0 v(xtimer.saeb)={vdd}
.ic v(fire)=0 v(fireb)={vdd} v(go)={vdd} v(preb)=0 v(wlen)=0 v(rden)=0 v(sae)=0 v(latch)=0 v(wl)=0 v(rwl)=0 v(fb)={vdd}

* each output starts on the value it must not read
.ic v(xcolumnone.xsense.lat)=0 v(xcolumnone.xsense.latb)={vdd} v(xcolumnzero.xsense.lat)={vdd} v(xcolumnzero.xsense.latb)=0
.ic v(xcellONE0.q)={vdd} v(xcellONE0.qb)=0 v(xcellZERO0.q)=0 v(xcellZERO0.qb)={vdd} v(xcellONE1.q)=0 v(xcellONE1.qb)={vdd} v(xcellZERO1.q)={vdd} v(xcellZERO1.qb)=0
.ic v(xcellONE2.q)={vdd} v(xcellONE2.qb)=0 v(xcellZERO2.q)=0 v(xcellZERO2.qb)={vdd} v(xcellONE3.q)=0 v(xcellONE3.qb)={vdd} v(xcellZERO3.q)={vdd} v(xcellZERO3.qb)=0
.ic v(xcellONE4.q)={vdd} v(xcellONE4.qb)=0 v(xcellZERO4.q)=0 v(xcellZERO4.qb)={vdd} v(xcellONE5.q)=0 v(xcellONE5.qb)={vdd} v(xcellZERO5.q)={vdd} v(xcellZERO5.qb)=0
.ic v(xcellONE6.q)={vdd} v(xcellONE6.qb)=0 v(xcellZERO6.q)=0 v(xcellZERO6.qb)={vdd} v(xcellONE7.q)=0 v(xcellONE7.qb)={vdd} v(xcellZERO7.q)={vdd} v(xcellZERO7.qb)=0
.ic v(xcellONE8.q)={vdd} v(xcellONE8.qb)=0 v(xcellZERO8.q)=0 v(xcellZERO8.qb)={vdd} v(xcellONE9.q)=0 v(xcellONE9.qb)={vdd} v(xcellZERO9.q)={vdd} v(xcellZERO9.qb)=0
.ic v(xcellONE10.q)={vdd} v(xcellONE10.qb)=0 v(xcellZERO10.q)=0 v(xcellZERO10.qb)={vdd} v(xcellONE11.q)=0 v(xcellONE11.qb)={vdd} v(xcellZERO11.q)={vdd} v(xcellZERO11.qb)=0
.ic v(xcellONE12.q)={vdd} v(xcellONE12.qb)=0 v(xcellZERO12.q)=0 v(xcellZERO12.qb)={vdd} v(xcellONE13.q)=0 v(xcellONE13.qb)={vdd} v(xcellZERO13.q)={vdd} v(xcellZERO13.qb)=0
.ic v(xcellONE14.q)={vdd} v(xcellONE14.qb)=0 v(xcellZERO14.q)=0 v(xcellZERO14.qb)={vdd} v(xcellONE15.q)=0 v(xcellONE15.qb)={vdd} v(xcellZERO15.q)={vdd} v(xcellZERO15.qb)=0
.ic v(xrowload0.q)={vdd} v(xrowload0.qb)=0 v(xrowload1.q)=0 v(xrowload1.qb)={vdd} v(xrowload2.q)={vdd} v(xrowload2.qb)=0 v(xrowload3.q)=0 v(xrowload3.qb)={vdd}
.ic v(xrowload4.q)={vdd} v(xrowload4.qb)=0 v(xrowload5.q)=0 v(xrowload5.qb)={vdd} v(xrowload6.q)={vdd} v(xrowload6.qb)=0 v(xrowload7.q)=0 v(xrowload7.qb)={vdd}
.ic v(xrowload8.q)={vdd} v(xrowload8.qb)=0 v(xrowload9.q)=0 v(xrowload9.qb)={vdd} v(xrowload10.q)={vdd} v(xrowload10.qb)=0 v(xrowload11.q)=0 v(xrowload11.qb)={vdd}
.ic v(xrowload12.q)={vdd} v(xrowload12.qb)=0 v(xrowload13.q)=0 v(xrowload13.qb)={vdd}
