# ==============================================================================
# test_logic.py   control logic in Icarus and in co-simulation
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meadow import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"
IMAGE = ROOT / "build" / "rtl" / "meadow_ctrl.vvp"

# (C, F) of conversion n is PAIRS[n % 8], sampled at 25 + 50 n ns
PAIRS = [(0, 0), (14, 31), (7, 16), (3, 5), (12, 0), (1, 31), (9, 22), (14, 0)]
CONVERSIONS = 40
VDD = 1.2

# CLK falls from the release to the first high level: synchroniser, then
# N_FREEZE, N_FREEZE + N_FAST and N_WAKE counts
RUN_FALL = 9
FINE_FALL = 15
DV_FALL = 17
COLUMNS = [f"v(d{k})" for k in range(7, -1, -1)] + ["v(dv)", "v(pda)", "v(pd)", "v(lockrun)",
                                                     "v(lockfine)", "v(clk)"]


# ------------------------------------------------------------------------------
# Icarus testbench
# ------------------------------------------------------------------------------

def test_logic_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "meadow.logic_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


# Each fault moves one lock control by one fall; the testbench must see it.
FAULTS = {
    "freeze one count short": ("wake_count >= N_FREEZE - 1;", "wake_count >= N_FREEZE - 2;",
                               "lock_run first high at fall 8, expected 9"),
    "freeze one count long": ("wake_count >= N_FREEZE - 1;", "wake_count >= N_FREEZE;",
                              "lock_run first high at fall 10, expected 9"),
    "fine step one count early": ("wake_count >= N_FREEZE + N_FAST - 1;",
                                  "wake_count >= N_FREEZE + N_FAST - 2;",
                                  "lock_fine first high at fall 14, expected 15"),
}


def run_planted(folder, replacements):
    """The testbench's output on a copy of the RTL with each (original, planted) swapped."""
    source = (ROOT / "rtl" / "meadow_ctrl.sv").read_text()
    for original, planted in replacements:
        assert source.count(original) == 1, f"'{original}' is not in meadow_ctrl.sv once"
        source = source.replace(original, planted)
    (folder / "meadow_ctrl.sv").write_text(source)

    image = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(folder / "meadow_ctrl.sv"),
                    str(ROOT / "rtl" / "tb_meadow_ctrl.sv")], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("fault", list(FAULTS))
def test_logic_bench_catches_lock_fault(tmp_path, fault):
    original, planted, message = FAULTS[fault]
    output = run_planted(tmp_path, [(original, planted)])
    failures = [line for line in output.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split()[-1]) > 0, output[-2000:]
    assert message in output


# Each fault takes a comparator bank at the edge where its comparators fire.
# The testbench drives that bank unknown there, so the codes go unknown.
CAPTURE_FAULTS = {
    "coarse taken at the sampling fall": [
        ("code <= {coarse_count, 4'b0000} + 8'(fine_ones(fine));",
         "code <= {coarse_ones(coarse), 4'b0000} + 8'(fine_ones(fine));"),
    ],
    "coarse register on the fall": [
        ("always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            coarse_count",
         "always_ff @(negedge clk or negedge rst_n)\n        if (!rst_n)\n            coarse_count"),
    ],
    "fine taken at the rise": [
        ("    logic [7:0] code;\n",
         "    logic [7:0] code;\n    logic [4:0] fine_count;\n\n"
         "    always_ff @(posedge clk)\n        fine_count <= fine_ones(fine);\n"),
        ("8'(fine_ones(fine));", "8'(fine_count);"),
    ],
}


def figure(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{len(found)} lines of {name}"
    return int(found[0].split()[-1])


@pytest.mark.parametrize("fault", list(CAPTURE_FAULTS))
def test_logic_bench_catches_capture_at_wrong_edge(tmp_path, fault):
    output = run_planted(tmp_path, CAPTURE_FAULTS[fault])
    assert figure(output, "failures") > 1000, output[-2000:]
    assert figure(output, "unknown_outputs") > 1000, output[-2000:]


@pytest.mark.parametrize("setting", ["N_FAST=11", "N_FREEZE=0", "N_WAKE=11"])
def test_static_check_refuses_bad_schedule(tmp_path, setting):
    result = subprocess.run(["iverilog", "-g2012", "-s", "meadow_ctrl", f"-Pmeadow_ctrl.{setting}",
                             "-o", str(tmp_path / "ctrl.vvp"), str(ROOT / "rtl" / "meadow_ctrl.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "N_FREEZE + N_FAST < N_WAKE" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Co-simulation
# ------------------------------------------------------------------------------

def waves(names, data):
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"no column {', '.join(missing)} in the co-simulation output")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def crossings(times, wave, rising):
    high = wave > VDD / 2
    change = np.diff(high.astype(int))
    return times[1:][change == (1 if rising else -1)]


def falls_between(clock_falls, start, end):
    return int(np.count_nonzero((clock_falls > start) & (clock_falls <= end)))


def test_waves_refuse_a_missing_column():
    names = ["time"] + [name for name in COLUMNS if name != "v(lockfine)"]
    with pytest.raises(ValueError, match="lockfine"):
        waves(names, np.zeros((3, len(names))))


def test_crossings_find_known_edges():
    times = np.arange(8.0)
    wave = np.array([0, 0, VDD, VDD, 0, VDD, 0, 0])
    assert list(crossings(times, wave, rising=True)) == [2.0, 5.0]
    assert list(crossings(times, wave, rising=False)) == [4.0, 6.0]


def test_falls_between_counts_known_edges():
    clock_falls = 25e-9 + 50e-9 * np.arange(10)
    assert falls_between(clock_falls, 10e-9, 226e-9) == 5
    assert falls_between(clock_falls, 10e-9, 224e-9) == 4
    assert falls_between(clock_falls, 26e-9, 226e-9) == 4


def run_cosim(folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert IMAGE.is_file(), f"{IMAGE} is missing: build it with the rtl make target"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"

    # plain ngspice does not expand $ROOT, so both files are copied with it resolved
    library = folder / "meadow_ctrl.spice"
    library.write_text((ROOT / "rtl" / "meadow_ctrl.spice").read_text()
                       .replace("$ROOT", str(ROOT)))
    output = folder / "waves.txt"
    deck = (DECK.read_text()
            .replace("$ROOT/rtl/meadow_ctrl.spice", str(library))
            .replace("$PDK_ROOT", pdk_root)
            .replace("$ROOT", str(ROOT))
            .replace("$OUT", str(output)))
    (folder / "ctrl_cosim.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "ctrl_cosim.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Unable to open" not in result.stdout + result.stderr
    return measure.read_wrdata(str(output))


def test_cosim_codes_and_wake(tmp_path):
    names, data = run_cosim(tmp_path)
    wave = waves(names, data)
    times = data[:, 0]
    bits = [wave[f"v(d{k})"] for k in range(7, -1, -1)]
    dv = wave["v(dv)"]
    pda = wave["v(pda)"]

    # code n leaves its register at the fall two periods after sampling
    expected = np.array([16 * c + f for c, f in (PAIRS[n % 8] for n in range(CONVERSIONS))])
    after = measure.bus_codes(times, bits, 145e-9 + 50e-9 * np.arange(CONVERSIONS), VDD / 2)
    before = measure.bus_codes(times, bits, 122e-9 + 50e-9 * np.arange(1, CONVERSIONS), VDD / 2)
    assert list(after) == list(expected)
    assert list(before) == list(expected[:-1])

    # PD released at 210 ns: falls at 225 and 275 ns pass the synchroniser,
    # and DV follows 15 falls later at 1025 ns
    high = dv > VDD / 2
    edges = times[1:][np.diff(high.astype(int)) != 0]
    assert len(edges) == 3
    assert 1025.0e-9 < edges[0] < 1027.5e-9
    assert measure.wake_ns(times, np.zeros(times.size), high, 210e-9, 0) < 900.0

    # PD pulse from 1210 to 1310 ns drops DV at once, wake restarts
    assert 1210.0e-9 < edges[1] < 1212.5e-9
    assert 2125.0e-9 < edges[2] < 2127.5e-9

    # PDA follows the pin with no clock
    for time, level in [(150e-9, 1), (220e-9, 0), (1250e-9, 1), (1400e-9, 0)]:
        assert (np.interp(time, times, pda) > VDD / 2) == level

    # Lock controls after each release, counted in CLK falls like DV: low
    # through the freeze, lock_run at the fall that ends it, lock_fine six
    # falls later, both dropped by the PD pulse
    clock_falls = crossings(times, wave["v(clk)"], rising=False)
    releases = crossings(times, wave["v(pd)"], rising=False)
    assert len(clock_falls) == 44
    assert len(releases) == 2 and 210.0e-9 < releases[0] < 210.2e-9
    for name, fall in (("v(lockrun)", RUN_FALL), ("v(lockfine)", FINE_FALL), ("v(dv)", DV_FALL)):
        rises = crossings(times, wave[name], rising=True)
        drops = crossings(times, wave[name], rising=False)
        assert len(rises) == 2 and len(drops) == 1, name
        assert wave[name][0] < VDD / 2, name
        for release, rise in zip(releases, rises):
            assert falls_between(clock_falls, release, rise) == fall, name
            last_fall = clock_falls[clock_falls <= rise].max()
            assert 0 < rise - last_fall < 2.5e-9, name
        assert 1210.0e-9 < drops[0] < 1212.5e-9, name

    assert 625.0e-9 < crossings(times, wave["v(lockrun)"], rising=True)[0] < 627.5e-9
    assert 925.0e-9 < crossings(times, wave["v(lockfine)"], rising=True)[0] < 927.5e-9
