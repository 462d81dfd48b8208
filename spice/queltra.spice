* queltra: 16-word by 16-bit 7T SRAM macro
.include queltra_ctrl.spice
.include queltra_decoder.spice
.include queltra_column.spice
.include queltra_replica.spice

* each block on its own supply port, so a bench can take the energy of every block
.subckt queltra_core CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 
+ TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 
+ VDDCTRL VDDDEC VDDARRAY VDDCOL VDDREP VDDTIMER VSS

Xctrl CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 
+ SAE AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 
+ PREB WLEN RDEN WREN LATCH VDDCTRL VSS queltra_ctrl

Xdecoder AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 WLEN RDEN WREN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15 
+ VDDDEC VSS queltra_decoder

Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14 FB15 
+ VDDARRAY VSS queltra_array

Xcolumn0 BL0 BLB0 PREB WREN DR0 SAE LATCH Q0 VDDCOL VSS queltra_column
Xcolumn1 BL1 BLB1 PREB WREN DR1 SAE LATCH Q1 VDDCOL VSS queltra_column
Xcolumn2 BL2 BLB2 PREB WREN DR2 SAE LATCH Q2 VDDCOL VSS queltra_column
Xcolumn3 BL3 BLB3 PREB WREN DR3 SAE LATCH Q3 VDDCOL VSS queltra_column
Xcolumn4 BL4 BLB4 PREB WREN DR4 SAE LATCH Q4 VDDCOL VSS queltra_column
Xcolumn5 BL5 BLB5 PREB WREN DR5 SAE LATCH Q5 VDDCOL VSS queltra_column
Xcolumn6 BL6 BLB6 PREB WREN DR6 SAE LATCH Q6 VDDCOL VSS queltra_column
Xcolumn7 BL7 BLB7 PREB WREN DR7 SAE LATCH Q7 VDDCOL VSS queltra_column
Xcolumn8 BL8 BLB8 PREB WREN DR8 SAE LATCH Q8 VDDCOL VSS queltra_column
Xcolumn9 BL9 BLB9 PREB WREN DR9 SAE LATCH Q9 VDDCOL VSS queltra_column
Xcolumn10 BL10 BLB10 PREB WREN DR10 SAE LATCH Q10 VDDCOL VSS queltra_column
Xcolumn11 BL11 BLB11 PREB WREN DR11 SAE LATCH Q11 VDDCOL VSS queltra_column
Xcolumn12 BL12 BLB12 PREB WREN DR12 SAE LATCH Q12 VDDCOL VSS queltra_column
Xcolumn13 BL13 BLB13 PREB WREN DR13 SAE LATCH Q13 VDDCOL VSS queltra_column
Xcolumn14 BL14 BLB14 PREB WREN DR14 SAE LATCH Q14 VDDCOL VSS queltra_column
Xcolumn15 BL15 BLB15 PREB WREN DR15 SAE LATCH Q15 VDDCOL VSS queltra_column

Xreplica PREB WLEN RDEN RBLB VDDREP VSS queltra_replica
Xtimer RBLB TRIM0 TRIM1 TRIM2 SAE VDDTIMER VSS queltra_timer

* column-wide lines run 80 um across the array, 0.2 fF/um
XcPREB PREB VSS cparasitic C=16.0f
XcWREN WREN VSS cparasitic C=16.0f
XcSAE SAE VSS cparasitic C=16.0f
XcLATCH LATCH VSS cparasitic C=16.0f
.ends queltra_core

.subckt queltra CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 
+ TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 
+ VDD VSS
Xcore CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 
+ TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 
+ VDD VDD VDD VDD VDD VDD VSS queltra_core
.ends queltra
