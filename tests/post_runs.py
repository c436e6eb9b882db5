# ==============================================================================
# post_runs.py   running post scripts and reading their figures in tests
# ==============================================================================

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figure(output, name):
    """The value printed as 'name = value', or an assertion error."""
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed")


def run_post(module, directory, argv=(), **overrides):
    """Run a post script on a record folder; an override of None removes the variable."""
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), PYTHONPATH=ROOT,
                       SIGNOFF_VDD="1.2", SIGNOFF_VREFP="0.85", SIGNOFF_VREFN="0.35")
    for name, value in overrides.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "-m", module, *argv], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def run_module(module, directory, cwd=ROOT):
    """Run a post script with SIGNOFF_DIR set to directory, or unset for None."""
    environment = dict(os.environ, PYTHONPATH=ROOT)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", module], cwd=cwd,
                          env=environment, capture_output=True, text=True)
