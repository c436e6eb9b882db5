# ==============================================================================
# test_measure.py   known-answer tests of the bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from meadow import measure


N = 4096
BIN = 127


def sine(amplitude=1.0, cycles=BIN, n=N, phase=0.0):
    t = np.arange(n)
    return amplitude * np.sin(2 * np.pi * cycles * t / n + phase)


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(d7) v(dv)\n 0.0 1.2 0.0\n 1e-9 0.0 1.2\n")
    names, data = measure.read_wrdata(path)
    assert names == ["time", "v(d7)", "v(dv)"]
    assert data.shape == (2, 3)
    assert data[1, 0] == 1e-9
    assert data[0, 1] == 1.2 and data[1, 2] == 1.2


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0.0 1.0\n 1e-9\n",
    " time v(a)\n 0.0 1.0\n 1e-9 1.0 2.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9 1.0x\n",
    " time v(a)\n 0.0 nan\n",
    " 0.0 1.0\n 1e-9 2.0\n",
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


# ------------------------------------------------------------------------------
# record_path
# ------------------------------------------------------------------------------

def test_record_path_from_argument_or_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.record_path(["post", "given.dat"], "sine.dat") == "given.dat"
    assert measure.record_path(["post"], "sine.dat") == str(tmp_path / "sine.dat")


def test_record_path_never_falls_back_to_working_folder(tmp_path, monkeypatch):
    (tmp_path / "sine.dat").write_text("time v(clk)\n0 0\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR is not set"):
        measure.record_path(["post"], "sine.dat")
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(ValueError, match="SIGNOFF_DIR is not set"):
        measure.record_path(["post"], "sine.dat")


def test_record_path_refuses_two_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="one record at most"):
        measure.record_path(["post", "a.dat", "b.dat"], "sine.dat")


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_sndr_of_ideal_8_bit_quantiser():
    x = np.floor(128 + 127.5 * sine())
    assert measure.sndr_db(x, BIN) == pytest.approx(49.9, abs=0.3)


def test_sndr_of_known_harmonic_and_noise_floor():
    # fundamental 1, third harmonic 0.01: SNDR 40 dB
    x = sine() + 0.01 * sine(cycles=3 * BIN) + 0.3
    assert measure.sndr_db(x, BIN) == pytest.approx(40.0, abs=0.01)


def test_sndr_counts_nyquist_bin_once():
    # a Nyquist cosine of amplitude 0.01 carries 1e-4 of power against 0.5
    x = sine() + 0.01 * np.cos(np.pi * np.arange(N))
    assert measure.sndr_db(x, BIN) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.01)


def test_harmonic_dbc_direct_and_folded():
    x = sine() + 0.02 * sine(cycles=3 * BIN, phase=0.7) + 0.005 * sine(cycles=2 * BIN)
    assert measure.harmonic_dbc(x, BIN, 3) == pytest.approx(20 * math.log10(0.02), abs=0.01)
    assert measure.harmonic_dbc(x, BIN, 2) == pytest.approx(20 * math.log10(0.005), abs=0.01)

    # 3 x 29 = 87 folds to 128 - 87 = 41 in a 128-point record
    x = sine(cycles=29, n=128) + 0.1 * sine(cycles=41, n=128)
    assert measure.harmonic_dbc(x, 29, 3) == pytest.approx(-20.0, abs=0.01)


def test_spectrum_rejects_bad_records():
    with pytest.raises(ValueError):
        measure.sndr_db(np.array([0.0, 1.0, np.nan, 0.0, 1.0]), 1)
    with pytest.raises(ValueError):
        measure.sndr_db(sine(), N)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(sine(), BIN, 1)


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def test_poly_fit_recovers_cubic():
    x = np.linspace(-0.5, 0.5, 41)
    y = 0.01 - 8.0 * x + 0.3 * x ** 2 - 2.5 * x ** 3
    assert measure.poly_fit(x, y) == pytest.approx([0.01, -8.0, 0.3, -2.5], abs=1e-9)
    assert measure.poly_fit(x, y, order=5)[4:] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_poly_fit_rejects_bad_data():
    with pytest.raises(ValueError):
        measure.poly_fit([0.0, 1.0, 2.0], [0.0, 1.0, 4.0])
    with pytest.raises(ValueError):
        measure.poly_fit([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, np.nan, 9.0, 16.0])
    with pytest.raises(ValueError):
        measure.poly_fit([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0])


def test_hd3_matches_formula_and_fft():
    assert measure.hd3_dbc(8.0, -0.8, 0.4) == pytest.approx(20 * math.log10(0.8 * 0.16 / 32.0))
    assert measure.hd3_dbc(-8.0, 0.8, 0.4) == measure.hd3_dbc(8.0, -0.8, 0.4)

    amplitude = 0.4
    u = amplitude * sine()
    y = 8.0 * u - 0.8 * u ** 3
    # the cubic also shrinks the fundamental by 3/4 a3 A^2
    expected = 20 * math.log10(0.2 * amplitude ** 3 / (8.0 * amplitude - 0.6 * amplitude ** 3))
    assert measure.harmonic_dbc(y, BIN, 3) == pytest.approx(expected, abs=0.01)
    assert measure.hd3_dbc(8.0, -0.8, amplitude) == pytest.approx(expected, abs=0.2)

    with pytest.raises(ValueError):
        measure.hd3_dbc(0.0, 1.0, 0.4)


def test_transfer_error_ignores_gain_and_offset():
    x = np.arange(64, dtype=float)
    codes = np.round(3.0 + 1.0975 * x).astype(int)
    assert measure.transfer_error_lsb(x, codes) <= 0.5 + 1e-9

    bent = codes.copy()
    bent[20] += 2
    assert measure.transfer_error_lsb(x, bent) == pytest.approx(2.0, abs=0.15)
    bent[20] -= 4
    assert measure.transfer_error_lsb(x, bent) == pytest.approx(2.0, abs=0.15)

    volts = x * 3.906e-3
    assert measure.transfer_error_lsb(volts, bent, lsb=3.906e-3) == pytest.approx(
        measure.transfer_error_lsb(x, bent))


def test_transfer_error_rejects_bad_data():
    with pytest.raises(ValueError):
        measure.transfer_error_lsb([0.0, 1.0, 2.0], [0, 1])
    with pytest.raises(ValueError):
        measure.transfer_error_lsb([0.0, 1.0, np.nan], [0, 1, 2])
    for x, codes in [(None, None), ([], []), ([0.0, 1.0, 2.0], ["0", "1", "x"]),
                     ([[0.0, 1.0, 2.0]], [[0, 1, 2]]), ([1.0, 1.0, 1.0], [0, 1, 2]),
                     ([0.0, 1.0, np.inf], [0, 1, 2])]:
        with pytest.raises(ValueError):
            measure.transfer_error_lsb(x, codes)


# levels of the model bench's ramp, at code centres 4 codes apart
RAMP_CODES = 2 + 4 * np.arange(64)
RAMP_LSB = 1.0 / 256
RAMP = (RAMP_CODES + 0.5 - 128) * RAMP_LSB


def hat(x, row, column):
    """Element of the straight-line fit's hat matrix: the fitted value at row
    moves by this much per unit deviation at column."""
    x = np.asarray(x, dtype=float)
    spread = np.sum((x - x.mean()) ** 2)
    return 1.0 / x.size + (x[row] - x.mean()) * (x[column] - x.mean()) / spread


def test_transfer_error_of_ideal_quantiser():
    # 16 points a code, each 1/32 LSB past a step: 0.5 - 1/32 from the line
    x = np.arange(-128, 128, 1 / 16) + 1 / 32
    codes = np.floor(x) + 128
    assert measure.transfer_error_lsb(x, codes) == pytest.approx(0.5 - 1 / 32, abs=2e-3)

    # the ramp's levels lie at code centres
    assert measure.transfer_error_lsb(RAMP, RAMP_CODES, lsb=RAMP_LSB) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bend", [2, -2])
def test_transfer_error_of_one_bent_code(bend):
    codes = RAMP_CODES.copy()
    codes[20] += bend
    expected = 2.0 * (1.0 - hat(RAMP, 20, 20))
    assert expected == pytest.approx(1.957, abs=1e-3)
    assert measure.transfer_error_lsb(RAMP, codes, lsb=RAMP_LSB) == pytest.approx(expected, abs=1e-6)


def test_transfer_error_takes_the_worst_code_in_both_orders():
    # codes 10 and 53 lie equally far either side of the centre
    larger = 3.0 * (1.0 - hat(RAMP, 10, 10)) - 1.0 * hat(RAMP, 10, 53)
    assert larger == pytest.approx(2.895, abs=1e-3)
    for small, large in [(10, 53), (53, 10)]:
        codes = RAMP_CODES.copy()
        codes[small] += 1
        codes[large] += 3
        assert measure.transfer_error_lsb(RAMP, codes, lsb=RAMP_LSB) == pytest.approx(larger, abs=1e-6)


@pytest.mark.parametrize("gain", [0.95, 1.05])
def test_transfer_error_accepts_gain_within_range(gain):
    x = np.arange(-120.0, 120.0, 0.25)
    codes = np.floor(128 + gain * x)
    assert 0.45 < measure.transfer_error_lsb(x, codes) < 0.55


@pytest.mark.parametrize("name, codes", [
    ("dead", np.full(64, 128)),
    ("stuck at zero", np.zeros(64)),
    ("inverted", RAMP_CODES[::-1].copy()),
    ("half gain", 64 + RAMP_CODES // 2),
    ("double gain", np.clip(2 * RAMP_CODES - 128, 0, 255)),
    ("gain 0.85", np.round(128 + 0.85 * (RAMP_CODES - 128))),
    ("gain 1.15", np.round(128 + 1.15 * (RAMP_CODES - 128))),
])
def test_transfer_error_refuses_wrong_gain(name, codes):
    with pytest.raises(ValueError, match="fitted gain"):
        measure.transfer_error_lsb(RAMP, codes, lsb=RAMP_LSB)


def test_transfer_error_refuses_gain_just_past_the_edge():
    # rounding lifts a gain of 1.1 to a fitted 1.1013
    x = np.arange(64, dtype=float)
    with pytest.raises(ValueError, match="1.1013"):
        measure.transfer_error_lsb(x, np.round(3.0 + 1.1 * x))


def test_transfer_error_refuses_wrong_lsb():
    # volts read as if 1 LSB were twice its size give a gain of 2
    with pytest.raises(ValueError, match="fitted gain"):
        measure.transfer_error_lsb(RAMP, RAMP_CODES, lsb=2 * RAMP_LSB)
    with pytest.raises(ValueError, match="fitted gain"):
        measure.transfer_error_lsb(RAMP, RAMP_CODES, lsb=-RAMP_LSB)


# ------------------------------------------------------------------------------
# Digital outputs
# ------------------------------------------------------------------------------

def test_bus_codes_msb_first_and_interpolated():
    times = np.array([0.0, 10.0, 20.0])
    msb = np.array([0.0, 1.2, 1.2])
    lsb = np.array([1.2, 1.2, 0.0])
    codes = measure.bus_codes(times, [msb, lsb], [0.0, 4.0, 6.0, 10.0, 16.0], 0.6)
    assert list(codes) == [1, 1, 3, 3, 2]
    assert codes.dtype.kind == "i"


def test_bus_codes_rejects_bad_input():
    times = np.array([0.0, 10.0, 20.0])
    with pytest.raises(ValueError):
        measure.bus_codes(times, [np.array([0.0, 1.0])], [5.0], 0.5)
    with pytest.raises(ValueError):
        measure.bus_codes(times, [np.zeros(3)], [25.0], 0.5)
    with pytest.raises(ValueError):
        measure.bus_codes(times, [np.array([0.0, np.nan, 1.0])], [5.0], 0.5)


def test_wake_takes_later_of_dv_and_settling():
    times = np.arange(10) * 50e-9
    release = 20e-9

    # code settles before DV: DV decides
    codes = [0, 0, 90, 100, 100, 100, 100, 100, 100, 100]
    dv = [0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert measure.wake_ns(times, codes, dv, release, 100) == pytest.approx(300 - 20)

    # code settles after DV: the last bad code decides
    codes = [0, 0, 90, 100, 100, 100, 100, 97, 100, 100]
    assert measure.wake_ns(times, codes, dv, release, 100) == pytest.approx(350 - 20)

    # within tolerance counts as settled, either side
    codes = [0, 0, 90, 100, 100, 100, 100, 101, 99, 100]
    assert measure.wake_ns(times, codes, dv, release, 100) == pytest.approx(300 - 20)
    assert measure.wake_ns(times, codes, dv, release, 100, tolerance=0) == pytest.approx(400 - 20)


def test_wake_rejects_dv_never_high():
    with pytest.raises(ValueError):
        measure.wake_ns([0.0, 1.0], [5, 5], [0, 0], 0.0, 5)
    with pytest.raises(ValueError):
        measure.wake_ns([0.0, 1.0], [5, 5, 5], [0, 1], 0.0, 5)


def test_flagged_bad_counts_only_valid_codes():
    codes = [50, 40, 100, 98, 102, 101, 99]
    dv = [0, 0, 1, 1, 1, 1, 1]
    assert measure.flagged_bad(codes, dv, 100) == 2
    assert measure.flagged_bad(codes, dv, 100, tolerance=2) == 0
    assert measure.flagged_bad(codes, [1] * 7, 100) == 4
    with pytest.raises(ValueError):
        measure.flagged_bad([1, 2], [1], 1)


def test_edges_interpolated_and_ordered():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 0.0, 1.2, 1.2, 0.3, 0.0])
    rises, falls = measure.edges(times, signal, 0.6)
    assert rises == pytest.approx([1.5])
    assert falls == pytest.approx([3.0 + 0.6 / 0.9])
    rises, falls = measure.edges(times, 1.2 - signal, 0.6)
    assert falls == pytest.approx([1.5])
    assert rises == pytest.approx([3.0 + 0.6 / 0.9])
    with pytest.raises(ValueError):
        measure.edges(times, signal[:-1], 0.6)
    with pytest.raises(ValueError):
        measure.edges(times[::-1], signal, 0.6)


def test_ideal_code_of_known_inputs():
    lsb = 1.0 / 256
    assert measure.ideal_code(124.5 * lsb, 0.5) == 252
    assert measure.ideal_code(-124.5 * lsb, 0.5) == 3
    assert measure.ideal_code(-123.5 * lsb, 0.5) == 4
    assert measure.ideal_code(0.5 * lsb, 0.5) == 128
    assert measure.ideal_code(-0.5 * lsb, 0.5) == 127
    # half the reference doubles the code step
    assert measure.ideal_code(0.2, 0.5) == 179
    assert measure.ideal_code(0.2, 0.25) == 230
    for vin, vref in [(0.5, 0.5), (-0.51, 0.5), (0.1, 0.0), (math.nan, 0.5)]:
        with pytest.raises(ValueError):
            measure.ideal_code(vin, vref)


def test_release_wake_takes_later_of_dv_and_next_right_code():
    times = 100e-9 + np.arange(10) * 50e-9
    release = 20e-9

    # codes right before DV: the first read after the DV rise
    codes = [0, 0, 90, 100, 100, 100, 100, 100, 100, 100]
    assert measure.release_wake_ns(times, codes, release, 100, 378e-9) == pytest.approx(380)
    assert measure.release_wake_ns(times, codes, release, 100, 350e-9) == pytest.approx(330)

    # a wrong code after DV: the read that follows it
    codes = [0, 0, 90, 100, 100, 100, 100, 97, 100, 100]
    assert measure.release_wake_ns(times, codes, release, 100, 350e-9) == pytest.approx(480)

    # within tolerance counts as right, on either side
    codes = [0, 0, 90, 100, 100, 100, 100, 101, 99, 100]
    assert measure.release_wake_ns(times, codes, release, 100, 350e-9) == pytest.approx(330)
    assert measure.release_wake_ns(times, codes, release, 100, 350e-9,
                                   tolerance=0) == pytest.approx(530)


def test_release_wake_and_flagged_take_a_code_for_each_read():
    times = 100e-9 + np.arange(8) * 50e-9
    expected = [10, 200, 10, 200, 10, 200, 10, 200]
    codes = [0, 0, 10, 203, 10, 200, 11, 199]
    dv = [0, 0, 0, 1, 1, 1, 1, 1]
    # 203 against 200 read at 250 ns; the next read is at 300 ns
    assert measure.release_wake_ns(times, codes, 20e-9, expected, 200e-9) == pytest.approx(280)
    assert measure.flagged_bad(codes, dv, expected) == 1
    with pytest.raises(ValueError, match="from 200"):
        measure.release_wake_ns(times, codes[:-1] + [197], 20e-9, expected, 200e-9)
    with pytest.raises(ValueError):
        measure.release_wake_ns(times, codes, 20e-9, expected[:-1], 200e-9)


def test_release_wake_rejects_unsettled_and_bad_input():
    times = np.arange(4) * 50e-9
    with pytest.raises(ValueError):
        measure.release_wake_ns(times, [5, 5, 5, 8], 0.0, 5, 10e-9)
    with pytest.raises(ValueError):
        measure.release_wake_ns(times, [5, 5, 5, 5], 0.0, 5, 200e-9)
    with pytest.raises(ValueError):
        measure.release_wake_ns(times, [5, 5, 5, 5], 60e-9, 5, 10e-9)
    with pytest.raises(ValueError):
        measure.release_wake_ns(times, [5, 5, 5], 0.0, 5, 10e-9)
    with pytest.raises(ValueError):
        measure.release_wake_ns(times[::-1], [5, 5, 5, 5], 0.0, 5, 10e-9)


def test_worst_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == 2.0
    assert measure.worst([2.0, -3.0, 1.0]) == 2.0
    assert measure.worst([1.0, -3.0, 2.0], key="min") == -3.0
    assert measure.worst([-3.0, 1.0, 2.0], key="min") == -3.0
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        measure.worst([1.0], key="mean")


# ------------------------------------------------------------------------------
# Fine flash count of the clocked front end
# ------------------------------------------------------------------------------

def test_fine_flash_ideal_count():
    from meadow.post.stage_gain import ideal_count
    step = 31.25e-3
    out = np.array([-1.0, -0.46, -0.01, 0.01, 0.2, 0.47, 1.0])
    assert list(ideal_count(out, step)) == [0, 1, 15, 16, 22, 31, 31]


def test_fine_flash_count_reads_after_the_rise():
    from meadow.post.stage_gain import flash_count
    times = np.array([0.0, 5e-9, 6e-9, 20e-9, 30e-9])
    early = np.array([0.0, 0.0, 1.2, 1.2, 1.2])
    late = np.array([0.0, 0.0, 0.0, 0.0, 1.2])
    counts = flash_count(times, [early, late, late], np.array([1e-9]), 0.6)
    assert list(counts) == [1]


# ------------------------------------------------------------------------------
# Power-down edges of the wake record
# ------------------------------------------------------------------------------

def test_pd_edges_in_order(tmp_path):
    from meadow import chain
    times = np.linspace(0, 3e-6, 3001)
    pd = np.where((times < 183e-9) | ((times >= 1500e-9) & (times < 1587e-9)), 1.2, 0.0)
    path = tmp_path / "wake.dat"
    with open(path, "w") as out:
        out.write("time v(pd)\n")
        for t, v in zip(times, pd):
            out.write(f"{t:.6e} {v:.6e}\n")
    releases, entries = chain.read_pd_edges(path)
    assert releases == pytest.approx([183e-9, 1587e-9], abs=1.1e-9)
    assert entries == pytest.approx([1500e-9], abs=1.1e-9)


def test_pd_edges_need_pd(tmp_path):
    from meadow import chain
    path = tmp_path / "wake.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        chain.read_pd_edges(path)


def test_traces_and_environment(tmp_path, monkeypatch):
    path = tmp_path / "record.dat"
    path.write_text("time V(OUT)\n0 0.25\n1e-9 0.5\n")
    trace = measure.traces(str(path))
    assert list(trace("v(out)")) == [0.25, 0.5]
    with pytest.raises(ValueError, match="column v\\(in\\) missing"):
        trace("v(in)")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert measure.environment("SIGNOFF_VDD") == 1.08
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ValueError, match="SIGNOFF_VDD is not set"):
        measure.environment("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "garbled")
    with pytest.raises(ValueError):
        measure.environment("SIGNOFF_VDD")
