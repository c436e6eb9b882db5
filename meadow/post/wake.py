# ==============================================================================
# wake.py   wake-up time and flagged codes of the wake bench
# ==============================================================================

import sys

import numpy as np

from meadow import chain, measure

FILE      = "wake.dat"
RELEASES  = 2
SETTLED   = 4     # codes that close each release
TOLERANCE = 1     # LSB


# ------------------------------------------------------------------------------
# One release
# ------------------------------------------------------------------------------

def release(times, codes, dv, dv_rises, start, end, expected):
    """Wake time, settled code, flagged codes and codes of the release at start."""
    label = f"release at {start * 1e9:.1f} ns"
    inside = (times > start) & (times < end)
    times, codes, dv = times[inside], codes[inside], dv[inside]
    if codes.size <= SETTLED:
        raise ValueError(f"{label}: {codes.size} codes, at least {SETTLED + 1} needed")

    last = codes[-SETTLED:]
    if not dv[-SETTLED:].all():
        raise ValueError(f"{label}: DV is low among the last {SETTLED} codes")
    if np.any(np.abs(last - expected) > TOLERANCE):
        raise ValueError(f"{label}: last codes {' '.join(map(str, last))} never come "
                         f"within {TOLERANCE} LSB of code {expected}")

    rises = dv_rises[(dv_rises > start) & (dv_rises < end)]
    if rises.size == 0:
        raise ValueError(f"{label}: DV never rises")

    wake = measure.release_wake_ns(times, codes, start, expected, rises[-1], TOLERANCE)
    values, counts = np.unique(last, return_counts=True)
    settled = int(values[np.argmax(counts)])
    return wake, settled, measure.flagged_bad(codes, dv, expected, TOLERANCE), codes


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        record = chain.Record(path)
        releases, entries = chain.read_pd_edges(record)
        if releases.size != RELEASES:
            raise ValueError(f"{path}: {releases.size} PD releases, expected {RELEASES}")
        vin, vref = chain.read_input(record)
        expected = measure.ideal_code(vin, vref)
        times, codes, dv = chain.read_codes(record)
        dv_rises = chain.read_dv_rises(record)

        results = []
        for start in releases:
            after = entries[entries > start]
            end = after.min() if after.size else np.inf
            results.append(release(times, codes, dv, dv_rises, start, end, expected))
    except ValueError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    print(f"input {1e3 * vin:.3f} mV, 1 LSB {1e3 * vref / 128:.4f} mV, expected code {expected}")
    for start, (wake, settled, flagged, codes) in zip(releases, results):
        before = entries[entries < start]
        if before.size:
            down = f"after {(start - before.max()) * 1e9:.1f} ns of power-down"
        else:
            down = "from the power-down the record starts in"
        print("codes: " + " ".join(str(code) for code in codes))
        print(f"release at {start * 1e9:.1f} ns {down}: wake {wake:.1f} ns, "
              f"settled code {settled}, expected code {expected}, {flagged} flagged codes")
    print(f"wake_ns = {measure.worst([result[0] for result in results], 'max'):.1f}")
    print(f"flagged_codes = {sum(result[2] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
