# ==============================================================================
# gen_lock_cell.py   writes the gain lock's bench with a stand-in master
# ==============================================================================

import math
import sys
from pathlib import Path

# master step errors, one conversion each
FAST = [-0.2, -0.1, -0.05, -0.02, -0.01, -0.005, 0, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
FINE = [-0.01, -0.005, -0.003, -0.001, 0, 0.001, 0.003, 0.005, 0.01]

PERIOD  = 50e-9
START   = 100e-9
TARGET  = 0.25      # LTP - LTN (V)
TAU     = 4e-9      # stand-in master's settling
DELAY   = 2.7e-9    # CLKF fall to the master's first movement, with PH2
CM_FALL = 0.36      # master's output common-mode fall per volt of step


def master_points(errors):
    points = [(0.0, 0.0)]
    for k, error in enumerate(errors):
        fall = START + k * PERIOD + PERIOD / 2
        rise = START + (k + 1) * PERIOD
        step = TARGET * (1 + error)
        for j in range(24):
            points.append((fall + DELAY + j * 1e-9, step * (1 - math.exp(-j * 1e-9 / TAU))))
        points.append((rise + 7e-9, step * (1 - math.exp(-30e-9 / TAU))))
        points.append((rise + 8e-9, 0.0))
    return " ".join(f"{1e9 * t:.3f}n {v:.6f}" for t, v in points)


def deck():
    errors = FAST + FINE
    fine_from = START + len(FAST) * PERIOD + PERIOD / 2 + 2e-9
    stop = START + (len(errors) + 1) * PERIOD
    saved = " ".join(f"v({n})" for n in (
        "vlk", "md", "xlock.xp", "xlock.xn", "xlock.y1p", "xlock.y1n", "xlock.y2p", "xlock.y2n",
        "xlock.zp", "xlock.zn", "xlock.up", "xlock.hold", "clkf"))
    return f"""lock_cell: sampled gain lock with a stand-in master
* ============================================================================
* lock_cell.sp         gain lock against a stand-in master (generated)
* ============================================================================
* Written by scripts/gen_lock_cell.py. The master's step over its target
* takes the errors {FAST} (large steps)
* and {FINE} (small steps), one a conversion.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/residue_amp.spice

vdda VDDA 0 {{vdd}}

* stand-in master, its common mode falling with the step
vm   MD 0 pwl({master_points(errors)})
emp  MOP 0 vol='0.6 - {CM_FALL}*v(md) + v(md)/2'
emn  MON 0 vol='0.6 - {CM_FALL}*v(md) - v(md)/2'

* taps with 500 Ohm of ladder
vcm  VCMS 0 0.6
rcm  VCMS VCM 500
vtp  LTPS 0 {0.6 + TARGET / 2}
rtp  LTPS LTP 500
vtn  LTNS 0 {0.6 - TARGET / 2}
rtn  LTNS LTN 500

* phases as phase_gen gives them at tt_1v20_27
vclk CLKF 0 pulse({{vdd}} 0 {1e9 * START + 25}n 100p 100p 24.9n 50n)
vph1 PH1 0 pulse({{vdd}} 0 {1e9 * START + 26.4}n 100p 100p 25.3n 50n)
vph2 PH2 0 pulse(0 {{vdd}} {1e9 * START + 27.5}n 100p 100p 23.9n 50n)
vrun RUN 0 pwl(0 0 {1e9 * START - 5}n 0 {1e9 * START - 4.9}n {{vdd}})
vfin FINE 0 pwl(0 0 {1e9 * fine_from}n 0 {1e9 * fine_from + 0.1}n {{vdd}})
ibn  VDDA VBN 8.5u
xbn  VBN VBN 0 0 sg13_lv_nmos w=2u l=1u

xlock MOP MON VCM LTP LTN CLKF PH1 PH2 RUN FINE VBN VLK SHORT SHORTB VDDA 0 residue_amp_lock
.ic v(vlk)=0.55

.control
set wr_singlescale
set wr_vecnames
tran 100p {1e9 * stop:.0f}n uic
wrdata lock_cell.dat {saved}
.endc
.end
"""


def main():
    (Path(sys.argv[1]) / "lock_cell.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
