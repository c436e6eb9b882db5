# ==============================================================================
# test_post_stage.py   known-answer tests of the stage gain post script
# ==============================================================================

import math

import numpy as np
import pytest

import post_runs
from meadow import measure
from meadow.post import stage_gain
from post_runs import figure


ALPHA    = 0.9
GAIN     = 8.8       # amplifier gain, so the settled stage gain is 7.92
TAU      = 5e-9
RESIDUE  = 21e-9     # residue phase before each read
STEP     = 2 * (0.85 - 0.35) / 32
READS    = stage_gain.read_times()[-1]


def run_post(directory, argv=(), **overrides):
    overrides.setdefault("SIGNOFF_VDD", "1.2")
    return post_runs.run_post("meadow.post.stage_gain", directory, argv, **overrides)


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def write_record(path, gain=GAIN, tau=TAU, start=None, linear=(), common=None,
                 passes=None, cubic=0.0, top_shift=0.0):
    """Residue phases that settle as exponentials from start toward the
    final value, or rise in a straight line on the levels in linear.

    start holds the output at the beginning of each phase, zero if None.
    common holds the output common mode of each conversion, 0.65 V if None.
    passes holds the amplifier gain of each staircase, gain on all if None.
    The settled output is alpha A (x + cubic x^3) for an input x, and the
    top plates sit top_shift above the master's input common mode.
    """
    gains = [gain] * stage_gain.PASSES if passes is None else passes
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.05e-9, 0.25e-9, 16000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < 2280e-9]

    levels = stage_gain.LEVELS
    starts = np.zeros(levels.size) if start is None else np.asarray(start, dtype=float)
    vod = np.zeros(times.size)
    top = np.zeros(times.size)
    level = np.full(times.size, 0.65)
    bits = np.zeros((stage_gain.FINE, times.size))
    for reads, amplifier in zip(stage_gain.read_times(), gains):
        finals = amplifier * ALPHA * (levels + cubic * levels**3)
        for k, read in enumerate(reads):
            phase = (times >= read - RESIDUE) & (times < read + 15e-9)
            elapsed = times[phase] - (read - RESIDUE)
            if k in linear:
                vod[phase] = starts[k] + (finals[k] - starts[k]) * elapsed / RESIDUE
            else:
                vod[phase] = finals[k] + (starts[k] - finals[k]) * np.exp(-elapsed / tau)
            held = (times >= read - 45e-9) & (times < read + 5e-9)
            top[held] = -ALPHA * levels[k]
            if common is not None:
                level[held] = common[k]

            # the flash fires 2 ns after the read on the output it saw
            seen = np.interp(read, times, vod)
            due = int(stage_gain.ideal_count(np.array([seen]), STEP)[0])
            fired = (times > read + 2e-9) & (times < read + 20e-9)
            bits[:due, fired] = 1.2

    table = {"time": times, "v(clk)": np.zeros(times.size),
             "v(topp)": 0.6 + top_shift + top / 2, "v(topn)": 0.6 + top_shift - top / 2,
             "v(xamp.mip)": np.full(times.size, 0.612), "v(xamp.min)": np.full(times.size, 0.588),
             "v(outp)": level + vod / 2, "v(outn)": level - vod / 2}
    for m in range(stage_gain.FINE):
        table[f"v(f{m})"] = bits[m]
    np.savetxt(path, np.column_stack(list(table.values())), fmt="%.12e",
               header=" ".join(table), comments="")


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
# Gain over the normal range, after the loops settle
# ------------------------------------------------------------------------------

SETTLED = 1 - math.exp(-RESIDUE / TAU)


def test_row_takes_the_last_staircase(tmp_path):
    for passes in ([9.4, 9.1, 8.95, 8.85, 8.8], [8.2, 8.5, 8.65, 8.75, 8.8]):
        write_record(tmp_path / "stage_gain.dat", passes=passes)
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "stage_gain") == pytest.approx(8.8 * ALPHA * SETTLED,
                                                                    rel=2e-4)
        assert figure(result.stdout, "gain_drift_pct") == pytest.approx(
            100 * (8.8 / passes[-2] - 1), abs=0.005)


def test_passes_printed_in_order(tmp_path):
    passes = [9.4, 9.1, 8.95, 8.85, 8.8]
    write_record(tmp_path / "stage_gain.dat", passes=passes)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines()
                if line.startswith("stage_gain_passes:"))
    printed = [float(value) for value in line.partition(":")[2].split()]
    assert printed == pytest.approx([g * ALPHA * SETTLED for g in passes], rel=2e-4)


def test_compression_outside_the_normal_range(tmp_path):
    # out = alpha A (x + c x^3): the least-squares slope over symmetric
    # levels is 1 + c sum(x^4) / sum(x^2)
    cubic = -20.0
    write_record(tmp_path / "stage_gain.dat", cubic=cubic)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    def slope(levels):
        return 1 + cubic * np.sum(levels**4) / np.sum(levels**2)

    normal = stage_gain.LEVELS[2:7]
    assert slope(normal) - slope(stage_gain.LEVELS) > 0.03
    assert figure(result.stdout, "stage_gain") == pytest.approx(
        GAIN * ALPHA * SETTLED * slope(normal), rel=2e-4)
    assert figure(result.stdout, "stage_gain_wide") == pytest.approx(
        GAIN * ALPHA * SETTLED * slope(stage_gain.LEVELS), rel=2e-4)


def test_normal_range_levels():
    levels = stage_gain.LEVELS
    out = 3 * levels + 50 * levels**3
    assert stage_gain.normal_slope(levels, out, 0.061) == pytest.approx(
        measure.poly_fit(levels, out, 1)[1])
    assert stage_gain.normal_slope(levels, out, 0.02) == pytest.approx(3 + 50 * 15e-3**2)
    with pytest.raises(ValueError):
        stage_gain.normal_slope(levels, out, 0.01)


def test_top_plates_against_the_master(tmp_path):
    for shift in (9e-3, -4e-3):
        write_record(tmp_path / "stage_gain.dat", top_shift=shift)
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "top_cm_mv") == pytest.approx(1e3 * shift, abs=0.01)


def test_record_short_of_the_last_staircase_fails(tmp_path):
    path = tmp_path / "stage_gain.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    ends = [float(line.split()[0]) for line in lines[1:]]
    kept = sum(1 for t in ends if t < 2200e-9)
    path.write_text("\n".join(lines[:kept + 1]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "record ends" in result.stderr
    assert "stage_gain" not in result.stdout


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
