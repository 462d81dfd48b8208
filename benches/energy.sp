energy: whole macro at tt, 16 accesses of random data, half writes and half reads, at the code kept at tt
.include ../spice/queltra_leaves.spice
.include ../spice/queltra.spice
.include sg13g2_stdcell.spice
.include ../build/stimulus/random.inc
.include macro.inc

* parts ship at the trim code that the search keeps, so the energy is taken at trimmed's code at tt
.param code=2
.param trim0={code-2*floor(code/2)} trim1={floor(code/2)-2*floor(code/4)} trim2={floor(code/4)}
.csparam stop={stop_ns*1e-9}
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save i(vcontrol) i(vdecoder) i(varray) i(vcolumns) i(vreplica) i(vtimer)

.option acct xmu=0.4
.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop
rusage all
echo random > sequence.txt
wrdata readback.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata supplies.txt i(vcontrol) i(vdecoder) i(varray) i(vcolumns) i(vreplica) i(vtimer)
.endc
