* phase_gen.spice  placeholder, replaced by the block's netlist
.subckt phase_gen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA VSS
.ends phase_gen
