sense_noise: queltra_sense tracking its bitlines, differential noise on the latch nodes from .noise
.include ../build/netlist/queltra_sense.spice
.include sg13g2_stdcell.spice

* KLU cannot run .noise in this ngspice, so the deck returns to the sparse solver after the
* options that every run shares
.option sparse

vsup vdd 0 {vdd}

* bitlines near vdd through the kit poly resistor, as in the offset bench
vcm cm 0 {vdd-0.05}
vsplitp blsource cm dc 0 ac 0.5
vsplitn blbsource cm dc 0 ac -0.5
xrbl blsource bl 0 rppd w=0.5u l=19u
xrblb blbsource blb 0 rppd w=0.5u l=19u
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* SAE, WREN and LATCH low through their kit buffers, so the pass gates are on and the latch is off
vsaein saein 0 0
vlatchin latchin 0 0
vwrenin wrenin 0 0
xsaebuf sae saein vdd 0 sg13g2_buf_4
xwrenbuf wren wrenin vdd 0 sg13g2_buf_1
xlatchbuf latch latchin vdd 0 sg13g2_buf_4
xcsae sae 0 cparasitic c=40f
xclatch latch 0 cparasitic c=40f

xsense bl blb sae wren latch q vdd 0 queltra_sense
xflop flopq 0 q vdd vdd 0 sg13g2_dfrbpq_1
xcq q 0 cparasitic c=10f

* what SAE samples is the whole noise of the latch nodes, so it is integrated over every
* frequency that they pass; 1 THz is past the pass gates' corner at every process
.control
let noise_mv = -1
noise v(xsense.sl, xsense.sr) vsplitp dec 20 1k 1000g
setplot noise2
let noise_mv = 1000 * onoise_total
if noise_mv gt 0
  echo "noise_mv = $&noise_mv"
end
.endc
.end
