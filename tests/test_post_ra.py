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
# HD3, swing and margins from a transient record
# ------------------------------------------------------------------------------

# lowest saturation column values at the decisions, in the order of SATURATION
LEVELS = {
    "vds_pair_p":  0.26,
    "vds_pair_n":  0.25,
    "vds_casc_p":  0.23,
    "vds_casc_n":  0.24,
    "vsd_bleed_p": 0.28,
    "vsd_bleed_n": 0.27,
}


def write_sine(path, hd3_dbc, periods=4, frequency=1e6, amplitude=0.4, kickback=0.0,
               scale_p=1.0, scale_n=1.0, levels=LEVELS, drop=()):
    # uneven time steps, as ngspice writes them
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 20000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = 0.5e-6 + times / times[-1] * periods / frequency
    phase = 2 * np.pi * frequency * times
    third = amplitude * 10 ** (hd3_dbc / 20)
    signal = amplitude * np.sin(phase) + third * np.sin(3 * phase + 0.3)

    # 20 MHz clock rising 2 ns into each period, and a reset kickback that
    # depends on the signal and dies out 35 ns after each rise
    since_rise = (times - 2e-9) % 50e-9
    clock = np.where(since_rise < 25e-9, 1.2, 0.0)
    bump = (since_rise > 25e-9) & (since_rise < 35e-9)
    signal = signal + kickback * bump * (signal / amplitude) ** 3

    # each side carries half the differential signal, scaled on its own
    outp = 0.655 + scale_p * signal / 2
    outn = 0.645 - scale_n * signal / 2
    table = {"time": times, "vod": outp - outn, "clock": clock, "outp": outp, "outn": outn}

    # saturation columns hold their level at the decisions and dip between them
    for name, level in levels.items():
        table[name] = level - 0.1 * bump

    columns = [name for name in table if name not in drop]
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
    assert figure(result.stdout, "swing_p_v") == pytest.approx(0.4, abs=0.003)
    assert figure(result.stdout, "swing_n_v") == pytest.approx(0.4, abs=0.003)


def test_hd3_decisions_clear_of_kickback(tmp_path):
    # the kickback takes each side to 0.6 Vpp between the decisions, which
    # neither the swing check nor the row may see
    write_sine(tmp_path / "ra_hd3.dat", -50.0, kickback=0.2)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "hd3_dbc") == pytest.approx(-50.0, abs=0.5)
    assert figure(result.stdout, "hd3_record_dbc") > -40.0
    assert figure(result.stdout, "swing_p_v") == pytest.approx(0.4, abs=0.003)


def test_hd3_catches_factor_of_two(tmp_path):
    # a third harmonic twice as large reads 6 dB higher, outside the tolerance
    write_sine(tmp_path / "ra_hd3.dat", -50.0 + 20 * math.log10(2))
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(figure(result.stdout, "hd3_dbc") - (-50.0)) > 5.0


def test_half_swing_fails(tmp_path):
    # half the swing reads 6 dB better HD3 and once passed the row
    write_sine(tmp_path / "ra_hd3.dat", -50.0, amplitude=0.2)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert "OUTP" in result.stderr


@pytest.mark.parametrize("scale", [0.94, 1.06])
def test_swing_just_outside_window_fails(tmp_path, scale):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, scale_p=scale, scale_n=scale)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_swing_just_inside_window_passes(tmp_path, scale):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, scale_p=scale, scale_n=scale)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "swing_n_v") == pytest.approx(0.4 * scale, abs=0.003)


@pytest.mark.parametrize("scale_p, scale_n, side", [(1.0, 0.5, "OUTN"), (0.5, 1.0, "OUTP")])
def test_one_side_at_half_swing_fails(tmp_path, scale_p, scale_n, side):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, scale_p=scale_p, scale_n=scale_n)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert side in result.stderr


def margins_of(tmp_path, levels):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, levels=levels)
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode == 0, result.stderr
    return {name: figure(result.stdout, name)
            for name in ("margin_mv", "margin_pair_mv", "margin_casc_mv", "margin_bleed_mv")}


def test_margins_at_decisions(tmp_path):
    # the dip of 0.1 V between the decisions must not count
    margins = margins_of(tmp_path, LEVELS)
    vdsat = ra_hd3.VDSAT
    assert margins["margin_pair_mv"] == pytest.approx(1000 * (0.25 - vdsat["pair"]), abs=0.2)
    assert margins["margin_casc_mv"] == pytest.approx(1000 * (0.23 - vdsat["casc"]), abs=0.2)
    assert margins["margin_bleed_mv"] == pytest.approx(1000 * (0.27 - vdsat["bleed"]), abs=0.2)
    worst = min(margins[f"margin_{device}_mv"] for device in ("pair", "casc", "bleed"))
    assert margins["margin_mv"] == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("spare", [
    [0.01, 0.06, 0.07, 0.08, 0.09, 0.10],
    [0.10, 0.09, 0.08, 0.07, 0.06, 0.01],
])
def test_margin_worst_first_and_last(tmp_path, spare):
    # each column sits its own margin above the VDSAT of its class
    levels = {name: ra_hd3.VDSAT[ra_hd3.SATURATION[name]] + margin
              for name, margin in zip(LEVELS, spare)}
    worst = min(zip(LEVELS, spare), key=lambda pair: pair[1])[0]
    device = ra_hd3.SATURATION[worst]
    margins = margins_of(tmp_path, levels)
    assert margins["margin_mv"] == pytest.approx(10.0, abs=0.2)
    assert margins[f"margin_{device}_mv"] == pytest.approx(margins["margin_mv"], abs=0.05)
    for other in {"pair", "casc", "bleed"} - {device}:
        assert margins[f"margin_{other}_mv"] > margins["margin_mv"] + 30.0


def test_margin_below_vdsat_reads_negative(tmp_path):
    levels = dict(LEVELS, vds_casc_n=ra_hd3.VDSAT["casc"] - 0.03)
    margins = margins_of(tmp_path, levels)
    assert margins["margin_mv"] == pytest.approx(-30.0, abs=0.2)
    assert margins["margin_mv"] < 0.0


def test_lowest_picks_either_side():
    times = np.linspace(0.0, 2e-6, 20001)
    clock = np.where(((times - 2e-9) % 50e-9) < 25e-9, 1.2, 0.0)
    high = np.full(times.size, 0.3)
    low = np.full(times.size, 0.2)
    assert ra_hd3.lowest_at_decisions(times, clock, high, low) == pytest.approx(0.2)
    assert ra_hd3.lowest_at_decisions(times, clock, low, high) == pytest.approx(0.2)


@pytest.mark.parametrize("column", ["clock", "outp", "outn", *ra_hd3.SATURATION])
def test_hd3_missing_column(tmp_path, column):
    write_sine(tmp_path / "ra_hd3.dat", -50.0, drop=(column,))
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert column in result.stderr


def test_hd3_missing_file(tmp_path):
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout


@pytest.mark.parametrize("garble", ["abc", "1e-9 2e-9"])
def test_hd3_garbled_line(tmp_path, garble):
    path = tmp_path / "ra_hd3.dat"
    write_sine(path, -50.0)
    lines = path.read_text().splitlines()
    lines[5000] = garble
    path.write_text("\n".join(lines) + "\n")
    result = run_post("meadow.post.ra_hd3", tmp_path)
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert ":5001:" in result.stderr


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
