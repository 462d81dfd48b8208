* queltra_sense input offset by bisection
.include ../build/netlist/queltra_sense.spice
.include sg13g2_stdcell.spice

vsup vdd 0 {vdd}

* bitlines near vdd through the kit poly resistor, split set by alter
vcm cm 0 {vdd-0.05}
vsplitp blsource cm dc 0
vsplitn blbsource cm dc 0
xrbl blsource bl 0 rppd w=0.5u l=19u
xrblb blbsource blb 0 rppd w=0.5u l=19u
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* sense and latch timing through kit buffers, write enable held low
vsaein saein 0 pwl(0 0 0.3n 0 0.38n {vdd} 1.8n {vdd} 1.88n 0)
vlatchin latchin 0 pwl(0 0 0.45n 0 0.53n {vdd} 1.2n {vdd} 1.28n 0)
vwrenin wrenin 0 0
xsaebuf sae saein vdd 0 sg13g2_buf_4
xwrenbuf wren wrenin vdd 0 sg13g2_buf_1
xlatchbuf latch latchin vdd 0 sg13g2_buf_4
xcsae sae 0 cparasitic c=40f
xclatch latch 0 cparasitic c=40f

xsense bl blb sae wren latch q vdd 0 queltra_sense
xflop flopq 0 q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f

.control
let low = -0.1
let high = 0.1
let reads = 12
let index = 0
let endsgood = 0
let lowdecision = 0
let highdecision = 0
let failed = 0

* bisection from both ends, over +-100 mV (more than ten sigma of the worst offset, 9.4 mV at
* ff_hot); ten halvings leave 0.2 mV. Two sampled runs at tt moved by 12 uV against +-150 mV with
* twelve halvings and a 5 ps step, and a 20 ps step moved one of them by a halving
* near the trip point the amplifier can resolve after latch falls, so only the two end reads
* are held to q and the inner reads are judged on the amplifier outputs
while index lt reads
  let split = (low + high) / 2
  if index eq 0
    let split = low
  end
  if index eq 1
    let split = high
  end
  let halfsplit = split / 2
  alter vsplitp dc = $&halfsplit
  alter vsplitn dc = -$&halfsplit
  set verdict = 2
  tran 10p 1.7n

  meas tran qheld find v(q) at=1.6n
  meas tran outlate find v(xsense.out) at=1.6n
  meas tran outblate find v(xsense.outb) at=1.6n
  let supply = v(vdd)[0]
  let resolved = abs(outlate - outblate) gt 0.8 * supply
  let latched = (qheld gt 0.8 * supply) or (qheld lt 0.2 * supply)
  let agrees = (qheld gt supply / 2) eq (outlate gt outblate)
  let good = resolved and latched and agrees
  let decision = outlate gt outblate
  set good = $&good
  set verdict = $&decision
  set run = $curplot
  setplot const
  destroy $run

  let decision = $verdict
  let failed = failed + (decision gt 1)
  if index eq 0
    let endsgood = $good
    let lowdecision = decision
  end
  if index eq 1
    let endsgood = endsgood and $good
    let highdecision = decision
  end
  if index gt 1
    if decision eq lowdecision
      let low = split
    else
      let high = split
    end
  end
  let index = index + 1
end

let bracketed = (failed eq 0) and endsgood and (lowdecision eq 0) and (highdecision eq 1)
let offset_mv = 1000 * (low + high) / 2
if bracketed
  echo "offset_mv = $&offset_mv"
else
  echo "no offset: the end reads did not resolve, latch or bracket a flip"
end
.endc
.end
