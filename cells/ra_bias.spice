* ==========================================================================
* ra_bias.spice   constant-gm bias core with start-up and VCMI
* ==========================================================================
* Sizes come from DC sweeps and operating points of the kit's models in
* ngspice (schematic, tt_1v20_27 unless stated). Every branch carries about
* 8.5 uA at tt, and the core resistor is made of the amplifier's rppd units.

.subckt ra_bias PD VBN VBP VCMI VDDA VSS

* --------------------------------------------------------------------------
* Beta-multiplier core
* --------------------------------------------------------------------------
* NMOS at the pair's own L, finger and current density, so gm tracks 1/R.
* K = 8 keeps gm R within -7% and +5% of typical over the four corners,
* flatter than K = 2 or 4 (operating points of the schematic).
xm1   NG   NG   VSS  VSS  sg13_lv_nmos w=0.8u l=0.3u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xm2   VPC  NG   NR   VSS  sg13_lv_nmos w=6.4u l=0.3u ng=8 ad=1.856p as=1.856p pd=13.38u ps=13.38u
* PMOS with the bleeders' own finger and L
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
* Bleeder reference
* --------------------------------------------------------------------------
* The bleeder gates hang on their own diode, outside the core's positive
* feedback loop, which otherwise settles slowly with their 3 pF.
xm5   VBP  NG   VSS  VSS  sg13_lv_nmos w=0.8u l=0.3u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xm6   VBP  VBP  VDDA VDDA sg13_lv_pmos w=12u l=1u ng=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u

* --------------------------------------------------------------------------
* Tail reference
* --------------------------------------------------------------------------
* A twentieth of a tail under one pair finger whose gate sits at VCMI, so
* the reference runs at the tails' own VDS of about 0.1 V. A plain diode
* sat at 0.33 V, and its triode tails took 20% less than their ratio.
xm7   VBN  VPC  VDDA VDDA sg13_lv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm22  VBN  VCMI TX   VSS  sg13_lv_nmos w=0.8u l=0.3u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xm8   TX   VBN  VSS  VSS  sg13_lv_nmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* --------------------------------------------------------------------------
* Input common-mode replica
* --------------------------------------------------------------------------
* A pair-density diode over about 0.09 V of rppd puts VCMI at VGS + 0.09 V,
* 0.57 V at tt and 0.54 to 0.60 V over the corners. A higher VCMI gives the
* tails more VDS but takes it from the pair at the lowest drain, where it
* costs more: VGS + 0.11 V read 1.7 dB worse HD3 at tt.
xm9   VCMI VPC  VDDA VDDA sg13_lv_pmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xm10  VCMI VCMI NC   VSS  sg13_lv_nmos w=0.8u l=0.3u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xrc   NC   VSS  VSS  rppd w=1u l=40u b=0
* decoupling for the top-plate resets, about 2 pF
xcd   VCMI VSS  cap_cmim w=36u l=36u

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* The pull-up is off and the sense node held low in power-down, so the
* injection device stays open and the start-up draws nothing.
xm11  SENSE PD   VDDA VDDA sg13_lv_pmos w=0.15u l=20u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm12  SENSE NG   VSS  VSS  sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm13  SENSE PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm14  VPC  SENSE NG   VSS  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
xm15  PDB  PD   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xm16  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm17  VBP  PDB  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm18  VPC  PDB  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm19  NG   PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm20  VBN  PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm21  VCMI PD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends ra_bias
