# ==============================================================================
# wake.py   wake-up time of the wake bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from meadow import chain, measure

RECORDS = ("wake_early.dat", "wake_late.dat")
SETTLED_CODES = 4


def wake(path):
    release = chain.read_pd_release(path)
    times, codes, dv = chain.read_codes(path)
    if codes.size <= SETTLED_CODES or not dv[-SETTLED_CODES:].all():
        raise SystemExit(f"{path}: DV is not high over the last {SETTLED_CODES} codes")
    settled = int(np.median(codes[-SETTLED_CODES:]))
    return (measure.wake_ns(times, codes, dv, release, settled),
            measure.flagged_bad(codes, dv, settled), settled)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = [wake(folder / name) for name in RECORDS]
    for name, (time_ns, bad, settled) in zip(RECORDS, results):
        print(f"{name}: wake {time_ns:.1f} ns, settled code {settled}, {bad} flagged codes off")
    print(f"wake_ns = {measure.worst([r[0] for r in results], 'max'):.1f}")
    print(f"flagged_codes = {sum(r[1] for r in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
