# ==============================================================================
# lock.py   readings of the sampled gain lock's master
# ==============================================================================

import numpy as np

from meadow import measure

# first reading, just before the CLK fall that opens the top plates
BEFORE_FALL   = 0.2e-9
SETTLE_WINDOW = 0.01    # within 1% of the settled step
SETTLED_READS = 6       # reads averaged for the settled step


def master_steps(times, clock, master, target, vdd, start):
    """Read times and master step over target, one per conversion after start.

    master is MOP - MON and target LTP - LTN. Each conversion is read at
    the end of tracking (just before a CLK fall) and at the next CLK rise.
    """
    rises, falls = measure.edges(times, clock, vdd / 2)
    reads, ratios = [], []
    for rise in rises[rises > start]:
        before = falls[falls < rise]
        if before.size == 0:
            continue
        first = np.interp(before[-1] - BEFORE_FALL, times, master)
        second = np.interp(rise, times, master)
        goal = np.interp(rise, times, target)
        if not goal > 0.0:
            raise ValueError(f"lock target {goal:.4g} V at {1e9 * rise:.1f} ns is not positive")
        reads.append(rise)
        ratios.append((second - first) / goal)
    if len(reads) < SETTLED_READS + 1:
        raise ValueError(f"{len(reads)} conversions read, at least {SETTLED_READS + 1} needed")
    return np.array(reads), np.array(ratios)


def settle_ns(reads, ratios, release, window=SETTLE_WINDOW, settled_reads=SETTLED_READS):
    """Release to the first read from which every step stays within window of settled."""
    reads = np.asarray(reads, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    after = reads > release
    reads, ratios = reads[after], ratios[after]
    if reads.size <= settled_reads:
        raise ValueError(f"{reads.size} reads after the release, more than {settled_reads} needed")
    settled = float(np.mean(ratios[-settled_reads:]))
    if not settled > 0.0:
        raise ValueError(f"settled master step {settled:.4g} is not positive")
    outside = np.nonzero(np.abs(ratios / settled - 1.0) > window)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= reads.size - settled_reads:
        raise ValueError("the master's step does not settle before the last reads")
    return 1e9 * (reads[first] - release)
