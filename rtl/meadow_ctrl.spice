* meadow_ctrl_ds: control logic RTL in co-simulation

* ==============================================================================
* meadow_ctrl.spice   control logic RTL between bridges and std cells
* ==============================================================================

.subckt meadow_ctrl_ds CLK RST_N PD C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1
+ C0 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15 F14 F13
+ F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 D7 D6 D5 D4 D3 D2 D1 D0 DV PDA
+ LOCKRUN LOCKFINE VDDD VSS

* ------------------------------------------------------------------------------
* Inputs to digital
* ------------------------------------------------------------------------------

ain [ CLK RST_N PD C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 F30 F29 F28
+ F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15 F14 F13 F12 F11 F10 F9
+ F8 F7 F6 F5 F4 F3 F2 F1 F0 ]
+ [ clk_d rst_n_d pd_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d
+ c3_d c2_d c1_d c0_d f30_d f29_d f28_d f27_d f26_d f25_d f24_d f23_d f22_d
+ f21_d f20_d f19_d f18_d f17_d f16_d f15_d f14_d f13_d f12_d f11_d f10_d f9_d
+ f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d ] meadow_ctrl_in

* ------------------------------------------------------------------------------
* RTL in Icarus
* ------------------------------------------------------------------------------

artl [ clk_d rst_n_d pd_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d
+ c4_d c3_d c2_d c1_d c0_d f30_d f29_d f28_d f27_d f26_d f25_d f24_d f23_d
+ f22_d f21_d f20_d f19_d f18_d f17_d f16_d f15_d f14_d f13_d f12_d f11_d
+ f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d ]
+ [ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dv_d pda_d lockrun_d lockfine_d ]
+ meadow_ctrl_rtl

* ------------------------------------------------------------------------------
* Outputs to analog
* ------------------------------------------------------------------------------

aout [ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dv_d pda_d lockrun_d lockfine_d ]
+ [ d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a dv_a pda_a lockrun_a lockfine_a ]
+ meadow_ctrl_out

xbuf_d7       D7       d7_a       VDDD VSS sg13g2_buf_1
xbuf_d6       D6       d6_a       VDDD VSS sg13g2_buf_1
xbuf_d5       D5       d5_a       VDDD VSS sg13g2_buf_1
xbuf_d4       D4       d4_a       VDDD VSS sg13g2_buf_1
xbuf_d3       D3       d3_a       VDDD VSS sg13g2_buf_1
xbuf_d2       D2       d2_a       VDDD VSS sg13g2_buf_1
xbuf_d1       D1       d1_a       VDDD VSS sg13g2_buf_1
xbuf_d0       D0       d0_a       VDDD VSS sg13g2_buf_1
xbuf_dv       DV       dv_a       VDDD VSS sg13g2_buf_1
xbuf_pda      PDA      pda_a      VDDD VSS sg13g2_buf_1
xbuf_lockrun  LOCKRUN  lockrun_a  VDDD VSS sg13g2_buf_1
xbuf_lockfine LOCKFINE lockfine_a VDDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Bridge models
* ------------------------------------------------------------------------------

* Every bridge is given 100 ps, because XSPICE would otherwise add 1 ns at
* each. 100 ps is near a std cell's own delay and small against the 2 ns
* from a coarse decision to its use. The input bridge has one threshold at
* mid-supply and no unknown band: a clock that landed in the band on an
* analog time point reached the logic as 1, x, 0, and Verilog counted two
* falling edges.
.model meadow_ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p
* ngspice lowercases the image path, so the checkout's path must have no
* capitals. A wrong path only prints "Unable to open input file" and leaves
* every output low.
* The co-simulation output keeps 1 ns, longer than the largest time step, so
* an output never cuts a step short, which makes d_cosim drop the input
* changes queued behind it.
.model meadow_ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/meadow_ctrl.vvp"] delay=1n
.model meadow_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

.ends meadow_ctrl_ds
