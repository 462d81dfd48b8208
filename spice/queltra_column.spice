* queltra_column: one column's precharge, write driver, sense amplifier and output latch

.subckt queltra_column BL BLB PREB WREN DR SAE LATCH Q VDD VSS
Xprecharge BL BLB PREB WREN DR VDD VSS queltra_precharge
Xsense BL BLB SAE WREN LATCH Q VDD VSS queltra_sense
.ends queltra_column
