#!/usr/bin/env python3
"""Short typical conversion of the embedded sine, with a progress line a cycle, then its plot."""

import argparse
import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

TOOLS = ("ngspice", "signoff")
POLL_SECONDS = 2


def missing_tools(tools=TOOLS, which=shutil.which):
    return [tool for tool in tools if which(tool) is None]


def progress_lines(path):
    """Finished progress lines of a growing ngspice log."""
    if not os.path.exists(path):
        return []
    with open(path, errors="replace") as handle:
        return [line.rstrip("\n") for line in handle if line.startswith("cycle ") and line.endswith("\n")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="benches/sweeps.toml")
    parser.add_argument("--bench", default="quick")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/quick")
    parser.add_argument("--png", default="build/quick_tt.png")
    args = parser.parse_args()

    missing = missing_tools()
    if missing:
        print("missing tool: " + ", ".join(missing) + " (install it and run make again)", file=sys.stderr)
        return 1

    os.chdir(ROOT)
    folder = os.path.join(args.out, "spec", args.bench, args.corner)
    log = os.path.join(folder, "run.log")
    command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner, "--out", args.out]
    print(" ".join(command), flush=True)
    started = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    shown = 0
    while process.poll() is None:
        for line in progress_lines(log)[shown:]:
            shown += 1
            print(f"{line}  ({time.monotonic() - started:.0f} s)", flush=True)
        time.sleep(POLL_SECONDS)
    for line in progress_lines(log)[shown:]:
        print(line, flush=True)
    output = process.stdout.read()
    print(output, end="")
    if process.returncode != 0:
        print(f"signoff sim ended with {process.returncode}", file=sys.stderr)
        return 1

    record = os.path.join(folder, "record.txt")
    return subprocess.call([sys.executable, os.path.join(HERE, "plot_conversion.py"), record, args.png])


if __name__ == "__main__":
    sys.exit(main())
