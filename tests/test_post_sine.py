# ==============================================================================
# test_post_sine.py   known-answer tests of the sine post script
# ==============================================================================

import math
import os

import numpy as np
import pytest

from chain_records import garble, write_codes
from meadow.post import sine
import post_runs
from post_runs import figure


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WARM_UP = [0, 255] * (sine.WARM_UP // 2)


def quantised_sine(amplitude=0.8913):
    n = np.arange(sine.RECORD)
    x = 128 + 128 * amplitude * np.sin(2 * np.pi * sine.SIGNAL_BIN * n / sine.RECORD + 0.3)
    return np.clip(np.floor(x), 0, 255).astype(int)


def expected_sndr(codes):
    # signal power from its bin, noise as the rest of the variance
    codes = np.asarray(codes, dtype=float)
    signal = 2 * abs(np.fft.fft(codes)[sine.SIGNAL_BIN]) ** 2 / codes.size ** 2
    return 10 * math.log10(signal / (np.var(codes) - signal))


def run(path, capsys):
    status = sine.main(["sine", str(path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def run_module(directory, cwd=ROOT):
    return post_runs.run_module("meadow.post.sine", directory, cwd)


def printed_codes(output):
    lines = [line for line in output.splitlines() if line.startswith("codes:")]
    assert len(lines) == 1
    return [int(code) for code in lines[0].split()[1:]]


def assert_fails(status, out, err, text=""):
    assert status != 0
    assert "sndr_db" not in out
    assert text in err


@pytest.fixture
def record(tmp_path):
    return tmp_path / "sine.dat"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(record, capsys):
    codes = quantised_sine()
    status, out, _ = run(write_codes(record, WARM_UP + list(codes)), capsys)
    assert status == 0
    assert printed_codes(out) == list(codes)
    assert expected_sndr(codes) == pytest.approx(48.9, abs=0.3)
    assert figure(out, "sndr_db") == pytest.approx(expected_sndr(codes), abs=0.01)


def test_half_amplitude_reads_6_db_lower(record, capsys):
    # quantisation noise stays, so the signal alone moves the figure
    full = quantised_sine()
    half = quantised_sine(0.8913 / 2)
    run(write_codes(record, WARM_UP + list(full)), capsys)
    status, out, _ = run(write_codes(record, WARM_UP + list(half)), capsys)
    assert status == 0
    assert figure(out, "sndr_db") == pytest.approx(expected_sndr(half), abs=0.01)
    assert expected_sndr(full) - expected_sndr(half) == pytest.approx(6.0, abs=1.5)


def test_record_one_sample_late_is_read_as_written(record, capsys):
    # one more warm-up code shifts every code of the record by one sample
    codes = quantised_sine()
    status, out, _ = run(write_codes(record, WARM_UP + [128] + list(codes)), capsys)
    assert status == 0
    assert printed_codes(out) == [128] + list(codes[:-1])


def test_through_signoff_dir(record):
    codes = quantised_sine()
    write_codes(record, WARM_UP + list(codes))
    result = run_module(record.parent)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "sndr_db") == pytest.approx(expected_sndr(codes), abs=0.01)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_missing_record_fails(record, capsys):
    assert_fails(*run(record, capsys), "no such file")


def test_missing_record_through_signoff_dir_fails(tmp_path):
    result = run_module(tmp_path)
    assert_fails(result.returncode, result.stdout, result.stderr, "no such file")


def test_record_in_working_folder_is_not_read(record):
    write_codes(record, WARM_UP + list(quantised_sine()))
    result = run_module(None, cwd=record.parent)
    assert_fails(result.returncode, result.stdout, result.stderr, "SIGNOFF_DIR is not set")


def test_garbled_line_fails(record, capsys):
    write_codes(record, WARM_UP + list(quantised_sine()))
    assert_fails(*run(garble(record), capsys), "not a number")


def test_short_line_fails(record, capsys):
    write_codes(record, WARM_UP + list(quantised_sine()))
    assert_fails(*run(garble(record, short=True), capsys), "fields")


@pytest.mark.parametrize("vector", ["v(clk)", "v(d3)", "v(dv)"])
def test_missing_vector_fails(record, capsys, vector):
    write_codes(record, WARM_UP + list(quantised_sine()), drop=(vector,))
    assert_fails(*run(record, capsys), "missing vectors")


def test_short_record_fails(record, capsys):
    write_codes(record, WARM_UP + list(quantised_sine())[:-1])
    expected = len(WARM_UP) + sine.RECORD
    assert_fails(*run(record, capsys), f"{expected - 1} codes, expected {expected}")


def test_empty_record_fails(record, capsys):
    record.write_text("")
    assert_fails(*run(record, capsys), "no data rows")


def test_code_not_flagged_valid_fails(record, capsys):
    # DV still low for the first code of the record
    codes = WARM_UP + list(quantised_sine())
    valid = [n > len(WARM_UP) for n in range(len(codes))]
    write_codes(record, codes, valid=valid)
    assert_fails(*run(record, capsys), "1 codes of the record not flagged valid by DV")
