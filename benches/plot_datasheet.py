#!/usr/bin/env python3
"""The datasheet's curves, each drawn from the run folders that made its figures."""

import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.conversion import DROPPED, evaluate, read_codes, read_record  # noqa: E402
from measure.frontend import FigureError, number, read_figures  # noqa: E402
from model import converter as mc  # noqa: E402
from model.thresholds import ParameterError, dnl_inl  # noqa: E402

SLICES = 31
LSB = 0.0125
VREFN = 0.65
SIZE = (5.2, 3.0)
OVERDRIVE = re.compile(r"overdrive_([0-9.]+)m$")


def residuals_mv(log):
    """Each slice's threshold after trim less its ideal, from a trim bench's log."""
    figures = read_figures(log)
    return np.array([number(figures, f"slice{k}_residual_mv", log) for k in range(1, SLICES + 1)])


def decision_curve(run_folders):
    """(overdrive in mV, decision at tap 1 in ns, at tap 31) for each cmpdec run at one corner."""
    points = []
    for folder in run_folders:
        match = OVERDRIVE.search(Path(folder).name)
        if not match:
            raise FigureError(f"{folder}: no overdrive in the run's name")
        log = Path(folder) / "run.log"
        figures = read_figures(log)
        points.append((float(match.group(1)), number(figures, "decision_tap1_ns", log),
                       number(figures, "decision_tap31_ns", log)))
    if not points:
        raise FigureError("no decision runs")
    return sorted(points)


# odd tone bins of a 4096-point record, from 0.01 to 0.49 of the sample rate
SWEEP_POINTS = 4096
SWEEP_CYCLES = (41, 205, 411, 819, 1229, 1637, 1843, 2007)


def sndr_sweep(params):
    """(input frequency in MHz, SNDR in dB) of the model at one corner's parameters."""
    converter, _ = mc.build(mc.load(params))
    points = []
    for cycles in SWEEP_CYCLES:
        codes, _ = converter.sine(SWEEP_POINTS, cycles)
        points.append((cycles / SWEEP_POINTS / mc.PERIOD / 1e6, mc.spectrum(codes, cycles)["sndr_db"]))
    return points


def save(figure, png):
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def plot_transfer(args):
    record = read_record(args.record)
    edges, codes = read_codes(record, args.vdd, args.period)
    figures = evaluate(record["time"], record["vin"], edges, codes, VREFN)
    instants = edges[DROPPED - 1:-1] + figures["sample_delay_ns"] * 1e-9
    vin = np.interp(instants, record["time"], record["vin"])
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    ideal = np.clip(np.floor((vin - VREFN) / LSB), 0, SLICES)
    axis.step(vin, ideal, where="post", lw=0.8, color="0.6", label="ideal")
    axis.plot(vin, codes[DROPPED:], ".", ms=3, label="code read")
    axis.set_xlabel("VIN at the sampling instant (V)")
    axis.set_ylabel("code")
    axis.legend(loc="lower right", fontsize=7)
    save(figure, args.png)
    print(f"worst code error = {figures['max_error_lsb']}")


def plot_thresholds(args):
    residual = residuals_mv(args.log)
    thresholds = VREFN + LSB * np.arange(1, SLICES + 1) + residual * 1e-3
    widths, integral = dnl_inl(thresholds, VREFN, VREFN + (SLICES + 1) * LSB)
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.bar(np.arange(1, SLICES), widths, width=0.4, label="DNL, codes 1 to 30")
    axis.plot(np.arange(1, SLICES + 1), integral, "o-", ms=3, lw=0.8, color="C3",
              label="INL, thresholds 1 to 31")
    axis.axhline(0, color="0.5", lw=0.5)
    axis.set_xlabel("code or threshold")
    axis.set_ylabel("LSB")
    axis.legend(loc="upper right", fontsize=7)
    save(figure, args.png)
    print(f"max |DNL| = {np.max(np.abs(widths)):.3f} LSB, max |INL| = {np.max(np.abs(integral)):.3f} LSB")


def plot_decision(args):
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for corner, folders in (("ss_hot", args.hot), ("ss_cold", args.cold)):
        points = np.array(decision_curve(folders))
        axis.semilogx(points[:, 0], points[:, 1], "o-", ms=3, lw=0.8, label=f"tap 1, {corner}")
        axis.semilogx(points[:, 0], points[:, 2], "s--", ms=3, lw=0.8, label=f"tap 31, {corner}")
    axis.axhline(1.2, color="0.5", lw=0.5)
    axis.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axis.set_xticks(points[:, 0], [f"{value:g}" for value in points[:, 0]])
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("decision after the slices' CLK (ns)")
    axis.legend(fontsize=7)
    save(figure, args.png)


POWER_PARTS = (("front end", "frontend_mw"), ("encoder side", "encoder_mw"), ("ladder", "ladder_mw"))


def power_parts(log):
    """(part, mW) of the power_blocks run, with the total it printed, which must be their sum."""
    figures = read_figures(log)
    parts = [(name, number(figures, key, log)) for name, key in POWER_PARTS]
    total = number(figures, "power_mw", log)
    if abs(sum(value for _, value in parts) - total) > 1e-3 * max(1.0, abs(total)):
        raise FigureError(f"{log}: the parts do not add up to power_mw")
    return parts, total


def plot_power(args):
    parts, total = power_parts(args.log)
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.bar([name for name, _ in parts], [value for _, value in parts], width=0.5)
    for index, (_, value) in enumerate(parts):
        axis.text(index, value, f"{value:.2f}", ha="center", va="bottom", fontsize=8)
    axis.set_ylabel("power at 250 MS/s, tt (mW)")
    axis.set_title(f"total {total:.2f} mW", fontsize=9)
    save(figure, args.png)


def plot_sndr(args):
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for corner, params in (("ss_hot", args.hot), ("ss_cold", args.cold)):
        points = np.array(sndr_sweep(params))
        axis.plot(points[:, 0], points[:, 1], "o-", ms=3, lw=0.8, label=corner)
        for frequency, sndr in points:
            print(f"{corner} {frequency:.1f} MHz: {sndr:.2f} dB")
    axis.axhline(28, color="0.5", lw=0.5)
    axis.set_xlabel("input frequency (MHz), 250 MS/s")
    axis.set_ylabel("SNDR at -0.5 dBFS (dB)")
    axis.legend(fontsize=7)
    save(figure, args.png)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="curve", required=True)
    transfer = commands.add_parser("transfer")
    transfer.add_argument("record")
    transfer.add_argument("png")
    transfer.add_argument("--period", type=float, default=4e-9)
    transfer.add_argument("--vdd", type=float, default=1.2)
    thresholds = commands.add_parser("thresholds")
    thresholds.add_argument("log")
    thresholds.add_argument("png")
    decision = commands.add_parser("decision")
    decision.add_argument("png")
    decision.add_argument("--hot", nargs="+", required=True)
    decision.add_argument("--cold", nargs="+", required=True)
    power = commands.add_parser("power")
    power.add_argument("log")
    power.add_argument("png")
    sndr = commands.add_parser("sndr")
    sndr.add_argument("png")
    sndr.add_argument("--hot", required=True, help="params.json of the model bench at ss_hot")
    sndr.add_argument("--cold", required=True, help="params.json of the model bench at ss_cold")
    args = parser.parse_args(argv)
    try:
        {"transfer": plot_transfer, "thresholds": plot_thresholds, "decision": plot_decision,
         "sndr": plot_sndr, "power": plot_power}[args.curve](args)
    except (FigureError, ParameterError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
