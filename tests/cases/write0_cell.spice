* stand-in cell: q follows vdd - WL through 1.443 ns of RC, so it passes half supply 1.00 ns after WL
.subckt queltra_bitcell BL BLB WL RWL FB VDD VSS
edrive drive VSS VDD WL 1
rlag drive q 1.4427k
clag q VSS 1p
rqb qb VSS 1g
.ends
