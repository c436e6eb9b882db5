# ==============================================================================
# test_post_fine_cm.py   known-answer tests of the fine threshold post script
# ==============================================================================


import numpy as np
import pytest

import post_runs
from meadow import measure
from meadow.post import fine_cm
from post_runs import figure


VDD       = 1.2
CENTRE    = 0.6
PERIOD    = 50e-9
FIRST     = 4
SETTLE    = 2
INCREMENT = 0.5e-3
WIDTHS    = (12e-3, 40e-3, 16e-3, 16e-3)
SLOPES    = {1: 2.0, 8: 1.15, 16: 0.0}

# thresholds (V) at the common modes of fine_cm.CM_POINTS, off the window
# centres and the 0.5 mV grid
THRESHOLDS = {
    1:  [-0.46730, -0.37620, -0.44540, -0.49210],
    8:  [-0.25080, -0.19432, -0.23590, -0.26790],
    16: [0.00040, 0.00110, -0.00060, 0.00090],
}


def run_post(directory, argv=(), **overrides):
    overrides.setdefault("SIGNOFF_VDD", str(VDD))
    return post_runs.run_post("meadow.post.fine_cm", directory, argv, **overrides)


def listed(output, name):
    for line in output.splitlines():
        key, _, values = line.partition(":")
        if key.strip() == name:
            return np.array([float(value) for value in values.split()])
    raise AssertionError(f"{name} not printed")


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def ideal(m):
    return (2 * m - 32) * 0.5 / 32


def write_record(path, thresholds=THRESHOLDS, memory=0.0, late=None):
    """The deck's schedule with comparators that flip at the given thresholds.

    memory raises a comparator's threshold after a high decision and lowers
    it after a low one, so that near the threshold the decisions alternate.
    late names a comparator whose first decision after each common-mode step
    goes high, as when its inputs have not settled.
    """
    ramps = [2 * width / INCREMENT * PERIOD for width in WIDTHS]
    starts = [FIRST * PERIOD]
    for ramp in ramps[:-1]:
        starts.append(starts[-1] + ramp + SETTLE * PERIOD)
    stop = starts[-1] + ramps[-1] + PERIOD
    times = np.arange(0.0, stop, 0.5e-9)

    # clock high for 25 ns from 10 ns after each period start
    phase = (times - 10e-9) % PERIOD
    clock = np.where((times >= 10e-9) & (phase < 25e-9), VDD, 0.0)
    rises = np.arange(10e-9, stop, PERIOD)

    # common mode steps 5 ns after each ramp
    common_times, common_values = [0.0], [fine_cm.CM_POINTS[0]]
    for k in range(1, 4):
        moved = starts[k - 1] + ramps[k - 1] + 5e-9
        common_times += [moved, moved + 1e-9]
        common_values += [fine_cm.CM_POINTS[k - 1], fine_cm.CM_POINTS[k]]
    common = CENTRE + np.interp(times, common_times, common_values)

    table = {"time": times, "v(clk)": clock}
    estimates = {}
    for m in fine_cm.COMPARATORS:
        ramp_times, ramp_values = [0.0], []
        for k, point in enumerate(fine_cm.CM_POINTS):
            middle = ideal(m) - SLOPES[m] * point
            low, high = middle - WIDTHS[k], middle + WIDTHS[k]
            if k == 0:
                ramp_values.append(low)
            else:
                ramp_times.append(starts[k - 1] + ramps[k - 1] + 2e-9)
                ramp_values.append(low)
            ramp_times += [starts[k], starts[k] + ramps[k]]
            ramp_values += [low, high]
        vd = np.interp(times, ramp_times, ramp_values)

        # decisions at each rise, shown on the output from 2 ns after it
        output = np.full(times.size, VDD / 2)
        previous = False
        for rise in rises:
            point = np.interp(rise, times, common) - CENTRE
            segment = int(np.argmin(np.abs(np.array(fine_cm.CM_POINTS) - point)))
            trip = thresholds[m][segment] + (memory if previous else -memory)
            decided = np.interp(rise, times, vd) > trip
            if late == m and any(0 < rise - (starts[k] - SETTLE * PERIOD + 5e-9) < 10e-9
                                 for k in range(1, 4)):
                decided = True
            output[times >= rise + 2e-9] = VDD if decided else 0.0
            previous = decided

        # halfway between the ramp's samples on either side of each threshold
        samples = np.interp(rises, times, vd)
        points = np.interp(rises, times, common) - CENTRE
        estimates[m] = []
        for k, point in enumerate(fine_cm.CM_POINTS):
            near = samples[np.abs(points - point) < 1e-6]
            below = near[near <= thresholds[m][k]].max(initial=-np.inf)
            above = near[near > thresholds[m][k]].min(initial=np.inf)
            estimates[m].append((below + above) / 2)

        table[f"v(srcp{m})"] = common + vd / 2
        table[f"v(srcn{m})"] = common - vd / 2
        table[f"v(dec{m})"] = output

    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        np.savetxt(handle, np.column_stack(list(table.values())), fmt="%.9e")
    return estimates


def shifted(base, m, values):
    """A copy of the thresholds with comparator m's replaced."""
    thresholds = {key: list(value) for key, value in base.items()}
    thresholds[m] = list(values)
    return thresholds


# ------------------------------------------------------------------------------
# Known thresholds
# ------------------------------------------------------------------------------

def test_known_thresholds(tmp_path):
    estimates = write_record(tmp_path / "fine_cm.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert listed(result.stdout, "cm_points_mv") == pytest.approx([0.0, -48.0, -11.55, 11.55])

    # within half an increment of the 0.5 mV ramp, and exactly between samples
    for m in fine_cm.COMPARATORS:
        assert 1e3 * np.array(estimates[m]) == pytest.approx(1e3 * np.array(THRESHOLDS[m]),
                                                             abs=0.25)
        assert listed(result.stdout, f"comp{m}_thresholds_mv") == pytest.approx(
            1e3 * np.array(estimates[m]), abs=0.01)
        assert figure(result.stdout, f"comp{m}_threshold_mv") == pytest.approx(
            1e3 * estimates[m][0], abs=0.01)

    # comparator 1 moves 91.1 mV toward the centre, -19.43% of -468.75 mV
    assert figure(result.stdout, "comp1_shift_mv") == pytest.approx(91.1, abs=0.5)
    assert figure(result.stdout, "comp1_shift_pct") == pytest.approx(-19.43, abs=0.11)
    assert figure(result.stdout, "comp1_shift_3sigma_mv") == pytest.approx(-24.8, abs=0.5)
    assert figure(result.stdout, "comp1_shift_3sigma_pct") == pytest.approx(5.29, abs=0.11)
    assert figure(result.stdout, "comp8_shift_mv") == pytest.approx(56.5, abs=0.5)
    assert figure(result.stdout, "comp8_shift_pct") == pytest.approx(-22.6, abs=0.2)
    assert figure(result.stdout, "comp8_shift_3sigma_mv") == pytest.approx(-17.1, abs=0.5)
    assert figure(result.stdout, "comp8_shift_3sigma_pct") == pytest.approx(6.84, abs=0.2)
    assert figure(result.stdout, "comp16_shift_mv") == pytest.approx(0.7, abs=0.5)
    assert "comp16_shift_pct" not in result.stdout

    assert figure(result.stdout, "cm_shift_mv") == pytest.approx(91.1, abs=0.5)
    assert figure(result.stdout, "cm_shift_pct") == pytest.approx(22.6, abs=0.2)
    assert figure(result.stdout, "cm_shift_3sigma_mv") == pytest.approx(24.8, abs=0.5)
    assert figure(result.stdout, "cm_shift_3sigma_pct") == pytest.approx(6.84, abs=0.2)
    assert figure(result.stdout, "mixed_band_mv") == 0


def test_record_named_on_command_line(tmp_path):
    path = tmp_path / "elsewhere.dat"
    write_record(path)
    result = run_post(tmp_path / "empty", [str(path)])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "comp1_shift_mv") == pytest.approx(91.1, abs=0.5)


def test_decisions_that_follow_the_last_output(tmp_path):
    # alternating over 2 mV about each threshold, read at the band's middle
    write_record(tmp_path / "fine_cm.dat", memory=1e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    for m in fine_cm.COMPARATORS:
        assert listed(result.stdout, f"comp{m}_thresholds_mv") == pytest.approx(
            1e3 * np.array(THRESHOLDS[m]), abs=0.51)
    assert 1.0 <= figure(result.stdout, "mixed_band_mv") <= 2.0


def test_wide_mixed_band_fails(tmp_path):
    write_record(tmp_path / "fine_cm.dat", memory=6e-3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mixed" in result.stderr
    assert "cm_shift" not in result.stdout


def test_decision_before_the_inputs_settle_is_ignored(tmp_path):
    write_record(tmp_path / "fine_cm.dat", late=1)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "comp1_shift_mv") == pytest.approx(91.1, abs=0.5)
    assert figure(result.stdout, "mixed_band_mv") == 0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_comparator_that_never_flips_fails(tmp_path):
    # comparator 8 at -48 mV lies 14 mV above its window
    thresholds = shifted(THRESHOLDS, 8, [-0.2508, -0.1404, -0.2359, -0.2679])
    write_record(tmp_path / "fine_cm.dat", thresholds)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "comparator 8 at -48.00 mV" in result.stderr
    assert "cm_shift" not in result.stdout


def test_comparator_always_high_fails(tmp_path):
    thresholds = shifted(THRESHOLDS, 16, [-0.05, -0.05, -0.05, -0.05])
    write_record(tmp_path / "fine_cm.dat", thresholds)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "comparator 16" in result.stderr


def test_unresolved_output_fails(tmp_path):
    path = tmp_path / "fine_cm.dat"
    write_record(path)
    names, data = np.loadtxt(path, max_rows=1, dtype=str), np.loadtxt(path, skiprows=1)
    column = list(names).index("v(dec8)")
    held = (data[:, 0] > 3.0e-6) & (data[:, 0] < 3.2e-6)
    data[held, column] = 0.55
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "comparator 8: output unresolved" in result.stderr


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

def test_worst_three_sigma_shift_in_either_order(tmp_path):
    # comparator 8 moves 21.2 mV at -11.55 mV and 17.1 at +11.55, then the reverse
    for values, expected in (([-0.2508, -0.1943, -0.2296, -0.2679], 21.2),
                             ([-0.2508, -0.1943, -0.2337, -0.2720], -21.2)):
        write_record(tmp_path / "fine_cm.dat", shifted(THRESHOLDS, 8, values))
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "comp8_shift_3sigma_mv") == pytest.approx(expected, abs=0.5)
        assert figure(result.stdout, "cm_shift_3sigma_pct") == pytest.approx(8.48, abs=0.2)


def test_worst_scale_error_in_either_order(tmp_path):
    # comparator 1 at 19.43% beside comparator 8 at 22.6%, then at 25.6%
    write_record(tmp_path / "fine_cm.dat")
    result = run_post(tmp_path)
    assert figure(result.stdout, "cm_shift_pct") == pytest.approx(22.6, abs=0.2)

    thresholds = shifted(THRESHOLDS, 1, [-0.4673, -0.3473, -0.4454, -0.4921])
    write_record(tmp_path / "fine_cm.dat", thresholds)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "comp1_shift_pct") == pytest.approx(-25.6, abs=0.2)
    assert figure(result.stdout, "cm_shift_pct") == pytest.approx(25.6, abs=0.2)
    assert figure(result.stdout, "cm_shift_mv") == pytest.approx(120.0, abs=0.5)


def test_worst_of_values():
    assert measure.worst([1.0, -3.0, 2.0], "abs") == -3.0
    assert measure.worst([-1.0, 3.0, -2.0], "abs") == 3.0
    with pytest.raises(ValueError):
        measure.worst([], "abs")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_missing_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cm_shift" not in result.stdout


def test_garbled_line(tmp_path):
    path = tmp_path / "fine_cm.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert ":901:" in result.stderr
    assert "cm_shift" not in result.stdout


def test_truncated_record(tmp_path):
    # a run stopped after the first window leaves the other common modes empty
    path = tmp_path / "fine_cm.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:6000]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "-48.00 mV" in result.stderr
    assert "cm_shift" not in result.stdout


def test_missing_column(tmp_path):
    path = tmp_path / "fine_cm.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(srcn8)", "v(srcx8)")
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(srcn8)" in result.stderr


def test_missing_supply(tmp_path):
    write_record(tmp_path / "fine_cm.dat")
    result = run_post(tmp_path, SIGNOFF_VDD=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
