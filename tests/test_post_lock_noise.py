# ==============================================================================
# test_post_lock_noise.py   known-answer tests of the lock noise post script
# ==============================================================================

import math
import os

import pytest

import post_runs
from meadow.post import lock_noise
from post_runs import figure


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the deck's figures as ngspice echoes them, among lines that do not count
FIGURES = {
    "master_noise_mv": "1.86127",
    "ktc_out_mv":      "4.02214",
    "read_noise_mv":   "4.81007",
    "read_noise_pct":  "1.92403",
}
LOG = """vlk_v = 0.741232
top_step_mv = 22.8142
target_mv = 250.003
vdda#branch                       -0.000594358
{lines}
Note: Simulation executed from .control section
"""


def write_log(directory, values=None, extra=""):
    values = dict(FIGURES, **(values or {}))
    lines = "\n".join(f"{name} = {value}" for name, value in values.items()
                      if value is not None)
    path = directory / "run.log"
    path.write_text(LOG.format(lines=lines) + extra)
    return path


def run(path, capsys):
    status = lock_noise.main(["lock_noise", str(path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def assert_fails(status, out, err, text=""):
    assert status != 0
    assert "lock_jitter_pct" not in out
    assert text in err


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_noiseless_loop_alternates_by_half_a_packet():
    assert lock_noise.jitter_pct(0.0) == pytest.approx(lock_noise.PACKET / 2, rel=1e-12)
    assert lock_noise.jitter_pct(0.0, packet_pct=0.4) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("noise", [1.0, 2.0, 4.0])
def test_noisy_loop_against_its_linear_limit(noise):
    limit = math.sqrt(math.sqrt(math.pi / 8) * lock_noise.PACKET * noise)
    assert lock_noise.jitter_pct(noise) == pytest.approx(limit, rel=0.03)


def test_loop_repeats_with_its_seed():
    assert lock_noise.jitter_pct(1.5) == lock_noise.jitter_pct(1.5)
    assert lock_noise.jitter_pct(1.5, seed=2) != lock_noise.jitter_pct(1.5)


def test_negative_noise_fails():
    with pytest.raises(ValueError):
        lock_noise.jitter_pct(-1.0)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_known_record(tmp_path, capsys):
    status, out, _ = run(write_log(tmp_path), capsys)
    assert status == 0
    assert figure(out, "lock_jitter_pct") == pytest.approx(lock_noise.jitter_pct(1.92403), abs=1e-4)


def test_through_signoff_dir(tmp_path):
    write_log(tmp_path)
    result = post_runs.run_module("meadow.post.lock_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "lock_jitter_pct") > 0.0


def test_missing_log_fails(tmp_path, capsys):
    assert_fails(*run(tmp_path / "run.log", capsys), "no such file")


@pytest.mark.parametrize("name", lock_noise.FIGURES)
def test_missing_figure_fails(tmp_path, capsys, name):
    assert_fails(*run(write_log(tmp_path, {name: None}), capsys), "found 0")


@pytest.mark.parametrize("value", ["1.9.2", "1.92%", "nan", "inf", "0", "-1.92"])
def test_garbled_figure_fails(tmp_path, capsys, value):
    assert_fails(*run(write_log(tmp_path, {"read_noise_pct": value}), capsys))


def test_garbled_line_fails(tmp_path, capsys):
    path = write_log(tmp_path, {"read_noise_pct": None}, "read_noise_pct = 1.92 mV\n")
    assert_fails(*run(path, capsys), "found 0")


def test_figure_printed_twice_fails(tmp_path, capsys):
    path = write_log(tmp_path, extra="read_noise_pct = 2.5\n")
    assert_fails(*run(path, capsys), "found 2")
