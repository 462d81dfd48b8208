* queltra_replica: replica column with its own wordline driver and precharge

.subckt queltra_replica PREB WLEN RDEN RBLB VDD VSS

* replica wordline
* RDEN reaches it through two stages, so it leads the data rows by the decoder's group gate. Once
* RBLB has fallen, the wordline stays up until precharge, so the replica cells hold RBLB low after
* the data wordlines have fallen and the timer keeps SAE up until precharge. RDEN is only high
* while PREB is, so RDEN alone starts the wordline. Two AOIs in parallel drive the inv_16, whose
* fast edge starts the cells sooner than an inv_8 with one AOI.
Xheld rblbb RBLB VDD VSS sg13g2_inv_1
Xwordb0 rwlrepb PREB rblbb RDEN VDD VSS sg13g2_a21oi_2
Xwordb1 rwlrepb PREB rblbb RDEN VDD VSS sg13g2_a21oi_2
Xword RWLREP rwlrepb VDD VSS sg13g2_inv_16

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
XcRBLB RBLB VSS cparasitic C=14.8f
XcRBL RBL VSS cparasitic C=17.2f
XcRWLREP RWLREP VSS cparasitic C=21.3f
.ends queltra_replica
