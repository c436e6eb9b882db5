# ==============================================================================
# lock_run.py   master's step and VLK per conversion after a release
# ==============================================================================

import sys

import numpy as np

from meadow import measure
from meadow.post import lock

FILE   = "lock_run.dat"
PERIOD = 50e-9


def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        trace = measure.traces(path)
        vdd = measure.environment("SIGNOFF_VDD")
        times = trace("time")
        _, falls = measure.edges(times, trace("v(pd)"), vdd / 2)
        if falls.size != 1:
            raise ValueError(f"{path}: {falls.size} power-down releases, one expected")
        reads, ratios = lock.master_steps(times, trace("v(lclkf)"),
                                          trace("v(xdut.mop)") - trace("v(xdut.mon)"),
                                          trace("v(ft24)") - trace("v(ft8)"), vdd, falls[0] + PERIOD)
        common = (trace("v(outp)") + trace("v(outn)")) / 2
        vlk = trace("v(vlk)")
        decision = trace("v(xdut.xlock.up)")
    except ValueError as error:
        print(f"lock_run: {error}", file=sys.stderr)
        return 1

    # one line a conversion
    for read, ratio in zip(reads, ratios):
        up = int(np.interp(read + 12e-9, times, decision) > vdd / 2)
        print(f"{1e9 * (read - falls[0]):7.1f} ns master_step={ratio:.4f} "
              f"vlk={np.interp(read, times, vlk):.4f} "
              f"output_cm={np.interp(read, times, common):.3f} up={up}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
