# ==============================================================================
# track.py   tracking error and lag of the sampler
# ==============================================================================

import math
import sys

import numpy as np

from meadow import measure

FILE     = "track.dat"
PERIOD   = 50e-9
FIN      = 29 / 64 / PERIOD
WARM_UP  = 4              # conversions left out while the bias settles
RECORDED = 32
READ     = 0.5e-9         # held top plates read this long before each CLK rise
COARSE   = 14


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

def fit_sine(times, values, frequency, steps=None):
    """Least-squares sine of known frequency, with an optional step term.

    Returns the complex amplitude a (values ~ Re(a exp(j w t)) + offset
    + b steps), the offset, b and the residual.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 5:
        raise ValueError(f"{times.size} samples, at least 5 needed for a sine fit")
    w = 2 * math.pi * frequency
    columns = [np.cos(w * times), -np.sin(w * times), np.ones_like(times)]
    if steps is not None:
        columns.append(np.asarray(steps, dtype=float))
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    step = coefficients[3] if steps is not None else 0.0
    return complex(coefficients[0], coefficients[1]), coefficients[2], step, residual


def tracking(open_times, held, levels, source_amplitude, frequency):
    """alpha, lag (s) and input-referred rms error (V) of held samples.

    held carries minus alpha times the input sampled at open_times - lag,
    plus a DAC step for each coarse level, and the input is
    source_amplitude times exp(j w t).
    """
    amplitude, _, _, residual = fit_sine(open_times, held, frequency, levels)
    ratio = -amplitude / source_amplitude
    alpha = abs(ratio)
    if alpha < 0.1:
        raise ValueError(f"held samples follow the input by {alpha:.3f}, "
                         f"so the sampler does not track")
    lag = -math.atan2(ratio.imag, ratio.real) / (2 * math.pi * frequency)
    if abs(lag) > 1 / (8 * frequency):
        raise ValueError(f"held samples lag the input by {1e9 * lag:.2f} ns, more than an "
                         f"eighth of its period, so they are not minus the input")
    error = float(np.sqrt(np.mean(residual ** 2))) / alpha
    return alpha, lag, error


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        trace = measure.traces(path)
        vdd = measure.environment("SIGNOFF_VDD")

        times = trace("time")
        _, opens = measure.edges(times, trace("v(ph1e)"), vdd / 2)
        rises, _ = measure.edges(times, trace("v(clk)"), vdd / 2)

        # each opening with the CLK rise that ends its residue phase
        opens = opens[opens > WARM_UP * PERIOD]
        pairs = []
        for opening in opens:
            later = rises[(rises > opening) & (rises < opening + PERIOD)]
            if later.size:
                pairs.append((opening, later[0] - READ))
        if len(pairs) < RECORDED:
            raise ValueError(f"{path}: {len(pairs)} samples held to a CLK rise, "
                             f"{RECORDED} expected")
        opening, reading = np.array(pairs[:RECORDED]).T

        held = (np.interp(reading, times, trace("v(topp)"))
                - np.interp(reading, times, trace("v(topn)")))
        levels = sum((np.interp(reading, times, trace(f"v(c{k})")) > vdd / 2).astype(int)
                     for k in range(COARSE))
        if np.unique(levels).size < 3:
            raise ValueError(f"{path}: the coarse count takes {np.unique(levels).size} "
                             f"values, so the sine does not cross the flash")

        source = trace("v(inps)") - trace("v(inns)")
        source_amplitude, _, _, source_residual = fit_sine(times, source, FIN)
        if abs(source_amplitude) < 0.1 or np.sqrt(np.mean(source_residual ** 2)) > 1e-4:
            raise ValueError(f"{path}: the source is not a sine at {FIN / 1e6:.4f} MHz")

        alpha, lag, error = tracking(opening, held, levels, source_amplitude, FIN)
    except ValueError as error:
        print(f"track: {error}", file=sys.stderr)
        return 1

    print(f"samples = {RECORDED}")
    print(f"alpha = {alpha:.4f}")
    print(f"track_lag_ps = {1e12 * lag:.1f}")
    print(f"track_error_mv = {1e3 * error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
