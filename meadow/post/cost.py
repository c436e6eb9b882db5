# ==============================================================================
# cost.py   CPU seconds per conversion of the cost bench
# ==============================================================================

import os
import re
import sys
from pathlib import Path

CONVERSIONS = 4
CPU = re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def main():
    log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
    found = CPU.findall(log)
    if len(found) != 1:
        raise SystemExit(f"cost: expected one CPU time line, found {len(found)}")
    print(f"cpu_s_per_conversion = {float(found[0]) / CONVERSIONS:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
