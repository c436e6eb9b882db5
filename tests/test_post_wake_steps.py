# ==============================================================================
# test_post_wake_steps.py   known-answer tests of the staircase wake post script
# ==============================================================================

import numpy as np
import pytest

from meadow.post import wake_steps
from chain_records import steps, write_columns
from post_runs import figure, run_module


VDD        = 1.2
PERIOD     = 50e-9
FIRST_FALL = 25e-9
STEP       = 0.5e-9
DELAY      = 0.5e-9     # clock fall to register output
END        = 2720e-9
RELEASE    = 110e-9
LEVELS     = (0.400, -0.280, 0.090, -0.460)
SETTLED    = (230, 56, 151, 9)


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
# As in the deck, level k % 4 stands at sampling fall k: each level starts
# 10 ns after a fall. PD rises with the supplies, as the deck's does. Every event lies on the time grid and its edge spans
# one step either side, so each crossing falls exactly on the event.

def falls(end=END):
    return FIRST_FALL + PERIOD * np.arange(int((end - FIRST_FALL) / PERIOD) + 1)


def logic_dv(fall, release=RELEASE):
    """DV of the control logic at a clock fall: the 16th fall after release."""
    return np.count_nonzero((falls() > release) & (falls() <= fall)) >= 16


def settled_codes(levels=SETTLED):
    """Each sample's settled code, 0 before the release."""
    def code_at(k, fall):
        return levels[k % len(levels)] if fall > RELEASE + 400e-9 else 0
    return code_at


def write_record(path, code_at=None, dv_at=None, levels=LEVELS, releases=(RELEASE,),
                 entries=(), vref=0.5, end=END, drop=()):
    code_at = code_at or settled_codes()
    dv_at = dv_at or logic_dv
    times = np.arange(0.0, end + STEP / 2, STEP)
    fall_times = falls(end)

    clock = []
    for fall in fall_times:
        clock += [(fall, 0.0), (fall + PERIOD / 2, VDD)]
    pd_events = [(10e-9, VDD)] + [(time, 0.0) for time in releases] + \
        [(time, VDD) for time in entries]
    # sample k's code leaves the register at fall k + 2
    codes = [(fall_times[k + 2] + DELAY, code_at(k, fall_times[k]))
             for k in range(fall_times.size - 2)]
    dv = [(fall + DELAY, VDD * dv_at(fall)) for fall in fall_times]
    vin = steps(times, [(fall + 10e-9, levels[(k + 1) % len(levels)])
                        for k, fall in enumerate(fall_times)], levels[0])

    columns = {"time": times, "v(clk)": steps(times, clock, VDD),
               "v(pd)": steps(times, pd_events, 0.0)}
    for bit in range(7, -1, -1):
        columns[f"v(d{bit})"] = steps(times, [(t, VDD * ((c >> bit) & 1)) for t, c in codes], 0.0)
    columns["v(dv)"] = steps(times, dv, 0.0)
    vcm = 0.6
    columns["v(inps)"] = vcm + vin / 2
    columns["v(inns)"] = vcm - vin / 2
    columns["v(refps)"] = np.full(times.size, vcm + vref / 2)
    columns["v(refns)"] = np.full(times.size, vcm - vref / 2)
    columns["v(xadc.vlk)"] = np.full(times.size, 0.45)

    return write_columns(path, columns, drop)


def run(path, capsys):
    status = wake_steps.main(["wake_steps", str(path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def level_line(output, millivolts):
    return [line for line in output.splitlines() if line.startswith(f"level {millivolts}")][0]


def late(level, code, until):
    """Settled codes, but code on one level until the fall at until."""
    base = settled_codes()

    def code_at(k, fall):
        if k % 4 == level and RELEASE + 400e-9 < fall <= until:
            return code
        return base(k, fall)
    return code_at


@pytest.fixture
def record(tmp_path):
    return tmp_path / "wake_steps.dat"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(record, capsys):
    # DV rises just after the 16th fall after the release, 875 ns, and is
    # read at 895 ns; the codes are right from the read at 645 ns
    status, out, _ = run(write_record(record), capsys)
    assert status == 0, out
    assert "release at 110.0 ns, last DV rise 875.5 ns" in out
    assert "ideal code 230, settled code 230" in level_line(out, "+400.0")
    assert "ideal code 56, settled code 56" in level_line(out, "-280.0")
    assert "ideal code 151, settled code 151" in level_line(out, "+90.0")
    assert "ideal code 10, settled code 9" in level_line(out, "-460.0")
    assert figure(out, "wake_ns") == pytest.approx(785.0, abs=0.05)
    assert figure(out, "flagged_codes") == 0


def test_through_signoff_dir(record):
    write_record(record)
    result = run_module("meadow.post.wake_steps", record.parent)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "wake_ns") == pytest.approx(785.0, abs=0.05)


def test_code_two_off_after_dv_is_flagged(record, capsys):
    # level -460 mV reads 11 for its samples at 575, 775 and 975 ns, read
    # 120 ns later; the read after the last of them is at 1145 ns, and DV
    # is high for the reads at 895 and 1095 ns
    status, out, _ = run(write_record(record, late(3, 11, 1000e-9)), capsys)
    assert status == 0, out
    assert "settled code 9" in level_line(out, "-460.0")
    assert "read at 1095.0 ns: code 11 against settled 9, flagged valid" in out
    assert "read at 695.0 ns: code 11 against settled 9\n" in out
    assert figure(out, "wake_ns") == pytest.approx(1035.0, abs=0.05)
    assert figure(out, "flagged_codes") == 2


def test_one_lsb_off_is_settled(record, capsys):
    status, out, _ = run(write_record(record, late(0, 231, 2000e-9)), capsys)
    assert status == 0, out
    assert figure(out, "wake_ns") == pytest.approx(785.0, abs=0.05)
    assert figure(out, "flagged_codes") == 0


def test_settled_code_is_the_late_median(record, capsys):
    # +90 mV reads 153 for most of the record and 151 over its last 650 ns
    # (samples from 2125 ns on), so 151 is settled and the record's last
    # 153, sampled at 1925 ns and read at 2045 ns, ends the wake at 2095 ns
    status, out, _ = run(write_record(record, late(2, 153, 2000e-9)), capsys)
    assert status == 0, out
    assert "settled code 151" in level_line(out, "+90.0")
    assert figure(out, "wake_ns") == pytest.approx(1985.0, abs=0.05)
    assert figure(out, "flagged_codes") == 6


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def assert_fails(status, out, err, text=""):
    assert status != 0
    assert "wake_ns" not in out and "flagged_codes" not in out
    assert text in err


def test_unsettled_level_fails(record, capsys):
    # alternating 9 and 12 to the end
    def code_at(k, fall):
        code = settled_codes()(k, fall)
        return code + 3 * ((k // 4) % 2) if k % 4 == 3 else code
    status, out, err = run(write_record(record, code_at), capsys)
    assert_fails(status, out, err, "not settled")


def test_three_levels_fail(record, capsys):
    status, out, err = run(write_record(record, levels=LEVELS[:3]), capsys)
    assert_fails(status, out, err, "3 levels")


def test_second_release_fails(record, capsys):
    status, out, err = run(write_record(record, releases=(RELEASE, 1500e-9),
                                        entries=(1400e-9,)), capsys)
    assert_fails(status, out, err, "2 PD releases")


def test_short_record_fails(record, capsys):
    status, out, err = run(write_record(record, end=2500e-9), capsys)
    assert_fails(status, out, err, "at least 2600 needed")


def test_dv_never_high_fails(record, capsys):
    status, out, err = run(write_record(record, dv_at=lambda fall: False), capsys)
    assert_fails(status, out, err, "DV never rises")


def test_moving_reference_fails(record, capsys):
    write_record(record)
    lines = record.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(refps)")
    fields = lines[2000].split()
    fields[column] = f"{float(fields[column]) + 1e-3:.9e}"
    lines[2000] = " ".join(fields)
    record.write_text("\n".join(lines) + "\n")
    status, out, err = run(record, capsys)
    assert_fails(status, out, err, "reference moves")


@pytest.mark.parametrize("vector", ["v(dv)", "v(pd)", "v(d0)", "v(inps)", "v(refns)", "v(clk)"])
def test_missing_vector_fails(record, capsys, vector):
    status, out, err = run(write_record(record, drop=(vector,)), capsys)
    assert_fails(status, out, err)


def test_missing_record_fails(tmp_path, capsys):
    status, out, err = run(tmp_path / "wake_steps.dat", capsys)
    assert_fails(status, out, err, "no such file")
