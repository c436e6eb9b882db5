# ==============================================================================
# lock_cell.py   gain lock's decisions against a stand-in master
# ==============================================================================

import sys

import numpy as np

from meadow import measure
from scripts import gen_lock_cell as bench

FILE = "lock_cell.dat"


def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        trace = measure.traces(path)
        vdd = measure.environment("SIGNOFF_VDD")
        times = trace("time")
        x = trace("v(xlock.xp)") - trace("v(xlock.xn)")
        z = trace("v(xlock.zp)") - trace("v(xlock.zn)")
        hold = trace("v(xlock.hold)")
        vlk = trace("v(vlk)")
        decision = trace("v(xlock.up)")
    except ValueError as error:
        print(f"lock_cell: {error}", file=sys.stderr)
        return 1

    errors = bench.FAST + bench.FINE

    # one line a conversion: X held, Z and decision at the end of the hold, VLK step
    decisions, steps = [], []
    for k, error in enumerate(errors):
        rise = bench.START + (k + 1) * bench.PERIOD
        held = times[(times > rise) & (times < rise + 24e-9) & (hold > vdd / 2)]
        if held.size == 0:
            print(f"lock_cell: no hold after {1e9 * rise:.1f} ns", file=sys.stderr)
            return 1
        end = held[-1] - 0.2e-9
        step = np.interp(rise + 24e-9, times, vlk) - np.interp(rise - 0.5e-9, times, vlk)
        phase = "large" if k < len(bench.FAST) else "small"
        up = int(np.interp(end, times, decision) > vdd / 2)
        decisions.append(up)
        steps.append(step)
        print(f"{phase} error_pct={100 * error:6.2f} x_mv={1e3 * np.interp(end, times, x):7.2f} "
              f"z_mv={1e3 * np.interp(end, times, z):7.2f} up={up} vlk_step_mv={1e3 * step:7.2f}")

    # where the small step turns over, and where the large step crosses zero
    small = np.array(errors[len(bench.FAST):])
    turned = small[np.array(decisions[len(bench.FAST):]) == 1]
    large = np.array(bench.FAST)
    moved = np.array(steps[:len(bench.FAST)])
    crossing = np.nonzero(np.diff(np.sign(moved)) > 0)[0]
    if turned.size == 0 or crossing.size != 1:
        print("lock_cell: the small step never turns over, or the large step does not "
              "cross zero once", file=sys.stderr)
        return 1
    k = crossing[0]
    zero = large[k] - moved[k] * (large[k + 1] - large[k]) / (moved[k + 1] - moved[k])
    print(f"small_turn_pct = {100 * turned.min():.2f}")
    print(f"large_zero_pct = {100 * zero:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
