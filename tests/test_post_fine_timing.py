# ==============================================================================
# test_post_fine_timing.py   known-answer tests of the fine timing post script
# ==============================================================================

import numpy as np
import pytest

import post_runs
from post_runs import figure


VDD     = 1.2
LSB     = 0.5 / 32
PERIOD  = 50e-9
RISES   = 23
STEP    = 0.02e-9
EDGE    = 0.1e-9
RAMP    = (2, 22)
SPAN    = 30e-3
PROBES  = {1: "xfine0", 8: "xfine7", 16: "xfine15", 31: "xfine30"}

# Decisions closer than this to the threshold take LATE, to show that
# they are not timed.
NEAR    = 2e-3
LATE    = 6e-9


def run_post(directory, argv=(), **overrides):
    overrides.setdefault("SIGNOFF_VDD", str(VDD))
    return post_runs.run_post("meadow.post.fine_timing", directory, argv, **overrides)


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def pulses(times, starts, stops):
    """Zero, and VDD between each start and stop with EDGE slopes."""
    wave = np.zeros(times.shape)
    for start, stop in zip(starts, stops):
        up = np.clip((times - start) / EDGE, 0.0, 1.0)
        down = np.clip((times - stop) / EDGE, 0.0, 1.0)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def write_record(path, decisions, offsets=None, ph2=2.0e-9, ph1e=2.5e-9, garble=False,
                 drop=None, unresolved=None):
    """Latch decisions (s after each rise) per comparator, PH2 falls and PH1E rises.

    offsets moves each comparator's threshold (V). ph2 and ph1e may be a
    number or one value per rise. unresolved names a comparator whose latch
    never splits.
    """
    offsets = offsets or {}
    times = np.arange(0.0, 10e-9 + RISES * PERIOD, STEP)
    rises = 10e-9 + PERIOD * np.arange(RISES)
    ph2 = np.broadcast_to(ph2, (RISES,))
    ph1e = np.broadcast_to(ph1e, (RISES,))

    columns = {"time": times}
    columns["v(clk)"] = pulses(times, rises, rises + PERIOD / 2)
    columns["v(ph2)"] = VDD - pulses(times, rises + ph2, rises + PERIOD / 2 + 3e-9)
    columns["v(ph1e)"] = pulses(times, rises + ph1e, rises + PERIOD / 2)

    first, last = rises[RAMP[0]] - PERIOD / 2, rises[RAMP[1]] - PERIOD / 2
    ramp = np.interp(times, [first, last], [-SPAN / 2, SPAN / 2])
    for comparator, instance in PROBES.items():
        ideal = (2 * comparator - 32) * LSB
        vd = ideal + ramp
        columns[f"v(outp{comparator})"] = 0.6 + vd / 2
        columns[f"v(outn{comparator})"] = 0.6 - vd / 2
        overdrive = np.interp(rises - 0.2e-9, times, vd) - ideal - offsets.get(comparator, 0.0)
        delay = np.where(np.abs(overdrive) < NEAR, LATE, decisions[comparator])
        if comparator == unresolved:
            delay[:] = PERIOD
        high = overdrive > 0
        columns[f"v({instance}.xh)"] = pulses(times, (rises + delay)[high], (rises + PERIOD / 2)[high])
        columns[f"v({instance}.xl)"] = pulses(times, (rises + delay)[~high], (rises + PERIOD / 2)[~high])
    if drop:
        del columns[drop]

    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for number, row in enumerate(data):
            fields = [f"{value:.7e}" for value in row]
            if garble and number == 100:
                fields[1] = "x"
            handle.write(" ".join(fields) + "\n")


DECISIONS = {1: 0.9e-9, 8: 1.0e-9, 16: 1.2e-9, 31: 1.1e-9}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_margins_known(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS, offsets={1: 0.7e-3, 31: -4.1e-3})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "decision_16_ns") == pytest.approx(1.2, abs=0.01)
    assert figure(done.stdout, "decision_8_ns") == pytest.approx(1.0, abs=0.01)
    assert figure(done.stdout, "decision_ns") == pytest.approx(1.2, abs=0.01)
    assert figure(done.stdout, "ph2_fall_ns") == pytest.approx(2.0, abs=0.01)
    assert figure(done.stdout, "ph1e_rise_ns") == pytest.approx(2.5, abs=0.01)
    assert figure(done.stdout, "margin_ph2_ns") == pytest.approx(0.8, abs=0.01)
    assert figure(done.stdout, "margin_ph1e_ns") == pytest.approx(1.3, abs=0.01)
    # thresholds within one ramp step of the offsets, on the right side
    assert figure(done.stdout, "threshold_error_1_mv") == pytest.approx(0.7, abs=0.8)
    assert figure(done.stdout, "threshold_error_31_mv") == pytest.approx(-4.1, abs=0.8)
    assert figure(done.stdout, "threshold_error_16_mv") == pytest.approx(0.0, abs=0.8)


@pytest.mark.parametrize("latest", [1, 31])
def test_latest_decision_in_either_order(tmp_path, latest):
    decisions = dict(DECISIONS)
    decisions[latest] = 1.7e-9
    write_record(tmp_path / "fine_timing.dat", decisions)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "decision_ns") == pytest.approx(1.7, abs=0.01)
    assert figure(done.stdout, f"decision_{latest}_ns") == pytest.approx(1.7, abs=0.01)
    assert figure(done.stdout, "margin_ph2_ns") == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("early", [3, 21])
def test_earliest_phase_in_either_order(tmp_path, early):
    ph2 = np.full(RISES, 2.0e-9)
    ph2[early] = 1.0e-9
    write_record(tmp_path / "fine_timing.dat", DECISIONS, ph2=ph2)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "ph2_fall_ns") == pytest.approx(1.0, abs=0.01)
    assert figure(done.stdout, "margin_ph2_ns") == pytest.approx(1.0 - 1.2, abs=0.01)


def test_negative_margin(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS, ph2=0.5e-9, ph1e=0.8e-9)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "margin_ph2_ns") == pytest.approx(-0.7, abs=0.01)
    assert figure(done.stdout, "margin_ph1e_ns") == pytest.approx(-0.4, abs=0.01)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_threshold_outside_ramp_fails(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS, offsets={8: 20e-3})
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "comparator 8" in done.stderr


def test_unresolved_latch_fails(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS, unresolved=16)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "unresolved" in done.stderr


def test_swapped_phase_edge_fails(tmp_path):
    path = tmp_path / "fine_timing.dat"
    write_record(path, DECISIONS)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(ph2)")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{VDD - float(fields[column]):.7e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "no fall" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS, garble=True)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS, drop="v(xfine7.xl)")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "missing" in done.stderr


def test_missing_supply_fails(tmp_path):
    write_record(tmp_path / "fine_timing.dat", DECISIONS)
    done = run_post(tmp_path, SIGNOFF_VDD=None)
    assert done.returncode == 1
