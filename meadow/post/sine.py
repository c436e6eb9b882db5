# ==============================================================================
# sine.py   SNDR of the sine bench
# ==============================================================================

import os
import sys
from pathlib import Path

from meadow import chain, measure

WARM_UP = 4
RECORD = 64
SIGNAL_BIN = 29


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "sine.dat"
    _, codes, _ = chain.read_codes(path)
    if codes.size < WARM_UP + RECORD:
        raise SystemExit(f"{path}: {codes.size} codes, expected {WARM_UP + RECORD}")
    record = codes[WARM_UP:WARM_UP + RECORD]
    print("codes: " + " ".join(str(code) for code in record))
    print(f"sndr_db = {measure.sndr_db(record.astype(float), SIGNAL_BIN):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
