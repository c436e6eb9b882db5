# ==============================================================================
# fine_cm.py   fine thresholds against the output common mode
# ==============================================================================

import sys

import numpy as np

from meadow import measure

FILE         = "fine_cm.dat"
COMPARATORS  = (1, 8, 16)
SCALED       = (1, 8)         # thresholds far enough from zero for a scale error

# common modes against the ladder's centre, in the deck's order (V)
CM_LOW       = -48e-3
CM_3SIGMA    = 11.55e-3
CM_POINTS    = (0.0, CM_LOW, -CM_3SIGMA, CM_3SIGMA)
CM_TOLERANCE = 0.5e-3

DECISION     = 20e-9          # output read after each CLK rise

# The outputs follow a step of the bench sources behind about 5.6 ns, so a
# decision counts only if its sources moved less than STILL over the time
# SETTLED before the CLK rise.
SETTLED      = 40e-9
STILL        = 2e-3
LEVEL_MARGIN = 0.25           # of VDD, about each rail, for a resolved output
MIN_SIDE     = 3              # least decisions on either side of a threshold

# A comparator whose decision depends on its previous output alternates over
# a band of inputs, and the threshold is the band's middle. Comparator 1 does
# so over 3.5 mV at tt_1v20_27 and 6.5 mV at ff_1v32_0 (fine_cm). Wider
# bands fail.
BAND_LIMIT   = 10e-3


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def threshold(vd, decided):
    """Threshold and mixed band (V) of decisions taken at inputs vd.

    decided is True where the comparator went high. The threshold lies
    halfway between the highest input that went low and the lowest that
    went high. The band is their overlap, zero for a clean step.
    """
    vd = np.asarray(vd, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    lows, highs = vd[~decided], vd[decided]
    if lows.size < MIN_SIDE or highs.size < MIN_SIDE:
        raise ValueError(f"{lows.size} decisions low and {highs.size} high over "
                         f"{1e3 * vd.min():.2f} to {1e3 * vd.max():.2f} mV, so the "
                         f"ramp does not cross the threshold")
    top_low, bottom_high = lows.max(), highs.min()
    band = max(0.0, top_low - bottom_high)
    if band > BAND_LIMIT:
        raise ValueError(f"decisions mixed over {1e3 * band:.2f} mV, more than "
                         f"{1e3 * BAND_LIMIT:.1f} mV")
    return (top_low + bottom_high) / 2, band


def _fixed(value):
    """Two decimals, with no minus sign on a zero."""
    return f"{round(value, 2) + 0.0:.2f}"


def ideal_threshold(m, vrefp, vrefn):
    """Threshold of fine comparator m in differential output (V)."""
    return (2 * m - 32) * (vrefp - vrefn) / 32


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        trace = measure.traces(path)

        vdd = measure.environment("SIGNOFF_VDD")
        vrefp = measure.environment("SIGNOFF_VREFP")
        vrefn = measure.environment("SIGNOFF_VREFN")
        centre = (vrefp + vrefn) / 2

        times = trace("time")
        rises, _ = measure.edges(times, trace("v(clk)"), vdd / 2)
        rises = rises[rises + DECISION <= times[-1]]
        if rises.size == 0:
            raise ValueError(f"{path}: no CLK rise with a decision after it")

        thresholds, bands = {}, []
        for m in COMPARATORS:
            positive = np.interp(rises, times, trace(f"v(srcp{m})"))
            negative = np.interp(rises, times, trace(f"v(srcn{m})"))
            output = np.interp(rises + DECISION, times, trace(f"v(dec{m})"))
            unresolved = np.abs(output - vdd / 2) < (0.5 - LEVEL_MARGIN) * vdd
            if unresolved.any():
                first = 1e9 * rises[np.argmax(unresolved)]
                raise ValueError(f"comparator {m}: output unresolved after the CLK rise "
                                 f"at {first:.1f} ns")
            vd = positive - negative
            common = (positive + negative) / 2 - centre
            earlier_positive = np.interp(rises - SETTLED, times, trace(f"v(srcp{m})"))
            earlier_negative = np.interp(rises - SETTLED, times, trace(f"v(srcn{m})"))
            still = ((np.abs(earlier_positive - positive) < STILL)
                     & (np.abs(earlier_negative - negative) < STILL))

            thresholds[m] = []
            for point in CM_POINTS:
                chosen = still & (np.abs(common - point) < CM_TOLERANCE)
                try:
                    value, band = threshold(vd[chosen], output[chosen] > vdd / 2)
                except ValueError as error:
                    raise ValueError(f"comparator {m} at {1e3 * point:.2f} mV of common "
                                     f"mode: {error}") from None
                thresholds[m].append(value)
                bands.append(band)

        shift_low, shift_3sigma = {}, {}
        for m in COMPARATORS:
            centred, low, minus, plus = thresholds[m]
            shift_low[m] = low - centred
            shift_3sigma[m] = measure.worst([minus - centred, plus - centred], "abs")
        scale = {m: 100.0 / ideal_threshold(m, vrefp, vrefn) for m in SCALED}
    except ValueError as error:
        print(f"fine_cm: {error}", file=sys.stderr)
        return 1

    print("cm_points_mv: " + " ".join(_fixed(1e3 * point) for point in CM_POINTS))
    for m in COMPARATORS:
        print(f"comp{m}_thresholds_mv: " + " ".join(_fixed(1e3 * v) for v in thresholds[m]))
    for m in COMPARATORS:
        print(f"comp{m}_threshold_mv = {_fixed(1e3 * thresholds[m][0])}")
        print(f"comp{m}_shift_mv = {_fixed(1e3 * shift_low[m])}")
        print(f"comp{m}_shift_3sigma_mv = {_fixed(1e3 * shift_3sigma[m])}")
        if m in scale:
            print(f"comp{m}_shift_pct = {_fixed(scale[m] * shift_low[m])}")
            print(f"comp{m}_shift_3sigma_pct = {_fixed(scale[m] * shift_3sigma[m])}")
    print(f"cm_shift_mv = {_fixed(1e3 * max(map(abs, shift_low.values())))}")
    print(f"cm_shift_3sigma_mv = {_fixed(1e3 * max(map(abs, shift_3sigma.values())))}")
    print(f"cm_shift_pct = {_fixed(max(abs(scale[m] * shift_low[m]) for m in SCALED))}")
    print(f"cm_shift_3sigma_pct = {_fixed(max(abs(scale[m] * shift_3sigma[m]) for m in SCALED))}")
    print(f"mixed_band_mv = {_fixed(1e3 * max(bands))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
