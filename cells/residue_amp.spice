* ==========================================================================
* residue_amp.spice   open-loop degenerated residue amplifier
* ==========================================================================
* Sizes come from DC sweeps and operating points of the kit's models in
* ngspice (schematic, tt_1v20_27 unless stated).
* Every resistor of the gain is the rppd unit w=1u l=5.5u (about 1.5 kOhm),
* so the gain moves by whole units of RL or by a parallel unit of 2 Rs.
* The pair's output resistance, about 25 kOhm, sits in parallel with RL and
* is part of the gain.

.subckt residue_amp_core INP INN OUTP OUTN VBN VBP REP TRIM VDDA VSS

* --------------------------------------------------------------------------
* Input pair and degeneration
* --------------------------------------------------------------------------
* pair: 20 fingers of the bias core's 0.8u diode at about its current
* density, 181 uA at gm/ID 10.8 and VDSAT 0.17 V, so gm follows 1/R
xm1   OUTN INP  SP   VSS  sg13_lv_nmos w=16u l=0.3u ng=20 ad=4.64p as=4.64p pd=32.58u ps=32.58u
xm2   OUTP INN  SN   VSS  sg13_lv_nmos w=16u l=0.3u ng=20 ad=4.64p as=4.64p pd=32.58u ps=32.58u
* 2 Rs, one unit's value from four units in two strings, which halves
* the unit's mismatch
xrs1  SP   RS1  VSS  rppd w=1u l=5.5u b=0
xrs2  RS1  SN   VSS  rppd w=1u l=5.5u b=0
xrs3  SP   RS2  VSS  rppd w=1u l=5.5u b=0
xrs4  RS2  SN   VSS  rppd w=1u l=5.5u b=0

* tails: 20 times the VBN reference, gm/ID 15.5 at 181 uA
* The tails run at VDS 0.085 V, under their VDSAT of 0.14 V, because every
* 10 mV given to them is taken from the pair at the lowest drain, and the
* VBN reference copies that VDS. Their area sets the output common-mode
* error with mismatch: 37 mV sigma at l=0.5u, 18 mV at l=1u (20 samples).
xm3   SP   VBN  VSS  VSS  sg13_lv_nmos w=160u l=1u ng=40 ad=46.4p as=46.4p pd=320.6u ps=320.6u
xm4   SN   VBN  VSS  VSS  sg13_lv_nmos w=160u l=1u ng=40 ad=46.4p as=46.4p pd=320.6u ps=320.6u

* Cgd neutralisation
* Half-width devices of the pair's L with drain and source both on the
* opposite output, so their two overlaps match one pair Cgd. The gate is
* the only terminal on the input, because the floating top plate must see
* no channel current: a device with its source on the input leaked up to
* 66 nA into the low output at full scale.
xm5   OUTP INP  OUTP VSS  sg13_lv_nmos w=8u l=0.3u ng=10 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xm6   OUTN INN  OUTN VSS  sg13_lv_nmos w=8u l=0.3u ng=10 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* --------------------------------------------------------------------------
* Loads, bleeders and trims
* --------------------------------------------------------------------------
* RL: 23 units, 34.5 kOhm. The output resistance of pair, bleeder and trim,
* about 14 kOhm, lies in parallel and sets most of the gain, so RL was
* sized on the clocked front end: alpha 0.78 and alpha A = 7.99 at tt
* (stage_gain bench, schematic).
xrlp1  VDDA LP1  VSS  rppd w=1u l=5.5u b=0
xrlp2  LP1  LP2  VSS  rppd w=1u l=5.5u b=0
xrlp3  LP2  LP3  VSS  rppd w=1u l=5.5u b=0
xrlp4  LP3  LP4  VSS  rppd w=1u l=5.5u b=0
xrlp5  LP4  LP5  VSS  rppd w=1u l=5.5u b=0
xrlp6  LP5  LP6  VSS  rppd w=1u l=5.5u b=0
xrlp7  LP6  LP7  VSS  rppd w=1u l=5.5u b=0
xrlp8  LP7  LP8  VSS  rppd w=1u l=5.5u b=0
xrlp9  LP8  LP9  VSS  rppd w=1u l=5.5u b=0
xrlp10 LP9  LP10 VSS  rppd w=1u l=5.5u b=0
xrlp11 LP10 LP11 VSS  rppd w=1u l=5.5u b=0
xrlp12 LP11 LP12 VSS  rppd w=1u l=5.5u b=0
xrlp13 LP12 LP13 VSS  rppd w=1u l=5.5u b=0
xrlp14 LP13 LP14 VSS  rppd w=1u l=5.5u b=0
xrlp15 LP14 LP15 VSS  rppd w=1u l=5.5u b=0
xrlp16 LP15 LP16 VSS  rppd w=1u l=5.5u b=0
xrlp17 LP16 LP17 VSS  rppd w=1u l=5.5u b=0
xrlp18 LP17 LP18 VSS  rppd w=1u l=5.5u b=0
xrlp19 LP18 LP19 VSS  rppd w=1u l=5.5u b=0
xrlp20 LP19 LP20 VSS  rppd w=1u l=5.5u b=0
xrlp21 LP20 LP21 VSS  rppd w=1u l=5.5u b=0
xrlp22 LP21 LP22 VSS  rppd w=1u l=5.5u b=0
xrlp23 LP22 OUTP VSS  rppd w=1u l=5.5u b=0
xrln1  VDDA LN1  VSS  rppd w=1u l=5.5u b=0
xrln2  LN1  LN2  VSS  rppd w=1u l=5.5u b=0
xrln3  LN2  LN3  VSS  rppd w=1u l=5.5u b=0
xrln4  LN3  LN4  VSS  rppd w=1u l=5.5u b=0
xrln5  LN4  LN5  VSS  rppd w=1u l=5.5u b=0
xrln6  LN5  LN6  VSS  rppd w=1u l=5.5u b=0
xrln7  LN6  LN7  VSS  rppd w=1u l=5.5u b=0
xrln8  LN7  LN8  VSS  rppd w=1u l=5.5u b=0
xrln9  LN8  LN9  VSS  rppd w=1u l=5.5u b=0
xrln10 LN9  LN10 VSS  rppd w=1u l=5.5u b=0
xrln11 LN10 LN11 VSS  rppd w=1u l=5.5u b=0
xrln12 LN11 LN12 VSS  rppd w=1u l=5.5u b=0
xrln13 LN12 LN13 VSS  rppd w=1u l=5.5u b=0
xrln14 LN13 LN14 VSS  rppd w=1u l=5.5u b=0
xrln15 LN14 LN15 VSS  rppd w=1u l=5.5u b=0
xrln16 LN15 LN16 VSS  rppd w=1u l=5.5u b=0
xrln17 LN16 LN17 VSS  rppd w=1u l=5.5u b=0
xrln18 LN17 LN18 VSS  rppd w=1u l=5.5u b=0
xrln19 LN18 LN19 VSS  rppd w=1u l=5.5u b=0
xrln20 LN19 LN20 VSS  rppd w=1u l=5.5u b=0
xrln21 LN20 LN21 VSS  rppd w=1u l=5.5u b=0
xrln22 LN21 LN22 VSS  rppd w=1u l=5.5u b=0
xrln23 LN22 OUTN VSS  rppd w=1u l=5.5u b=0

* bleeders: 126 uA at gm/ID 12.3 (VDSAT 0.16 V), 6u fingers as in the bias
* core, wide enough to stay saturated at 1.08 V with the output at 0.8 V
* trims: the rest of the pair current, about 35 uA at tt, set by the replica loop
xm7   OUTP VBP  VDDA VDDA sg13_lv_pmos w=156u l=1u ng=26 ad=45.24p as=45.24p pd=312.6u ps=312.6u
xm8   OUTN VBP  VDDA VDDA sg13_lv_pmos w=156u l=1u ng=26 ad=45.24p as=45.24p pd=312.6u ps=312.6u
xm9   OUTP TRIM VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8 ad=13.92p as=13.92p pd=96.58u ps=96.58u
xm10  OUTN TRIM VDDA VDDA sg13_lv_pmos w=48u l=1u ng=8 ad=13.92p as=13.92p pd=96.58u ps=96.58u

* --------------------------------------------------------------------------
* Common-mode replica, half scale
* --------------------------------------------------------------------------
* The replica pair is split between INP and INN, so its source sits at the
* main sources' common mode and the replica tail sees the main tails' VDS.
xm11  REP  INP  SR   VSS  sg13_lv_nmos w=4u l=0.3u ng=5 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm12  REP  INN  SR   VSS  sg13_lv_nmos w=4u l=0.3u ng=5 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm13  SR   VBN  VSS  VSS  sg13_lv_nmos w=80u l=1u ng=20 ad=23.2p as=23.2p pd=160.6u ps=160.6u
xm14  REP  VBP  VDDA VDDA sg13_lv_pmos w=78u l=1u ng=13 ad=22.62p as=22.62p pd=156.6u ps=156.6u
xm15  REP  TRIM VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4 ad=6.96p as=6.96p pd=48.58u ps=48.58u

* Half-width units are 5.53u long, which makes them exactly twice the unit.
xrr1  VDDA LR1  VSS  rppd w=0.5u l=5.53u b=0
xrr2  LR1  LR2  VSS  rppd w=0.5u l=5.53u b=0
xrr3  LR2  LR3  VSS  rppd w=0.5u l=5.53u b=0
xrr4  LR3  LR4  VSS  rppd w=0.5u l=5.53u b=0
xrr5  LR4  LR5  VSS  rppd w=0.5u l=5.53u b=0
xrr6  LR5  LR6  VSS  rppd w=0.5u l=5.53u b=0
xrr7  LR6  LR7  VSS  rppd w=0.5u l=5.53u b=0
xrr8  LR7  LR8  VSS  rppd w=0.5u l=5.53u b=0
xrr9  LR8  LR9  VSS  rppd w=0.5u l=5.53u b=0
xrr10 LR9  LR10 VSS  rppd w=0.5u l=5.53u b=0
xrr11 LR10 LR11 VSS  rppd w=0.5u l=5.53u b=0
xrr12 LR11 LR12 VSS  rppd w=0.5u l=5.53u b=0
xrr13 LR12 LR13 VSS  rppd w=0.5u l=5.53u b=0
xrr14 LR13 LR14 VSS  rppd w=0.5u l=5.53u b=0
xrr15 LR14 LR15 VSS  rppd w=0.5u l=5.53u b=0
xrr16 LR15 LR16 VSS  rppd w=0.5u l=5.53u b=0
xrr17 LR16 LR17 VSS  rppd w=0.5u l=5.53u b=0
xrr18 LR17 LR18 VSS  rppd w=0.5u l=5.53u b=0
xrr19 LR18 LR19 VSS  rppd w=0.5u l=5.53u b=0
xrr20 LR19 LR20 VSS  rppd w=0.5u l=5.53u b=0
xrr21 LR20 LR21 VSS  rppd w=0.5u l=5.53u b=0
xrr22 LR21 LR22 VSS  rppd w=0.5u l=5.53u b=0
xrr23 LR22 REP  VSS  rppd w=0.5u l=5.53u b=0

.ends residue_amp_core

* --------------------------------------------------------------------------
* Error amplifier of the replica loop
* --------------------------------------------------------------------------
* The inputs run at gm/ID 7 with a full tail current, which keeps the loop
* slow for phase margin while the trim node still slews at about 3 V/us.
.subckt residue_amp_ea REP VCM TRIM VBN VDDA VSS
xm16  EAD  REP  EAS  VSS  sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm17  TRIM VCM  EAS  VSS  sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm18  EAS  VBN  VSS  VSS  sg13_lv_nmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xm19  EAD  EAD  VDDA VDDA sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm20  TRIM EAD  VDDA VDDA sg13_lv_pmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* dominant pole of the replica loop, its zero near the replica output pole
xrz1  TRIM Z1   VSS  rppd w=1u l=5.5u b=0
xrz2  Z1   CZ   VSS  rppd w=1u l=5.5u b=0
xcc   CZ   VDDA cap_cmim w=36u l=36u

.ends residue_amp_ea

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------
* PD needs no device here. ra_bias pulls VBN to VSS and VBP to VDDA in
* power-down, which turns off every tail, bleeder and the error amplifier,
* and with the tails off no DC path is left through the loads or trims.
.subckt residue_amp INP INN OUTP OUTN VCM VBN VBP PD VDDA VSS
xcore INP INN OUTP OUTN VBN VBP REP TRIM VDDA VSS residue_amp_core
xea   REP VCM TRIM VBN VDDA VSS residue_amp_ea
.ends residue_amp
