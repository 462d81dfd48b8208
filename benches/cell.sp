cell: one queltra_bitcell in read, write-0 and idle conditions, no mismatch
.include ../build/netlist/queltra_bitcell.spice

* read, one cell holding each value, every terminal on its own source
vread1_vdd read1_vdd 0 {vdd}
vread1_bl read1_bl 0 {vdd}
vread1_blb read1_blb 0 {vdd}
xread1 read1_bl read1_blb read1_vdd read1_vdd read1_vdd read1_vdd 0 queltra_bitcell
vread0_vdd read0_vdd 0 {vdd}
vread0_bl read0_bl 0 {vdd}
vread0_blb read0_blb 0 {vdd}
xread0 read0_bl read0_blb read0_vdd read0_vdd read0_vdd read0_vdd 0 queltra_bitcell

* idle, both values
vidle1_vdd idle1_vdd 0 {vdd}
vidle1_bl idle1_bl 0 {vdd}
vidle1_blb idle1_blb 0 {vdd}
xidle1 idle1_bl idle1_blb 0 0 idle1_vdd idle1_vdd 0 queltra_bitcell
vidle0_vdd idle0_vdd 0 {vdd}
vidle0_bl idle0_bl 0 {vdd}
vidle0_blb idle0_blb 0 {vdd}
xidle0 idle0_bl idle0_blb 0 0 idle0_vdd idle0_vdd 0 queltra_bitcell

.ic v(xread1.q)={vdd} v(xread1.qb)=0 v(xread0.q)=0 v(xread0.qb)={vdd}
* the idle cells settle over milliseconds when cold, so their leakage comes from the operating point
.nodeset v(xidle1.q)={vdd} v(xidle1.qb)=0 v(xidle0.q)=0 v(xidle0.qb)={vdd}

* trip point of p2 and n2, qb forced with the feedback cut
vtrip_vdd trip_vdd 0 {vdd}
xtrip trip_vdd trip_vdd 0 0 0 trip_vdd 0 queltra_bitcell
vforce_trip force_trip 0 0
rforce_trip force_trip xtrip.qb 1m

* write-0 lift, q held high so only n3 moves qb
vlift_vdd lift_vdd 0 {vdd}
xlift lift_vdd lift_vdd lift_vdd 0 0 lift_vdd 0 queltra_bitcell
vforce_lift force_lift 0 {vdd}
rforce_lift force_lift xlift.q 1m

* n3 threshold at 100 nA w/l (40 nA) with 0.1 V across it, qb forced low
vth_vdd th_vdd 0 {vdd}
vth_blb th_blb 0 0.1
vth_wl th_wl 0 0
xth th_vdd th_blb th_wl 0 th_vdd th_vdd 0 queltra_bitcell
vforce_th force_th 0 0
rforce_th force_th xth.qb 1m

.csparam supply={vdd}

.control
tran 0.1n 5n uic
meas tran current1 find i(vread1_blb) at=5n
meas tran current0 find i(vread0_bl) at=5n
meas tran bump1 find v(xread1.qb) at=5n
meas tran bump0 find v(xread0.q) at=5n
meas tran held1 find v(xread1.q) at=5n
meas tran held0 find v(xread0.qb) at=5n
* a cell that flipped voids every figure of its run
if held1 > 0.8*supply & held0 > 0.8*supply
  let value = -1e6*current1
  echo "read1_ua = $&value"
  let value = -1e6*current0
  echo "read0_ua = $&value"
  let value = current0/current1
  echo "read0_over_read1 = $&value"
  let value = 1e3*bump1
  echo "read1_bump_mv = $&value"
  let value = 1e3*bump0
  echo "read0_bump_mv = $&value"
else
  echo "cell: a cell lost its value in the read run, no read figure"
end

* a plain vector would stay behind in the op plot, so the lift is kept as text
op
let lift = v(xlift.qb)
set lift = "$&lift"
if v(xidle1.q) > 0.8*supply & v(xidle0.qb) > 0.8*supply & v(xidle1.qb) < 0.2*supply & v(xidle0.q) < 0.2*supply
  let value = -1e9*i(vidle1_blb)
  echo "leak1_n3_na = $&value"
  let value = -1e9*i(vidle1_vdd)
  echo "leak1_n2_p1_na = $&value"
  let value = -1e9*i(vidle0_bl)
  echo "leak0_n4_na = $&value"
  let value = -1e9*i(vidle0_vdd)
  echo "leak0_n1_p2_na = $&value"
else
  echo "cell: an idle cell lost its value, no leakage figure"
end

* a failed meas keeps the value it had, so each starts below zero
dc vforce_trip 0 $&supply 1m
let trip = -1
meas dc trip find v(xtrip.qb) when v(xtrip.q)=v(xtrip.qb)
if trip > 0
  let value = 1e3*trip
  echo "vm2_mv = $&value"
  let value = 1e3*$lift
  echo "write0_lift_mv = $&value"
  let value = 1e3*($lift - trip)
  echo "write0_margin_mv = $&value"
end

dc vth_wl 0 $&supply 1m
let threshold = -1
meas dc threshold find v(th_wl) when i(vth_blb)=-40n
if threshold > 0
  let value = 1e3*threshold
  echo "n3_vth_mv = $&value"
end
.endc
.end
