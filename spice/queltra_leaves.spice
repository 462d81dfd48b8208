* leaf cells and the array, for benches that simulate the macro from its sources
.include ../build/netlist/queltra_bitcell.spice
.include ../build/netlist/queltra_rowdrv.spice
.include ../build/netlist/queltra_precharge.spice
.include ../build/netlist/queltra_sense.spice
.include ../build/netlist/queltra_repcell.spice
.include ../build/netlist/queltra_timer.spice
.include ../build/netlist/queltra_addrlatch.spice
.include ../build/netlist/queltra_datalatch.spice
.include ../build/netlist/queltra_writetimer.spice
.include ../netlist/queltra_array.spice
