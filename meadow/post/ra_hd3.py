# ==============================================================================
# ra_hd3.py   residue amplifier HD3, swing and saturation margin
# ==============================================================================

import sys

import numpy as np

from meadow import measure


FILE   = "ra_hd3.dat"
POINTS = 4096
LEAD   = 0.5e-9    # sample this long before each clock rise (s)

# peak-to-peak swing of each output at the decisions (V)
SWING_MIN = 0.38
SWING_MAX = 0.42

# The device VDSAT is not readable in a sign-off run, because devices are
# renumbered. Each class takes the model's largest vdss over the four corners.
VDSAT = {
    "pair":  0.197,    # V
    "casc":  0.134,
    "bleed": 0.285,
}

# saturation columns of the record and their device class
SATURATION = {
    "vds_pair_p":  "pair",
    "vds_pair_n":  "pair",
    "vds_casc_p":  "casc",
    "vds_casc_n":  "casc",
    "vsd_bleed_p": "bleed",
    "vsd_bleed_n": "bleed",
}

COLUMNS = ("time", "vod", "clock", "outp", "outn") + tuple(SATURATION)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def _spectrum_hd3(record):
    record = record - record.mean()
    spectrum = np.abs(np.fft.rfft(record))
    signal_bin = int(np.argmax(spectrum[1:])) + 1
    if 3 * signal_bin > record.size // 2:
        raise ValueError(f"fundamental in bin {signal_bin} of {record.size} leaves no room for HD3")
    return measure.harmonic_dbc(record, signal_bin, 3)


def _check_time(times):
    if times.size < 16 or np.any(np.diff(times) <= 0.0):
        raise ValueError("time must rise through at least 16 points")


def hd3_of_record(times, values, points=POINTS):
    """HD3 in dBc of a record holding a whole number of periods."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    _check_time(times)

    # ngspice steps are uneven, so resample on a uniform grid first
    grid = np.linspace(times[0], times[-1], points, endpoint=False)
    return _spectrum_hd3(np.interp(grid, times, values))


# ------------------------------------------------------------------------------
# Decisions of the fine comparators
# ------------------------------------------------------------------------------

def decision_instants(times, clock, lead=LEAD):
    """Instants just before each clock rise inside the record."""
    times = np.asarray(times, dtype=float)
    clock = np.asarray(clock, dtype=float)
    _check_time(times)

    middle = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.1:
        raise ValueError("the clock column does not toggle")
    above = clock > middle
    rising = np.nonzero(~above[:-1] & above[1:])[0]

    # crossing instants by linear interpolation between the two samples
    fraction = (middle - clock[rising]) / (clock[rising + 1] - clock[rising])
    edges = times[rising] + fraction * (times[rising + 1] - times[rising])
    instants = edges - lead
    instants = instants[instants >= times[0]]
    if instants.size < 16:
        raise ValueError(f"only {instants.size} clock rises in the record")
    return instants


def hd3_at_decisions(times, values, clock, lead=LEAD):
    """HD3 in dBc of the output sampled just before each clock rise."""
    instants = decision_instants(times, clock, lead)
    return _spectrum_hd3(np.interp(instants, times, values))


def swing_at_decisions(times, clock, values):
    """Peak-to-peak of a column over the decision instants."""
    sampled = np.interp(decision_instants(times, clock), times, values)
    return float(sampled.max() - sampled.min())


def lowest_at_decisions(times, clock, *columns):
    """Lowest value of any column at the decision instants."""
    instants = decision_instants(times, clock)
    return min(float(np.min(np.interp(instants, times, column))) for column in columns)


def saturation_margins(times, clock, columns):
    """Smallest margin above VDSAT of each device class at the decisions.

    columns maps the names of SATURATION to their waveforms.
    """
    margins = {}
    for name, device in SATURATION.items():
        margin = lowest_at_decisions(times, clock, columns[name]) - VDSAT[device]
        margins[device] = min(margin, margins.get(device, np.inf))
    return margins


def check_swing(swing_p, swing_n):
    """Refuse a swing per side outside SWING_MIN to SWING_MAX."""
    for side, swing in (("OUTP", swing_p), ("OUTN", swing_n)):
        if not SWING_MIN <= swing <= SWING_MAX:
            raise ValueError(f"{side} swings {swing:.4f} Vpp at the decisions, outside "
                             f"{SWING_MIN} to {SWING_MAX} V, so HD3 is not taken at 0.8 Vppd")


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        names, data = measure.read_wrdata(path)
        for name in COLUMNS:
            if name not in names:
                raise ValueError(f"{path}: column {name} missing, found {names}")
        column = {name: data[:, names.index(name)] for name in COLUMNS}
        times, clock = column["time"], column["clock"]

        decisions = hd3_at_decisions(times, column["vod"], clock)
        record = hd3_of_record(times, column["vod"])
        swing_p = swing_at_decisions(times, clock, column["outp"])
        swing_n = swing_at_decisions(times, clock, column["outn"])
        margins = saturation_margins(times, clock, column)
        check_swing(swing_p, swing_n)
    except ValueError as error:
        print(f"ra_hd3: {error}", file=sys.stderr)
        return 1

    # The row takes the output as the fine comparators decide on it. The
    # whole record also holds their reset kickback and is printed beside it.
    print(f"hd3_dbc = {decisions:.2f}")
    print(f"hd3_record_dbc = {record:.2f}")
    print(f"swing_p_v = {swing_p:.4f}")
    print(f"swing_n_v = {swing_n:.4f}")
    print(f"margin_mv = {1000 * min(margins.values()):.1f}")
    for device, margin in margins.items():
        print(f"margin_{device}_mv = {1000 * margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
