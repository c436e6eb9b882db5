# ==============================================================================
# test_ramp.py   known-answer tests of the model bench's transistor ramp
# ==============================================================================

import numpy as np
import pytest

from chain_records import (FIRST_FALL, LATENCY, PERIOD, READ, STEP, VDD, garble, steps,
                           write_codes, write_columns)
from meadow import chain, model, ramp
from post_runs import figure


# the ramp's levels sit at the centres of these codes
CENTRES = 2 + 4 * np.arange(ramp.POINTS)
WARM_UP = [int(CENTRES[0])] * ramp.WARM_UP


def printed_codes(output):
    lines = [line for line in output.splitlines() if line.startswith("ramp codes:")]
    assert len(lines) == 1
    return [int(code) for code in lines[0].split()[2:]]


# ------------------------------------------------------------------------------
# Synthetic node records
# ------------------------------------------------------------------------------

VCM = 0.6

# a front end with alpha 0.75, 1% of stage gain high, offsets and a3
FRONT_END = dict(model.ideal_figures(), corner="tt_1v20_27", alpha=0.75,
                 amp_gain=8.08 / 0.75, amp_a3=-60.0, amp_offset_v=4e-3, top_offset_v=-1e-3)

SAMPLING_LOG = """
tau_low_ps = 61.0
tau_mid_ps = 60.0
tau_high_ps = 61.0
ktc_uv = 310.0
amp_noise_uv = 650.0
"""


def ramp_inputs():
    return np.concatenate([np.full(ramp.WARM_UP, ramp.levels()[0]), ramp.levels()])


def write_nodes(path, inputs, figures=FRONT_END, drop=()):
    """A node record of a front end that behaves exactly as the model.

    The coarse latches set 2 ns after each sampling fall, the top plates and
    outputs hold their residue from 3 ns after it until 2 ns past the CLKF
    rise at 25.5 ns, and the fine latches set 1 ns after that rise.
    """
    checked = model.check_figures(figures)
    count = len(inputs)
    falls = FIRST_FALL + PERIOD * np.arange(count + LATENCY)
    times = np.arange(0.0, falls[-1] + READ + PERIOD / 4 + STEP / 2, STEP)

    coarse = np.sum(inputs[:, None] > checked["coarse_thresholds_v"][None, :], axis=1)
    top = checked["alpha"] * (inputs - checked["dac_levels_v"][coarse]) + checked["top_offset_v"]
    out = checked["amp_offset_v"] + checked["amp_gain"] * top + checked["amp_a3"] * top ** 3

    def held(values):
        events = []
        for n in range(count):
            events += [(falls[n] + 3e-9, values[n]), (falls[n] + 27.5e-9, 0.0)]
        return steps(times, events, 0.0)

    columns = {"time": times}
    columns["v(inp)"] = steps(times, [(fall - 25e-9, VCM + x / 2) for fall, x in zip(falls, inputs)], VCM)
    columns["v(inn)"] = steps(times, [(fall - 25e-9, VCM - x / 2) for fall, x in zip(falls, inputs)], VCM)
    columns["v(vrefp)"] = np.full(times.size, 0.85)
    columns["v(vrefn)"] = np.full(times.size, 0.35)
    clkf = [(fall + 25.5e-9, VDD) for fall in falls] + [(fall + 0.5e-9, 0.0) for fall in falls[1:]]
    columns["v(xadc.clkf)"] = steps(times, clkf, 0.0)
    for name in ("clkc", "ph1", "ph1e", "ph2"):
        columns[f"v(xadc.{name})"] = np.zeros(times.size)
    columns["v(xadc.topp)"] = VCM - held(top) / 2
    columns["v(xadc.topn)"] = VCM + held(top) / 2
    columns["v(xadc.outp)"] = VCM + held(out) / 2
    columns["v(xadc.outn)"] = VCM - held(out) / 2
    columns["v(xadc.vlk)"] = np.full(times.size, 0.45)
    for k in range(14):
        fired = coarse > k
        columns[f"v(xadc.c{k})"] = steps(times, [(falls[n] + 2e-9, VDD * fired[n]) for n in range(count)], 0.0)
    for m in range(31):
        fired = out > checked["fine_thresholds_v"][m]
        columns[f"v(xadc.f{m})"] = steps(times, [(falls[n] + 26.5e-9, VDD * fired[n]) for n in range(count)], 0.0)
    for tap in range(1, 32):
        level = 0.35 + tap * 0.5 / 32
        if tap % 2 and 3 <= tap <= 29:
            columns[f"v(xadc.ct{tap})"] = np.full(times.size, level)
        columns[f"v(xadc.ft{tap})"] = np.full(times.size, level)

    return write_columns(path, columns, drop)


def bench_environment(tmp_path, monkeypatch):
    """The variables that signoff sets for a command, and a figure folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v20_27")
    monkeypatch.setattr(model, "RECORDS", tmp_path / "figures")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A bench folder whose deck runs write the given codes and a node
    record of FRONT_END, or nothing."""
    bench_environment(tmp_path, monkeypatch)
    decks = []

    def simulate(codes=None, spoil=None, figures=FRONT_END, log=SAMPLING_LOG, drop=()):
        def run_deck(name, body):
            decks.append((name, body))
            if name == "sampling":
                return log
            if codes is not None:
                path = write_codes(tmp_path / ramp.FILE, codes)
                write_nodes(tmp_path / ramp.NODES_FILE, ramp_inputs(), figures, drop)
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
    assert [name for name, _ in decks] == ["ramp", "sampling"]
    assert f"wrdata {ramp.FILE} " in decks[0][1]
    assert f"wrdata {ramp.NODES_FILE} " in decks[0][1]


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


def drop_dv(path):
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(dv)")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def test_codes_before_dv_fail(bench, capsys):
    bench(WARM_UP + list(CENTRES), spoil=drop_dv)
    assert_fails(*run(capsys), "DV is low at ramp point 0")


def test_record_with_a_short_line_fails(bench, capsys):
    bench(WARM_UP + list(CENTRES), spoil=lambda path: garble(path, short=True))
    assert_fails(*run(capsys), "fields")


def test_short_record_fails(bench, capsys):
    bench(WARM_UP + list(CENTRES)[:-1])
    count = ramp.WARM_UP + ramp.POINTS
    assert_fails(*run(capsys), f"{count - 1} codes, expected {count}")


def test_missing_vector_fails(tmp_path, capsys):
    path = write_codes(tmp_path / ramp.FILE, WARM_UP + list(CENTRES), drop=("v(d0)",))
    with pytest.raises(ValueError, match="missing vectors"):
        ramp.report(path)
    assert "ramp_error_lsb" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Model figures from the ramp
# ------------------------------------------------------------------------------

def front_end_codes():
    codes, _ = model.ramp_error_lsb(model.check_figures(FRONT_END), ramp.levels())
    return [int(FRONT_END_WARM_UP)] * ramp.WARM_UP + list(codes)


FRONT_END_WARM_UP = model.convert(model.check_figures(FRONT_END), ramp.levels()[:1])[0]


def test_figures_come_back_from_the_record(bench, tmp_path, capsys):
    bench(front_end_codes())
    status, out, err = run(capsys)
    assert status == 0, err
    figures = model.read_figures(tmp_path / "model_figures.json")
    assert figures["alpha"] == pytest.approx(0.75, rel=1e-4)
    assert figures["amp_gain"] == pytest.approx(8.08 / 0.75, rel=1e-4)
    assert figures["amp_a3"] == pytest.approx(-60.0, rel=2e-2)
    assert figures["amp_offset_v"] == pytest.approx(4e-3, abs=2e-6)
    assert figures["top_offset_v"] == pytest.approx(-1e-3, abs=1e-7)
    assert figures["dac_levels_v"] == pytest.approx(FRONT_END["dac_levels_v"], abs=2e-6)
    assert figures["fine_thresholds_v"] == pytest.approx(FRONT_END["fine_thresholds_v"], abs=1e-9)
    assert figures["tracking_tau_s"] == pytest.approx(60e-12)
    assert figures["tracking_tau_v2"] == pytest.approx((61 / 60 - 1) / ramp.PEAK ** 2)
    assert figures["sampling_noise_v"] == pytest.approx(310e-6)
    assert figures["amp_noise_v"] == pytest.approx(650e-6)
    assert (tmp_path / "figures" / "tt_1v20_27.json").is_file()
    assert figure(out, "agreement_lsb") == 0.0
    assert 40 < figure(out, "sndr_db") < 49


def test_one_transistor_code_off_shows_in_agreement(bench, capsys):
    codes = front_end_codes()
    codes[ramp.WARM_UP + 30] += 2
    bench(codes)
    status, out, _ = run(capsys)
    assert status == 0
    assert figure(out, "agreement_lsb") == pytest.approx(figure(out, "ramp_error_lsb"), abs=1e-3)
    assert "model codes that differ: 1," in out


def test_fine_threshold_moved_to_fit_the_decisions():
    # decisions say above 12 mV and below 20 mV
    values = np.array([0.0, 12e-3, 20e-3, 30e-3])
    fired = np.array([False, False, True, True])
    assert ramp.bracket(10e-3, values, fired) == (pytest.approx(14e-3), True)
    assert ramp.bracket(23e-3, values, fired) == (pytest.approx(17e-3), True)
    assert ramp.bracket(15e-3, values, fired) == (pytest.approx(15e-3), True)
    # mirrored past the middle of the gap, it stops there
    assert ramp.bracket(2e-3, values, fired) == (pytest.approx(16e-3), True)
    assert ramp.bracket(29e-3, values, fired) == (pytest.approx(16e-3), True)
    # a decision against the order takes the middle of the crossed pair
    assert ramp.bracket(15e-3, values, np.array([False, True, False, True])) == (pytest.approx(16e-3), False)


@pytest.mark.parametrize("name", ["v(xadc.outp)", "v(xadc.f7)", "v(xadc.ct15)", "v(xadc.clkf)"])
def test_node_record_missing_a_column_fails(bench, capsys, name):
    bench(front_end_codes(), drop=(name,))
    status, out, err = run(capsys)
    assert status != 0
    assert "sndr_db" not in out and name in err


def test_sampling_log_missing_a_figure_fails(bench, capsys):
    bench(front_end_codes(), log=SAMPLING_LOG.replace("ktc_uv = 310.0", ""))
    status, out, err = run(capsys)
    assert status != 0
    assert "sndr_db" not in out and "ktc_uv" in err


def test_sampling_log_with_nan_fails(bench, capsys):
    bench(front_end_codes(), log=SAMPLING_LOG.replace("650.0", "nan"))
    status, out, err = run(capsys)
    assert status != 0 and "amp_noise_uv" in err


def test_corner_must_be_set(bench, monkeypatch, capsys):
    bench(front_end_codes())
    monkeypatch.delenv("SIGNOFF_CORNER")
    status, _, err = run(capsys)
    assert status != 0 and "SIGNOFF_CORNER" in err


def test_sampling_deck_holds_both_phases(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    text = ramp.sampling_body(0.512)
    assert "vhold VLKH 0 0.512000" in text
    assert "noise v(held) vsig" in text and "noise v(outp, outn) vsig" in text
    # tracking first (PH1 high), then the residue phase (PH2 high)
    assert "vph1 PH1 0 {vdd * 1}" in text and "alter @vph1[dc] = 0" in text
    assert "alter @vph2[dc] = 1.08" in text
    assert text.count("v(xdac.xunitp") == 14 and text.count("v(xdac.xfixn") == 2
    # the fine flash's clock is driven, holding the latches in reset
    assert "vclkf CLKF 0 0" in text


# ------------------------------------------------------------------------------
# Numerical stops
# ------------------------------------------------------------------------------

@pytest.fixture
def stopping_bench(tmp_path, monkeypatch):
    """A bench whose first ramp deck stops with the given log line."""
    bench_environment(tmp_path, monkeypatch)
    decks = []

    def simulate(line, stops=1):
        def run_deck(name, body):
            decks.append((name, body))
            if name == "sampling":
                return SAMPLING_LOG
            if sum(deck == "ramp" for deck, _ in decks) <= stops:
                (tmp_path / "ramp.log").write_text(line + "\n")
                raise RuntimeError("ngspice failed on ramp.sp; see ramp.log")
            write_codes(tmp_path / ramp.FILE, front_end_codes())
            write_nodes(tmp_path / ramp.NODES_FILE, ramp_inputs())
            return ""
        monkeypatch.setattr(chain, "run_deck", run_deck)
        return decks

    return simulate


STOP_LINE = "doAnalyses: TRAN:  Timestep too small; time = 7.20585e-07"


def test_numerical_stop_is_run_once_more(stopping_bench, capsys):
    decks = stopping_bench(STOP_LINE)
    status, out, err = run(capsys)
    assert status == 0, err
    ramps = [body for name, body in decks if name == "ramp"]
    assert len(ramps) == 2
    assert ramp.RETRY not in ramps[0] and ramp.RETRY in ramps[1]
    assert all(ramp.SHUNT in body for body in ramps)
    assert "run again" in out and figure(out, "agreement_lsb") == 0.0


def test_second_numerical_stop_fails(stopping_bench, capsys):
    decks = stopping_bench(STOP_LINE, stops=2)
    status, out, err = run(capsys)
    assert status != 0 and "sndr_db" not in out
    assert sum(name == "ramp" for name, _ in decks) == 2


def test_other_failure_is_not_run_again(stopping_bench, capsys):
    decks = stopping_bench("Error: unknown subckt: meadow_adc")
    status, out, err = run(capsys)
    assert status != 0 and "ngspice failed" in err
    assert sum(name == "ramp" for name, _ in decks) == 1
