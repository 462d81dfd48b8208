column_split: one column reading 1 and one reading 0 with the replica and timer, split at SAE at trim codes 0 and 1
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
save v(vdd) v(wl) v(sae) v(blone) v(blbone) v(blzero) v(blbzero)
let supply = 0
foreach code 0 1

  * code 1 through its trim buffer; alter keeps the netlist and its mismatch draw
  if $code eq 1
    alter vtrim0 dc = $&supply
  end

  * the run ends once SAE is well up, which is all that the split needs
  delete all
  stop when v(sae) > 0.95
  tran 20p 3.5n uic

  let supply = v(vdd)[0]
  let half = supply / 2

  * a failed meas keeps the value it had, so each starts below zero
  let twl = -1
  let tsae = -1
  meas tran twl when v(wl)=$&half rise=1
  meas tran tsae when v(sae)=$&half rise=1
  if (twl gt 0) and (tsae gt twl)
    meas tran blone find v(blone) at=$&tsae
    meas tran blbone find v(blbone) at=$&tsae
    meas tran blzero find v(blzero) at=$&tsae
    meas tran blbzero find v(blbzero) at=$&tsae
    let split = 1000 * (blone - blbone)
    if 1000 * (blbzero - blzero) lt split
      let split = 1000 * (blbzero - blzero)
    end
    set name = split_code{$code}_mv
    echo "$name = $&split"
  else
    echo "no split at code $code: the wordline or SAE never rose, or SAE rose first"
  end

  set run = $curplot
  setplot const
  destroy $run
end
.endc
.end
