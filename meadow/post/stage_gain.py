# ==============================================================================
# stage_gain.py   alpha and stage gain of the clocked front end
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from meadow import measure

LEVELS = np.arange(-4, 5) * 15e-3
FIRST_READ = 59.8e-9
PERIOD = 50e-9
COUNT_DELAY = 10e-9
FINE = 31


def ideal_count(out, step):
    """Fine comparators whose threshold (m - 16) step lies below each output."""
    thresholds = (np.arange(1, FINE + 1) - 16) * step
    return np.sum(out[:, None] > thresholds[None, :], axis=1)


def flash_count(times, bits, read, threshold):
    """Fine comparators high COUNT_DELAY after each read."""
    return np.sum([np.interp(read + COUNT_DELAY, times, bit) > threshold for bit in bits], axis=0)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "stage_gain.dat"
    names, data = measure.read_wrdata(path)
    column = {name.lower(): k for k, name in enumerate(names)}
    times = data[:, column["time"]]
    read = FIRST_READ + PERIOD * np.arange(LEVELS.size)
    if read[-1] > times[-1]:
        raise SystemExit(f"{path}: record ends at {times[-1]:.3e} s")

    def at(name):
        return np.interp(read, times, data[:, column[name]])

    vdd = float(os.environ["SIGNOFF_VDD"])
    step = 2 * (float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])) / 32
    bits = [data[:, column[f"v(f{m})"]] for m in range(FINE)]

    top = at("v(topp)") - at("v(topn)")
    out = at("v(outp)") - at("v(outn)")
    stage = measure.poly_fit(LEVELS, out, 1)
    alpha = -measure.poly_fit(LEVELS, top, 1)[1]
    error = out - (stage[0] + stage[1] * LEVELS)

    print("stage_out_mv: " + " ".join(f"{1e3 * v:.1f}" for v in out))
    print(f"alpha = {alpha:.4f}")
    print(f"stage_gain = {stage[1]:.4f}")
    print(f"amp_gain = {stage[1] / alpha:.4f}")
    print(f"stage_offset_mv = {1e3 * stage[0]:.2f}")
    print(f"stage_nonlinearity_mv = {1e3 * np.max(np.abs(error)):.2f}")

    counts = flash_count(times, bits, read, vdd / 2)
    due = ideal_count(out, step)
    print("flash_counts: " + " ".join(f"{c}/{d}" for c, d in zip(counts, due)))
    print(f"flash_count_error = {np.max(np.abs(counts - due))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
