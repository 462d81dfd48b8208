column_split: one column reading 1 and one reading 0 with the replica and timer, split at SAE at trim codes 0 and 7
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include ../build/netlist/queltra_sense.spice
.include ../build/netlist/queltra_repcell.spice
.include ../build/netlist/queltra_timer.spice
.include ../spice/queltra_column.spice
.include ../spice/queltra_replica.spice
.include ../spice/queltra_decoder.spice
.include sg13g2_stdcell.spice

.include column.inc

.control
save v(vdd) v(wl) v(rwl) v(sae) v(latch) v(blone) v(blbone) v(blzero) v(blbzero)
+ v(xcolumnone.xsense.sl) v(xcolumnone.xsense.sr) v(xcolumnzero.xsense.sl) v(xcolumnzero.xsense.sr)
let supply = 0
foreach code 0 7

  * code 7 through its trim buffers; alter keeps the netlist and its mismatch draw
  if $code eq 7
    alter vtrim0 dc = $&supply
    alter vtrim1 dc = $&supply
    alter vtrim2 dc = $&supply
  end

  * code 0 runs until LATCH has fallen, for what the latch keeps once the wordlines are down;
  * code 7 ends once SAE is well up
  delete all
  if $code eq 7
    stop when v(sae) > 0.95
  end
  tran 20p 3.5n uic

  let supply = v(vdd)[0]
  let half = supply / 2
  let tenth = supply / 10

  * a failed meas keeps the value it had, so each starts below zero
  let twl = -1
  let tsae = -1
  let tsae10 = -1
  meas tran twl when v(wl)=$&half rise=1
  meas tran tsae when v(sae)=$&half rise=1 td=0.5n
  meas tran tsae10 when v(sae)=$&tenth rise=1 td=0.5n
  if (twl gt 0) and (tsae10 gt twl)
    meas tran blone find v(blone) at=$&tsae
    meas tran blbone find v(blbone) at=$&tsae
    meas tran blzero find v(blzero) at=$&tsae
    meas tran blbzero find v(blbzero) at=$&tsae
    meas tran slone find v(xcolumnone.xsense.sl) at=$&tsae10
    meas tran srone find v(xcolumnone.xsense.sr) at=$&tsae10
    meas tran slzero find v(xcolumnzero.xsense.sl) at=$&tsae10
    meas tran srzero find v(xcolumnzero.xsense.sr) at=$&tsae10
    let split = 1000 * (blone - blbone)
    if 1000 * (blbzero - blzero) lt split
      let split = 1000 * (blbzero - blzero)
    end
    let latchsplit = 1000 * (slone - srone)
    if 1000 * (srzero - slzero) lt latchsplit
      let latchsplit = 1000 * (srzero - slzero)
    end
    set name = split_code{$code}_mv
    echo "$name = $&split"
    set name = latch_code{$code}_mv
    echo "$name = $&latchsplit"
  else
    echo "no split at code $code: the wordline or SAE never rose, or SAE rose first"
  end

  * the latch's split, signed by the value read, as LATCH falls at the end of the read, after
  * the wordlines have fallen on a bitline pair left part way down
  if $code eq 0
    let tlatch = -1
    meas tran tlatch when v(latch)=$&half fall=1 td=0.8n
    if tlatch gt tsae
      meas tran keptone find v(xcolumnone.xsense.sl) at=$&tlatch
      meas tran keptoneb find v(xcolumnone.xsense.sr) at=$&tlatch
      meas tran keptzero find v(xcolumnzero.xsense.sr) at=$&tlatch
      meas tran keptzerob find v(xcolumnzero.xsense.sl) at=$&tlatch
      let keptone = 1000 * (keptone - keptoneb)
      let keptzero = 1000 * (keptzero - keptzerob)
      let kept = keptone
      if keptzero lt kept
        let kept = keptzero
      end
      echo "latch_kept_one_mv = $&keptone"
      echo "latch_kept_zero_mv = $&keptzero"
      echo "latch_kept_mv = $&kept"
    else
      echo "no kept split: LATCH did not fall after SAE"
    end
  end

  set run = $curplot
  setplot const
  destroy $run
end
.endc
.end
