* ============================================================================
* phase_gen.spice      non-overlapping phases from CLK
* ============================================================================
* Gates are the kit's sg13g2 standard cells on VDDA, and the delay stages
* long-channel inverters. The stages slow 1.27 times from tt_1v20_27 to
* ss_1v08_0 and the fine flash four times, so PH2 falls before the latest
* fine decision at the slow corners (fine_timing).

.subckt phase_gen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA VSS

* Power-down holds CK high, the tracking state, so the top plates sit on
* VCMI (pulled to VSS in power-down) and never float. Both flashes are held
* in reset, because a fine comparator left firing with its inputs and taps
* unpowered can float its latch nodes into the set-reset latch.
xpdinv   PDB   PD          VDDA VSS sg13g2_inv_1
xgate    GATEB CLK PD      VDDA VSS sg13g2_nor2_1
xck      CK    GATEB       VDDA VSS sg13g2_inv_2

* Tracking starts ten stages after the rise, about 1.8 ns at tt by the
* stage delay. The fine comparators fire at the rise and must finish
* integrating before the top plates are reset.
xdl1     CK    DL1         VDDA VSS phase_delay
xdl2     DL1   DL2         VDDA VSS phase_delay
xdl3     DL2   DL3         VDDA VSS phase_delay
xdl4     DL3   DL4         VDDA VSS phase_delay
xdl5     DL4   DL5         VDDA VSS phase_delay
xdl6     DL5   DL6         VDDA VSS phase_delay
xdl7     DL6   DL7         VDDA VSS phase_delay
xdl8     DL7   DL8         VDDA VSS phase_delay
xdl9     DL8   DL9         VDDA VSS phase_delay
xdl10    DL9   DL10        VDDA VSS phase_delay
xtrack   TRACKB CK DL10    VDDA VSS sg13g2_nand2_1

* top-plate phase, opens at the fall
xph1e    PH1E  TRACKB      VDDA VSS sg13g2_inv_4
xph1eb   PH1EB PH1E        VDDA VSS sg13g2_inv_8

* Bottom-plate phase, nine stages behind PH1E, about 1.4 ns at tt by the
* stage delay (not measured on its own). The bottom-plate switches
* inject charge into INP and INN as they open, by an amount that follows
* the signal, and the coarse flash integrates in the first few hundred ps
* after the fall. Opened 0.3 ns after PH1E, they moved the outer coarse
* thresholds by about 40 mV.
xbl1     TRACKB BL1        VDDA VSS phase_delay
xbl2     BL1   BL2         VDDA VSS phase_delay
xbl3     BL2   BL3         VDDA VSS phase_delay
xbl4     BL3   BL4         VDDA VSS phase_delay
xbl5     BL4   BL5         VDDA VSS phase_delay
xbl6     BL5   BL6         VDDA VSS phase_delay
xbl7     BL6   BL7         VDDA VSS phase_delay
xbl8     BL7   BL8         VDDA VSS phase_delay
xbl9     BL8   BL9         VDDA VSS phase_delay
xbl10    BL10  BL9         VDDA VSS sg13g2_inv_1
xph1     PH1   BL10        VDDA VSS sg13g2_inv_8
xph1b    PH1B  PH1         VDDA VSS sg13g2_inv_16

* Residue phase, eight stages behind CK and never before PH1 has fallen. It
* rises after the bottom plates have opened, once the coarse latches are
* valid, and falls about 1.4 ns after the rise, after the fine flash has
* integrated and before PH1E resets the top plates.
xrl1     CK    RL1         VDDA VSS phase_delay
xrl2     RL1   RL2         VDDA VSS phase_delay
xrl3     RL2   RL3         VDDA VSS phase_delay
xrl4     RL3   RL4         VDDA VSS phase_delay
xrl5     RL4   RL5         VDDA VSS phase_delay
xrl6     RL5   RL6         VDDA VSS phase_delay
xrl7     RL6   RL7         VDDA VSS phase_delay
xrl8     RL7   RL8         VDDA VSS phase_delay
xph2     PH2   PH1 RL8     VDDA VSS sg13g2_nor2_2
xph2b    PH2B  PH2         VDDA VSS sg13g2_inv_2

* comparator clocks
xcoarse1 CCB   CK PD       VDDA VSS sg13g2_nor2_1
xcoarse2 CC    CCB         VDDA VSS sg13g2_inv_2
xclkc    CLKC  CC          VDDA VSS sg13g2_inv_8
xfine1   CFB   CK PDB      VDDA VSS sg13g2_nand2_1
xclkf    CLKF  CFB         VDDA VSS sg13g2_inv_8

.ends phase_gen

* ----------------------------------------------------------------------------
* delay stage
* ----------------------------------------------------------------------------

.subckt phase_delay A Y VDDA VSS
xn Y A VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u   $ 0.5 um, about 150 ps into the next stage at tt
xp Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u   $ twice xn, equal edges
.ends phase_delay
