march: whole macro at code 7, checkerboard, its inverse and the march order at 10 ns
.include ../spice/queltra_leaves.spice
.include ../spice/queltra.spice
.include sg13g2_stdcell.spice
.include ../build/stimulus/march.inc
.include macro.inc

.param trim0=1 trim1=1 trim2=1
.csparam stop={stop_ns*1e-9}

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.option acct xmu=0.4
.control
tran 0.1n $&stop
rusage all
echo march > sequence.txt
wrdata readback.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
