* queltra_decoder: static nand4 row select and drivers, one queltra_rowdrv a row

.subckt queltra_decoder AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15 
+ VDD VSS

* row r selects on AR for each set bit of r, ARB for each clear bit
Xrow0 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN WL0 RWL0 FB0 VDD VSS queltra_rowdrv
Xrow1 AR0 ARB1 ARB2 ARB3 WLEN RDEN WREN WL1 RWL1 FB1 VDD VSS queltra_rowdrv
Xrow2 ARB0 AR1 ARB2 ARB3 WLEN RDEN WREN WL2 RWL2 FB2 VDD VSS queltra_rowdrv
Xrow3 AR0 AR1 ARB2 ARB3 WLEN RDEN WREN WL3 RWL3 FB3 VDD VSS queltra_rowdrv
Xrow4 ARB0 ARB1 AR2 ARB3 WLEN RDEN WREN WL4 RWL4 FB4 VDD VSS queltra_rowdrv
Xrow5 AR0 ARB1 AR2 ARB3 WLEN RDEN WREN WL5 RWL5 FB5 VDD VSS queltra_rowdrv
Xrow6 ARB0 AR1 AR2 ARB3 WLEN RDEN WREN WL6 RWL6 FB6 VDD VSS queltra_rowdrv
Xrow7 AR0 AR1 AR2 ARB3 WLEN RDEN WREN WL7 RWL7 FB7 VDD VSS queltra_rowdrv
Xrow8 ARB0 ARB1 ARB2 AR3 WLEN RDEN WREN WL8 RWL8 FB8 VDD VSS queltra_rowdrv
Xrow9 AR0 ARB1 ARB2 AR3 WLEN RDEN WREN WL9 RWL9 FB9 VDD VSS queltra_rowdrv
Xrow10 ARB0 AR1 ARB2 AR3 WLEN RDEN WREN WL10 RWL10 FB10 VDD VSS queltra_rowdrv
Xrow11 AR0 AR1 ARB2 AR3 WLEN RDEN WREN WL11 RWL11 FB11 VDD VSS queltra_rowdrv
Xrow12 ARB0 ARB1 AR2 AR3 WLEN RDEN WREN WL12 RWL12 FB12 VDD VSS queltra_rowdrv
Xrow13 AR0 ARB1 AR2 AR3 WLEN RDEN WREN WL13 RWL13 FB13 VDD VSS queltra_rowdrv
Xrow14 ARB0 AR1 AR2 AR3 WLEN RDEN WREN WL14 RWL14 FB14 VDD VSS queltra_rowdrv
Xrow15 AR0 AR1 AR2 AR3 WLEN RDEN WREN WL15 RWL15 FB15 VDD VSS queltra_rowdrv

* address and enable lines run 64 um along the column of row drivers, 0.2 fF/um
XcAR0 AR0 VSS cparasitic C=12.8f
XcAR1 AR1 VSS cparasitic C=12.8f
XcAR2 AR2 VSS cparasitic C=12.8f
XcAR3 AR3 VSS cparasitic C=12.8f
XcARB0 ARB0 VSS cparasitic C=12.8f
XcARB1 ARB1 VSS cparasitic C=12.8f
XcARB2 ARB2 VSS cparasitic C=12.8f
XcARB3 ARB3 VSS cparasitic C=12.8f
XcWLEN WLEN VSS cparasitic C=12.8f
XcRDEN RDEN VSS cparasitic C=12.8f
XcWREN WREN VSS cparasitic C=12.8f
.ends queltra_decoder
