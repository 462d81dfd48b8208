energy known answer: each block supply feeds a resistor, so its energy per access is vdd^2/R times the period
.param vdd=1.2
vcontrol control 0 {vdd}
vdecoder decoder 0 {vdd}
varray array 0 {vdd}
vcolumns columns 0 {vdd}
vreplica replica 0 {vdd}
vtimer timer 0 {vdd}
rcontrol control 0 12k
rdecoder decoder 0 24k
rarray array 0 48k
rcolumns columns 0 6k
rreplica replica 0 96k
* the timer draws only from 100 ns on, through a switch closed by a ramp
rtimer timer timer_switch 12k
stimer timer_switch 0 gate 0 onoff
vgate gate 0 pwl(0 0 99.9n 0 100n 1)
.model onoff sw vt=0.5 vh=0 ron=1m roff=1e15

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 220n
wrdata supplies.txt i(vcontrol) i(vdecoder) i(varray) i(vcolumns) i(vreplica) i(vtimer)
.endc
.end
