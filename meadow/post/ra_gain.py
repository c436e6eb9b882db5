# ==============================================================================
# ra_gain.py   residue amplifier gain and cubic term from the DC sweep
# ==============================================================================

import sys

import numpy as np

from meadow import measure


FILE   = "ra_gain.dat"
SWING  = 0.4     # differential output amplitude of the HD3 row (V)
EDGE   = 0.5     # differential output at the edge of the fine range (V)
CENTRE = 0.005   # half width of the input window for the small-signal gain (V)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def small_signal_gain(vin, vout):
    """Slope of a straight line through the points within CENTRE of zero."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    near = np.abs(vin) <= CENTRE
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than 3 points within {CENTRE} V of zero input")
    return measure.poly_fit(vin[near], vout[near], 1)[1]


def fit(vin, vout):
    """a1, a3/a1 (1/V^2) and the cubic's HD3 (dBc) at the HD3 row's swing."""
    coefficients = measure.poly_fit(vin, vout, 3)
    a1, a3 = coefficients[1], coefficients[3]
    hd3 = measure.hd3_dbc(a1, a3, SWING / abs(a1))
    return a1, a3 / a1, hd3


def edge_error_pct(vin, vout, gain):
    """Worst chord gain at the fine range's edges against the gain, in percent."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vout) <= 0.0):
        raise ValueError("the output does not rise with the input")
    if vout[0] > -EDGE or vout[-1] < EDGE:
        raise ValueError(f"the sweep does not reach +/-{EDGE} V at the output")

    errors = []
    for target in (-EDGE, EDGE):
        vin_edge = np.interp(target, vout, vin)
        errors.append(100.0 * ((target / vin_edge) / gain - 1.0))
    return max(errors, key=abs)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        names, data = measure.read_wrdata(path)
        if "vid" not in names or "vod" not in names:
            raise ValueError(f"{path}: columns vid and vod expected, found {names}")
        vin = data[:, names.index("vid")]
        vout = data[:, names.index("vod")]
        gain = small_signal_gain(vin, vout)
        edge = edge_error_pct(vin, vout, gain)

        # the cubic is fitted over the fine range only
        inside = np.abs(vout - np.interp(0.0, np.sort(vin), vout[np.argsort(vin)])) <= EDGE
        a1, a3_rel, hd3 = fit(vin[inside], vout[inside])
    except ValueError as error:
        print(f"ra_gain: {error}", file=sys.stderr)
        return 1

    print(f"gain = {gain:.5g}")
    print(f"a1 = {a1:.5g}")
    print(f"a3_rel = {a3_rel:.5g}")
    print(f"edge_error_pct = {edge:.3f}")
    print(f"hd3_poly_dbc = {hd3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
