# ==============================================================================
# test_logic.py   control logic in Icarus and in co-simulation
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from meadow import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"
IMAGE = ROOT / "build" / "rtl" / "meadow_ctrl.vvp"

# (C, F) of conversion n is PAIRS[n % 8], sampled at 25 + 50 n ns
PAIRS = [(0, 0), (14, 31), (7, 16), (3, 5), (12, 0), (1, 31), (9, 22), (14, 0)]
CONVERSIONS = 40
VDD = 1.2


def test_logic_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "meadow.logic_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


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
    column = {name: index for index, name in enumerate(names)}
    times = data[:, 0]
    bits = [data[:, column[f"v(d{k})"]] for k in range(7, -1, -1)]
    dv = data[:, column["v(dv)"]]
    pda = data[:, column["v(pda)"]]

    # code n leaves its register at the fall two periods after sampling
    expected = np.array([16 * c + f for c, f in (PAIRS[n % 8] for n in range(CONVERSIONS))])
    after = measure.bus_codes(times, bits, 145e-9 + 50e-9 * np.arange(CONVERSIONS), VDD / 2)
    before = measure.bus_codes(times, bits, 122e-9 + 50e-9 * np.arange(1, CONVERSIONS), VDD / 2)
    assert list(after) == list(expected)
    assert list(before) == list(expected[:-1])

    # PD released at 210 ns: falls at 225 and 275 ns pass the synchroniser,
    # and DV follows 14 falls later at 975 ns
    high = dv > VDD / 2
    edges = times[1:][np.diff(high.astype(int)) != 0]
    assert len(edges) == 3
    assert 975.0e-9 < edges[0] < 977.5e-9
    assert measure.wake_ns(times, np.zeros(times.size), high, 210e-9, 0) < 900.0

    # PD pulse from 1210 to 1310 ns drops DV at once, wake restarts
    assert 1210.0e-9 < edges[1] < 1212.5e-9
    assert 2075.0e-9 < edges[2] < 2077.5e-9

    # PDA follows the pin with no clock
    for time, level in [(150e-9, 1), (220e-9, 0), (1250e-9, 1), (1400e-9, 0)]:
        assert (np.interp(time, times, pda) > VDD / 2) == level
