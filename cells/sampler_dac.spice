* ============================================================================
* sampler_dac.spice    bottom-plate sampler and coarse DAC
* ============================================================================
* Each side holds 16 units of 16 fF. While PH1 is high the bottom plates
* track INP or INN and the top plates sit at VCMI. PH1E opens the top plates
* first (the sampling instant), PH1 then opens the bottom plates, and during
* PH2 unit k of the P side goes to VREFP when C[k] is set, else to VREFN.
* The N side does the opposite, and each side has one unit fixed to each
* reference. The top plates then carry minus alpha times the residue
* Vin - (C - 7) Vref / 8, so the amplifier takes them crossed.
* The final state alone sets the top-plate charge, so a coarse decision that
* arrives after PH2 rises costs nothing.

.subckt sampler_dac INP INN VREFP VREFN VCMI TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B
+ C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDA VSS

* top-plate switches, the differential short carries the signal current
xshortn  TOPP  PH1E  TOPN  VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 ad=1.16p as=2.32p pd=9.16u ps=16.58u   $ 1.8 kOhm at 0.62 V, ss 1.08 V; constant node, so linear
xshortp  TOPP  PH1EB TOPN  VDDA sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=2.32p pd=17.16u ps=17.16u  $ twice xshortn
xcmpn    TOPP  PH1E  VCMI  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u     $ common mode only
xcmpp    TOPP  PH1EB VCMI  VDDA sg13_lv_pmos w=2u  l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u     $ common mode only
xcmnn    TOPN  PH1E  VCMI  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u     $ common mode only
xcmnp    TOPN  PH1EB VCMI  VDDA sg13_lv_pmos w=2u  l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u     $ common mode only

* top-plate wiring, 16 units and the amplifier gate
ctopp    TOPP  VSS 4f
ctopn    TOPN  VSS 4f

* unit drivers
xdrive13  C13  PH2 PH2B GPP13  GNP13  GPN13  GNN13  VDDA VSS dac_driver
xdrive12  C12  PH2 PH2B GPP12  GNP12  GPN12  GNN12  VDDA VSS dac_driver
xdrive11  C11  PH2 PH2B GPP11  GNP11  GPN11  GNN11  VDDA VSS dac_driver
xdrive10  C10  PH2 PH2B GPP10  GNP10  GPN10  GNN10  VDDA VSS dac_driver
xdrive9   C9   PH2 PH2B GPP9   GNP9   GPN9   GNN9   VDDA VSS dac_driver
xdrive8   C8   PH2 PH2B GPP8   GNP8   GPN8   GNN8   VDDA VSS dac_driver
xdrive7   C7   PH2 PH2B GPP7   GNP7   GPN7   GNN7   VDDA VSS dac_driver
xdrive6   C6   PH2 PH2B GPP6   GNP6   GPN6   GNN6   VDDA VSS dac_driver
xdrive5   C5   PH2 PH2B GPP5   GNP5   GPN5   GNN5   VDDA VSS dac_driver
xdrive4   C4   PH2 PH2B GPP4   GNP4   GPN4   GNN4   VDDA VSS dac_driver
xdrive3   C3   PH2 PH2B GPP3   GNP3   GPN3   GNN3   VDDA VSS dac_driver
xdrive2   C2   PH2 PH2B GPP2   GNP2   GPN2   GNN2   VDDA VSS dac_driver
xdrive1   C1   PH2 PH2B GPP1   GNP1   GPN1   GNN1   VDDA VSS dac_driver
xdrive0   C0   PH2 PH2B GPP0   GNP0   GPN0   GNN0   VDDA VSS dac_driver

* P side, unit k follows C[k]
xunitp13  INP TOPP VREFP VREFN PH1 PH1B GPP13  GNP13  VDDA VSS dac_unit
xunitp12  INP TOPP VREFP VREFN PH1 PH1B GPP12  GNP12  VDDA VSS dac_unit
xunitp11  INP TOPP VREFP VREFN PH1 PH1B GPP11  GNP11  VDDA VSS dac_unit
xunitp10  INP TOPP VREFP VREFN PH1 PH1B GPP10  GNP10  VDDA VSS dac_unit
xunitp9   INP TOPP VREFP VREFN PH1 PH1B GPP9   GNP9   VDDA VSS dac_unit
xunitp8   INP TOPP VREFP VREFN PH1 PH1B GPP8   GNP8   VDDA VSS dac_unit
xunitp7   INP TOPP VREFP VREFN PH1 PH1B GPP7   GNP7   VDDA VSS dac_unit
xunitp6   INP TOPP VREFP VREFN PH1 PH1B GPP6   GNP6   VDDA VSS dac_unit
xunitp5   INP TOPP VREFP VREFN PH1 PH1B GPP5   GNP5   VDDA VSS dac_unit
xunitp4   INP TOPP VREFP VREFN PH1 PH1B GPP4   GNP4   VDDA VSS dac_unit
xunitp3   INP TOPP VREFP VREFN PH1 PH1B GPP3   GNP3   VDDA VSS dac_unit
xunitp2   INP TOPP VREFP VREFN PH1 PH1B GPP2   GNP2   VDDA VSS dac_unit
xunitp1   INP TOPP VREFP VREFN PH1 PH1B GPP1   GNP1   VDDA VSS dac_unit
xunitp0   INP TOPP VREFP VREFN PH1 PH1B GPP0   GNP0   VDDA VSS dac_unit
xfixpp   INP TOPP VREFP VREFN PH1 PH1B PH2B  VSS   VDDA VSS dac_unit
xfixpn   INP TOPP VREFP VREFN PH1 PH1B VDDA  PH2   VDDA VSS dac_unit

* N side, unit k the complement
xunitn13  INN TOPN VREFP VREFN PH1 PH1B GPN13  GNN13  VDDA VSS dac_unit
xunitn12  INN TOPN VREFP VREFN PH1 PH1B GPN12  GNN12  VDDA VSS dac_unit
xunitn11  INN TOPN VREFP VREFN PH1 PH1B GPN11  GNN11  VDDA VSS dac_unit
xunitn10  INN TOPN VREFP VREFN PH1 PH1B GPN10  GNN10  VDDA VSS dac_unit
xunitn9   INN TOPN VREFP VREFN PH1 PH1B GPN9   GNN9   VDDA VSS dac_unit
xunitn8   INN TOPN VREFP VREFN PH1 PH1B GPN8   GNN8   VDDA VSS dac_unit
xunitn7   INN TOPN VREFP VREFN PH1 PH1B GPN7   GNN7   VDDA VSS dac_unit
xunitn6   INN TOPN VREFP VREFN PH1 PH1B GPN6   GNN6   VDDA VSS dac_unit
xunitn5   INN TOPN VREFP VREFN PH1 PH1B GPN5   GNN5   VDDA VSS dac_unit
xunitn4   INN TOPN VREFP VREFN PH1 PH1B GPN4   GNN4   VDDA VSS dac_unit
xunitn3   INN TOPN VREFP VREFN PH1 PH1B GPN3   GNN3   VDDA VSS dac_unit
xunitn2   INN TOPN VREFP VREFN PH1 PH1B GPN2   GNN2   VDDA VSS dac_unit
xunitn1   INN TOPN VREFP VREFN PH1 PH1B GPN1   GNN1   VDDA VSS dac_unit
xunitn0   INN TOPN VREFP VREFN PH1 PH1B GPN0   GNN0   VDDA VSS dac_unit
xfixnp   INN TOPN VREFP VREFN PH1 PH1B PH2B  VSS   VDDA VSS dac_unit
xfixnn   INN TOPN VREFP VREFN PH1 PH1B VDDA  PH2   VDDA VSS dac_unit

.ends sampler_dac

* ----------------------------------------------------------------------------
* unit: bottom-plate switch, reference switches, 16 fF
* ----------------------------------------------------------------------------

.subckt dac_unit IN TOP VREFP VREFN PH1 PH1B GP GN VDDA VSS
xtrackn  IN  PH1   BOT   VSS  sg13_lv_nmos w=24u l=0.13u ng=8 ad=3.48p as=4.35p pd=30.32u ps=38.28u  $ 8x the first cut (13.5 kOhm at 0.55 V, ss_1v08_0), for 0.3 mV rms of tracking error
xtrackp  IN  PH1B  BOT   VDDA sg13_lv_pmos w=48u l=0.13u ng=16 ad=6.96p as=7.83p pd=60.64u ps=68.6u $ twice xtrackn
xrefp    BOT GP    VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u       $ VSG 0.85 V, settles 16 fF in 50 ps
xrefn    BOT GN    VREFN VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u       $ VGS 0.73 V at 1.08 V
xcap     TOP BOT   cap_cmim w=3.2u l=3.2u                                                              $ 16 fF with its fringe; top metal faces the floating node
.ends dac_unit

* ----------------------------------------------------------------------------
* driver of one unit pair, gated by PH2
* ----------------------------------------------------------------------------

.subckt dac_driver C PH2 PH2B GPP GNP GPN GNN VDDA VSS
xnand  GPP C PH2    VDDA VSS sg13g2_nand2_1
xnor   GNP C PH2B   VDDA VSS sg13g2_nor2_1
xinvp  GNN GPP      VDDA VSS sg13g2_inv_1
xinvn  GPN GNP      VDDA VSS sg13g2_inv_1
.ends dac_driver
