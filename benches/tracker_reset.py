#!/usr/bin/env python3
"""Icarus reset test of pf_tracker: DIR outputs left unknown around reset."""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from icarus import BenchError, figures, simulate  # noqa: E402

SOURCES = ["benches/tb_pf_tracker_reset.sv", "rtl/pf_tracker.sv"]
CHECKS = 20


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/tracker_reset"))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    try:
        text = simulate([os.path.join(ROOT, s) for s in SOURCES],
                        os.path.join(args.out, "tb_pf_tracker_reset.vvp"),
                        log=os.path.join(args.out, "vvp.log"))
        result = figures(text, ["checks", "wrong_values", "unknown_outputs"])
        if result["checks"] != CHECKS:
            raise BenchError(f"the testbench made {result['checks']} of {CHECKS} checks")
    except BenchError as err:
        print(f"tracker reset test: {err}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("DIR is"):
            print(line)
    for name in ("checks", "wrong_values", "unknown_outputs"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
