* queltra_replica: replica column with its own row driver and precharge

.subckt queltra_replica PREB WLEN RDEN RBLB VDD VSS

* row driver copy, always selected, with RDEN on its wordline enable so the replica fires on reads only
Xdriver VDD VDD VDD VDD RDEN RDEN VSS RWLREP RRWL RFB VDD VSS queltra_rowdrv

* k = 4 replica cells
Xrep0 RBLB RWLREP VDD VSS queltra_repcell
Xrep1 RBLB RWLREP VDD VSS queltra_repcell
Xrep2 RBLB RWLREP VDD VSS queltra_repcell
Xrep3 RBLB RWLREP VDD VSS queltra_repcell

* 12 cells held off, for the junction load of a data bitline
Xoff0 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff1 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff2 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff3 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff4 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff5 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff6 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff7 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff8 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff9 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff10 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell
Xoff11 RBL RBLB VSS VSS VDD VDD VSS queltra_bitcell

* 12 cells on the replica wordline, so its edge sees a data row's gate load; their bitlines sit at VSS,
* so no cell can hold a path from VDD through N3, N1 and N5 while the replica wordline is up
Xload0 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload1 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload2 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload3 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload4 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload5 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload6 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload7 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload8 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload9 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload10 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell
Xload11 VSS VSS RWLREP VSS VDD VDD VSS queltra_bitcell

Xprecharge RBL RBLB PREB VSS VSS VDD VSS queltra_precharge

* wire loads as a data column and row
XcRBLB RBLB VSS cparasitic C=12.80f
XcRBL RBL VSS cparasitic C=12.80f
XcRWLREP RWLREP VSS cparasitic C=16.00f
XcRRWL RRWL VSS cparasitic C=16.00f
.ends queltra_replica
