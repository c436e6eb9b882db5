# ==============================================================================
# test_post_ra.py   known-answer tests of the residue amplifier post scripts
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meadow.post import ra_gain, ra_hd3


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(module, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


# ------------------------------------------------------------------------------
# HD3 from a transient record
# ------------------------------------------------------------------------------

def write_sine(path, hd3_dbc, periods=4, frequency=1e6, amplitude=0.4, kickback=0.0,
               clock=True, vds=True):
    # uneven time steps, as ngspice writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 20000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = 0.5e-6 + times / times[-1] * periods / frequency
    phase = 2 * np.pi * frequency * times
    third = amplitude * 10 ** (hd3_dbc / 20)
    values = amplitude * np.sin(phase) + third * np.sin(3 * phase + 0.3) + 0.01

    # 20 MHz clock rising 2 ns into each period, and a reset kickback that
    # depends on the signal and dies out 35 ns after each rise
    since_rise = (times - 2e-9) % 50e-9
    level = np.where(since_rise < 25e-9, 1.2, 0.0)
    bump = (since_rise > 25e-9) & (since_rise < 35e-9)
    values = values + kickback * bump * (values / amplitude) ** 3

    # pair VDS: 0.25 V less half the output on one side, plus the same dip
    vds1 = 0.45 - values / 2 - 0.1 * bump
    vds2 = 0.45 + values / 2 - 0.1 * bump

    columns = ["time", "vod"] + (["clock"] if clock else []) + (["vds1", "vds2"] if vds else [])
    table = {"time": times, "vod": values, "clock": level, "vds1": vds1, "vds2": vds2}
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def test_hd3_known_third(tmp_path):
    write_sine(tmp_path / "ra_hd3.dat", -50.0)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "hd3_dbc") == pytest.approx(-50.0, abs=0.5)
    assert figure(result.stdout, "hd3_record_dbc") == pytest.approx(-50.0, abs=0.5)


def test_hd3_decisions_clear_of_kickback(tmp_path):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, kickback=0.2)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "hd3_dbc") == pytest.approx(-50.0, abs=0.5)
    assert figure(result.stdout, "hd3_record_dbc") > -40.0


def test_hd3_catches_factor_of_two(tmp_path):
    # a third harmonic twice as large reads 6 dB higher, outside the tolerance
    write_sine(tmp_path / "ra_hd3.dat", -50.0 + 20 * math.log10(2))
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "hd3_dbc") - (-50.0)) > 5.0


def test_vds_margin_at_decisions(tmp_path):
    # lowest VDS is 0.45 - 0.2 = 0.25 V at the decisions; the dip between
    # them reaches 0.15 V and must not count
    write_sine(tmp_path / "ra_hd3.dat", -50.0)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "vds_low_mv") == pytest.approx(245.0, abs=2.0)
    assert figure(result.stdout, "vds_margin_mv") == pytest.approx(
        245.0 - 1000 * ra_hd3.VDSAT, abs=2.0)


def test_lowest_picks_either_side():
    times = np.linspace(0.0, 2e-6, 20001)
    clock = np.where(((times - 2e-9) % 50e-9) < 25e-9, 1.2, 0.0)
    high = np.full(times.size, 0.3)
    low = np.full(times.size, 0.2)
    assert ra_hd3.lowest_at_decisions(times, clock, high, low) == pytest.approx(0.2)
    assert ra_hd3.lowest_at_decisions(times, clock, low, high) == pytest.approx(0.2)


def test_hd3_without_vds(tmp_path):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, vds=False)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


def test_hd3_missing_file(tmp_path):
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


def test_hd3_garbled_file(tmp_path):
    (tmp_path / "ra_hd3.dat").write_text(" time vod clock\n 0.0 0.1 0.0\n 1e-9 abc 1.2\n")
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


def test_hd3_without_clock(tmp_path):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, clock=False)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


# ------------------------------------------------------------------------------
# Cubic fit of the DC sweep
# ------------------------------------------------------------------------------

A1 = 8.9
A3 = -120.0


def write_cubic(path, a1=A1, a3=A3):
    vin = np.linspace(-0.07, 0.07, 141)
    vout = 0.002 + a1 * vin + 0.5 * vin ** 2 + a3 * vin ** 3
    with open(path, "w") as handle:
        handle.write(" v-sweep vid vod\n")
        for x, y in zip(vin, vout):
            handle.write(f" {x:.12e} {x:.12e} {y:.12e}\n")


def test_fit_known_cubic():
    vin = np.linspace(-0.07, 0.07, 141)
    a1, a3_rel, hd3 = ra_gain.fit(vin, A1 * vin + A3 * vin ** 3)
    assert a1 == pytest.approx(A1, rel=1e-6)
    assert a3_rel == pytest.approx(A3 / A1, rel=1e-6)
    amplitude = 0.4 / A1
    expected = 20 * math.log10(abs(A3) / (4 * A1) * amplitude ** 2)
    assert hd3 == pytest.approx(expected, abs=0.01)


def edge_input(a1, a3, target):
    roots = np.roots([a3, 0.0, a1, -target])
    real = roots[np.abs(roots.imag) < 1e-12].real
    return real[np.argmin(np.abs(real))]


def test_gain_post_prints_figures(tmp_path):
    write_cubic(tmp_path / "ra_gain.dat")
    result = run_post("meadow.post.ra_gain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "a1") == pytest.approx(A1, rel=1e-4)
    assert figure(result.stdout, "gain") == pytest.approx(A1, rel=1e-3)
    assert figure(result.stdout, "a3_rel") == pytest.approx(A3 / A1, rel=1e-3)


def test_edge_error_of_known_cubic():
    vin = np.linspace(-0.08, 0.08, 321)
    vout = A1 * vin + A3 * vin ** 3
    chord = 0.5 / edge_input(A1, A3, 0.5)
    expected = 100 * (chord / A1 - 1)
    assert expected < -1.0
    assert ra_gain.edge_error_pct(vin, vout, A1) == pytest.approx(expected, abs=0.01)

    # an expansive cubic reads positive
    vout = A1 * vin - A3 * vin ** 3
    assert ra_gain.edge_error_pct(vin, vout, A1) > 1.0


def test_edge_error_picks_worst_side_in_both_orders():
    # a square term compresses one edge and expands the other, by unequal amounts
    vin = np.linspace(-0.08, 0.08, 321)
    worst = ra_gain.edge_error_pct(vin, A1 * vin + 20.0 * vin ** 2, A1)
    mirrored = ra_gain.edge_error_pct(vin[::-1], (A1 * vin - 20.0 * vin ** 2)[::-1], A1)
    high = np.roots([20.0, A1, -0.5])
    milder = 100 * 20.0 * high[high > 0][0] / A1
    assert worst < -1.0
    assert mirrored == pytest.approx(worst, abs=1e-6)
    assert abs(worst) > milder > 1.0


def test_edge_out_of_reach():
    vin = np.linspace(-0.03, 0.03, 61)
    with pytest.raises(ValueError):
        ra_gain.edge_error_pct(vin, A1 * vin, A1)


def test_gain_catches_factor_of_two(tmp_path):
    write_cubic(tmp_path / "ra_gain.dat", a1=2 * A1, a3=2 * A3)
    result = run_post("meadow.post.ra_gain", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "a1") != pytest.approx(A1, rel=0.1)
    write_cubic(tmp_path / "ra_gain.dat", a3=2 * A3)
    result = run_post("meadow.post.ra_gain", tmp_path)
    assert figure(result.stdout, "a3_rel") != pytest.approx(A3 / A1, rel=0.1)


def test_gain_missing_file(tmp_path):
    result = run_post("meadow.post.ra_gain", tmp_path)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_gain_garbled_file(tmp_path):
    (tmp_path / "ra_gain.dat").write_text("garbage\n")
    result = run_post("meadow.post.ra_gain", tmp_path)
    assert result.returncode != 0
    assert "gain" not in result.stdout


def test_record_without_room_for_third():
    times = np.linspace(0, 1e-6, 64)
    with pytest.raises(ValueError):
        ra_hd3.hd3_of_record(times, np.sin(2 * np.pi * 30e6 * times), points=64)


def test_clock_that_never_toggles():
    times = np.linspace(0, 4e-6, 4000)
    with pytest.raises(ValueError):
        ra_hd3.hd3_at_decisions(times, np.sin(2 * np.pi * 1e6 * times), np.zeros(4000))
