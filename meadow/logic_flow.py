# ==============================================================================
# logic_flow.py   control logic through the kit's OpenROAD flow
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "meadow_ctrl"
CORNERS = ("slow", "fast")

# ------------------------------------------------------------------------------
# Timing session on the routed database
# ------------------------------------------------------------------------------

# Parasitics are extracted afresh with the platform's RCX rules and timed at
# each corner in a session of its own, so that no corner borrows another's
# clock latency.
STA_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
extract_parasitics -ext_model_file {rcx}
write_spef {spef}
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 4 > {report_max}
report_checks -path_delay min -format full_clock_expanded -digits 4 > {report_min}
check_setup -verbose -unconstrained_endpoints > {report_check}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
"""


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def fail(message):
    raise SystemExit(f"logic_flow: {message}")


def run(command, folder, log, timeout):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=timeout)
    if result.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        fail(f"{command[0]} exited with {result.returncode}, see {folder / log}")


def flow(folder, flow_home):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "route"],
        folder, "flow.log", timeout=1800)
    return work


def libraries(flow_home, corner):
    platform = Path(flow_home) / "platforms" / PLATFORM / "lib"
    name = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]
    path = platform / name
    if not path.is_file():
        fail(f"no Liberty view {path}")
    return path


def time_corner(folder, work, flow_home, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    odb, sdc = results / "5_route.odb", ROOT / "flow" / "constraint.sdc"
    rcx = Path(flow_home) / "platforms" / PLATFORM / "rcx_patterns.rules"
    for path in (odb, sdc, rcx):
        if not path.is_file():
            fail(f"missing {path}")

    names = {key: folder / f"sta_{corner}_{key}.rpt" for key in ("max", "min", "check")}
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_TCL.format(
        liberty=libraries(flow_home, corner), odb=odb, sdc=sdc, rcx=rcx,
        spef=folder / f"{corner}.spef", report_max=names["max"], report_min=names["min"],
        report_check=names["check"]))
    run(["openroad", "-no_init", "-exit", str(script)], folder, f"sta_{corner}.log", timeout=600)

    log = (folder / f"sta_{corner}.log").read_text()
    figures = {}
    for key, path_delay in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {path_delay} (-?\d+\.\d+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            fail(f"no worst {key} slack at the {corner} corner in sta_{corner}.log")
        figures[key] = float(found[0])
    for path in names.values():
        if not path.is_file():
            fail(f"missing {path}")
    if "unconstrained" in names["check"].read_text().lower():
        fail(f"unconstrained endpoints at the {corner} corner, see {names['check']}")
    return figures


def route_violations(work):
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    for path in (metrics, report):
        if not path.is_file():
            fail(f"missing {path}")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        fail(f"no detailed-route violation count in {metrics}")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    folder = run_folder()
    work = flow(folder, flow_home)
    slack = {corner: time_corner(folder, work, flow_home, corner) for corner in CORNERS}
    violations = route_violations(work)

    for corner in CORNERS:
        print(f"{corner}: setup {slack[corner]['setup']:.3f} ns, hold {slack[corner]['hold']:.3f} ns")
    print(f"setup_slack_ns = {min(s['setup'] for s in slack.values()):.3f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slack.values()):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
