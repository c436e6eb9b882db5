# ==============================================================================
# logic_bench.py   control logic testbench run in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "meadow_ctrl.sv", ROOT / "rtl" / "tb_meadow_ctrl.sv"]
FIGURES = ("failures", "unknown_outputs")


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def parse(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"testbench printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    return figures


def main():
    folder = run_folder()
    image = folder / "tb_meadow_ctrl.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES],
        folder, "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder, "vvp.log")

    for name, value in parse(output).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
