* coarse_ladder.spice  placeholder, replaced by the block's netlist
.subckt coarse_ladder VREFP VREFN PD T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VDDA VSS
.ends coarse_ladder
