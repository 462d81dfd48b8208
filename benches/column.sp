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
save v(vdd) v(wl) v(rwl) v(sae) v(preb) v(rblb) v(blone) v(blbone) v(blzero) v(blbzero) v(qone) v(qzero)
+ v(xcolumnone.xsense.sl) v(xcolumnone.xsense.sr) v(xcolumnzero.xsense.sl) v(xcolumnzero.xsense.sr)
let code = 0
let supply = 0
let previous = 0
let previoussplit = 0
let smallest = 1e9
let smallestsplit = 1e9
let missing = 0
let rblbpeak = -1e9
let rblbdip = 1e9
let linepeak = -1e9
let linedip = 1e9
let disturb = 0
let crossings = 0
while code lt 8
  set delay = "-1"
  set split = "-1"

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

  * every code runs the whole read, so the lines' peaks and dips include the wordlines' fall and
  * precharge
  delete all
  tran 20p 6n uic

  let supply = v(vdd)[0]
  let half = supply / 2
  let tenth = supply / 10
  set c = "$&code"

  * the first 0.5 ns settles the nodes that .ic leaves at zero, ahead of the read
  meas tran rblbmax max v(rblb) from=0.5n to=6n
  meas tran rblbmin min v(rblb) from=0.5n to=6n
  meas tran blonemax max v(blone) from=0.5n to=6n
  meas tran blbonemax max v(blbone) from=0.5n to=6n
  meas tran blzeromax max v(blzero) from=0.5n to=6n
  meas tran blbzeromax max v(blbzero) from=0.5n to=6n
  meas tran blonemin min v(blone) from=0.5n to=6n
  meas tran blbonemin min v(blbone) from=0.5n to=6n
  meas tran blzeromin min v(blzero) from=0.5n to=6n
  meas tran blbzeromin min v(blbzero) from=0.5n to=6n
  let high = blonemax
  if blbonemax gt high
    let high = blbonemax
  end
  if blzeromax gt high
    let high = blzeromax
  end
  if blbzeromax gt high
    let high = blbzeromax
  end
  let low = blonemin
  if blbonemin lt low
    let low = blbonemin
  end
  if blzeromin lt low
    let low = blzeromin
  end
  if blbzeromin lt low
    let low = blbzeromin
  end
  set rblbhigh = "$&rblbmax"
  set rblblow = "$&rblbmin"
  set linehigh = "$&high"
  set linelow = "$&low"
  set moved = "0"
  set extra = "0"

  meas tran wlpeak max v(wl)
  meas tran saepeak max v(sae)
  if (wlpeak gt half) and (saepeak gt half)
    * a failed meas keeps the value it had, so each starts below zero
    let twl = -1
    let trwl = -1
    let tsae = -1
    let tsae10 = -1
    meas tran twl when v(wl)=$&half rise=1
    meas tran trwl when v(rwl)=$&half rise=1
    meas tran tsae when v(sae)=$&half rise=1 td=0.5n
    meas tran tsae10 when v(sae)=$&tenth rise=1 td=0.5n
    if (twl gt 0) and (trwl gt 0) and (tsae10 gt twl)
      meas tran blone find v(blone) at=$&tsae
      meas tran blbone find v(blbone) at=$&tsae
      meas tran blzero find v(blzero) at=$&tsae
      meas tran blbzero find v(blbzero) at=$&tsae
      meas tran slone find v(xcolumnone.xsense.sl) at=$&tsae10
      meas tran srone find v(xcolumnone.xsense.sr) at=$&tsae10
      meas tran slzero find v(xcolumnzero.xsense.sl) at=$&tsae10
      meas tran srzero find v(xcolumnzero.xsense.sr) at=$&tsae10

      * bitline split at SAE's half point and the latch's split at its 10 % point, each signed by
      * the value read; a '1' is timed from WL and a '0' from RWL
      let splitone = 1000 * (blone - blbone)
      let splitzero = 1000 * (blbzero - blzero)
      let latchone = 1000 * (slone - srone)
      let latchzero = 1000 * (srzero - slzero)
      let delayone = 1e9 * (tsae - twl)
      let delayzero = 1e9 * (tsae - trwl)
      let smaller = splitone
      if splitzero lt smaller
        let smaller = splitzero
      end
      let latchsmaller = latchone
      if latchzero lt latchsmaller
        let latchsmaller = latchzero
      end
      set delay = "$&delayone"
      set split = "$&smaller"
      set name = sae_code{$c}_ns
      echo "$name = $&delayone"
      set name = sae_rwl_code{$c}_ns
      echo "$name = $&delayzero"
      set name = split_one_code{$c}_mv
      echo "$name = $&splitone"
      set name = split_zero_code{$c}_mv
      echo "$name = $&splitzero"
      set name = split_code{$c}_mv
      echo "$name = $&smaller"
      set name = latch_one_code{$c}_mv
      echo "$name = $&latchone"
      set name = latch_zero_code{$c}_mv
      echo "$name = $&latchzero"
      set name = latch_code{$c}_mv
      echo "$name = $&latchsmaller"

      * each output starts on the value it must not read: it must not move before SAE and must
      * cross half supply exactly once
      meas tran qonebefore max v(qone) from=0.5n to=$&tsae
      meas tran qzerobefore min v(qzero) from=0.5n to=$&tsae
      let moved = 1000 * qonebefore
      if 1000 * (supply - qzerobefore) gt moved
        let moved = 1000 * (supply - qzerobefore)
      end
      set moved = "$&moved"
      let settled = time gt 0.5e-9
      let last = length(settled) - 1
      let before = last - 1
      let after = settled[1,$&last]
      let highone = v(qone) gt half
      let highzero = v(qzero) gt half
      let changes = abs(highone[1,$&last] - highone[0,$&before]) * after
      let changes = changes + abs(highzero[1,$&last] - highzero[0,$&before]) * after
      let extra = mean(changes) * length(changes) - 2
      set extra = "$&extra"
    else
      echo "no split at code $c: SAE rose before the wordline"
    end
  else
    echo "no split at code $c: the wordline or SAE never rose"
  end

  if code eq 1
    meas tran qoneend find v(qone) at=5.95n
    meas tran qzeroend find v(qzero) at=5.95n
    if (saepeak gt half) and (qoneend gt 0.9 * supply) and (qzeroend lt 0.1 * supply)
      let tqone = -1
      let tqzero = -1
      meas tran tqone when v(qone)=$&half rise=1
      meas tran tqzero when v(qzero)=$&half fall=1
      let tq = tqone
      if tqzero gt tq
        let tq = tqzero
      end
      let saetoq = 1e9 * (tq - tsae)
      echo "sae_to_q_ns = $&saetoq"
    else
      echo "no read at code 1: a column's output is wrong"
    end
  end

  if code eq 7
    meas tran rblbend find v(rblb) at=5.95n
    meas tran saeend find v(sae) at=5.95n
    if (rblbend gt 0.9 * supply) and (saeend lt 0.1 * supply)
      let tpre = -1
      let tfall = -2
      meas tran tpre when v(preb)=$&half fall=1 td=1n
      meas tran tfall when v(sae)=$&half fall=1 td=1n
      let restore = 1e9 * (tfall - tpre)
      echo "sae_restore_ns = $&restore"
    else
      echo "no restore: RBLB or SAE did not return after the read"
    end
  end

  set run = $curplot
  setplot const
  destroy $run

  * smallest step between neighbouring codes, in delay and in the smaller column's split, and the
  * extremes over every code, in the const plot that outlives each run
  if $rblbhigh gt rblbpeak
    let rblbpeak = $rblbhigh
  end
  if $rblblow lt rblbdip
    let rblbdip = $rblblow
  end
  if $linehigh gt linepeak
    let linepeak = $linehigh
  end
  if $linelow lt linedip
    let linedip = $linelow
  end
  if $moved gt disturb
    let disturb = $moved
  end
  let crossings = crossings + $extra
  if $delay lt 0
    let missing = 1
  end
  if (code gt 0) and ($delay - previous lt smallest)
    let smallest = $delay - previous
  end
  if (code gt 0) and ($split - previoussplit lt smallestsplit)
    let smallestsplit = $split - previoussplit
  end
  let previous = $delay
  let previoussplit = $split
  let code = code + 1
end
if missing eq 0
  let step = 1000 * smallest
  echo "trim_step_min_ps = $&step"
  echo "trim_step_min_mv = $&smallestsplit"
  echo "q_disturb_mv = $&disturb"
  echo "q_extra_crossings = $&crossings"
end
echo "rblb_peak_v = $&rblbpeak"
echo "rblb_dip_v = $&rblbdip"
echo "bitline_peak_v = $&linepeak"
echo "bitline_dip_v = $&linedip"
.endc
.end
