# ==============================================================================
# ra_hd3.py   residue amplifier HD3 from the transient record
# ==============================================================================

import sys

import numpy as np

from meadow import measure


FILE   = "ra_hd3.dat"
POINTS = 4096
LEAD   = 0.5e-9    # sample this long before each clock rise (s)

# The pair's VDSAT is not readable in a sign-off run, so the margin uses the
# model's largest vdss of the pair over the four corners (ss_1v08_85).
VDSAT  = 0.195     # V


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


def lowest_at_decisions(times, clock, *columns):
    """Lowest value of any column at the decision instants."""
    instants = decision_instants(times, clock)
    return min(float(np.min(np.interp(instants, times, column))) for column in columns)


def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        names, data = measure.read_wrdata(path)
        for name in ("time", "vod", "clock", "vds1", "vds2"):
            if name not in names:
                raise ValueError(f"{path}: column {name} missing, found {names}")
        times = data[:, names.index("time")]
        values = data[:, names.index("vod")]
        clock = data[:, names.index("clock")]
        decisions = hd3_at_decisions(times, values, clock)
        record = hd3_of_record(times, values)
        vds_low = lowest_at_decisions(times, clock, data[:, names.index("vds1")],
                                      data[:, names.index("vds2")])
    except ValueError as error:
        print(f"ra_hd3: {error}", file=sys.stderr)
        return 1

    # The row takes the output as the fine comparators decide on it. The
    # whole record also holds their reset kickback and is printed beside it.
    print(f"hd3_dbc = {decisions:.2f}")
    print(f"hd3_record_dbc = {record:.2f}")
    print(f"vds_low_mv = {1000 * vds_low:.1f}")
    print(f"vds_margin_mv = {1000 * (vds_low - VDSAT):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
