* stand-in sense amplifier: its latch nodes are the bitlines themselves, so the noise that SAE
* samples is the kT/C of the two 30 fF bitline loads, sqrt(2 k T / 30 fF) = 0.5238 mV at 25 C
.subckt queltra_sense BL BLB SAE WREN LATCH Q VDD VSS
vsl SL BL 0
vsr SR BLB 0
rq Q VSS 1g
.ends
