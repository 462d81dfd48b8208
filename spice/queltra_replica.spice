* queltra_replica: replica column with its own row driver and precharge

.subckt queltra_replica PREB WLEN RDEN RBLB VDD VSS

* the decoder's group gate and a row driver, always selected, with RDEN on its wordline enable so
* the replica fires on reads only and its wordline rises through the same stages as a data row's
Xgateb gateb RDEN VDD VDD VSS sg13g2_nand2_1
Xgate gate gateb VDD VSS sg13g2_inv_2
XcGATE gate VSS cparasitic C=6.4f
Xdriver VDD VDD VDD VDD gate gate VSS RWLREP RRWL RFB VDD VSS queltra_rowdrv

* all 16 cells fire, so RBLB falls about 16 times as fast as a data bitline
Xrep0 RBLB RWLREP VDD VSS queltra_repcell
Xrep1 RBLB RWLREP VDD VSS queltra_repcell
Xrep2 RBLB RWLREP VDD VSS queltra_repcell
Xrep3 RBLB RWLREP VDD VSS queltra_repcell
Xrep4 RBLB RWLREP VDD VSS queltra_repcell
Xrep5 RBLB RWLREP VDD VSS queltra_repcell
Xrep6 RBLB RWLREP VDD VSS queltra_repcell
Xrep7 RBLB RWLREP VDD VSS queltra_repcell
Xrep8 RBLB RWLREP VDD VSS queltra_repcell
Xrep9 RBLB RWLREP VDD VSS queltra_repcell
Xrep10 RBLB RWLREP VDD VSS queltra_repcell
Xrep11 RBLB RWLREP VDD VSS queltra_repcell
Xrep12 RBLB RWLREP VDD VSS queltra_repcell
Xrep13 RBLB RWLREP VDD VSS queltra_repcell
Xrep14 RBLB RWLREP VDD VSS queltra_repcell
Xrep15 RBLB RWLREP VDD VSS queltra_repcell

Xprecharge RBL RBLB PREB VSS VSS VDD VSS queltra_precharge

* wire loads of a data column and row as extracted from the drawn array, so the replica keeps
* pace with the extracted data bitlines in the macro
XcRBLB RBLB VSS cparasitic C=23.2f
XcRBL RBL VSS cparasitic C=23.7f
XcRWLREP RWLREP VSS cparasitic C=23.8f
XcRRWL RRWL VSS cparasitic C=17.8f
.ends queltra_replica
