# ==============================================================================
# wake.py   wake-up time of the wake bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from meadow import chain, measure

RELEASES = 2
SETTLED_CODES = 4


def wake(times, codes, dv, release, end):
    """Wake time, flagged codes off and settled code of one release."""
    inside = (times > release) & (times < end)
    times, codes, dv = times[inside], codes[inside], dv[inside]
    if codes.size <= SETTLED_CODES or not dv[-SETTLED_CODES:].all():
        raise SystemExit(f"release at {release * 1e9:.1f} ns: DV is not high over the last "
                         f"{SETTLED_CODES} codes before {end * 1e9:.1f} ns")
    settled = int(np.median(codes[-SETTLED_CODES:]))
    return (measure.wake_ns(times, codes, dv, release, settled),
            measure.flagged_bad(codes, dv, settled), settled)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.dat"
    releases, entries = chain.read_pd_edges(path)
    if releases.size != RELEASES:
        raise SystemExit(f"{path}: expected {RELEASES} PD releases, found {releases.size}")
    times, codes, dv = chain.read_codes(path)
    ends = [entries[entries > release].min() if (entries > release).any() else np.inf
            for release in releases]
    results = [wake(times, codes, dv, release, end) for release, end in zip(releases, ends)]
    for release, (time_ns, bad, settled) in zip(releases, results):
        print(f"release at {release * 1e9:.1f} ns: wake {time_ns:.1f} ns, "
              f"settled code {settled}, {bad} flagged codes off")
    print(f"wake_ns = {measure.worst([r[0] for r in results], 'max'):.1f}")
    print(f"flagged_codes = {sum(r[1] for r in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
