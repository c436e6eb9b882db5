# ==============================================================================
# chain_records.py   synthetic records of the chain benches for the tests
# ==============================================================================

import numpy as np

VDD        = 1.2
PERIOD     = 50e-9
FIRST_FALL = 35e-9
STEP       = 0.5e-9
DELAY      = 0.5e-9     # clock fall to register output
LATENCY    = 2
READ       = 20e-9      # read after the output fall


def steps(times, events, initial):
    """Waveform that moves to each (time, level) of events within one step."""
    points_t, points_v, level = [0.0], [initial], initial
    for time, new in sorted(events):
        points_t += [time - STEP, time + STEP]
        points_v += [level, new]
        level = new
    points_t.append(times[-1] + STEP)
    points_v.append(level)
    return np.interp(times, points_t, points_v)


def write_columns(path, columns, drop=()):
    """Write named columns as an ngspice wrdata record, leaving out drop."""
    names = [name for name in columns if name not in drop]
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in data:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_codes(path, codes, drop=(), valid=None):
    """A chain record whose code n is read after the fall LATENCY periods
    past sampling fall n, as chain.read_codes reads it. DV follows valid,
    one flag a code, and is high throughout without it."""
    codes = [int(code) for code in codes]
    falls = FIRST_FALL + PERIOD * np.arange(len(codes) + LATENCY)
    end = falls[-1] + READ + PERIOD / 4
    times = np.arange(0.0, end + STEP / 2, STEP)

    clock = [(fall, 0.0) for fall in falls]
    clock += [(fall + PERIOD / 2, VDD) for fall in falls[:-1]]
    outputs = [(falls[n + LATENCY] + DELAY, code) for n, code in enumerate(codes)]

    columns = {"time": times, "v(clk)": steps(times, clock, VDD)}
    for bit in range(7, -1, -1):
        columns[f"v(d{bit})"] = steps(times, [(t, VDD * ((c >> bit) & 1)) for t, c in outputs],
                                      0.0)
    if valid is None:
        columns["v(dv)"] = np.full(times.size, VDD)
    else:
        flags = [(t, VDD * bool(flag)) for (t, _), flag in zip(outputs, valid)]
        columns["v(dv)"] = steps(times, flags, 0.0)

    return write_columns(path, columns, drop)


def garble(path, line=1000, short=False):
    """Spoil one data line: a letter in a number, or a field dropped."""
    lines = path.read_text().splitlines()
    if short:
        lines[line] = " ".join(lines[line].split()[:-1])
    else:
        lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path
