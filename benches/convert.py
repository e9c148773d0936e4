#!/usr/bin/env python3
"""Post script of the whole-converter benches: prints the code error figures."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.conversion import (RecordError, evaluate, read_codes, read_record,  # noqa: E402
                                worst_over_window)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--record", default="record.txt")
    parser.add_argument("--window-worst", action="store_true",
                        help="worst error over the delay window, for records too short to fit a delay")
    args = parser.parse_args()

    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vrefn = float(os.environ["SIGNOFF_VREFN"])
        record = read_record(os.path.join(folder, args.record))
        edges, codes = read_codes(record, vdd, args.period)
        judge = worst_over_window if args.window_worst else evaluate
        figures = judge(record["time"], record["vin"], edges, codes, vrefn)
    except (KeyError, ValueError, RecordError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    print("codes = " + " ".join(str(code) for code in codes), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
