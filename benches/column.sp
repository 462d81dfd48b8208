column: one column reading 1 and one reading 0 with the replica and timer, split at SAE over the trim codes
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include ../build/netlist/queltra_sense.spice
.include ../build/netlist/queltra_repcell.spice
.include ../build/netlist/queltra_timer.spice
.include ../spice/queltra_column.spice
.include ../spice/queltra_replica.spice
.include sg13g2_stdcell.spice

* direct Newton never settles on this deck's operating point, so it goes straight to gmin stepping
.option noopiter
vdd vdd 0 {vdd}

* precharge ends at 0.1 ns and both enables rise at 0.15 ns; the read ends at 1.3 ns
vpreb preb_in 0 pwl(0 0 0.1n 0 0.15n {vdd} 1.4n {vdd} 1.45n 0)
vwlen wlen_in 0 pwl(0 0 0.15n 0 0.2n {vdd} 1.3n {vdd} 1.35n 0)
vrden rden_in 0 pwl(0 0 0.15n 0 0.2n {vdd} 1.3n {vdd} 1.35n 0)
vtrim0 trim0_in 0 dc 0
vtrim1 trim1_in 0 dc 0
vtrim2 trim2_in 0 dc 0
vlow low_in 0 0
Xbuffer_preb PREB preb_in vdd 0 sg13g2_buf_8
Xbuffer_wlen WLEN wlen_in vdd 0 sg13g2_buf_4
Xbuffer_rden RDEN rden_in vdd 0 sg13g2_buf_4
Xbuffer_trim0 TRIM0 trim0_in vdd 0 sg13g2_buf_1
Xbuffer_trim1 TRIM1 trim1_in vdd 0 sg13g2_buf_1
Xbuffer_trim2 TRIM2 trim2_in vdd 0 sg13g2_buf_1
Xbuffer_low LOW low_in vdd 0 sg13g2_buf_1

* the rest of the macro on the control's lines: 14 columns and 15 row drivers
XcPREB PREB 0 cparasitic C=110f
XcWLEN WLEN 0 cparasitic C=50f
XcRDEN RDEN 0 cparasitic C=50f

* data row 0 is read
Xrow vdd vdd vdd vdd WLEN RDEN LOW WL RWL FB vdd 0 queltra_rowdrv
XcWL WL 0 cparasitic C=16f
XcRWL RWL 0 cparasitic C=16f
XcFB FB 0 cparasitic C=16f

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
XcBLONE BLONE 0 cparasitic C=12.8f
XcBLBONE BLBONE 0 cparasitic C=12.8f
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
XcBLZERO BLZERO 0 cparasitic C=12.8f
XcBLBZERO BLBZERO 0 cparasitic C=12.8f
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

* LATCH from SAE as the control makes it, with 14 more columns on it
Xsaed saed SAE vdd 0 sg13g2_dlygate4sd2_1
Xsaedb saedb saed vdd 0 sg13g2_inv_1
Xlgate lgate RDEN saedb vdd 0 sg13g2_and2_1
Xlatchb latchb SAE lgate vdd 0 sg13g2_nand2_2
Xlatch LATCH latchb vdd 0 sg13g2_inv_8
XcLATCH LATCH 0 cparasitic C=50f

* 14 more sense amplifiers (5.2 fF each at tt), the wire and the control's inputs on SAE
XcSAE SAE 0 cparasitic C=95f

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

.control
save v(vdd) v(wl) v(sae) v(preb) v(rblb) v(blone) v(blbone) v(blzero) v(blbzero) v(qone) v(qzero)
let code = 0
let supply = 0
while code lt 8

  * trim bits through their kit buffers; alter keeps the netlist and its mismatch draw, and saves
  * the reparse that reset would cost at every code
  if code gt 0
    let level0 = supply * (code - 2 * floor(code / 2))
    let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
    let level2 = supply * floor(code / 4)
    alter vtrim0 dc = $&level0
    alter vtrim1 dc = $&level1
    alter vtrim2 dc = $&level2
  end

  * codes 1 and 7 run the whole read, for the outputs and for the restore of RBLB and SAE; the
  * others end once SAE is well up
  delete all
  if (code ne 1) and (code ne 7)
    stop when v(sae) > 0.95
  end
  tran 20p 3n

  let supply = v(vdd)[0]
  let half = supply / 2
  meas tran wlpeak max v(wl)
  meas tran saepeak max v(sae)
  set c = "$&code"
  if (wlpeak gt half) and (saepeak gt half)
    meas tran twl when v(wl)=$&half rise=1
    meas tran tsae when v(sae)=$&half rise=1
    meas tran blone find v(blone) at=$&tsae
    meas tran blbone find v(blbone) at=$&tsae
    meas tran blzero find v(blzero) at=$&tsae
    meas tran blbzero find v(blbzero) at=$&tsae
    let splitone = 1000 * (blone - blbone)
    let splitzero = 1000 * (blbzero - blzero)
    let split = splitone
    if splitzero lt splitone
      let split = splitzero
    end
    let delay = 1e9 * (tsae - twl)
    if tsae gt twl
      set name = sae_code{$c}_ns
      echo "$name = $&delay"
      set name = split_code{$c}_mv
      echo "$name = $&split"
    else
      echo "no split at code $c: SAE rose before the wordline"
    end
  else
    echo "no split at code $c: the wordline or SAE never rose"
  end

  if code eq 1
    meas tran qoneend find v(qone) at=2.95n
    meas tran qzeroend find v(qzero) at=2.95n
    if (saepeak gt half) and (qoneend gt 0.9 * supply) and (qzeroend lt 0.1 * supply)
      meas tran tqone when v(qone)=$&half rise=1
      meas tran tqzero when v(qzero)=$&half fall=1
      let tq = tqone
      if tqzero gt tqone
        let tq = tqzero
      end
      let saetoq = 1e9 * (tq - tsae)
      echo "sae_to_q_ns = $&saetoq"
    else
      echo "no read at code 1: a column's output is wrong"
    end
  end

  if code eq 7
    meas tran rblbend find v(rblb) at=2.95n
    meas tran saeend find v(sae) at=2.95n
    if (rblbend gt 0.9 * supply) and (saeend lt 0.1 * supply)
      meas tran tpre when v(preb)=$&half fall=1
      meas tran tfall when v(sae)=$&half fall=1
      let restore = 1e9 * (tfall - tpre)
      echo "sae_restore_ns = $&restore"
    else
      echo "no restore: RBLB or SAE did not return after the read"
    end
  end

  set run = $curplot
  setplot const
  destroy $run
  let code = code + 1
end
.endc
.end
