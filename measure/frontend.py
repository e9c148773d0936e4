#!/usr/bin/env python3
"""Front end thresholds with a shared VIN against the slice benches and across VIN sources."""

import argparse
import math
import re
import sys

TAPS = 31
LSB_MV = 12.5
AGREEMENT_MV = 0.25 * LSB_MV
SOURCE_MV = 0.1 * LSB_MV

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(path):
    """Every "name = value" line of a log, as a list of the values printed under each name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append(match.group(2))
    return figures


def number(figures, name, path):
    """One finite value; a name printed twice must carry the same value."""
    if name not in figures:
        raise FigureError(f"{path}: no {name}")
    values = set()
    for text in figures[name]:
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: {name} = {text} is not a number")
        if not math.isfinite(value):
            raise FigureError(f"{path}: {name} = {text} is not a number")
        values.add(value)
    if len(values) > 1:
        raise FigureError(f"{path}: {name} printed with {len(values)} different values")
    return values.pop()


def front_thresholds(path):
    figures = read_figures(path)
    return {k: number(figures, f"offset_mv_{k}", path) for k in range(1, TAPS + 1)}


def slice_thresholds(path):
    figures = read_figures(path)
    return {k: number(figures, f"slice{k}_before_mv", path) for k in range(1, TAPS + 1)}


def source_ohms(path):
    figures = read_figures(path)
    return number(figures, "source_ohms", path)


def worst(values):
    """The entry of largest magnitude, and the lowest key among equals."""
    if not values:
        raise FigureError("nothing to compare")
    key = min(values, key=lambda k: (-abs(values[k]), k))
    return key, values[key]


def agreement(front, slices):
    """Front end minus slice bench at every tap."""
    if set(front) != set(slices):
        raise FigureError("the two runs hold different taps")
    return {k: front[k] - slices[k] for k in sorted(front)}


def source_spread(runs):
    """Largest minus smallest threshold over the runs at every tap; runs maps ohms to thresholds."""
    if len(runs) < 2:
        raise FigureError("at least two source resistances are needed")
    taps = [set(thresholds) for thresholds in runs.values()]
    if any(t != taps[0] for t in taps):
        raise FigureError("the runs hold different taps")
    spread = {}
    for k in sorted(taps[0]):
        levels = [thresholds[k] for thresholds in runs.values()]
        spread[k] = max(levels) - min(levels)
    return spread


def report_agreement(front_path, slice_path):
    differences = agreement(front_thresholds(front_path), slice_thresholds(slice_path))
    lines = [f"agreement_mv_{k} = {value:.3f}" for k, value in differences.items()]
    tap, value = worst(differences)
    lines += [f"worst_agreement_tap = {tap}",
              f"worst_agreement_mv = {value:.3f}",
              f"agreement_limit_mv = {AGREEMENT_MV:.3f}"]
    return lines, abs(value) <= AGREEMENT_MV


def report_source(paths):
    runs = {}
    for path in paths:
        ohms = source_ohms(path)
        if ohms in runs:
            raise FigureError(f"{path}: a second run at {ohms:g} ohm")
        runs[ohms] = front_thresholds(path)
    spread = source_spread(runs)
    lines = [f"source_spread_mv_{k} = {value:.3f}" for k, value in spread.items()]
    tap, value = worst(spread)
    lines += [f"sources_ohm = {' '.join(f'{ohms:g}' for ohms in sorted(runs))}",
              f"worst_source_tap = {tap}",
              f"worst_source_mv = {value:.3f}",
              f"source_limit_mv = {SOURCE_MV:.3f}"]
    return lines, value <= SOURCE_MV


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    against = commands.add_parser("agreement", help="frontend_check against the trim bench")
    against.add_argument("front", help="frontend_check run.log")
    against.add_argument("slices", help="trim bench log with sliceK_before_mv")
    sources = commands.add_parser("source", help="frontend_check runs at several VIN sources")
    sources.add_argument("runs", nargs="+", help="frontend_check run.log files")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "agreement":
            lines, met = report_agreement(arguments.front, arguments.slices)
        else:
            lines, met = report_source(arguments.runs)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"met = {int(met)}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
