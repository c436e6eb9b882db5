* ctrl_cosim.sp: meadow_ctrl_ds codes, wake, lock controls and power-down from sources

* ==============================================================================
* ctrl_cosim.sp   co-simulated control logic driven by sources
* ==============================================================================

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/rtl/meadow_ctrl.spice

* ------------------------------------------------------------------------------
* Supplies, clock, reset and power-down
* ------------------------------------------------------------------------------

vddd VDDD 0 {vdd}
vss  VSS  0 0

vclk   CLK   0 PULSE(0 {vdd} 0 100p 100p 24.9n 50n)
vrst_n RST_N 0 PWL(0 0 30n 0 30.2n {vdd})

* released at 210 ns, pulsed high from 1210 to 1310 ns in mid-cycle
vpd PD 0 PWL(0 {vdd} 210n {vdd} 210.2n 0 1210n 0 1210.2n {vdd}
+ 1310n {vdd} 1310.2n 0)

* ------------------------------------------------------------------------------
* Comparator outputs
* ------------------------------------------------------------------------------

* Conversion n is sampled at 25 + 50 n ns. Its coarse thermometer changes at
* 28 + 50 n ns and its fine one at 53 + 50 n ns. (C, F) steps through
* (0, 0) (14, 31) (7, 16) (3, 5) (12, 0) (1, 31) (9, 22) (14, 0).
vc13 C13 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 378n 0
+ 378.2n {vdd} 428n {vdd} 428.2n 0 478n 0 478.2n {vdd} 528n {vdd} 528.2n 0
+ 778n 0 778.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 928n {vdd}
+ 928.2n 0 1178n 0 1178.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd}
+ 1328n {vdd} 1328.2n 0 1578n 0 1578.2n {vdd} 1628n {vdd} 1628.2n 0 1678n 0
+ 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1978n 0 1978.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc12 C12 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 378n 0
+ 378.2n {vdd} 428n {vdd} 428.2n 0 478n 0 478.2n {vdd} 528n {vdd} 528.2n 0
+ 778n 0 778.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 928n {vdd}
+ 928.2n 0 1178n 0 1178.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd}
+ 1328n {vdd} 1328.2n 0 1578n 0 1578.2n {vdd} 1628n {vdd} 1628.2n 0 1678n 0
+ 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1978n 0 1978.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc11 C11 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 228n 0
+ 228.2n {vdd} 278n {vdd} 278.2n 0 378n 0 378.2n {vdd} 428n {vdd} 428.2n 0
+ 478n 0 478.2n {vdd} 528n {vdd} 528.2n 0 628n 0 628.2n {vdd} 678n {vdd}
+ 678.2n 0 778n 0 778.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd}
+ 928n {vdd} 928.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1178n 0
+ 1178.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1328n {vdd}
+ 1328.2n 0 1428n 0 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1578n 0 1578.2n {vdd}
+ 1628n {vdd} 1628.2n 0 1678n 0 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1828n 0
+ 1828.2n {vdd} 1878n {vdd} 1878.2n 0 1978n 0 1978.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc10 C10 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 228n 0
+ 228.2n {vdd} 278n {vdd} 278.2n 0 378n 0 378.2n {vdd} 428n {vdd} 428.2n 0
+ 478n 0 478.2n {vdd} 528n {vdd} 528.2n 0 628n 0 628.2n {vdd} 678n {vdd}
+ 678.2n 0 778n 0 778.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd}
+ 928n {vdd} 928.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1178n 0
+ 1178.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1328n {vdd}
+ 1328.2n 0 1428n 0 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1578n 0 1578.2n {vdd}
+ 1628n {vdd} 1628.2n 0 1678n 0 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1828n 0
+ 1828.2n {vdd} 1878n {vdd} 1878.2n 0 1978n 0 1978.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc9 C9 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 378n 0 378.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 528n {vdd} 528.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 778n 0 778.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 928n {vdd}
+ 928.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1178n 0 1178.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1328n {vdd} 1328.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1578n 0 1578.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1978n 0 1978.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc8 C8 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 328n 0 328.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 528n {vdd} 528.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 728n 0 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 928n {vdd}
+ 928.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1328n {vdd} 1328.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc7 C7 0 PWL( 0n 0 78n 0 78.2n {vdd} 128n {vdd} 128.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 328n 0 328.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 528n {vdd} 528.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 728n 0 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 928n {vdd}
+ 928.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1328n {vdd} 1328.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1728n {vdd} 1728.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2128n {vdd} 2128.2n 0 )
vc6 C6 0 PWL( 0n 0 78n 0 78.2n {vdd} 178n {vdd} 178.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 328n 0 328.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 578n {vdd} 578.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 728n 0 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 978n {vdd}
+ 978.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1378n {vdd} 1378.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1778n {vdd} 1778.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2178n {vdd} 2178.2n 0 )
vc5 C5 0 PWL( 0n 0 78n 0 78.2n {vdd} 178n {vdd} 178.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 328n 0 328.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 578n {vdd} 578.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 728n 0 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 978n {vdd}
+ 978.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1378n {vdd} 1378.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1778n {vdd} 1778.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2178n {vdd} 2178.2n 0 )
vc4 C4 0 PWL( 0n 0 78n 0 78.2n {vdd} 178n {vdd} 178.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 328n 0 328.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 578n {vdd} 578.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 728n 0 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 978n {vdd}
+ 978.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1378n {vdd} 1378.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1778n {vdd} 1778.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2178n {vdd} 2178.2n 0 )
vc3 C3 0 PWL( 0n 0 78n 0 78.2n {vdd} 178n {vdd} 178.2n 0 228n 0 228.2n {vdd}
+ 278n {vdd} 278.2n 0 328n 0 328.2n {vdd} 428n {vdd} 428.2n 0 478n 0
+ 478.2n {vdd} 578n {vdd} 578.2n 0 628n 0 628.2n {vdd} 678n {vdd} 678.2n 0
+ 728n 0 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 978n {vdd}
+ 978.2n 0 1028n 0 1028.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd}
+ 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd} 1378n {vdd} 1378.2n 0 1428n 0
+ 1428.2n {vdd} 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd}
+ 1628.2n 0 1678n 0 1678.2n {vdd} 1778n {vdd} 1778.2n 0 1828n 0 1828.2n {vdd}
+ 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd} 2028.2n 0 2078n 0
+ 2078.2n {vdd} 2178n {vdd} 2178.2n 0 )
vc2 C2 0 PWL( 0n 0 78n 0 78.2n {vdd} 278n {vdd} 278.2n 0 328n 0 328.2n {vdd}
+ 428n {vdd} 428.2n 0 478n 0 478.2n {vdd} 678n {vdd} 678.2n 0 728n 0
+ 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 1078n {vdd} 1078.2n 0
+ 1128n 0 1128.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd}
+ 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd} 1628.2n 0 1678n 0
+ 1678.2n {vdd} 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} )
vc1 C1 0 PWL( 0n 0 78n 0 78.2n {vdd} 278n {vdd} 278.2n 0 328n 0 328.2n {vdd}
+ 428n {vdd} 428.2n 0 478n 0 478.2n {vdd} 678n {vdd} 678.2n 0 728n 0
+ 728.2n {vdd} 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 1078n {vdd} 1078.2n 0
+ 1128n 0 1128.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0 1278.2n {vdd}
+ 1478n {vdd} 1478.2n 0 1528n 0 1528.2n {vdd} 1628n {vdd} 1628.2n 0 1678n 0
+ 1678.2n {vdd} 1878n {vdd} 1878.2n 0 1928n 0 1928.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} )
vc0 C0 0 PWL( 0n 0 78n 0 78.2n {vdd} 428n {vdd} 428.2n 0 478n 0 478.2n {vdd}
+ 828n {vdd} 828.2n 0 878n 0 878.2n {vdd} 1228n {vdd} 1228.2n 0 1278n 0
+ 1278.2n {vdd} 1628n {vdd} 1628.2n 0 1678n 0 1678.2n {vdd} 2028n {vdd}
+ 2028.2n 0 2078n 0 2078.2n {vdd} )
vf30 F30 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf29 F29 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf28 F28 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf27 F27 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf26 F26 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf25 F25 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf24 F24 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf23 F23 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf22 F22 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 353n {vdd} 353.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 753n {vdd} 753.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1553n {vdd} 1553.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 1953n {vdd}
+ 1953.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf21 F21 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf20 F20 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf19 F19 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf18 F18 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf17 F17 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf16 F16 0 PWL( 0n 0 103n 0 103.2n {vdd} 153n {vdd} 153.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 553n {vdd} 553.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 953n {vdd}
+ 953.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1353n {vdd} 1353.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1753n {vdd} 1753.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2153n {vdd} 2153.2n 0 )
vf15 F15 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf14 F14 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf13 F13 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf12 F12 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf11 F11 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf10 F10 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf9 F9 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf8 F8 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf7 F7 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf6 F6 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf5 F5 0 PWL( 0n 0 103n 0 103.2n {vdd} 203n {vdd} 203.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 603n {vdd} 603.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1003n {vdd}
+ 1003.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1403n {vdd} 1403.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1803n {vdd} 1803.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} 2203n {vdd} 2203.2n 0 )
vf4 F4 0 PWL( 0n 0 103n 0 103.2n {vdd} 253n {vdd} 253.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 653n {vdd} 653.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1053n {vdd}
+ 1053.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1453n {vdd} 1453.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1853n {vdd} 1853.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} )
vf3 F3 0 PWL( 0n 0 103n 0 103.2n {vdd} 253n {vdd} 253.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 653n {vdd} 653.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1053n {vdd}
+ 1053.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1453n {vdd} 1453.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1853n {vdd} 1853.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} )
vf2 F2 0 PWL( 0n 0 103n 0 103.2n {vdd} 253n {vdd} 253.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 653n {vdd} 653.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1053n {vdd}
+ 1053.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1453n {vdd} 1453.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1853n {vdd} 1853.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} )
vf1 F1 0 PWL( 0n 0 103n 0 103.2n {vdd} 253n {vdd} 253.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 653n {vdd} 653.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1053n {vdd}
+ 1053.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1453n {vdd} 1453.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1853n {vdd} 1853.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} )
vf0 F0 0 PWL( 0n 0 103n 0 103.2n {vdd} 253n {vdd} 253.2n 0 303n 0
+ 303.2n {vdd} 403n {vdd} 403.2n 0 503n 0 503.2n {vdd} 653n {vdd} 653.2n 0
+ 703n 0 703.2n {vdd} 803n {vdd} 803.2n 0 903n 0 903.2n {vdd} 1053n {vdd}
+ 1053.2n 0 1103n 0 1103.2n {vdd} 1203n {vdd} 1203.2n 0 1303n 0 1303.2n {vdd}
+ 1453n {vdd} 1453.2n 0 1503n 0 1503.2n {vdd} 1603n {vdd} 1603.2n 0 1703n 0
+ 1703.2n {vdd} 1853n {vdd} 1853.2n 0 1903n 0 1903.2n {vdd} 2003n {vdd}
+ 2003.2n 0 2103n 0 2103.2n {vdd} )

* ------------------------------------------------------------------------------
* Logic and loads
* ------------------------------------------------------------------------------

xctrl CLK RST_N PD C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0
+ F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15 F14 F13
+ F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 D7 D6 D5 D4 D3 D2 D1 D0 DV PDA
+ LOCKRUN LOCKFINE VDDD VSS meadow_ctrl_ds

cd7       D7       0 10f
cd6       D6       0 10f
cd5       D5       0 10f
cd4       D4       0 10f
cd3       D3       0 10f
cd2       D2       0 10f
cd1       D1       0 10f
cd0       D0       0 10f
cdv       DV       0 10f
cpda      PDA      0 10f
clockrun  LOCKRUN  0 10f
clockfine LOCKFINE 0 10f

.options reltol=1e-4 method=gear

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
tran 100p 2200n
set wr_singlescale
set wr_vecnames
wrdata $OUT v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv) v(pda) v(pd)
+ v(lockrun) v(lockfine) v(clk)
.endc

.end
