* ==========================================================================
* ra_bias.spice   constant-gm bias, replicas and start-up
* ==========================================================================
* Sizes come from DC sweeps and operating points of the kit's models in
* ngspice (schematic); a figure names its corner. Every core branch carries
* about 8.5 uA at tt, and the core resistor is made of the amplifier's rppd
* units.

.subckt ra_bias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA VSS

* --------------------------------------------------------------------------
* Beta-multiplier core
* --------------------------------------------------------------------------
* K = 8 keeps gm R within -7% and +5% of typical over the four corners
xm1   NG   NG   VSS  VSS  sg13_lv_nmos w=0.8u l=0.3u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xm2   VPC  NG   NR   VSS  sg13_lv_nmos w=6.4u l=0.3u ng=8 ad=1.856p as=1.856p pd=13.38u ps=13.38u
xm3   NG   VPC  VDDA VDDA sg13_lv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm4   VPC  VPC  VDDA VDDA sg13_lv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
* ten amplifier units
xrb1  NR   RB1  VSS  rppd w=1u l=5.5u b=0
xrb2  RB1  RB2  VSS  rppd w=1u l=5.5u b=0
xrb3  RB2  RB3  VSS  rppd w=1u l=5.5u b=0
xrb4  RB3  RB4  VSS  rppd w=1u l=5.5u b=0
xrb5  RB4  RB5  VSS  rppd w=1u l=5.5u b=0
xrb6  RB5  RB6  VSS  rppd w=1u l=5.5u b=0
xrb7  RB6  RB7  VSS  rppd w=1u l=5.5u b=0
xrb8  RB7  RB8  VSS  rppd w=1u l=5.5u b=0
xrb9  RB8  RB9  VSS  rppd w=1u l=5.5u b=0
xrb10 RB9  VSS  VSS  rppd w=1u l=5.5u b=0

* --------------------------------------------------------------------------
* Error amplifier reference
* --------------------------------------------------------------------------
* tails of the two error amplifiers, 8.5 uA per 2u
xm5   VBN  VPC  VDDA VDDA sg13_lv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm6   VBN  VBN  VSS  VSS  sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* --------------------------------------------------------------------------
* Gain lock current
* --------------------------------------------------------------------------
* The replica takes the cascode branch's 4.25 uA and the lock's share
* through VLK.
* The 20 kOhm source strip bounds the lock's share, so a lock that runs
* away cannot crush the cascodes.
xm8   VCMI VLK  LS1  VDDA sg13_lv_pmos w=12u l=1u ng=2 ad=3.48p as=3.48p pd=25.16u ps=25.16u
xrl1  VDDA LS1  VSS  rppd w=1u l=76u b=0

* --------------------------------------------------------------------------
* VCMI replica
* --------------------------------------------------------------------------
* One 2u finger of the pair over twelve times its tail (two units) at a
* twelfth of its current, so the pair's sources sit at the replica's
* source voltage whatever VGS does.
xm11  VCMI VCMI RC0  VSS  sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xrc1  RC0  RC1  VSS  rppd w=1u l=5.5u b=0
xrc2  RC1  RC2  VSS  rppd w=1u l=5.5u b=0
* opens the replica in power-down, so VCMI carries no current
xm12  RC2  PDB  VSS  VSS  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xcv   VCMI VSS  cap_cmim w=20u l=20u

* --------------------------------------------------------------------------
* Bleeder reference
* --------------------------------------------------------------------------
* Another replica copies the VCMI replica's current into the bleeder diode,
* so the bleeders take a fixed share of the pair current (24 um against
* 8 um at a twelfth, a quarter) and can never starve the cascodes. A third
* left the trims near cut-off at ff_1v32_0 with the 7-unit RL.
xm13  VBP  VCMI RE0  VSS  sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xre1  RE0  RE1  VSS  rppd w=1u l=5.5u b=0
xre2  RE1  VSS  VSS  rppd w=1u l=5.5u b=0
xm14  VBP  VBP  VDDA VDDA sg13_lv_pmos w=8u l=1u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* --------------------------------------------------------------------------
* Top-plate reset level
* --------------------------------------------------------------------------
* VCMIT comes from four units to VCMI, a strip 19.75 times longer to VCM,
* and a core current taken from the tap one unit above VCMI, which sets
* VCMIT 3.0 to 5.0 mV below the master's input common mode (operating
* point with the inputs there, four corners). The top-plate switches lift
* the plates 6.6 to 8.3 mV when they open (stage_gain, four corners,
* without this current), so the plates amplify a few mV above the
* master's input common mode, where the gain lock holds the gain. The
* current takes about half of the lift: all of it slowed the output common
* mode's settling after a release at ss_1v08_0 past the wake budget
* (failure note 67). Only about 1% of the ratio matters, because
* VCM - VCMI is below 0.19 V (0.185 V at ff_1v32_0, ra_gain). The
* divider's current, about 1.8 uA at ff_1v32_0, flows into the VCMI replica
* and narrows the lock's range there, so the strip is long.
xrt1  VCMIT RT1  VSS rppd w=1u l=5.5u b=0
xrt2  RT1   RT2  VSS rppd w=1u l=5.5u b=0
xrt3  RT2   RT3  VSS rppd w=1u l=5.5u b=0
xrt4  RT3   VCMI VSS rppd w=1u l=5.5u b=0
xrt5  VCMX  VCMIT VSS rppd w=1u l=434.5u b=0
* opened in power-down, so VCM feeds no current into the pulled-down VCMI
xmt   VCMX PDB  VCM  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 2.35 uA at tt_1v20_27 (1.89 at ss_1v08_0), about half the 4.99 uA of
* widths 1.2 and 3.6 um at 1 um; halving the widths instead lost the chain
* decks' operating point at ss_1v08_0. The PMOS returns 1.87 uA of it to
* VCMI at tt_1v20_27 (1.36 at ss_1v08_0) and the lock the rest (VLK 14
* to 22 mV lower than with neither, four corners). Operating points with
* the amplifier's load.
xmk   RT3  VBN  VSS  VSS  sg13_lv_nmos w=1.2u l=3u ad=0.348p as=0.348p pd=2.98u ps=2.98u
xmj   VCMI VPC  VDDA VDDA sg13_lv_pmos w=3.6u l=3u ad=1.044p as=1.044p pd=7.78u ps=7.78u
* decoupling for the top-plate resets, about 2 pF
xct   VCMIT VSS  cap_cmim w=36u l=36u

* --------------------------------------------------------------------------
* Cascode gate
* --------------------------------------------------------------------------
* 4.25 uA of the core through 42 kOhm into VCMI puts VCAS about 0.18 V above
* it whatever the lock's current. A cascode-finger replica on a resistor
* above the VCMI replica's source was tried and moved the pair's margin
* with the core's PTAT current the same way, with no better HD3.
xm15  VCAS VPC  VDDA VDDA sg13_lv_pmos w=3u l=1u ad=0.87p as=0.87p pd=6.58u ps=6.58u
xrca  VCAS VCMI VSS  rppd w=1u l=160u b=0

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* The pull-up is off and the sense node held low in power-down, so the
* injection device stays open and the start-up draws nothing.
xm16  SENSE PD   VDDA VDDA sg13_lv_pmos w=0.15u l=20u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm17  SENSE NG   VSS  VSS  sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm18  SENSE PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm19  VPC  SENSE NG   VSS  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
xm20  PDB  PD   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm21  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm22  VBP  PDB  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm23  VPC  PDB  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm24  NG   PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm25  VBN  PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* VCAS and VCMI low turn every pair and cascode off
xm26  VCAS PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm27  VCMI PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* the lock's share off
xm28  VLK  PDB  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends ra_bias
