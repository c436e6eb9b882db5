# ==============================================================================
# sine.py   SNDR of the sine bench
# ==============================================================================

import sys

from meadow import chain, measure

FILE       = "sine.dat"
WARM_UP    = 20
RECORD     = 64
SIGNAL_BIN = 29


def main(argv):
    try:
        path = measure.record_path(argv, FILE)
        _, codes, valid = chain.read_codes(path)
        if codes.size < WARM_UP + RECORD:
            raise ValueError(f"{path}: {codes.size} codes, expected {WARM_UP + RECORD}")
        record = codes[WARM_UP:WARM_UP + RECORD]
        invalid = RECORD - int(valid[WARM_UP:WARM_UP + RECORD].sum())
        if invalid:
            raise ValueError(f"{path}: {invalid} codes of the record not flagged valid by DV")
        sndr = measure.sndr_db(record.astype(float), SIGNAL_BIN)
    except ValueError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    print("codes: " + " ".join(str(code) for code in record))
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
