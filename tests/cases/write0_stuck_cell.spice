* stand-in cell whose q never leaves vdd, a write-0 that never completes
.subckt queltra_bitcell BL BLB WL RWL FB VDD VSS
rq q VDD 1k
rqb qb VSS 1g
.ends
