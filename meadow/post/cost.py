# ==============================================================================
# cost.py   CPU seconds per conversion of the cost bench
# ==============================================================================

import os
import re
import sys

from meadow import measure

FILE        = "run.log"
CONVERSIONS = 4
CPU         = re.compile(r"^Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE)


def cpu_seconds(path):
    """The one transient CPU time that ngspice's rusage wrote to the log."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        found = CPU.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one CPU time line, found {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: CPU time '{found[0]}' is not a number") from None
    if not seconds > 0.0 or seconds == float("inf"):
        raise ValueError(f"{path}: CPU time of {found[0]} s")
    return seconds


def main(argv):
    try:
        seconds = cpu_seconds(measure.record_path(argv, FILE))
    except ValueError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1

    print(f"cpu_s_per_conversion = {seconds / CONVERSIONS:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
