# ==============================================================================
# test_post_cost.py   known-answer tests of the cost post script
# ==============================================================================

import os

import pytest

import post_runs
from meadow.post import cost


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# rusage lines as ngspice prints them, around the one that counts
LOG = """Total elapsed time (seconds) = 61.204
Total analysis time (seconds) = 60.118
Matrix load time = 31.5
Transient analysis time = {transient}
Transient load time = 31.4
Transient iterations for the last time point = 0
"""


def write_log(directory, text=None, transient="56.4"):
    path = directory / "run.log"
    path.write_text(LOG.format(transient=transient) if text is None else text)
    return path


def run(path, capsys):
    status = cost.main(["cost", str(path)])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def run_module(directory, cwd=ROOT):
    return post_runs.run_module("meadow.post.cost", directory, cwd)


def assert_fails(status, out, err, text=""):
    assert status != 0
    assert "cpu_s_per_conversion" not in out
    assert text in err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path, capsys):
    status, out, _ = run(write_log(tmp_path), capsys)
    assert status == 0
    assert out.strip() == "cpu_s_per_conversion = 14.10"


def test_exponent_and_trailing_space(tmp_path, capsys):
    status, out, _ = run(write_log(tmp_path, transient="8.2E+01 "), capsys)
    assert status == 0
    assert out.strip() == "cpu_s_per_conversion = 20.50"


def test_through_signoff_dir(tmp_path):
    write_log(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "cpu_s_per_conversion = 14.10"


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path, capsys):
    assert_fails(*run(tmp_path / "run.log", capsys), "no such file")


def test_missing_log_through_signoff_dir_fails(tmp_path):
    result = run_module(tmp_path)
    assert_fails(result.returncode, result.stdout, result.stderr, "no such file")


def test_log_in_working_folder_is_not_read(tmp_path):
    write_log(tmp_path)
    result = run_module(None, cwd=tmp_path)
    assert_fails(result.returncode, result.stdout, result.stderr, "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("transient", ["5.6.4", "56.4s", "nan", "inf", "0", "-56.4"])
def test_garbled_time_fails(tmp_path, capsys, transient):
    assert_fails(*run(write_log(tmp_path, transient=transient), capsys))


def test_no_time_line_fails(tmp_path, capsys):
    text = LOG.format(transient="56.4").replace("Transient analysis time", "Transient analysis")
    assert_fails(*run(write_log(tmp_path, text), capsys), "found 0")


def test_two_time_lines_fail(tmp_path, capsys):
    text = LOG.format(transient="56.4") + "Transient analysis time = 12.0\n"
    assert_fails(*run(write_log(tmp_path, text), capsys), "found 2")


def test_empty_log_fails(tmp_path, capsys):
    assert_fails(*run(write_log(tmp_path, ""), capsys), "found 0")
