* fine_comparator.spice  placeholder, replaced by the block's netlist
.subckt fine_comparator INP INN REFP REFN CLK OUT OUTB VDDA VSS
.ends fine_comparator
