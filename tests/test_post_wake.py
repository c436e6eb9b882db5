# ==============================================================================
# test_post_wake.py   known-answer tests of the wake post script
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from meadow.post import wake
from chain_records import steps, write_columns
from post_runs import figure


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD        = 1.2
PERIOD     = 50e-9
FIRST_FALL = 35e-9
STEP       = 0.5e-9
DELAY      = 0.5e-9     # clock fall to register output
END        = 2770e-9
RELEASES   = (183e-9, 1537e-9)
ENTRIES    = (1445e-9,)
LSB        = 1.0 / 256
CODE       = 252
VIN        = (CODE - 127.5) * LSB


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
# Every event lies on the time grid and its edge spans one step either side,
# so each crossing falls exactly on the event.

def falls(end=END):
    return FIRST_FALL + PERIOD * np.arange(int((end - FIRST_FALL) / PERIOD) + 1)


def clock(times):
    events = []
    for fall in falls(times[-1]):
        events += [(fall, 0.0), (fall + PERIOD / 2, VDD)]
    return steps(times, events, VDD)


def logic_dv(fall, releases, entries):
    """DV of the control logic at a clock fall: the 16th fall after release."""
    started = [release for release in releases if release < fall]
    if not started:
        return False
    release = max(started)
    if any(release < entry < fall for entry in entries):
        return False
    return np.count_nonzero((falls() > release) & (falls() <= fall)) >= 16


def schedule(*pieces):
    """Code at a fall from (from_time, code) pieces, the last one begun."""
    def code_at(fall):
        return [code for start, code in pieces if start <= fall][-1]
    return code_at


def settling(settle=400e-9, wrong=0, right=CODE):
    return schedule((0.0, wrong), (RELEASES[0] + settle, right), (ENTRIES[0], wrong),
                    (RELEASES[1] + settle, right))


def write_record(path, code_at=None, dv_at=None, dv_events=(), releases=RELEASES,
                 entries=ENTRIES, vin=VIN, vref=0.5, end=END, drop=(), input_step=0.0):
    code_at = code_at or settling()
    times = np.arange(0.0, end + STEP / 2, STEP)
    fall_times = falls(end)

    pd_events = [(time, 0.0) for time in releases] + [(time, VDD) for time in entries]
    codes = [(fall + DELAY, code_at(fall)) for fall in fall_times]
    dv = [(fall + DELAY, VDD * (dv_at or (lambda f: logic_dv(f, releases, entries)))(fall))
          for fall in fall_times]
    dv += [(entry + DELAY, 0.0) for entry in entries] + list(dv_events)

    columns = {"time": times, "v(clk)": clock(times), "v(pd)": steps(times, pd_events, VDD)}
    for bit in range(7, -1, -1):
        columns[f"v(d{bit})"] = steps(times, [(t, VDD * ((c >> bit) & 1)) for t, c in codes], 0.0)
    columns["v(dv)"] = steps(times, dv, 0.0)
    vcm = 0.6
    columns["v(inps)"] = vcm + vin / 2 + input_step * (times > 1e-6)
    columns["v(inns)"] = np.full(times.size, vcm - vin / 2)
    columns["v(refps)"] = np.full(times.size, vcm + vref / 2)
    columns["v(refns)"] = np.full(times.size, vcm - vref / 2)
    columns["v(xadc.vlk)"] = np.full(times.size, 0.45)

    return write_columns(path, columns, drop)


def run(path, capsys):
    status = wake.main(["wake", str(path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def release_lines(output):
    return [line for line in output.splitlines() if line.startswith("release at")]


@pytest.fixture
def record(tmp_path):
    return tmp_path / "wake.dat"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(record, capsys):
    # DV rises at the 16th fall after each release (935 and 2335 ns) and is
    # first read 20 ns later
    status, out, _ = run(write_record(record), capsys)
    assert status == 0
    lines = release_lines(out)
    assert len(lines) == 2
    assert "release at 183.0 ns from the power-down the record starts in: wake 772.0 ns" \
        in lines[0]
    assert "release at 1537.0 ns after 92.0 ns of power-down: wake 818.0 ns" in lines[1]
    for line in lines:
        assert "settled code 252, expected code 252, 0 flagged codes" in line
    assert "expected code 252" in out.splitlines()[0]
    codes = [line for line in out.splitlines() if line.startswith("codes:")]
    assert len(codes) == 2
    # 25 reads each, the first 22 and 18 ns after the releases
    assert codes[0].split()[1:] == ["0"] * 8 + ["252"] * 17
    assert codes[1].split()[1:] == ["0"] * 9 + ["252"] * 16
    assert figure(out, "wake_ns") == pytest.approx(818.0, abs=0.05)
    assert figure(out, "flagged_codes") == 0


def test_through_signoff_dir(record):
    write_record(record)
    environment = dict(os.environ, SIGNOFF_DIR=str(record.parent), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "meadow.post.wake"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "wake_ns") == pytest.approx(818.0, abs=0.05)


def test_codes_settling_after_dv_decide(record, capsys):
    # 3 LSB off until the read at 1105 ns, right from 1155 ns
    code_at = schedule((0.0, 0), (583e-9, 255), (1100e-9, CODE), (ENTRIES[0], 0), (1937e-9, CODE))
    status, out, _ = run(write_record(record, code_at), capsys)
    assert status == 0
    lines = release_lines(out)
    assert "wake 972.0 ns" in lines[0] and "4 flagged codes" in lines[0]
    assert "wake 818.0 ns" in lines[1] and "0 flagged codes" in lines[1]
    assert figure(out, "wake_ns") == pytest.approx(972.0, abs=0.05)
    assert figure(out, "flagged_codes") == 4


def test_worst_release_second(record, capsys):
    # 3 LSB off until the read at 2455 ns, right from 2505 ns
    code_at = schedule((0.0, 0), (583e-9, CODE), (ENTRIES[0], 0), (1937e-9, 255),
                       (2450e-9, CODE))
    status, out, _ = run(write_record(record, code_at), capsys)
    assert status == 0
    lines = release_lines(out)
    assert "wake 772.0 ns" in lines[0] and "0 flagged codes" in lines[0]
    assert "wake 968.0 ns" in lines[1] and "3 flagged codes" in lines[1]
    assert figure(out, "wake_ns") == pytest.approx(968.0, abs=0.05)
    assert figure(out, "flagged_codes") == 3


def test_dv_glitch_reads_the_later_wake(record, capsys):
    # A glitch read at 417 ns once stood for a wake of 1067 ns. Here DV is
    # high for the read at 605 ns, the codes are 12 LSB off until 1205 ns,
    # and the release at 188 ns is caught by the fall at 235 ns.
    releases = (188e-9, RELEASES[1])
    code_at = schedule((0.0, 0), (400e-9, 240), (1200e-9, CODE), (ENTRIES[0], 0),
                       (1937e-9, CODE))

    def dv_at(fall):
        return logic_dv(fall, releases, ENTRIES) or abs(fall - 585e-9) < 1e-12

    status, out, _ = run(write_record(record, code_at, dv_at, releases=releases), capsys)
    assert status == 0
    lines = release_lines(out)
    assert "wake 1067.0 ns" in lines[0]
    # the glitch read and the five reads from 1005 to 1205 ns
    assert "6 flagged codes" in lines[0]
    assert figure(out, "wake_ns") == pytest.approx(1067.0, abs=0.05)
    assert figure(out, "flagged_codes") == 6


def test_dv_glitch_with_settled_codes_reads_the_dv_rise(record, capsys):
    # the same glitch with codes right from 583 ns: DV decides at 1005 ns
    releases = (188e-9, RELEASES[1])

    def dv_at(fall):
        return logic_dv(fall, releases, ENTRIES) or abs(fall - 585e-9) < 1e-12

    status, out, _ = run(write_record(record, dv_at=dv_at, releases=releases), capsys)
    assert status == 0
    lines = release_lines(out)
    assert "wake 817.0 ns" in lines[0] and "0 flagged codes" in lines[0]
    assert figure(out, "wake_ns") == pytest.approx(818.0, abs=0.05)


def test_dv_drop_between_reads_counts(record, capsys):
    # DV low from 990 to 1000 ns, between the reads at 955 and 1005 ns
    status, out, _ = run(write_record(record, dv_events=[(990e-9, 0.0), (1000e-9, VDD)]),
                         capsys)
    assert status == 0
    assert "wake 822.0 ns" in release_lines(out)[0]
    assert figure(out, "wake_ns") == pytest.approx(822.0, abs=0.05)


def test_one_lsb_off_is_settled(record, capsys):
    status, out, _ = run(write_record(record, settling(right=CODE + 1)), capsys)
    assert status == 0
    assert "settled code 253, expected code 252, 0 flagged codes" in release_lines(out)[0]
    assert figure(out, "flagged_codes") == 0


def test_two_lsb_off_while_valid_is_flagged(record, capsys):
    # 254 for the reads at 955 and 1005 ns, then 252
    code_at = schedule((0.0, 0), (583e-9, 254), (1000e-9, CODE), (ENTRIES[0], 0),
                       (1937e-9, CODE))
    status, out, _ = run(write_record(record, code_at), capsys)
    assert status == 0
    assert "wake 872.0 ns" in release_lines(out)[0]
    assert figure(out, "flagged_codes") == 2


def test_other_side_of_the_scale(record, capsys):
    # centre of code 3, C = 0 and a residue of -12.5 LSB
    vin = (3 - 127.5) * LSB
    status, out, _ = run(write_record(record, settling(right=3), vin=vin), capsys)
    assert status == 0
    assert "expected code 3" in out
    assert figure(out, "wake_ns") == pytest.approx(818.0, abs=0.05)


# ------------------------------------------------------------------------------
# Converters that must fail
# ------------------------------------------------------------------------------

def assert_fails(status, out, err, text=""):
    assert status != 0
    assert "wake_ns" not in out and "flagged_codes" not in out
    assert text in err


def test_stuck_converter_fails(record, capsys):
    status, out, err = run(write_record(record, schedule((0.0, 128))), capsys)
    assert_fails(status, out, err, "never come within 1 LSB of code 252")


def test_two_lsb_off_settled_fails(record, capsys):
    status, out, err = run(write_record(record, settling(right=CODE + 2)), capsys)
    assert_fails(status, out, err, "never come within 1 LSB of code 252")
    status, out, err = run(write_record(record, settling(right=CODE - 2)), capsys)
    assert_fails(status, out, err, "never come within 1 LSB of code 252")


def test_swapped_input_fails(record, capsys):
    # the codes of code 252 against an input that calls for code 3
    status, out, err = run(write_record(record, vin=-VIN), capsys)
    assert_fails(status, out, err, "of code 3")


def test_half_reference_fails(record, capsys):
    status, out, err = run(write_record(record, vref=0.25), capsys)
    assert_fails(status, out, err, "outside the full scale")


def test_dv_never_high_fails(record, capsys):
    status, out, err = run(write_record(record, dv_at=lambda fall: False), capsys)
    assert_fails(status, out, err, "DV is low")


def test_release_ending_early_fails(record, capsys):
    # DV rises at 2335 ns, the record ends with two codes after it
    status, out, err = run(write_record(record, end=2420e-9), capsys)
    assert_fails(status, out, err)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path, capsys):
    status, out, err = run(tmp_path / "wake.dat", capsys)
    assert_fails(status, out, err, "no such file")


def test_missing_record_through_signoff_dir_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "meadow.post.wake"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout


@pytest.mark.parametrize("vector", ["v(dv)", "v(pd)", "v(d3)", "v(inns)", "v(refps)", "v(clk)"])
def test_missing_vector_fails(record, capsys, vector):
    status, out, err = run(write_record(record, drop=(vector,)), capsys)
    assert_fails(status, out, err)


def test_garbled_line_fails(record, capsys):
    write_record(record)
    lines = record.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    status, out, err = run(record, capsys)
    assert_fails(status, out, err, "not a number")


def test_short_line_fails(record, capsys):
    write_record(record)
    lines = record.read_text().splitlines()
    lines[3000] = " ".join(lines[3000].split()[:-1])
    record.write_text("\n".join(lines) + "\n")
    status, out, err = run(record, capsys)
    assert_fails(status, out, err, "fields")


def test_one_release_fails(record, capsys):
    status, out, err = run(write_record(record, releases=RELEASES[:1], entries=()), capsys)
    assert_fails(status, out, err, "1 PD releases")


def test_moving_input_fails(record, capsys):
    status, out, err = run(write_record(record, input_step=2e-3), capsys)
    assert_fails(status, out, err, "input moves")
