# ==============================================================================
# fine_timing.py   fine decisions against the end of the residue phase
# ==============================================================================

import sys

import numpy as np

from meadow import measure

FILE      = "fine_timing.dat"

# comparator (1 to 31) and its instance in the fine flash
PROBES    = ((1, "xfine0"), (8, "xfine7"), (16, "xfine15"), (31, "xfine30"))
RISES     = 23
RAMP      = range(2, 23)

# A decision counts once the latch nodes are vdd/2 apart, and must come
# within WINDOW of its CLK rise. The residue is read just before the rise.
WINDOW    = 20e-9
READ      = 0.2e-9

# Only decisions at least OVERDRIVE from the threshold band are timed.
OVERDRIVE = 2e-3
MIN_SIDE  = 2
BAND_MAX  = 10e-3


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def first_after(crossings, start, stop):
    """The first crossing in (start, stop), or None."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings > start) & (crossings < stop)]
    return float(inside[0]) if inside.size else None


def phase_edge(crossings, rise, rising):
    """First of a phase's rising or falling crossings after a CLK rise."""
    edge = first_after(crossings, rise, rise + WINDOW)
    if edge is None:
        raise ValueError(f"CLK rise at {1e9 * rise:.1f} ns: no "
                         f"{'rise' if rising else 'fall'} of the phase within "
                         f"{1e9 * WINDOW:.0f} ns")
    return edge


def decision(times, split, parted, rise, level):
    """Direction (True for high) and time of one latch decision.

    split is XH - XL, and parted holds the times at which |split| rises
    through level, which are the decision times.
    """
    late = np.interp(rise + WINDOW, times, split)
    if abs(late) <= level:
        raise ValueError(f"CLK rise at {1e9 * rise:.1f} ns: latch unresolved "
                         f"({1e3 * late:.0f} mV apart after {1e9 * WINDOW:.0f} ns)")
    time = first_after(parted, rise, rise + WINDOW)
    if time is None:
        raise ValueError(f"CLK rise at {1e9 * rise:.1f} ns: latch resolved before the rise")
    return late > 0, time


# ------------------------------------------------------------------------------
# Timed decisions
# ------------------------------------------------------------------------------

def timed(residue, high):
    """Indices of the decisions at least OVERDRIVE outside the threshold band, and the band."""
    residue = np.asarray(residue, dtype=float)
    high = np.asarray(high, dtype=bool)
    lows, highs = residue[~high], residue[high]
    if lows.size < MIN_SIDE or highs.size < MIN_SIDE:
        raise ValueError(f"{lows.size} decisions low and {highs.size} high over "
                         f"{1e3 * residue.min():.2f} to {1e3 * residue.max():.2f} mV, "
                         f"so the ramp does not cross the threshold")
    lower = min(lows.max(), highs.min())
    upper = max(lows.max(), highs.min())
    if upper - lower > BAND_MAX:
        raise ValueError(f"decisions mixed over {1e3 * (upper - lower):.2f} mV, "
                         f"more than {1e3 * BAND_MAX:.1f} mV")
    chosen = np.nonzero((~high & (residue <= lower - OVERDRIVE))
                        | (high & (residue >= upper + OVERDRIVE)))[0]
    if not (np.any(~high[chosen]) and np.any(high[chosen])):
        raise ValueError(f"no decision {1e3 * OVERDRIVE:.1f} mV or more on each side "
                         f"of the threshold")
    return chosen, (lower, upper)


def margins(trace, vdd):
    """Per comparator the band's centre and latest timed decision, and the least margins (s)."""
    times = trace("time")
    level = vdd / 2
    clock, _ = measure.edges(times, trace("v(clk)"), level)
    if clock.size != RISES:
        raise ValueError(f"{clock.size} CLK rises, {RISES} expected")
    rises = clock[list(RAMP)]

    _, ph2_falls = measure.edges(times, trace("v(ph2)"), level)
    ph1e_rises, _ = measure.edges(times, trace("v(ph1e)"), level)
    falls = np.array([phase_edge(ph2_falls, rise, False) for rise in rises])
    opens = np.array([phase_edge(ph1e_rises, rise, True) for rise in rises])

    results, to_ph2, to_ph1e = {}, [], []
    for comparator, instance in PROBES:
        vd = trace(f"v(outp{comparator})") - trace(f"v(outn{comparator})")
        split = trace(f"v({instance}.xh)") - trace(f"v({instance}.xl)")
        residue = np.interp(rises - READ, times, vd)
        parted, _ = measure.edges(times, np.abs(split), level)
        found = [decision(times, split, parted, rise, level) for rise in rises]
        high = np.array([direction for direction, _ in found])
        when = np.array([time for _, time in found])
        try:
            chosen, band = timed(residue, high)
        except ValueError as error:
            raise ValueError(f"comparator {comparator}: {error}") from None
        results[comparator] = (sum(band) / 2, float(np.max(when[chosen] - rises[chosen])))
        to_ph2 += list(falls[chosen] - when[chosen])
        to_ph1e += list(opens[chosen] - when[chosen])
    return results, min(to_ph2), min(to_ph1e), falls - rises, opens - rises


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        trace = measure.traces(path)
        vdd = measure.environment("SIGNOFF_VDD")
        lsb = (measure.environment("SIGNOFF_VREFP") - measure.environment("SIGNOFF_VREFN")) / 32
        results, to_ph2, to_ph1e, falls, opens = margins(trace, vdd)
    except ValueError as error:
        print(f"fine_timing: {error}", file=sys.stderr)
        return 1

    for comparator, (threshold, latest) in results.items():
        ideal = (2 * comparator - 32) * lsb
        print(f"threshold_error_{comparator}_mv = {1e3 * (threshold - ideal):.2f}")
        print(f"decision_{comparator}_ns = {1e9 * latest:.3f}")
    print(f"decision_ns = {1e9 * max(latest for _, latest in results.values()):.3f}")
    print(f"ph2_fall_ns = {1e9 * falls.min():.3f}")
    print(f"ph1e_rise_ns = {1e9 * opens.min():.3f}")
    print(f"margin_ph2_ns = {1e9 * to_ph2:.3f}")
    print(f"margin_ph1e_ns = {1e9 * to_ph1e:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
