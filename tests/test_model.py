# ==============================================================================
# test_model.py   known-answer tests of the error-and-noise model
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meadow import measure, model
from post_runs import ROOT, figure

CASES = Path(__file__).parent / "cases"
LSB   = 1.0 / 256
FIN   = 9.1e6


def case(name):
    return model.read_figures(CASES / f"model_{name}.json")


def expected_codes(levels, gain=8.0, a3=0.0, offset=0.0):
    """Codes of a converter with ideal flashes and DAC, written out by hand.

    The coarse count is the number of thresholds (2k - 1) Vref / 16 below
    the input, and the fine count is floor(out / 8 LSB) + 16 within 0 to 31.
    """
    codes = []
    for level in levels:
        coarse = sum(level > (2 * k - 1) * 0.5 / 16 for k in range(-6, 8))
        residue = level - (coarse - 7) * 0.5 / 8
        out = offset + gain * residue + a3 * residue ** 3
        fine = min(max(math.floor(out / (8 * LSB)) + 16, 0), 31)
        codes.append(16 * coarse + fine)
    return np.array(codes)


def residues(levels):
    """Input residues in LSB against the ideal coarse levels."""
    coarse = np.array([sum(level > (2 * k - 1) * 0.5 / 16 for k in range(-6, 8)) for level in levels])
    return (levels - (coarse - 7) * 0.5 / 8) / LSB


def run_cli(*argv):
    return subprocess.run([sys.executable, "-m", "meadow.model", *argv], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def test_ideal_ramp_sits_on_code_centres():
    figures = case("ideal")
    codes, error = model.ramp_error_lsb(figures)
    assert list(codes) == list(2 + 4 * np.arange(64))
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, gain, a3, offset", [
    ("gain_error", 8.64, 0.0, 0.0),
    ("a3", 8.0, -1145.6, 0.0),
    ("offset", 8.0, 0.0, 0.6 * 8 * LSB),
])
def test_ramp_codes_by_hand(name, gain, a3, offset):
    figures = case(name)
    levels = model.ramp_levels()
    codes, _ = model.ramp_error_lsb(figures)
    assert list(codes) == list(expected_codes(levels, gain, a3, offset))


def test_gain_error_moves_the_outer_residues_only():
    # 8% of gain takes residue 6.5 LSB past 7 and -13.5 past -14, not -5.5 past -6
    ideal, _ = model.ramp_error_lsb(case("ideal"))
    codes, error = model.ramp_error_lsb(case("gain_error"))
    moved = codes - ideal
    residue = residues(model.ramp_levels())
    assert set(moved[np.isclose(residue, 6.5)]) == {1}
    assert set(moved[np.isclose(residue, -5.5)]) == {0}
    assert set(moved[np.isclose(residue, -13.5)]) == {-1}
    assert error > 0.5


def test_half_the_gain_error_moves_nothing_inside():
    figures = dict(case("ideal"), amp_gain=8 * 1.04)
    codes, _ = model.ramp_error_lsb(figures)
    ideal, _ = model.ramp_error_lsb(case("ideal"))
    assert np.all((codes - ideal)[1:-1] == 0)


def test_output_offset_shifts_every_code_and_leaves_no_error():
    codes, error = model.ramp_error_lsb(case("offset"))
    ideal, _ = model.ramp_error_lsb(case("ideal"))
    assert np.all(codes - ideal == 1)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_compression_lowers_the_top_residue():
    codes, _ = model.ramp_error_lsb(case("a3"))
    ideal, _ = model.ramp_error_lsb(case("ideal"))
    residue = residues(model.ramp_levels())
    assert set((codes - ideal)[np.isclose(residue, 6.5)]) == {-1}
    assert set((codes - ideal)[np.isclose(residue, 2.5)]) == {0}


@pytest.mark.parametrize("shift, moved", [(5, 0), (-5, 0), (9, 0), (12, 1), (-12, 1)])
def test_coarse_offset_within_redundancy_is_absorbed(shift, moved):
    # Threshold 7 lies at 8 LSB. Moved by up to 8 LSB its residues stay
    # within the fine range of +/-16 LSB; moved to 20 LSB it leaves the
    # point at 18.5 LSB a residue of 18.5, and moved to -4 LSB the point
    # at -1.5 LSB one of -17.5.
    figures = dict(case("ideal"))
    thresholds = figures["coarse_thresholds_v"].copy()
    thresholds[7] += shift * LSB
    figures["coarse_thresholds_v"] = thresholds
    codes, _ = model.ramp_error_lsb(figures)
    ideal, _ = model.ramp_error_lsb(case("ideal"))
    assert np.count_nonzero(codes != ideal) == moved


def test_fine_threshold_offset_moves_its_own_codes():
    # comparator 21 sits at 6 LSB; moved to 6.6 it misses the 6.5 LSB points
    figures = dict(case("ideal"))
    thresholds = figures["fine_thresholds_v"].copy()
    thresholds[21] += 0.6 * 8 * LSB
    figures["fine_thresholds_v"] = thresholds
    codes, _ = model.ramp_error_lsb(figures)
    ideal, _ = model.ramp_error_lsb(case("ideal"))
    changed = codes != ideal
    assert np.all(changed == np.isclose(residues(model.ramp_levels()), 6.5))
    assert set((codes - ideal)[changed]) == {-1}


@pytest.mark.parametrize("model_error, transistor_error", [(1.2, 0.9), (0.9, 1.2)])
def test_agreement_either_way(model_error, transistor_error):
    assert model.agreement_lsb(model_error, transistor_error) == pytest.approx(0.3)


@pytest.mark.parametrize("bad", [math.nan, -0.1, math.inf])
def test_agreement_refuses_unusable_errors(bad):
    with pytest.raises(ValueError):
        model.agreement_lsb(bad, 0.5)
    with pytest.raises(ValueError):
        model.agreement_lsb(0.5, bad)


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

def test_coherent_bin_is_odd_and_near():
    assert model.coherent_bin(9.1e6) == 1863
    assert model.coherent_bin(9.1e6) * model.RATE / model.RECORD == pytest.approx(9.1e6, rel=5e-4)
    with pytest.raises(ValueError):
        model.coherent_bin(11e6)


def test_ideal_sndr_is_the_quantizer_alone():
    assert model.sndr_db(case("ideal"), FIN, -1) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)


@pytest.mark.parametrize("name, change", [
    ("sampling", {"sampling_noise_v": 2 * LSB}),
    ("amplifier", {"amp_noise_v": 8 * 2 * LSB}),
])
def test_noise_of_two_lsb_adds_to_quantization(name, change):
    figures = dict(case("ideal"), **change)
    signal = (0.5 * 10 ** (-1 / 20)) ** 2 / 2
    expected = 10 * math.log10(signal / (LSB ** 2 / 12 + (2 * LSB) ** 2))
    assert model.sndr_db(figures, FIN, -1) == pytest.approx(expected, abs=0.3)


def test_noise_case_file():
    assert model.sndr_db(case("noise"), FIN, -1) == pytest.approx(32.05, abs=0.3)


def test_noise_repeats_with_its_seed():
    figures = case("noise")
    first, _ = model.sine_codes(figures, FIN, -1)
    second, _ = model.sine_codes(figures, FIN, -1)
    assert np.array_equal(first, second)


def test_tracking_lag_alone_costs_nothing():
    figures = dict(case("ideal"), tracking_tau_s=100e-12)
    assert model.sndr_db(figures, FIN, -1) == pytest.approx(model.sndr_db(case("ideal"), FIN, -1), abs=0.3)


def test_tracking_nonlinearity_gives_its_third_harmonic():
    # the lag tau0 k v^2 dv/dt of A sin(wt) holds tau0 k w A^3 / 4 at 3w
    figures = case("tracking")
    codes, cycles = model.sine_codes(figures, FIN, -1)
    amplitude = 0.5 * 10 ** (-1 / 20)
    omega = 2 * math.pi * cycles * model.RATE / model.RECORD
    expected = 20 * math.log10(100e-12 * 111.4 * omega * amplitude ** 2 / 4)
    assert expected == pytest.approx(-30, abs=0.1)
    assert measure.harmonic_dbc(codes - codes.mean(), cycles, 3) == pytest.approx(expected, abs=1.0)


def test_fine_mismatch_lowers_sndr_and_repeats():
    figures = case("ideal")
    spread = model.with_fine_mismatch(figures, 6e-3)
    again = model.with_fine_mismatch(figures, 6e-3)
    assert np.array_equal(spread["fine_thresholds_v"], again["fine_thresholds_v"])
    assert model.sndr_db(spread, FIN, -1) < model.sndr_db(figures, FIN, -1) - 0.5


# ------------------------------------------------------------------------------
# Figures files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(model.SCALARS) + sorted(model.VECTORS))
def test_missing_figure_fails(tmp_path, name):
    figures = json.loads((CASES / "model_ideal.json").read_text())
    del figures[name]
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(ValueError, match=name):
        model.read_figures(path)


@pytest.mark.parametrize("name, value", [
    ("amp_gain", "eight"), ("amp_gain", 0.0), ("alpha", -0.8), ("tracking_tau_s", -1e-12),
    ("fine_thresholds_v", [0.0] * 30), ("dac_levels_v", [math.nan] * 15),
])
def test_unusable_figure_fails(tmp_path, name, value):
    figures = json.loads((CASES / "model_ideal.json").read_text())
    figures[name] = value
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(ValueError, match=name):
        model.read_figures(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text((CASES / "model_ideal.json").read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        model.read_figures(path)


def test_write_and_read_back(tmp_path):
    figures = case("a3")
    back = model.read_figures(model.write_figures(tmp_path / "a3.json", figures))
    assert back["amp_a3"] == figures["amp_a3"]
    assert np.array_equal(back["fine_thresholds_v"], figures["fine_thresholds_v"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_prints_sndr():
    result = run_cli("--figures", str(CASES / "model_ideal.json"), "--fin", "9.1e6", "--amp", "-1",
                     "--fine-sigma-mv", "0")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "sndr_db") == pytest.approx(48.9, abs=0.3)
    assert figure(result.stdout, "model_ramp_error_lsb") == 0.0


def test_command_line_draws_fine_offsets_by_default():
    # 6 mV sigma at gain 8 is 0.19 LSB at the input, which takes the ideal
    # converter's 48.9 dB down by one to two dB
    ideal = run_cli("--figures", str(CASES / "model_ideal.json"), "--fine-sigma-mv", "0")
    drawn = run_cli("--figures", str(CASES / "model_ideal.json"))
    assert drawn.returncode == 0, drawn.stderr
    assert 0.5 < figure(ideal.stdout, "sndr_db") - figure(drawn.stdout, "sndr_db") < 3.0


def test_command_line_fails_without_a_record(tmp_path):
    result = run_cli("--figures", str(tmp_path / "none.json"))
    assert result.returncode == 1
    assert "sndr_db" not in result.stdout
    assert "no such file" in result.stderr


def test_command_line_refuses_another_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "RECORDS", tmp_path)
    model.write_figures(tmp_path / "ss_1v08_85.json", dict(case("ideal"), corner="tt_1v20_27"))
    assert model.main(["--corner", "ss_1v08_85"]) == 1


def test_command_line_needs_one_source():
    assert run_cli("--fin", "9.1e6").returncode != 0
