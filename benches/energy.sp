energy: whole macro at tt, 16 accesses of random data, half writes and half reads, code 7
.include ../spice/queltra_leaves.spice
.include ../spice/queltra.spice
.include sg13g2_stdcell.spice
.include ../build/stimulus/random.inc
.include macro.inc

.param trim0=1 trim1=1 trim2=1
.csparam stop={stop_ns*1e-9}
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save i(vcontrol) i(vdecoder) i(varray) i(vcolumns) i(vreplica) i(vtimer)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop
echo random > sequence.txt
wrdata readback.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata supplies.txt i(vcontrol) i(vdecoder) i(varray) i(vcolumns) i(vreplica) i(vtimer)
.endc
