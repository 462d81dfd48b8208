* queltra_decoder: static nand4 row select and drivers, one queltra_rowdrv a row, in groups of four

* one group of four rows
* WLEN, RDEN and WREN reach only the group that AR3 and AR2 select. The gate adds two stages ahead
* of the row drivers, so the replica row driver needs the same gate to keep its wordline in step.
.subckt queltra_rowgroup A0 A1 A0B A1B A2 A3 WLEN RDEN WREN WL0 WL1 WL2 WL3 RWL0 RWL1 RWL2 RWL3
+ FB0 FB1 FB2 FB3 VDD VSS
Xselect select A2 A3 VDD VSS sg13g2_and2_1
Xwlenb wlenb WLEN select VDD VSS sg13g2_nand2_1
Xwlen wlenrow wlenb VDD VSS sg13g2_inv_2
Xrdenb rdenb RDEN select VDD VSS sg13g2_nand2_1
Xrden rdenrow rdenb VDD VSS sg13g2_inv_2
Xwrenb wrenb WREN select VDD VSS sg13g2_nand2_1
Xwren wrenrow wrenb VDD VSS sg13g2_inv_2

Xrow0 A0B A1B A2 A3 wlenrow rdenrow wrenrow WL0 RWL0 FB0 VDD VSS queltra_rowdrv
Xrow1 A0 A1B A2 A3 wlenrow rdenrow wrenrow WL1 RWL1 FB1 VDD VSS queltra_rowdrv
Xrow2 A0B A1 A2 A3 wlenrow rdenrow wrenrow WL2 RWL2 FB2 VDD VSS queltra_rowdrv
Xrow3 A0 A1 A2 A3 wlenrow rdenrow wrenrow WL3 RWL3 FB3 VDD VSS queltra_rowdrv

* group lines run 16 um past the four row drivers, 0.2 fF/um
Xcwlen wlenrow VSS cparasitic C=3.2f
Xcrden rdenrow VSS cparasitic C=3.2f
Xcwren wrenrow VSS cparasitic C=3.2f
.ends queltra_rowgroup

.subckt queltra_decoder AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15 
+ VDD VSS

* group g holds rows 4g to 4g+3 and selects on AR3 and AR2 as the bits of g

Xgroup0 AR0 AR1 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN WL0 WL1 WL2 WL3 RWL0 RWL1 RWL2 RWL3
+ FB0 FB1 FB2 FB3 VDD VSS queltra_rowgroup
Xgroup1 AR0 AR1 ARB0 ARB1 AR2 ARB3 WLEN RDEN WREN WL4 WL5 WL6 WL7 RWL4 RWL5 RWL6 RWL7
+ FB4 FB5 FB6 FB7 VDD VSS queltra_rowgroup
Xgroup2 AR0 AR1 ARB0 ARB1 ARB2 AR3 WLEN RDEN WREN WL8 WL9 WL10 WL11 RWL8 RWL9 RWL10 RWL11
+ FB8 FB9 FB10 FB11 VDD VSS queltra_rowgroup
Xgroup3 AR0 AR1 ARB0 ARB1 AR2 AR3 WLEN RDEN WREN WL12 WL13 WL14 WL15 RWL12 RWL13 RWL14 RWL15
+ FB12 FB13 FB14 FB15 VDD VSS queltra_rowgroup

* address lines run 64 um along the row drivers, enables 32 um to the group gates, 0.2 fF/um
XcAR0 AR0 VSS cparasitic C=12.8f
XcAR1 AR1 VSS cparasitic C=12.8f
XcAR2 AR2 VSS cparasitic C=12.8f
XcAR3 AR3 VSS cparasitic C=12.8f
XcARB0 ARB0 VSS cparasitic C=12.8f
XcARB1 ARB1 VSS cparasitic C=12.8f
XcARB2 ARB2 VSS cparasitic C=12.8f
XcARB3 ARB3 VSS cparasitic C=12.8f
XcWLEN WLEN VSS cparasitic C=6.4f
XcRDEN RDEN VSS cparasitic C=6.4f
XcWREN WREN VSS cparasitic C=6.4f
.ends queltra_decoder
