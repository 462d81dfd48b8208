* stand-in cell: 100 pA from VDD, 50 pA from BL and 25 pA from BLB at 1.2 V, and q held on a capacitor
* whose 1e15 ohm path to ground only gives the operating point a solution
.subckt queltra_bitcell BL BLB WL RWL FB VDD VSS
rsupply VDD VSS 12g
rtrue BL VSS 24g
rbar BLB VSS 48g
cq q VSS 1p
rq q VSS 1e15
cqb qb VSS 1p
rqb qb VSS 1e15
.ends
