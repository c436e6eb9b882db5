# ==============================================================================
# test_ramp.py   known-answer tests of the model bench's transistor ramp
# ==============================================================================

import numpy as np
import pytest

from chain_records import garble, write_codes
from meadow import chain, ramp
from post_runs import figure


# the ramp's levels sit at the centres of these codes
CENTRES = 2 + 4 * np.arange(ramp.POINTS)
WARM_UP = [int(CENTRES[0])] * ramp.WARM_UP


def printed_codes(output):
    lines = [line for line in output.splitlines() if line.startswith("ramp codes:")]
    assert len(lines) == 1
    return [int(code) for code in lines[0].split()[2:]]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A bench folder whose deck run writes the given codes, or nothing."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    decks = []

    def simulate(codes=None, spoil=None, valid=None):
        def run_deck(name, body):
            decks.append((name, body))
            if codes is not None:
                path = write_codes(tmp_path / ramp.FILE, codes, valid=valid)
                if spoil:
                    spoil(path)
            return ""
        monkeypatch.setattr(chain, "run_deck", run_deck)
        return decks

    return simulate


def run(capsys, argv=("ramp",)):
    status = ramp.main(list(argv))
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def assert_fails(status, out, err, text=""):
    assert status != 0
    assert "ramp_error_lsb" not in out
    assert text in err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_levels_at_code_centres():
    levels = ramp.levels()
    assert levels.size == 64
    assert levels[0] * 256 == pytest.approx(2.5 - 128)
    assert np.diff(levels) * 256 == pytest.approx(np.full(63, 4.0))


def test_ideal_converter(bench, capsys):
    decks = bench(WARM_UP + list(CENTRES))
    status, out, _ = run(capsys)
    assert status == 0
    assert printed_codes(out) == list(CENTRES)
    assert figure(out, "ramp_error_lsb") == 0.0
    assert len(decks) == 1 and f"wrdata {ramp.FILE} " in decks[0][1]


@pytest.mark.parametrize("bend", [2, -2])
def test_one_code_bent_by_2_lsb(bench, capsys, bend):
    # a straight-line fit absorbs 1/64 + (x - mean)^2 / spread of the bend
    codes = CENTRES.copy()
    codes[20] += bend
    bench(WARM_UP + list(codes))
    status, out, _ = run(capsys)
    assert status == 0
    assert figure(out, "ramp_error_lsb") == pytest.approx(1.957, abs=5e-4)


def test_report_reads_a_named_record(tmp_path, capsys):
    # +3 at code 10 less what the fit absorbs of it and of the -1 at code 50
    codes = CENTRES.copy()
    codes[50] -= 1
    codes[10] += 3
    ramp.report(write_codes(tmp_path / ramp.FILE, WARM_UP + list(codes)))
    out = capsys.readouterr().out
    assert printed_codes(out) == list(codes)
    assert figure(out, "ramp_error_lsb") == pytest.approx(2.887, abs=5e-4)


# ------------------------------------------------------------------------------
# Converters that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, codes", [
    ("dead", np.full(64, 128)),
    ("inverted", CENTRES[::-1].copy()),
    ("half gain", 64 + CENTRES // 2),
])
def test_wrong_gain_fails(bench, capsys, name, codes):
    bench(WARM_UP + list(codes))
    assert_fails(*run(capsys), "fitted gain")


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_code_not_flagged_valid_fails(bench, capsys):
    # DV falls for the last two points of the ramp
    codes = WARM_UP + list(CENTRES)
    bench(codes, valid=[n < len(codes) - 2 for n in range(len(codes))])
    assert_fails(*run(capsys), "2 codes of the ramp not flagged valid by DV")


def test_no_record_written_fails(bench, capsys):
    bench(None)
    assert_fails(*run(capsys), "no such file")


def test_stale_record_is_not_read(bench, tmp_path, capsys):
    write_codes(tmp_path / ramp.FILE, WARM_UP + list(CENTRES))
    bench(None)
    assert_fails(*run(capsys), "no such file")


def test_record_in_working_folder_is_not_read(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path / ramp.FILE, WARM_UP + list(CENTRES))
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(*run(capsys), "SIGNOFF_DIR is not set")


def test_named_record_is_refused(tmp_path, capsys):
    path = write_codes(tmp_path / ramp.FILE, WARM_UP + list(CENTRES))
    assert_fails(*run(capsys, ("ramp", str(path))), "takes no arguments")


def test_garbled_record_fails(bench, capsys):
    bench(WARM_UP + list(CENTRES), spoil=garble)
    assert_fails(*run(capsys), "not a number")


def test_record_with_a_short_line_fails(bench, capsys):
    bench(WARM_UP + list(CENTRES), spoil=lambda path: garble(path, short=True))
    assert_fails(*run(capsys), "fields")


def test_short_record_fails(bench, capsys):
    bench(WARM_UP + list(CENTRES)[:-1])
    expected = ramp.WARM_UP + ramp.POINTS
    assert_fails(*run(capsys), f"{expected - 1} codes, expected {expected}")


def test_missing_vector_fails(tmp_path, capsys):
    path = write_codes(tmp_path / ramp.FILE, WARM_UP + list(CENTRES), drop=("v(d0)",))
    with pytest.raises(ValueError, match="missing vectors"):
        ramp.report(path)
    assert "ramp_error_lsb" not in capsys.readouterr().out
