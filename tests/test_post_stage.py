# ==============================================================================
# test_post_stage.py   known-answer tests of the stage gain post script
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meadow.post import stage_gain


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ALPHA    = 0.9
GAIN     = 8.8       # amplifier gain, so the settled stage gain is 7.92
TAU      = 5e-9
RESIDUE  = 21e-9     # residue phase before each read
STEP     = 2 * (0.85 - 0.35) / 32
READS    = stage_gain.FIRST_READ + stage_gain.PERIOD * np.arange(stage_gain.LEVELS.size)


def run_post(directory, argv=(), **overrides):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=ROOT,
                       SIGNOFF_VDD="1.2", SIGNOFF_VREFP="0.85", SIGNOFF_VREFN="0.35")
    for name, value in overrides.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "-m", "meadow.post.stage_gain", *argv], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

# master steps over target after the release, settling from 0.8 to 1.002
RELEASE   = 60e-9
LOCK_RISE = 60e-9 + 50e-9 * np.arange(1, 29)
LOCK_STEP = 1.002 - 0.202 * np.exp(-np.arange(LOCK_RISE.size) / 1.5)
TARGET    = 0.25


def lock_traces(times, steps=LOCK_STEP):
    """CLK, PD and the master's output for the lock readings."""
    clock = np.where(((times - 35e-9) % 50e-9) < 25e-9, 0.0, 1.2)
    clock[times < 35e-9] = 1.2
    pd = np.where(times < RELEASE, 1.2, 0.0)
    master = np.full(times.size, 0.013)
    for rise, ratio in zip(LOCK_RISE, steps):
        phase = (times > rise - 23e-9) & (times < rise + 1.5e-9)
        master[phase] += ratio * TARGET
    return clock, pd, master


def write_record(path, gain=GAIN, tau=TAU, start=None, linear=(), common=None, steps=LOCK_STEP):
    """Residue phases that settle as exponentials from start toward the
    final value, or rise in a straight line on the levels in linear.

    start holds the output at the beginning of each phase, zero if None.
    common holds the output common mode of each conversion, 0.65 V if None.
    """
    rng = np.random.default_rng(11)
    spacing = rng.uniform(0.05e-9, 0.25e-9, 10000)
    times = np.concatenate(([0.0], np.cumsum(spacing)))
    times = times[times < READS[-1] + 50e-9]

    finals = gain * ALPHA * stage_gain.LEVELS
    starts = np.zeros(finals.size) if start is None else np.asarray(start, dtype=float)
    vod = np.zeros(times.size)
    top = np.zeros(times.size)
    level = np.full(times.size, 0.65)
    bits = np.zeros((stage_gain.FINE, times.size))
    for k, read in enumerate(READS):
        phase = (times >= read - RESIDUE) & (times < read + 15e-9)
        elapsed = times[phase] - (read - RESIDUE)
        if k in linear:
            vod[phase] = starts[k] + (finals[k] - starts[k]) * elapsed / RESIDUE
        else:
            vod[phase] = finals[k] + (starts[k] - finals[k]) * np.exp(-elapsed / tau)
        top[(times >= read - 45e-9) & (times < read + 5e-9)] = -ALPHA * stage_gain.LEVELS[k]
        if common is not None:
            level[(times >= read - 45e-9) & (times < read + 5e-9)] = common[k]

        # the flash fires 2 ns after the read on the output it saw
        seen = np.interp(read, times, vod)
        due = int(stage_gain.ideal_count(np.array([seen]), STEP)[0])
        fired = (times > read + 2e-9) & (times < read + 20e-9)
        bits[:due, fired] = 1.2

    clock, pd, master = lock_traces(times, steps)
    table = {"time": times, "v(clk)": clock, "v(pd)": pd,
             "v(xamp.mop)": 0.6 + master / 2, "v(xamp.mon)": 0.6 - master / 2,
             "v(ft24)": np.full(times.size, 0.6 + TARGET / 2),
             "v(ft8)": np.full(times.size, 0.6 - TARGET / 2),
             "v(topp)": 0.6 + top / 2, "v(topn)": 0.6 - top / 2,
             "v(outp)": level + vod / 2, "v(outn)": level - vod / 2}
    for m in range(stage_gain.FINE):
        table[f"v(f{m})"] = bits[m]

    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def expected_loss(gain=GAIN, tau=TAU, start=None):
    finals = gain * ALPHA * stage_gain.LEVELS
    starts = np.zeros(finals.size) if start is None else np.asarray(start)
    remaining = (finals - starts) * math.exp(-RESIDUE / tau)
    used = np.abs(finals - remaining) > stage_gain.SETTLE_MIN
    return float(np.mean(100 * remaining[used] / finals[used]))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_known_exponential(tmp_path):
    write_record(tmp_path / "stage_gain.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    loss = 100 * math.exp(-RESIDUE / TAU)
    assert loss == pytest.approx(expected_loss())
    assert figure(result.stdout, "settling_loss_pct") == pytest.approx(loss, abs=0.05)
    assert figure(result.stdout, "tau_ns") == pytest.approx(1e9 * TAU, abs=0.05)

    # the stage gain read at the CLK rise carries the same loss
    settled = GAIN * ALPHA
    assert figure(result.stdout, "alpha") == pytest.approx(ALPHA, abs=1e-4)
    assert figure(result.stdout, "stage_gain") == pytest.approx(settled * (1 - loss / 100),
                                                                abs=1e-3)
    assert figure(result.stdout, "flash_count_error") == 0


def test_settling_twice_the_tau(tmp_path):
    write_record(tmp_path / "stage_gain.dat", tau=2 * TAU)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    loss = 100 * math.exp(-RESIDUE / (2 * TAU))
    assert figure(result.stdout, "settling_loss_pct") == pytest.approx(loss, abs=0.05)
    assert figure(result.stdout, "tau_ns") == pytest.approx(2e9 * TAU, abs=0.05)


def test_settling_from_the_previous_level(tmp_path):
    # each phase starts from the last output, so the loss differs by level
    # and sign, and a start assumed at zero would read wrong
    finals = GAIN * ALPHA * stage_gain.LEVELS
    start = np.concatenate(([0.3], finals[:-1]))
    write_record(tmp_path / "stage_gain.dat", start=start)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    loss = expected_loss(start=start)
    assert abs(loss - 100 * math.exp(-RESIDUE / TAU)) > 0.2
    assert figure(result.stdout, "settling_loss_pct") == pytest.approx(loss, abs=0.05)


def test_settling_of_arrays_either_sign():
    times = np.linspace(0.0, 30e-9, 3001)
    rise = 0.4 * (1 - np.exp(-times / TAU))
    read = np.full(4, 21e-9)
    loss, tau = stage_gain.settling(times, rise, read)
    assert loss == pytest.approx(100 * math.exp(-21e-9 / TAU), abs=0.01)
    assert tau == pytest.approx(1e9 * TAU, abs=0.01)
    assert stage_gain.settling(times, -rise, read) == pytest.approx((loss, tau))


def test_straight_rise_fails(tmp_path):
    write_record(tmp_path / "stage_gain.dat", linear=(2,))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "settling_loss_pct" not in result.stdout
    assert "stage_gain" not in result.stdout


def test_straight_rise_on_every_level_fails():
    times = np.linspace(0.0, 30e-9, 3001)
    with pytest.raises(ValueError):
        stage_gain.settling(times, 0.02e9 * times, np.full(4, 21e-9))


def test_output_moving_away_fails():
    times = np.linspace(0.0, 30e-9, 3001)
    with pytest.raises(ValueError):
        stage_gain.settling(times, 0.2 * np.exp(times / TAU), np.full(4, 21e-9))


def test_too_few_levels_fail(tmp_path):
    # at a stage gain of 2 only the outer two levels pass 0.1 V
    write_record(tmp_path / "stage_gain.dat", gain=2 / ALPHA)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "settling_loss_pct" not in result.stdout


# ------------------------------------------------------------------------------
# Output common mode at the reads
# ------------------------------------------------------------------------------

# millivolts against the ladder's centre, lowest on the fourth conversion
COMMON_MV = np.array([-40.0, -35.0, -45.0, -60.0, -30.0, -38.0, -42.0, -50.0, -36.0])


def common_list(output):
    for line in output.splitlines():
        key, _, values = line.partition(":")
        if key.strip() == "output_cm_mv":
            return np.array([float(value) for value in values.split()])
    raise AssertionError("output_cm_mv not printed")


def test_common_mode_known_values(tmp_path):
    write_record(tmp_path / "stage_gain.dat", common=0.6 + 1e-3 * COMMON_MV)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert common_list(result.stdout) == pytest.approx(COMMON_MV, abs=0.01)
    assert figure(result.stdout, "decision_cm_mv") == pytest.approx(np.mean(COMMON_MV), abs=0.01)
    assert figure(result.stdout, "decision_cm_low_mv") == pytest.approx(-60.0, abs=0.01)


def test_common_mode_lowest_in_either_order(tmp_path):
    for order in (COMMON_MV, COMMON_MV[::-1]):
        write_record(tmp_path / "stage_gain.dat", common=0.6 + 1e-3 * order)
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        assert common_list(result.stdout) == pytest.approx(order, abs=0.01)
        assert figure(result.stdout, "decision_cm_low_mv") == pytest.approx(-60.0, abs=0.01)


def test_common_mode_against_the_ladder_centre(tmp_path):
    # references 50 mV higher move the centre to 0.65 V, not VCM
    write_record(tmp_path / "stage_gain.dat", common=0.6 + 1e-3 * COMMON_MV)
    result = run_post(tmp_path, SIGNOFF_VREFP="0.9", SIGNOFF_VREFN="0.4")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "decision_cm_mv") == pytest.approx(np.mean(COMMON_MV) - 50.0,
                                                                   abs=0.01)
    assert figure(result.stdout, "decision_cm_low_mv") == pytest.approx(-110.0, abs=0.01)


def test_common_mode_constant_default(tmp_path):
    write_record(tmp_path / "stage_gain.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert common_list(result.stdout) == pytest.approx(np.full(9, 50.0), abs=0.01)
    assert figure(result.stdout, "decision_cm_mv") == pytest.approx(50.0, abs=0.01)


def test_common_mode_missing_column(tmp_path):
    path = tmp_path / "stage_gain.dat"
    write_record(path, common=0.6 + 1e-3 * COMMON_MV)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(outp)", "v(outq)")
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(outp)" in result.stderr
    assert "decision_cm" not in result.stdout


def test_common_mode_missing_reference(tmp_path):
    write_record(tmp_path / "stage_gain.dat")
    result = run_post(tmp_path, SIGNOFF_VREFN=None)
    assert result.returncode != 0
    assert "SIGNOFF_VREFN" in result.stderr
    assert "decision_cm" not in result.stdout


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_stage_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stage_gain" not in result.stdout


def test_stage_record_named_on_command_line(tmp_path):
    path = tmp_path / "elsewhere.dat"
    write_record(path)
    result = run_post(tmp_path / "empty", [str(path)])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "tau_ns") == pytest.approx(1e9 * TAU, abs=0.05)


def test_stage_garbled_line(tmp_path):
    path = tmp_path / "stage_gain.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stage_gain" not in result.stdout
    assert ":701:" in result.stderr


def test_stage_missing_column(tmp_path):
    path = tmp_path / "stage_gain.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(outn)", "v(outx)")
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(outn)" in result.stderr


# ------------------------------------------------------------------------------
# Gain lock
# ------------------------------------------------------------------------------

def test_lock_known_settling_and_error(tmp_path):
    write_record(tmp_path / "stage_gain.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # 0.202 exp(-k / 1.5) falls within 1% at k = 5, the rise at 360 ns
    assert figure(result.stdout, "lock_settle_ns") == pytest.approx(300.0, abs=0.5)
    assert figure(result.stdout, "lock_error_pct") == pytest.approx(0.2, abs=0.01)


def test_lock_half_target_reads_double(tmp_path):
    write_record(tmp_path / "stage_gain.dat", steps=2 * LOCK_STEP)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "lock_error_pct") == pytest.approx(100.4, abs=0.1)


def test_lock_late_outlier_moves_settling(tmp_path):
    early = LOCK_STEP.copy()
    early[2] = 1.5
    late = LOCK_STEP.copy()
    late[12] = 1.5
    times = []
    for steps in (early, late):
        write_record(tmp_path / "stage_gain.dat", steps=steps)
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        times.append(figure(result.stdout, "lock_settle_ns"))
    assert times[0] == pytest.approx(300.0, abs=0.5)
    assert times[1] == pytest.approx(1e9 * (LOCK_RISE[13] - RELEASE), abs=0.5)


def test_lock_that_never_settles_fails(tmp_path):
    steps = 1.0 + 0.05 * (-1.0) ** np.arange(LOCK_STEP.size)
    write_record(tmp_path / "stage_gain.dat", steps=steps)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not settle" in result.stderr


def test_lock_without_power_down_column_fails(tmp_path):
    write_record(tmp_path / "stage_gain.dat")
    path = tmp_path / "stage_gain.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    drop = names.index("v(pd)")
    rows = [" ".join(v for k, v in enumerate(line.split()) if k != drop) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(pd) missing" in result.stderr


def test_lock_settle_picks_the_last_excursion():
    from meadow.post import lock
    reads = 60e-9 + 50e-9 * np.arange(1, 21)
    base = np.full(reads.size, 1.0)
    first, second = base.copy(), base.copy()
    first[3], second[9] = 1.05, 0.95
    both = base.copy()
    both[3], both[9] = 1.05, 0.95
    swapped = base.copy()
    swapped[3], swapped[9] = 0.95, 1.05
    assert lock.settle_ns(reads, first, 60e-9) == pytest.approx(250.0)
    assert lock.settle_ns(reads, second, 60e-9) == pytest.approx(550.0)
    assert lock.settle_ns(reads, both, 60e-9) == pytest.approx(550.0)
    assert lock.settle_ns(reads, swapped, 60e-9) == pytest.approx(550.0)
    with pytest.raises(ValueError):
        lock.settle_ns(reads[:5], base[:5], 60e-9)
