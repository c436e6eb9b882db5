# ==============================================================================
# test_post_track.py   known-answer tests of the tracking post script
# ==============================================================================

import math

import numpy as np
import pytest

import post_runs
from meadow.post import track
from post_runs import figure


VDD    = 1.2
VCM    = 0.6
SWING  = 0.5 * 0.8913 / 2
PERIOD = track.PERIOD
FIN    = track.FIN
STEP   = 0.1e-9
ALPHA  = 0.75
LAG    = 300e-12
ERROR  = 0.2e-3          # input-referred rms, orthogonal to the fitted sine


def clock(times):
    """CLK as in the deck: high while tracking, falling at 35 ns."""
    level = np.where(((times - 35e-9) % PERIOD) < PERIOD / 2, 0.0, VDD)
    level[times < 35e-9] = VDD
    return level


def opening_times(times):
    """PH1E falls 0.3 ns after each CLK fall."""
    return np.arange(35.3e-9, times[-1], PERIOD)


def coarse_count(vin):
    """Coarse comparators fired for a differential input, thresholds (2k-1)/32 V."""
    thresholds = (2 * np.arange(-6, 8) - 1) * 0.5 / 16
    return int(np.sum(vin > thresholds))


def error_pattern(opens, counts, rms, seed=5):
    """A fixed pattern of rms at the openings, with no part the fit can take."""
    w = 2 * math.pi * FIN
    basis = np.column_stack([np.cos(w * opens), np.sin(w * opens), np.ones_like(opens), counts])
    pattern = np.random.default_rng(seed).standard_normal(opens.size)
    pattern -= basis @ np.linalg.lstsq(basis, pattern, rcond=None)[0]
    return rms * pattern / np.sqrt(np.mean(pattern ** 2))


def write_record(directory, alpha=ALPHA, lag=LAG, error=ERROR, sign=-1.0, drop=None, garble=False):
    times = np.arange(0.0, 1840e-9, STEP)
    source = 2 * SWING * np.sin(2 * math.pi * FIN * times)

    # PH1E with 100 ps edges, crossing VDD/2 exactly at each opening
    opens = opening_times(times)
    counts = np.array([coarse_count(2 * SWING * math.sin(2 * math.pi * FIN * opening))
                       for opening in opens])
    corners, levels = [0.0], [VDD]
    for opening in opens:
        corners += [opening - 50e-12, opening + 50e-12, opening + 26.65e-9, opening + 26.75e-9]
        levels += [VDD, 0.0, 0.0, VDD]
    phase = np.interp(times, corners, levels)
    held = np.zeros_like(times)
    chosen = np.nonzero(opens > track.WARM_UP * PERIOD)[0][:track.RECORDED]
    errors = np.zeros_like(opens)
    errors[chosen] = error_pattern(opens[chosen], counts[chosen], error)
    coarse = np.zeros((track.COARSE, times.size))
    for opening, count, extra in zip(opens, counts, errors):
        hold = (times >= opening) & (times < opening + PERIOD - 0.3e-9 + 2e-9)
        sample = 2 * SWING * math.sin(2 * math.pi * FIN * (opening - lag))
        held[hold] = sign * alpha * (sample - (count - 7) * 0.5 / 8 + extra)
        coarse[:count, (times >= opening + 1e-9) & (times < opening + PERIOD + 1e-9)] = VDD

    columns = {
        "v(clk)": clock(times),
        "v(ph1e)": phase,
        "v(topp)": VCM + held / 2,
        "v(topn)": VCM - held / 2,
        "v(inps)": VCM + source / 2,
        "v(inns)": VCM - source / 2,
    }
    for k in range(track.COARSE):
        columns[f"v(c{k})"] = coarse[k]
    if drop:
        columns.pop(drop)
    names = ["time"] + list(columns)
    data = np.column_stack([times] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    if garble:
        lines[100] = lines[100].replace(lines[100].split()[3], "x", 1)
    (directory / track.FILE).write_text("\n".join(lines) + "\n")


def run_post(directory, argv=()):
    return post_runs.run_post("meadow.post.track", directory, argv, SIGNOFF_VDD=str(VDD))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_alpha_lag_and_error(tmp_path):
    write_record(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "alpha") == pytest.approx(ALPHA, rel=2e-3)
    assert figure(result.stdout, "track_lag_ps") == pytest.approx(1e12 * LAG, abs=2.0)
    assert figure(result.stdout, "track_error_mv") == pytest.approx(1e3 * ERROR, rel=0.03)


def test_error_doubles_and_lag_keeps_its_sign(tmp_path):
    write_record(tmp_path, error=2 * ERROR, lag=-LAG)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "track_error_mv") == pytest.approx(2e3 * ERROR, rel=0.03)
    assert figure(result.stdout, "track_lag_ps") == pytest.approx(-1e12 * LAG, abs=2.0)


def test_samples_of_the_wrong_sign_fail(tmp_path):
    write_record(tmp_path, sign=1.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not minus the input" in result.stderr


def test_a_flash_that_never_fires_fails(tmp_path):
    write_record(tmp_path)
    record = tmp_path / track.FILE
    lines = record.read_text().splitlines()
    names = lines[0].split()
    columns = [names.index(f"v(c{k})") for k in range(track.COARSE)]
    rows = []
    for line in lines[1:]:
        fields = line.split()
        for column in columns:
            fields[column] = "0"
        rows.append(" ".join(fields))
    record.write_text("\n".join([lines[0]] + rows) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not cross the flash" in result.stderr


def test_a_sampler_that_holds_nothing_fails(tmp_path):
    write_record(tmp_path, alpha=0.0, error=0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Missing and garbled records
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_column_fails(tmp_path):
    write_record(tmp_path, drop="v(ph1e)")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(ph1e)" in result.stderr


def test_garbled_row_fails(tmp_path):
    write_record(tmp_path, garble=True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_fit_recovers_a_known_sine():
    times = np.linspace(0.0, 1e-6, 40)
    values = 0.3 * np.cos(2 * math.pi * FIN * times + 0.4) + 0.01
    amplitude, offset, _, residual = track.fit_sine(times, values, FIN)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-9)
    assert math.atan2(amplitude.imag, amplitude.real) == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-12)
    assert np.max(np.abs(residual)) < 1e-12
