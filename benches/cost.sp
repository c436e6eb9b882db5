cost: CPU time of four conversions of the chain
* ============================================================================
* cost.sp              CPU time per conversion of the chain
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/chain.inc

.param fin   = {29 / 64 / period}
.param swing = {0.5 * 0.8913 / 2}
vinp INPS 0 sin({vcm} {swing}  {fin} 0)
vinn INNS 0 sin({vcm} {-swing} {fin} 0)
vpd  PDS  0 0

.control
save v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)
tran 250p 210n
rusage everything
.endc
.end
