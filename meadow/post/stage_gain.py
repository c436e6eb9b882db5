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
    return 0


if __name__ == "__main__":
    sys.exit(main())
