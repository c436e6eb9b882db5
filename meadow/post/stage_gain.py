# ==============================================================================
# stage_gain.py   alpha, stage gain and settling of the clocked front end
# ==============================================================================

import math
import sys

import numpy as np

from meadow import measure

FILE          = "stage_gain.dat"
LEVELS        = np.arange(-4, 5) * 15e-3
FIRST_READ    = 59.8e-9
PERIOD        = 50e-9
PASSES        = 5       # staircases in the record; the row takes the last
COUNT_DELAY   = 10e-9
FINE          = 31

# settling estimate from three samples before each read
SPACING       = 3e-9    # between the samples (s)
SETTLE_MIN    = 0.1     # least |output| of a level that counts (V)
SETTLE_LEVELS = 4       # least number of levels that count

# A straight rise gives a ratio of 1 only to within rounding, so a ratio
# closer to 1 than this (tau above 3 us) is refused as well.
RATIO_EDGE    = 1e-3


# ------------------------------------------------------------------------------
# Fine flash
# ------------------------------------------------------------------------------

def ideal_count(out, step):
    """Fine comparators whose threshold (m - 16) step lies below each output."""
    thresholds = (np.arange(1, FINE + 1) - 16) * step
    return np.sum(out[:, None] > thresholds[None, :], axis=1)


def flash_count(times, bits, read, threshold):
    """Fine comparators high COUNT_DELAY after each read."""
    return np.sum([np.interp(read + COUNT_DELAY, times, bit) > threshold for bit in bits], axis=0)


def read_times(passes=PASSES):
    """Read instants, one row a staircase."""
    staircase = PERIOD * LEVELS.size
    return (FIRST_READ + staircase * np.arange(passes)[:, None]
            + PERIOD * np.arange(LEVELS.size)[None, :])


def normal_slope(levels, out, normal):
    """Slope of a straight line through the levels within +/-normal."""
    inside = np.abs(levels) <= normal * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"{np.count_nonzero(inside)} levels within +/-{1e3 * normal:.2f} mV, "
                         f"3 needed for the slope")
    return measure.poly_fit(levels[inside], out[inside], 1)[1]


def output_common_mode(outp, outn, vrefp, vrefn):
    """Output common mode against the fine ladder's centre (V)."""
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    return (outp + outn) / 2 - (vrefp + vrefn) / 2


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling(times, vod, read, spacing=SPACING):
    """Settling loss (%) and tau (ns), averaged over the levels that count.

    Three samples of the output, spacing apart and ending at each read,
    give the final value of the exponential through them.
    """
    times = np.asarray(times, dtype=float)
    vod = np.asarray(vod, dtype=float)
    read = np.asarray(read, dtype=float)
    v0, v1, v2 = (np.interp(read - k * spacing, times, vod) for k in (2, 1, 0))

    used = np.abs(v2) > SETTLE_MIN
    if np.count_nonzero(used) < SETTLE_LEVELS:
        raise ValueError(f"{np.count_nonzero(used)} levels exceed {SETTLE_MIN} V at the "
                         f"output, {SETTLE_LEVELS} needed for the settling estimate")
    v0, v1, v2, read = v0[used], v1[used], v2[used], read[used]

    losses, taus = [], []
    for t, a, b, c in zip(read, v0, v1, v2):
        ratio = (c - b) / (b - a) if b != a else math.nan
        if not 0.0 < ratio < 1.0 - RATIO_EDGE:
            raise ValueError(f"read at {1e9 * t:.1f} ns: ratio {ratio:.4g} of successive "
                             f"steps is not between 0 and 1, so the output is no settling "
                             f"exponential")
        final = c + (c - b) * ratio / (1.0 - ratio)
        losses.append(100.0 * (final - c) / final)
        taus.append(-spacing / math.log(ratio))
    return float(np.mean(losses)), 1e9 * float(np.mean(taus))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        trace = measure.traces(path)

        times = trace("time")
        reads = read_times()
        if reads[-1, -1] + COUNT_DELAY > times[-1]:
            raise ValueError(f"{path}: record ends at {times[-1]:.3e} s")
        read = reads[-1]

        def at(name):
            return np.interp(read, times, trace(name))

        vdd = measure.environment("SIGNOFF_VDD")
        vrefp = measure.environment("SIGNOFF_VREFP")
        vrefn = measure.environment("SIGNOFF_VREFN")
        step = 2 * (vrefp - vrefn) / 32
        normal = (vrefp - vrefn) / 16
        bits = [trace(f"v(f{m})") for m in range(FINE)]

        # gain over the residue's normal range, on every staircase
        vod = trace("v(outp)") - trace("v(outn)")
        passes = [normal_slope(LEVELS, np.interp(instants, times, vod), normal)
                  for instants in reads]

        # the last staircase, after the loops have settled
        top = at("v(topp)") - at("v(topn)")
        out = at("v(outp)") - at("v(outn)")
        common = output_common_mode(at("v(outp)"), at("v(outn)"), vrefp, vrefn)
        gain = passes[-1]
        top_common = (at("v(topp)") + at("v(topn)")) / 2 - (at("v(xamp.mip)") + at("v(xamp.min)")) / 2
        alpha = -normal_slope(LEVELS, top, normal)
        wide = measure.poly_fit(LEVELS, out, 1)
        residual = out - (wide[0] + wide[1] * LEVELS)

        loss, tau = settling(times, vod, read)

        counts = flash_count(times, bits, read, vdd / 2)
        due = ideal_count(out, step)
    except ValueError as error:
        print(f"stage_gain: {error}", file=sys.stderr)
        return 1

    print("stage_out_mv: " + " ".join(f"{1e3 * v:.1f}" for v in out))
    print("stage_gain_passes: " + " ".join(f"{g:.4f}" for g in passes))
    print(f"gain_drift_pct = {100 * (passes[-1] / passes[-2] - 1):.3f}")
    print(f"alpha = {alpha:.4f}")
    print(f"stage_gain = {gain:.4f}")
    print(f"stage_gain_wide = {wide[1]:.4f}")
    print(f"amp_gain = {gain / alpha:.4f}")
    print(f"stage_offset_mv = {1e3 * wide[0]:.2f}")
    print(f"stage_nonlinearity_mv = {1e3 * np.max(np.abs(residual)):.2f}")
    print(f"top_cm_mv = {1e3 * np.mean(top_common):.2f}")
    print(f"settling_loss_pct = {loss:.3f}")
    print(f"tau_ns = {tau:.3f}")
    print("flash_counts: " + " ".join(f"{c}/{d}" for c, d in zip(counts, due)))
    print(f"flash_count_error = {np.max(np.abs(counts - due))}")
    print("output_cm_mv: " + " ".join(f"{1e3 * v:.2f}" for v in common))
    print(f"decision_cm_mv = {1e3 * np.mean(common):.2f}")
    print(f"decision_cm_low_mv = {1e3 * np.min(common):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
