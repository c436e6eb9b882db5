# ==============================================================================
# ramp.py   transistor ramp of the model bench
# ==============================================================================
"""64-point input ramp through the converter on transistors.

The levels sit at code centres, 4 codes apart, so an ideal converter shows
no transfer error at all after offset and gain removal.
"""

import os
import sys

import numpy as np

from meadow import chain, measure

FILE       = "ramp.dat"
LSB        = 1.0 / 256
WARM_UP    = 20
POINTS     = 64
EDGE       = 200e-12
PERIOD     = 50e-9
FIRST_RISE = 10e-9

# Released from power-down, so the gain lock starts as after a transmit
# event; the warm-up ends after DV has risen.
RELEASE    = 60e-9


def levels():
    centres = 2 + 4 * np.arange(POINTS)
    return (centres + 0.5 - 128) * LSB


def staircase(values):
    """PWL text of a level held for a period, changed at each CLK rise."""
    points = [(0.0, values[0])]
    for n, value in enumerate(values[1:], start=1):
        start = FIRST_RISE + n * PERIOD
        points += [(start, values[n - 1]), (start + EDGE, value)]
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def body(inputs):
    vcm = float(os.environ["SIGNOFF_VCM"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST_RISE + (len(inputs) + chain.LATENCY + 1) * PERIOD
    vectors = "v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)"
    return "\n".join([
        chain.inline(chain.ROOT / "benches/chain.inc"),
        f"vinp INPS 0 pwl({staircase(vcm + inputs / 2)})",
        f"vinn INNS 0 pwl({staircase(vcm - inputs / 2)})",
        f"vpd PDS 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)",
        ".control",
        f"save {vectors}",
        f"tran 250p {stop:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {FILE} {vectors}",
        ".endc",
    ])


def report(path):
    """Codes and transfer error of a ramp record after its warm-up."""
    _, codes, valid = chain.read_codes(path)
    if codes.size < WARM_UP + POINTS:
        raise ValueError(f"{path}: {codes.size} codes, expected {WARM_UP + POINTS}")
    record = codes[WARM_UP:WARM_UP + POINTS]
    invalid = POINTS - int(valid[WARM_UP:WARM_UP + POINTS].sum())
    if invalid:
        raise ValueError(f"{path}: {invalid} codes of the ramp not flagged valid by DV")
    print("ramp codes: " + " ".join(str(code) for code in record))
    print(f"ramp_error_lsb = {measure.transfer_error_lsb(levels(), record, lsb=LSB):.3f}")


def main(argv):
    # The ramp is simulated on every call, so a record named on the command
    # line is refused rather than read in place of a fresh run.
    if len(argv) > 1:
        print("ramp: takes no arguments", file=sys.stderr)
        return 1
    try:
        path = measure.record_path(argv, FILE)
        if os.path.exists(path):
            os.remove(path)

        ramp = levels()
        inputs = np.concatenate([np.full(WARM_UP, ramp[0]), ramp])
        chain.run_deck("ramp", body(inputs))
        report(path)
    except (ValueError, RuntimeError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
