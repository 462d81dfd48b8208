energy: whole macro at tt, 16 accesses of random data, half writes and half reads, code 7
.include ../spice/queltra_leaves.spice
.include ../spice/queltra.spice
.include sg13g2_stdcell.spice
.include ../build/stimulus/random.inc
.include macro.inc

.param trim0=1 trim1=1 trim2=1
.tran 0.1n 190n
.save v(clk) i(vmacro)

* sixteen whole cycles, from the first access's clock edge to the edge after the last
.meas tran charge integ i(vmacro) from=25n to=185n
.meas tran energy_pj param='-charge*vdd/16*1e12'
