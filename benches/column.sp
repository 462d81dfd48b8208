column: one column reading 1 and one reading 0 with the replica and timer, split at SAE over the trim codes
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
save v(vdd) v(wl) v(sae) v(preb) v(rblb) v(blone) v(blbone) v(blzero) v(blbzero) v(qone) v(qzero)
let code = 0
let supply = 0
let previous = 0
let smallest = 1e9
let missing = 0
while code lt 8
  set delay = "-1"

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
  tran 20p 5n uic

  let supply = v(vdd)[0]
  let half = supply / 2
  meas tran wlpeak max v(wl)
  meas tran saepeak max v(sae)
  set c = "$&code"
  if (wlpeak gt half) and (saepeak gt half)
    * a failed meas keeps the value it had, so each starts below zero
    let twl = -1
    let tsae = -1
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
    if (twl gt 0) and (tsae gt twl)
      set delay = "$&delay"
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
    meas tran qoneend find v(qone) at=4.95n
    meas tran qzeroend find v(qzero) at=4.95n
    if (saepeak gt half) and (qoneend gt 0.9 * supply) and (qzeroend lt 0.1 * supply)
      let tqone = -1
      let tqzero = -1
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
    meas tran rblbend find v(rblb) at=4.95n
    meas tran saeend find v(sae) at=4.95n
    if (rblbend gt 0.9 * supply) and (saeend lt 0.1 * supply)
      let tpre = -1
      let tfall = -2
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

  * smallest step between neighbouring codes, in the const plot that outlives each run
  if $delay lt 0
    let missing = 1
  end
  if (code gt 0) and ($delay - previous lt smallest)
    let smallest = $delay - previous
  end
  let previous = $delay
  let code = code + 1
end
if missing eq 0
  let step = 1000 * smallest
  echo "trim_step_min_ps = $&step"
end
.endc
.end
