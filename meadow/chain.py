# ==============================================================================
# chain.py   codes and decks of the converter chain benches
# ==============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from meadow import measure

ROOT = Path(__file__).resolve().parents[1]
BITS = [f"v(d{bit})" for bit in range(7, -1, -1)]

# Output registers update on the CLK fall two periods after the sampling
# fall, so a code is read 20 ns after that fall, well inside its period.
LATENCY = 2
READ_DELAY = 20e-9


# ------------------------------------------------------------------------------
# Codes from a chain waveform
# ------------------------------------------------------------------------------

def clock_falls(times, clock):
    """Times of the falling crossings of the clock at half its swing."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    high = clock > level
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    if index.size == 0:
        raise ValueError("no clock edge in the record")
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


class Record:
    """A chain record parsed once: its path, its columns by vector name and
    its data. Every reader below takes a Record or a path."""

    def __init__(self, path):
        self.path = path
        names, self.data = measure.read_wrdata(path)
        self.column = {name.lower(): k for k, name in enumerate(names)}

    def traces(self, names):
        missing = [name for name in ["time", *names] if name not in self.column]
        if missing:
            raise ValueError(f"{self.path}: missing vectors {missing}")
        return [self.data[:, self.column[name]] for name in ["time", *names]]


def record(source):
    """The Record of a path, or the Record itself."""
    return source if isinstance(source, Record) else Record(source)


def read_codes(source):
    """Codes, DV and output times for every sampling fall of a chain record.

    Sample n is taken at fall n; its code is read READ_DELAY after fall
    n + LATENCY.  Returns (output_times, codes, dv) for the samples whose
    code lies inside the record.
    """
    rec = record(source)
    path = rec.path
    times, clock, *bits, dv_trace = rec.traces(["v(clk)", *BITS, "v(dv)"])
    falls = clock_falls(times, clock)
    read_times = falls[LATENCY:] + READ_DELAY
    read_times = read_times[read_times <= times[-1]]
    if read_times.size == 0:
        raise ValueError(f"{path}: record ends before the first code")

    supply = np.max(clock)
    codes = measure.bus_codes(times, bits, read_times, supply / 2)
    dv = measure.bus_codes(times, [dv_trace], read_times, supply / 2) == 1
    return read_times, codes, dv


def read_traces(source, names):
    """Named vectors of a chain record, with its time axis first."""
    return record(source).traces(names)


def read_pd_edges(source):
    """Times at which PD falls (releases) and rises, through half its swing."""
    times, pd = read_traces(source, ["v(pd)"])
    rises, falls = measure.edges(times, pd, 0.5 * (pd.max() + pd.min()))
    return falls, rises


def read_dv_rises(source):
    """Times at which DV rises through half the clock's high level."""
    times, clock, dv = read_traces(source, ["v(clk)", "v(dv)"])
    rises, _ = measure.edges(times, dv, 0.5 * clock.max())
    return rises


# The input and references are DC sources, so a record in which either
# moves by more than 0.03 LSB is refused.
STEADY = 0.1e-3


def read_input(source):
    """Differential input and reference of a DC record, in volts."""
    rec = record(source)
    _, inp, inn, refp, refn = rec.traces(["v(inps)", "v(inns)", "v(refps)", "v(refns)"])
    vin, vref = inp - inn, refp - refn
    for name, value in [("input", vin), ("reference", vref)]:
        if np.ptp(value) > STEADY:
            raise ValueError(f"{rec.path}: {name} moves by {1e3 * np.ptp(value):.3f} mV")
    return float(vin.mean()), float(vref.mean())


# ------------------------------------------------------------------------------
# Decks for command benches
# ------------------------------------------------------------------------------

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def library_cells():
    config = tomllib.loads((ROOT / "signoff/meadow.toml").read_text())
    return config["library"]["cells"]


def inline(path):
    """A file with its $ROOT includes expanded, recursively."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline(ROOT / words[1][len("$ROOT/"):]))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def netlist():
    """The cells of the chain around the netlist that signoff hands over.

    signoff's netlist holds the bench's own cell with the standard cells it
    uses.  The other leaf cells come from cells/, and the standard cells not
    yet defined from the kit's library.
    """
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    defined = {name.lower() for name in SUBCKT.findall(given)}
    parts = [given]
    for cell in library_cells():
        if cell.lower() not in defined:
            text = (ROOT / "cells" / f"{cell}.spice").read_text()
            defined |= {name.lower() for name in SUBCKT.findall(text)}
            parts.append(text)
    parts.append(kit_cells(defined))
    return "\n".join(parts)


def kit_cells(defined):
    kept, keep = [], True
    for line in STDCELLS.read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            keep = match.group(1).lower() not in defined
        if keep:
            kept.append(line)
        if line.lower().startswith(".ends"):
            keep = True
    return "\n".join(kept)


def run_deck(name, body):
    """Write and run one ngspice deck in the bench's folder; return its log."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"{name} chain run", header, netlist(), body, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck}; see {name}.log")
    return log
