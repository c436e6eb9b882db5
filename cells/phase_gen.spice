* ============================================================================
* phase_gen.spice      non-overlapping phases from CLK
* ============================================================================
* Gates are the kit's sg13g2 standard cells on VDDA. The delay stages are
* long-channel inverters, so their delays track the slow and fast corners
* together with the comparators they time.

.subckt phase_gen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC CLKF VDDA VSS

* Power-down holds CK high, the tracking state, so the top plates sit on
* VCMI (pulled to VSS in power-down) and never float. Both flashes are held
* in reset, because a fine comparator left firing with its inputs and taps
* unpowered can float its latch nodes into the set-reset latch.
xpdinv   PDB   PD          VDDA VSS sg13g2_inv_1
xgate    GATEB CLK PD      VDDA VSS sg13g2_nor2_1
xck      CK    GATEB       VDDA VSS sg13g2_inv_2

* ----------------------------------------------------------------------------
* Fine decision replica
* ----------------------------------------------------------------------------
* The fine flash slows four times from tt_1v20_27 to ss_1v08_0 and a gate
* chain only 1.27 times, so the end of the residue phase is timed from a
* copy of the fine comparator fired by CLKF. Its inputs sit on a divider
* of VDDA at 0.55 to 0.57 of it, about 0.6 V at 1.08 V, so that its input
* pair never has more gate drive than the flash's at the centre of the
* fine ladder. 20 mV of input lets it decide well ahead of a residue near
* a threshold, and the delay after its decision covers the difference.
xrtop    NDIV  RIP         VSS  rppd w=0.5u l=88u b=0    $ 46 kOhm of the 108 kOhm divider, 10 uA at 1.08 V
xrmid    RIP   RIN         VSS  rppd w=0.5u l=3.6u b=0   $ 2 kOhm, the replica's 20 mV
xrbot    RIN   VSS         VSS  rppd w=0.5u l=114u b=0   $ 60 kOhm, RIN at 0.55 of VDDA
xrsw     NDIV  PD    VDDA  VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ opens the divider in power-down
xcip     RIP   VSS         cap_cmim w=8u l=8u            $ about 100 fF, holds RIP against the replica's kick
xcin     RIN   VSS         cap_cmim w=8u l=8u            $ about 100 fF, as xcip
xreplica RIP RIN RIN RIN CLKF DONEB VDDA VSS phase_replica

* GO rises once the replica has decided, and stays high in power-down so
* that the top plates sit on VCMI. An RC timeout of about 10 ns after CK
* rises (TIMEB) raises it as well, so that tracking starts even if the
* replica never fires, and so that the operating point with CLK high has
* the top plates on VCMI. Without it the sine deck lost its operating
* point at ss_1v08_0.
xtor     CK    TRC         VSS  rppd w=0.5u l=100u b=0   $ 52 kOhm
xtoc     TRC   VSS         cap_cmim w=13.5u l=13.5u      $ about 270 fF, 14 ns with xtor
xtoi     TIMEB TRC         VDDA VSS sg13g2_inv_1
xgo      GO    DONEB TIMEB PDB VDDA VSS sg13g2_nand3_1

* PH2 falls six stages after GO and PH1E two stages later. The latest fine
* decision at 2 mV from a threshold then leads PH2 by 1.36 ns and PH1E by
* 1.68 ns at ss_1v08_0 (fine_timing), against -2.9 and -2.5 ns when both
* were timed from CK by the delay stages alone.
xdl1     GO    DL1         VDDA VSS phase_delay
xdl2     DL1   DL2         VDDA VSS phase_delay
xdl3     DL2   DL3         VDDA VSS phase_delay
xdl4     DL3   DL4         VDDA VSS phase_delay
xdl5     DL4   DL5         VDDA VSS phase_delay
xdl6     DL5   DL6         VDDA VSS phase_delay
xdl7     DL6   DL7         VDDA VSS phase_delay
xdl8     DL7   DL8         VDDA VSS phase_delay
xtrack   TRACKB CK DL8     VDDA VSS sg13g2_nand2_1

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

* Residue phase. It falls as the replica's decision reaches DL6, and
* rises after the CLK fall once PH1 has fallen.
xresid   RESID CK DL6      VDDA VSS sg13g2_and2_1
xph2     PH2   PH1 RESID   VDDA VSS sg13g2_nor2_2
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

* ----------------------------------------------------------------------------
* fine comparator replica
* ----------------------------------------------------------------------------
* The devices of fine_comparator, which must be kept equal to them. DONEB
* is a NOR of the latch nodes with the devices of the comparator's
* set-reset gates, so each latch node carries the same load and DONEB
* falls as the flash's outputs switch.

.subckt phase_replica INP INN REFP REFN CLK DONEB VDDA VSS
xckn  CLKB  CLK   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xckp  CLKB  CLK   VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xt    TAIL  CLKB  VDDA  VDDA  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xi1   DP    INP   TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xr1   DP    REFN  TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xi2   DQ    INN   TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xr2   DQ    REFP  TAIL  VDDA  sg13_lv_pmos w=2u l=0.7u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xlp1  XL    XH    DP    VDDA  sg13_lv_pmos w=1u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xlp2  XH    XL    DQ    VDDA  sg13_lv_pmos w=1u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xln1  XL    XH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xln2  XH    XL    VSS   VSS   sg13_lv_nmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xs1   XL    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xs2   XH    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xs3   DP    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xs4   DQ    CLKB  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xd1   CLKB  INP   CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xd2   CLKB  INN   CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xd3   CLKB  REFP  CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u
xd4   CLKB  REFN  CLKB  VDDA  sg13_lv_pmos w=0.8u l=0.7u ad=0.232p as=0.232p pd=2.18u ps=2.18u

* done detector
xa1   NA    XH    VDDA  VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xa2   DONEB XL    NA    VDDA  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xa3   DONEB XH    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xa4   DONEB XL    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends phase_replica
