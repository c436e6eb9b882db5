* sampler_dac.spice  placeholder, replaced by the block's netlist
.subckt sampler_dac INP INN VREFP VREFN VCMI TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDA VSS
.ends sampler_dac
