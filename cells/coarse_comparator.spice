* coarse_comparator.spice  placeholder, replaced by the block's netlist
.subckt coarse_comparator INP INN REFP REFN CLK OUT OUTB VDDA VSS
.ends coarse_comparator
