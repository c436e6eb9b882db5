# ==============================================================================
# wake_steps.py   wake-up on a staircase, each code against its level's settled code
# ==============================================================================
# The deck starts in power-down, releases once and converts a repeating
# staircase of LEVELS levels. The settled code of each level is the median
# of its codes read in the last SETTLE_WINDOW of the record. The wake runs
# from the release to the read after the last code more than TOLERANCE from
# its level's settled code, or to the first read after the last DV rise if
# that is later; a code flagged valid by DV but more than TOLERANCE from its
# settled code counts as flagged.

import sys

import numpy as np

from meadow import chain, measure

FILE          = "wake_steps.dat"
LEVELS        = 4
SETTLE_WINDOW = 650e-9   # s
MIN_RECORD    = 2.6e-6   # s, the run's length
LEVEL_SPREAD  = 0.1e-3   # V, the most that one level's samples may differ
TOLERANCE     = 1        # LSB


# ------------------------------------------------------------------------------
# Levels of the staircase
# ------------------------------------------------------------------------------

def sample_levels(times, vin, falls):
    """Index of each sampling fall's input among the staircase's levels.

    Returns (index per fall, level voltages in order of first appearance).
    """
    held = np.interp(falls, times, vin)
    levels = []
    index = np.empty(held.size, dtype=int)
    for k, value in enumerate(held):
        near = [j for j, level in enumerate(levels) if abs(value - level) <= LEVEL_SPREAD]
        if near:
            index[k] = near[0]
        else:
            levels.append(value)
            index[k] = len(levels) - 1
    if len(levels) != LEVELS:
        raise ValueError(f"the input holds {len(levels)} levels at the sampling falls, "
                         f"expected {LEVELS}")
    return index, np.array(levels)


def settled_codes(read_times, codes, index, end):
    """Median code of each level over the reads in the last SETTLE_WINDOW."""
    late = read_times > end - SETTLE_WINDOW
    settled = []
    for level in range(LEVELS):
        chosen = codes[late & (index == level)]
        if chosen.size < 2:
            raise ValueError(f"level {level}: {chosen.size} codes in the last "
                             f"{SETTLE_WINDOW * 1e9:.0f} ns, at least 2 needed")
        settled.append(int(np.median(chosen)))
        if np.any(np.abs(chosen.astype(np.int64) - settled[-1]) > TOLERANCE):
            raise ValueError(f"level {level}: codes {' '.join(map(str, chosen))} in the "
                             f"last {SETTLE_WINDOW * 1e9:.0f} ns are not settled")
    return np.array(settled)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        record = chain.Record(path)
        releases, entries = chain.read_pd_edges(record)
        later = entries[entries > releases.min()] if releases.size else entries
        if releases.size != 1 or later.size:
            raise ValueError(f"{path}: {releases.size} PD releases and {later.size} entries "
                             "after the first, expected one release from the power-down "
                             "the record starts in")
        release = releases[0]

        times, clock, inp, inn, refp, refn = chain.read_traces(
            record, ["v(clk)", "v(inps)", "v(inns)", "v(refps)", "v(refns)"])
        if times[-1] < MIN_RECORD:
            raise ValueError(f"{path}: the record ends at {times[-1] * 1e9:.0f} ns, "
                             f"at least {MIN_RECORD * 1e9:.0f} needed")
        vref = refp - refn
        if np.ptp(vref) > chain.STEADY:
            raise ValueError(f"{path}: reference moves by {1e3 * np.ptp(vref):.3f} mV")
        vref = float(vref.mean())

        read_times, codes, dv = chain.read_codes(record)
        falls = chain.clock_falls(times, clock)[:read_times.size]
        index, levels = sample_levels(times, inp - inn, falls)

        after = falls > release
        read_times, codes, dv, index = read_times[after], codes[after], dv[after], index[after]
        settled = settled_codes(read_times, codes, index, times[-1])
        expected = settled[index]

        dv_rises = chain.read_dv_rises(record)
        dv_rises = dv_rises[dv_rises > release]
        if dv_rises.size == 0:
            raise ValueError(f"{path}: DV never rises after the release")
        wake = measure.release_wake_ns(read_times, codes, release, expected, dv_rises[-1],
                                       TOLERANCE)
        flagged = measure.flagged_bad(codes, dv, expected, TOLERANCE)
    except ValueError as error:
        print(f"wake_steps: {error}", file=sys.stderr)
        return 1

    print(f"release at {release * 1e9:.1f} ns, last DV rise {dv_rises[-1] * 1e9:.1f} ns, "
          f"1 LSB {1e3 * vref / 128:.4f} mV")
    for level, value in enumerate(levels):
        mine = index == level
        print(f"level {1e3 * value:+.1f} mV: ideal code {measure.ideal_code(value, vref)}, "
              f"settled code {settled[level]}, codes "
              + " ".join(f"{code}{'' if valid else '-'}" for code, valid in zip(codes[mine], dv[mine])))
    wrong = np.abs(codes.astype(np.int64) - expected) > TOLERANCE
    for time, code, want, valid in zip(read_times[wrong], codes[wrong], expected[wrong], dv[wrong]):
        print(f"read at {time * 1e9:.1f} ns: code {code} against settled {want}"
              f"{', flagged valid' if valid else ''}")
    print(f"wake_ns = {wake:.1f}")
    print(f"flagged_codes = {flagged}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
