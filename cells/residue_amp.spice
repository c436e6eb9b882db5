* residue_amp.spice  placeholder, replaced by the block's netlist
.subckt residue_amp INP INN OUTP OUTN VCM VBN VBP PD VDDA VSS
.ends residue_amp
