* ============================================================================
* lock_clock.inc       clock, phases and lock controls of the amplifier benches
* ============================================================================
* The amplifier benches measure at DC, in AC or in a short transient, where
* the sampled gain lock cannot run. Each first converts for 1.4 us with the
* lock running as the logic would drive it after a release at 60 ns, then
* holds VLK at the value the lock reached (alterparam vlkhold, rholdv,
* pdpulse and lockon, then reset) for its own analyses.

.param pdpulse = 1
.param lockon  = 1
.param vlkhold = 0
.param rholdv  = 1e13

* clock, 50 Ohm and 100 ps edges into a kit buffer
vclk     CLKS    0   pulse({vdd} 0 35n 100p 100p 24.9n 50n)
rclk     CLKS    CLKR    50
cclk     CLKR    0       20f
xclkbuf  CLK     CLKR    VDDA 0 sg13g2_buf_4
xphase   CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B CLKC LCLKF VDDA 0 phase_gen

* lock controls, one CLK fall plus 1.3 ns after the logic's counts
vrun     RUNS    0   pwl(0 0 486.3n 0 486.5n {vdd * lockon})
vfine    FINES   0   pwl(0 0 786.3n 0 786.5n {vdd * lockon})
rrun     RUNS    LOCKRUN   50
rfine    FINES   LOCKFINE  50

* VLK hold, open while the lock runs
vhold    VLKH    0   {vlkhold}
rhold    VLKH    VLK {rholdv}
