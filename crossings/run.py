#!/usr/bin/env python3
# ==============================================================================
# run.py   amplifier benches at the crossings, into results.md
# ==============================================================================

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
BUILD    = ROOT / "build" / "crossings"
RESULTS  = ROOT / "crossings" / "results.md"
BENCHES  = ("ra_gain", "stage_gain", "ra_hd3", "fine_cm")
PARALLEL = 3

# name, description, configuration and corner options
CROSSINGS = (
    ("ff_1v08_85",     "ff devices, bcs passives, 1.08 V, 85 C",
     "signoff/meadow.toml",       ["--corner", "ff_1v32_0", "--at", "vdd=1.08", "--at", "temp=85"]),
    ("ss_1v08_85_bcs", "ss devices, bcs passives, 1.08 V, 85 C",
     "crossings/crossings.toml",  ["--corner", "ss_1v08_85_bcs"]),
    ("ff_1v32_0_wcs",  "ff devices, wcs passives, 1.32 V, 0 C",
     "crossings/crossings.toml",  ["--corner", "ff_1v32_0_wcs"]),
)

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def log_of(bench, name):
    return BUILD / f"{bench}.{name}.log"


def simulate(bench, crossing):
    name, _, config, options = crossing
    out = BUILD / f"{bench}.{name}"
    command = ["signoff", "sim", config, bench, *options, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log_of(bench, name).write_text(" ".join(command) + "\n\n" + done.stdout + done.stderr)


def figures_of(bench, name):
    """Figures of one run from its log as {name: text}, or the reason it failed."""
    log = log_of(bench, name)
    shown = log.relative_to(ROOT)
    if not log.is_file():
        return None, f"no log {shown}"

    # signoff prints one summary line for the run, "BENCH POINT: a=1, b=2"
    lines = [line for line in log.read_text().splitlines() if line.startswith(f"{bench} ")]
    if len(lines) != 1:
        return None, f"no summary line from signoff in {shown}"
    summary = lines[0].split(": ", 1)[1] if ": " in lines[0] else ""

    figures = {}
    for word in summary.split(", "):
        key, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\w+", key) or not NUMBER.fullmatch(value):
            return None, summary.replace(f"{ROOT}/", "") + f" ({shown})"
        figures[key] = value
    return figures, ""


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_table(results):
    lines = [
        "# Residue amplifier and fine comparators at the crossings",
        "",
        "The amplifier's shortest benches and the fine comparators' threshold bench",
        "were run at crossings of the specification's",
        "supply, temperature and process ranges that are not corners of the locked",
        "configuration. Fast devices at 1.08 V and 85 C run from signoff/meadow.toml",
        "with vdd and temp set on the ff_1v32_0 corner. The two crossings of passives",
        "against transistors are corners of crossings/crossings.toml. The runs are",
        "recorded here and gate nothing in CI.",
        "",
        "The following table gives every figure that each bench printed.",
        "",
        "| Bench | Figure | " + " | ".join(name for name, *_ in CROSSINGS) + " |",
        "|---|---|" + "---|" * len(CROSSINGS),
    ]
    for bench in BENCHES:
        names = []
        for crossing in CROSSINGS:
            figures, _ = results[bench, crossing[0]]
            names += [name for name in figures or {} if name not in names]
        for name in names or ["(none)"]:
            cells = []
            for crossing in CROSSINGS:
                figures, _ = results[bench, crossing[0]]
                cells.append("failed" if figures is None else figures.get(name, ""))
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")

    lines += ["", "The crossings are the following.", "", "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {name} | {description} |" for name, description, *_ in CROSSINGS]

    failures = [(key, reason) for key, (figures, reason) in results.items() if figures is None]
    if failures:
        lines += ["", "The following runs failed.", "", "| Bench | Crossing | Reason |", "|---|---|---|"]
        lines += [f"| {bench} | {name} | {reason.replace('|', '/')} |"
                  for (bench, name), reason in failures]
    RESULTS.write_text("\n".join(lines) + "\n")
    return failures


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    # --table rewrites the table from the logs of the last runs
    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    if "--table" not in argv:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            list(pool.map(lambda job: simulate(*job), jobs))
    results = {(bench, crossing[0]): figures_of(bench, crossing[0]) for bench, crossing in jobs}

    failures = write_table(results)
    print(f"crossings: table in {RESULTS.relative_to(ROOT)}")
    for (bench, name), reason in failures:
        print(f"crossings: {bench} at {name} failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
