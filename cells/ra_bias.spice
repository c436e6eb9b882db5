* ra_bias.spice  placeholder, replaced by the block's netlist
.subckt ra_bias PD VBN VBP VCMI VDDA VSS
.ends ra_bias
