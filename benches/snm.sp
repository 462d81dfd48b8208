read snm of one queltra_bitcell, both wordlines on and the bitlines held at vdd
.include ../build/netlist/queltra_bitcell.spice

* read condition
vdd vdd 0 {vdd}
vbit bit 0 {vdd}
vword word 0 {vdd}
xcell bit bit word word word vdd 0 queltra_bitcell

* forcing of the storage nodes
* Each node is forced through a resistor that is either 1 mOhm or 1 TOhm, so one
* instance (one mismatch draw) gives both halves of the butterfly.
vforceq forceq 0 0
rforceq forceq xcell.q 1m
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1T

* The sweeps run 50 mV past each rail so the stable points lie inside both curves.
.csparam sweep_low=-0.05
.csparam sweep_high={vdd+0.05}

.control
set wr_singlescale
set wr_vecnames
shell rm -f snm_a.txt snm_b.txt

* curve a, qb against q
dc vforceq $&sweep_low $&sweep_high 2m
wrdata snm_a.txt v(xcell.q) v(xcell.qb)

* curve b, q against qb
alter rforceq 1T
alter rforceqb 1m
dc vforceqb $&sweep_low $&sweep_high 2m
wrdata snm_b.txt v(xcell.qb) v(xcell.q)
.endc
.end
