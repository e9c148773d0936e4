#!/usr/bin/env python3
"""Model bench: block simulations of four slices at the corner and at tt, then the model's SNDR."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "netlist"))
sys.path.insert(0, str(ROOT))

import gen_levels  # noqa: E402
import trim  # noqa: E402
import trim_search as ts  # noqa: E402
from model import converter as mc  # noqa: E402
from model import thresholds as th  # noqa: E402

MV = 1e-3
BOLTZMANN = 1.380649e-23

# Only the slices at taps 1, 16, 24 and 31 are simulated, one of each ballast group (t1, t7, t17
# and t25); the model interpolates every slice parameter linearly in the tap number between them.
TAPS = (1, 16, 24, 31)
ABSENT = gen_levels.SLICES - len(TAPS)

CODES = (th.MID_CODE, 0, th.MID_CODE | 1, th.MID_CODE | 2, th.MID_CODE | 4)

# threshold searches
SPAN = 32 * MV
MID_RESOLUTION = 0.25 * MV
STEP_RESOLUTION = 0.125 * MV
GUESS_STEP = 4.5 * MV
WIDENINGS = 4

# one evaluation per transient, as in the trim bench; a slice still open at the check is read
# again at the last stop, and one open there fails the bench
CLOCK_RISE = 0.1e-9
CLOCK_MIDDLE = CLOCK_RISE + 25e-12
STEP = 20e-12
CHECK = 3.2e-9
LAST_STOP = 6.4e-9

# aperture ramps of 118 mV/ns through zero at 0.2 ns, as in benches/aperture.sp
RAMP_START, RAMP_END = (0.0, -23.6 * MV), (2.8e-9, 306.8 * MV)
RAMP_RATE = (RAMP_END[1] - RAMP_START[1]) / (RAMP_END[0] - RAMP_START[0])
RAMP_ZERO = RAMP_START[0] - RAMP_START[1] / RAMP_RATE
APERTURE_RESOLUTION = 0.5 * MV
# sampling instant searched from -0.3 to 0.9 ns after the ramp's zero
APERTURE_EARLY, APERTURE_LATE = -0.3e-9, 0.9e-9

# decision time fit, from every round's decision with the overdrive in this range
FIT_OVERDRIVE = (0.2 * MV, 40 * MV)

PERIOD = 4e-9
SOURCE_OHMS = gen_levels.SLICES * 100
WIRE_FF = gen_levels.VIN_WIRE_FF / gen_levels.SLICES

# tracking memory: each slice's input settles at its level, goes to the far end of the range
# for two conversions and comes back at the CLK source's fall before the fourth
MEMORY_EXCURSION = {1: "vrefp", 16: "vrefp", 24: "vrefn", 31: "vrefn"}

# the tt copy of the header: every corner section of the kit's libraries and the conditions
TYPICAL_SECTIONS = {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt",
                    "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ",
                    "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": "dio_tt"}
TYPICAL_TEMP = 27
TYPICAL_VDD = 1.2

NOISE_FREQUENCY = 100e6
LADDER_NOISE_FREQUENCY = 1e6

ERROR_LINE = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector"
                        r"|.*singular matrix.*abort)", re.IGNORECASE)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def ideal(tap, vrefn, vrefp):
    return trim.ideal_threshold(tap, vrefn, vrefp)


def typical_header(header_text):
    """The corner's header with tt sections, 27 C and 1.2 V.

    The trim codes are searched once at tt and kept at the slow corners, so the bench simulates
    tt blocks inside a slow-corner run. It rewrites each .lib line's section, .temp and the vdd
    parameter, and fails when any of them is not found.
    """
    lines, seen = [], set()
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            name = Path(words[1]).name
            if name not in TYPICAL_SECTIONS:
                raise BenchError(f"header: unknown library {name}")
            line = f".lib {words[1]} {TYPICAL_SECTIONS[name]}"
            seen.add(name)
        elif words[:1] == [".temp"]:
            line = f".temp {TYPICAL_TEMP}"
            seen.add(".temp")
        elif re.match(r"^\.param\s+vdd\s*=", line):
            line = f".param vdd={TYPICAL_VDD}"
            seen.add("vdd")
        lines.append(line)
    missing = (set(TYPICAL_SECTIONS) | {".temp", "vdd"}) - seen
    if missing:
        raise BenchError(f"header: no {', '.join(sorted(missing))} to replace")
    return "* tt copy of the run's header, written by benches/model_bench.py\n" + "\n".join(lines) + "\n"


# slice deck

def trim_sources(tap, vdd):
    return [f"vtr{tap}_{bit} tr{tap}_{bit} 0 dc {trim.trim_level(th.MID_CODE, bit, vdd)}"
            for bit in range(th.BITS)]


def slice_lines(k, vdd):
    """Slice k on its own share of the source, at mid-scale trim, loaded by its SR latch."""
    trims = " ".join(f"tr{k}_{bit}" for bit in reversed(range(th.BITS)))
    return ([f"rin{k} insrc{k} in{k} {SOURCE_OHMS}", f"cin{k} in{k} 0 {WIRE_FF:.4f}f"]
            + trim_sources(k, vdd)
            + [f"xcmp{k} in{k} tap{k} smp smpb clkc clkcb op{k} on{k} {trims} vdd 0 "
               f"{gen_levels.slice_cell(k)}",
               f"xlatch{k} op{k} on{k} t{k} tb{k} done{k} vdd 0 pf_srlatch"])


def slice_deck(header, netlist, vdd, vrefn, vrefp, latch_high):
    """The slices on the loaded ladder with the clock bed, each latch starting in a given state."""
    taps = " ".join(f"tap{k}" for k in range(1, gen_levels.SLICES + 1))
    lines = [
        "pemroflash model bench, slices at taps " + ", ".join(str(k) for k in TAPS),
        f".include {header}",
        f".include {netlist}",
        f".include {trim.SLICE_BED}",
        "",
        f"vdd vdd 0 {vdd}",
        "",
        "* references",
        f"vrefp refpsrc 0 {vrefp}",
        f"vrefn refnsrc 0 {vrefn}",
        f"rrefp refpsrc refp {trim.REFERENCE_OHMS}",
        f"rrefn refnsrc refn {trim.REFERENCE_OHMS}",
        f"xladder refp refn {taps} 0 pf_ladder",
        "",
        "* clocks",
        f"vclock clkin 0 pulse(0 {vdd} {CLOCK_RISE} 50p 50p 10n 20n)",
        f"xclocks clkin clkc clkcb smp smpb vdd 0 pf_slicebed absent={ABSENT}",
        "",
        "* aperture ramp, times the direction",
        f"vramp ramp 0 pwl({RAMP_START[0]:g} {RAMP_START[1]:g} {RAMP_END[0]:g} {RAMP_END[1]:g})",
        "vdirection direction 0 dc 0",
        "",
    ]
    state = (vdd, 0.0) if latch_high else (0.0, vdd)
    for k in TAPS:
        lines += [f"* slice {k}",
                  f"vbase{k} base{k} 0 dc {ideal(k, vrefn, vrefp):.6f}",
                  f"bin{k} insrc{k} 0 v = v(base{k}) + v(direction)*v(ramp)"]
        lines += slice_lines(k, vdd)
        lines += [f".ic v(t{k})={state[0]} v(tb{k})={state[1]}", ""]
    lines += [".options method=trap reltol=1e-4 klu noinit noopiter", ".end", ""]
    return "\n".join(lines)


def check_errors(text):
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise BenchError(f"ngspice: {line.strip()}")


def printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in {line.strip()!r}") from None
    return values


def read_commands(stop=None):
    commands = ["delete all",
                "save v(clkc) " + " ".join(f"v(op{k}) v(on{k}) v(t{k})" for k in TAPS)]
    if stop is not None:
        commands.append(f"stop when time > {stop:g}")
    return commands


def level_commands(vdd):
    """Last levels, the latches' starting state and the decision times after CLK's rise."""
    half = vdd / 2
    commands = ["let last = length(time) - 1",
                "let tl = time[last]",
                "print tl"]
    commands += crossing_commands("tc", "v(clkc)", half)
    commands.append("print tc")
    for k in TAPS:
        commands += [f"let lp{k} = v(op{k})[last]", f"let ln{k} = v(on{k})[last]",
                     f"let ls{k} = v(t{k})[0]",
                     f"let sp{k} = abs(v(op{k}) - v(on{k}))"]
        commands += crossing_commands(f"tx{k}", f"sp{k}", half)
        commands += [f"let td{k} = tx{k} - tc",
                     f"print lp{k}", f"print ln{k}", f"print ls{k}", f"print td{k}"]
    return commands


def crossing_commands(name, vector, level):
    """First rise of vector through level, interpolated between time points.

    The transient's points are 20 ps apart, too coarse for a decision time. A vector that never
    gets there reads 10 s or more.
    """
    return [f"let up = vecmin(time + 10*({vector} lt {level}))",
            "let i = length(time)*mean(time lt up)",
            "let i = i - (i ge length(time))",
            "let j = i - 1",
            f"let s = {vector}",
            f"let {name} = time[j] + ({level} - s[j])*(time[i] - time[j])/(s[i] - s[j]) + 10*(up gt 1)"]


class SliceBench:
    """One interactive ngspice process on the slices' deck."""

    def __init__(self, folder, name, header, netlist, vdd, vrefn, vrefp, latch_high=False):
        self.vdd = vdd
        self.latch_high = latch_high
        deck = folder / f"{name}.sp"
        deck.write_text(slice_deck(header, netlist, vdd, vrefn, vrefp, latch_high))
        self.spice = trim.Ngspice(deck, folder / f"{name}.log")
        self.rounds = 0
        self.decisions = {k: [] for k in TAPS}
        self.clock = None

    def close(self):
        if self.spice.close() != 0:
            raise BenchError("ngspice did not exit cleanly")

    def simulate(self, requests, direction=0):
        """Decision of each slice for {tap: (code, vin)}; one transient."""
        self.rounds += 1
        commands = ["destroy all", f"alter vdirection dc = {direction}"]
        for k, (code, vin) in sorted(requests.items()):
            commands.append(f"alter vbase{k} dc = {vin:.7f}")
            for bit in range(th.BITS):
                commands.append(f"alter vtr{k}_{bit} dc = {trim.trim_level(code, bit, self.vdd)}")
        commands += read_commands(CHECK) + [f"tran {STEP:g} {LAST_STOP:g}"] + level_commands(self.vdd)
        text = self.spice.run(commands)
        values, decisions = read_round(text, CHECK, requests, self.vdd, self.latch_high, last=False)
        if len(decisions) < len(requests):
            text = self.spice.run(read_commands() + ["resume"] + level_commands(self.vdd))
            values, decisions = read_round(text, LAST_STOP, requests, self.vdd, self.latch_high,
                                           last=True)

        self.clock = values["tc"]
        for k, (code, vin) in requests.items():
            if direction == 0:
                self.decisions[k].append((code, vin, values[f"td{k}"]))
        return decisions


def read_round(text, stop, requests, vdd, latch_high, last):
    """Printed values and the decisions of one round's ngspice output.

    A slice whose outputs have not split raises at the last stop and is left out before it.
    """
    check_errors(text)
    values = printed(text)
    if "tl" not in values or not values["tl"] >= stop * (1 - 1e-9):
        raise BenchError(f"transient ended before {stop:g} s")
    if "tc" not in values or not values["tc"] < 1:
        raise BenchError("no CLK edge at the slices")
    decisions = {}
    for k in requests:
        for name in (f"lp{k}", f"ln{k}", f"ls{k}", f"td{k}"):
            if name not in values:
                raise BenchError(f"no {name} printed")
        expected = vdd if latch_high else 0.0
        if abs(values[f"ls{k}"] - expected) > 0.2 * vdd:
            raise BenchError(f"latch of slice {k} started at {values[f'ls{k}']:.3f} V, not {expected} V")
        try:
            decisions[k] = ts.decision(values[f"lp{k}"], values[f"ln{k}"], vdd)
        except ts.SearchError as error:
            if last:
                raise BenchError(f"slice {k}: {error}") from None
    return values, decisions


def run_searches(bench, searches, direction=0, max_rounds=200):
    def simulate(requests):
        return bench.simulate(requests, direction)
    try:
        results, _ = ts.run_lockstep(searches, simulate, max_rounds=max_rounds)
    except ts.SearchError as error:
        raise BenchError(f"search: {error}") from None
    return results


def code_thresholds(center):
    """Thresholds at code 1000, 0000 and the three single-bit neighbours of 1000."""
    values = {}
    values[th.MID_CODE] = yield from ts.threshold_search(th.MID_CODE, center, SPAN, MID_RESOLUTION,
                                                         WIDENINGS)
    values[0] = yield from ts.threshold_search(0, values[th.MID_CODE] - 8 * GUESS_STEP, SPAN / 2,
                                               STEP_RESOLUTION, WIDENINGS)
    step = (values[th.MID_CODE] - values[0]) / 8
    for bit in range(3):
        code = th.MID_CODE | (1 << bit)
        values[code] = yield from ts.threshold_search(code, values[th.MID_CODE] + (1 << bit) * step,
                                                      SPAN / 8, STEP_RESOLUTION, WIDENINGS)
    return values


def threshold_tables(bench, vrefn, vrefp):
    searches = {k: code_thresholds(ideal(k, vrefn, vrefp)) for k in TAPS}
    return run_searches(bench, searches)


def decision_fit(decisions, threshold, window):
    """Decision time against ln(overdrive): t = offset - slope*ln(|vin - threshold|/1 V)."""
    points = [(abs(vin - threshold), delay) for code, vin, delay in decisions
              if code == th.MID_CODE and FIT_OVERDRIVE[0] <= abs(vin - threshold) <= FIT_OVERDRIVE[1]
              and delay < window * 2]
    if len(points) < 4:
        raise BenchError(f"only {len(points)} decisions for the decision time fit")
    overdrive, delay = np.array(points).T
    slope, offset = np.polyfit(-np.log(overdrive), delay, 1)
    if not slope > 0:
        raise BenchError("decision time does not fall with the overdrive")
    return offset, slope, len(points)


# tracking memory and integration time

def memory_deck(header, netlist, vdd, vrefn, vrefp):
    taps = " ".join(f"tap{k}" for k in range(1, gen_levels.SLICES + 1))
    levels = {"vrefp": vrefp, "vrefn": vrefn}
    back = 1e-9 + 2.5 * PERIOD
    lines = [
        "pemroflash model bench, hold nodes after a full-scale step",
        f".include {header}",
        f".include {netlist}",
        f".include {trim.SLICE_BED}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vrefp refpsrc 0 {vrefp}",
        f"vrefn refnsrc 0 {vrefn}",
        f"rrefp refpsrc refp {trim.REFERENCE_OHMS}",
        f"rrefn refnsrc refn {trim.REFERENCE_OHMS}",
        f"xladder refp refn {taps} 0 pf_ladder",
        f"vclock clkin 0 pulse(0 {vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
        f"xclocks clkin clkc clkcb smp smpb vdd 0 pf_slicebed absent={ABSENT}",
        "",
    ]
    for k in TAPS:
        low, high = ideal(k, vrefn, vrefp), levels[MEMORY_EXCURSION[k]]
        lines += [f"vin{k} insrc{k} 0 pwl(0 {low:.6f} 2.5n {low:.6f} 2.55n {high:.6f} "
                  f"{back:g} {high:.6f} {back + 50e-12:g} {low:.6f})"]
        lines += slice_lines(k, vdd) + [""]
    vectors = ["v(smp)", "v(clkc)"] + [f"v(xcmp{k}.{node})" for k in TAPS
                                       for node in ("xcore_hp", "xcore_hn", "dip")]
    lines += [".options method=gear reltol=1e-4 klu",
              f".tran 10p {1e-9 + 3 * PERIOD + 1.2e-9:g}",
              ".control",
              "save " + " ".join(vectors),
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata memory.txt " + " ".join(vectors),
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_table(path, columns):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or len(lines[0].split()) != columns:
        raise BenchError(f"{path}: no table of {columns} columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: garbled table")
    return data


def crossings(time_axis, signal, level, falling):
    above = signal > level
    index = np.nonzero((above[:-1] & ~above[1:]) if falling else (~above[:-1] & above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def memory_figures(data, vdd, vrefn, vrefp):
    levels = {"vrefp": vrefp, "vrefn": vrefn}
    time_axis, smp, clock = data[:, 0], data[:, 1], data[:, 2]
    falls = crossings(time_axis, smp, vdd / 2, falling=True)
    rises = crossings(time_axis, clock, vdd / 2, falling=False)
    settled_at = [t for t in falls if t < 2.5e-9]
    sampled_at = [t for t in falls if t > 13e-9]
    if len(settled_at) != 1 or not sampled_at or not len(rises):
        raise BenchError("memory run: sampling edges not found")
    figures = {}
    for index, k in enumerate(TAPS):
        hold = data[:, 3 + 3 * index]
        holdn = data[:, 4 + 3 * index]
        dip = data[:, 5 + 3 * index]
        settled = np.interp(settled_at[0], time_axis, hold)
        sampled = np.interp(sampled_at[0], time_axis, hold)
        excursion = levels[MEMORY_EXCURSION[k]] - ideal(k, vrefn, vrefp)
        figures[k] = {"level": ideal(k, vrefn, vrefp),
                      "fraction": (sampled - settled) / excursion,
                      "tap_side_mv": (np.interp(sampled_at[0], time_axis, holdn)
                                      - np.interp(settled_at[0], time_axis, holdn)) / MV}
        # first-stage integration: CLK's first rise to DIP at half the supply
        falls_dip = crossings(time_axis, dip, vdd / 2, falling=True)
        after = falls_dip[falls_dip > rises[0]]
        if not len(after):
            raise BenchError(f"memory run: DIP of slice {k} never falls")
        figures[k]["integration"] = after[0] - rises[0]
    return figures


# noise

def noise_decks(header, netlist, vdd, vrefn, vrefp):
    """First stage's input pair at the start of evaluation, and the ladder's tap 16."""
    taps = " ".join(f"tap{k}" for k in range(1, gen_levels.SLICES + 1))
    level = ideal(16, vrefn, vrefp)
    pair = "\n".join([
        "pemroflash model bench, input pair noise at the start of evaluation",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vlevel level 0 dc {level:.6f}",
        "vinput hp level dc 0 ac 1",
        "* the pair of pf_cmp_core with its foot on and both drains at VDD through current sensors",
        "xinp dp hp tail 0 sg13_lv_nmos w=8u l=0.13u ng=4",
        "xinn dn level tail 0 sg13_lv_nmos w=8u l=0.13u ng=4",
        "xtail tail vdd 0 0 sg13_lv_nmos w=3u l=0.13u ng=3",
        "vsensep vdd dp 0",
        "vsensen vdd dn 0",
        "hp out middle vsensep 1k",
        "hn middle 0 vsensen -1k",
        "* Sparse, because KLU breaks .noise",
        ".options method=gear reltol=1e-4",
        ".control",
        f"noise v(out) vinput lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
        "setplot noise1",
        "let density = mean(inoise_spectrum)",
        "print density",
        "quit",
        ".endc",
        ".end", ""])
    ladder = "\n".join([
        "pemroflash model bench, ladder noise at tap 16",
        f".include {header}",
        f".include {netlist}",
        f"vrefp refpsrc 0 dc {vrefp} ac 1",
        f"vrefn refnsrc 0 {vrefn}",
        f"rrefp refpsrc refp {trim.REFERENCE_OHMS}",
        f"rrefn refnsrc refn {trim.REFERENCE_OHMS}",
        f"xladder refp refn {taps} 0 pf_ladder",
        ".options reltol=1e-4",
        ".control",
        f"noise v(tap16) vrefp lin 1 {LADDER_NOISE_FREQUENCY:g} {LADDER_NOISE_FREQUENCY:g}",
        "setplot noise1",
        "let density = mean(onoise_spectrum)",
        "print density",
        "quit",
        ".endc",
        ".end", ""])
    return pair, ladder


def run_batch(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_errors(log)
    return log


def density(log, name):
    values = printed(log)
    if "density" not in values or not values["density"] > 0:
        raise BenchError(f"{name}: no noise density printed")
    return values["density"]


def hold_capacitance(netlist_text, cell, carea):
    """Hold capacitor of a slice's VIN side: its MIM and the extracted wiring on the node.

    The input device's gate is left out, so the kT/C figure is a little high.
    """
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"netlist: no {cell}")
    total, mim = 0.0, 0
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or "xcore_hp" not in words[1:3]:
            continue
        if words[3] == "cap_cmim":
            size = dict(word.split("=") for word in words[4:] if "=" in word)
            total += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * carea
            mim += 1
        elif words[0].lower().startswith("c"):
            total += float(words[3])
    if mim != 1:
        raise BenchError(f"netlist: {mim} hold capacitors on {cell}'s xcore_hp")
    return total


def capacitor_density(header_text):
    """The MIM's capacitance per square micron (F) for the header's CAP section."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerCAP.lib"):
            text = Path(words[1]).read_text()
            section = re.search(rf"^\.LIB {words[2]}\s*$(.*?)^\.ENDL", text,
                                re.MULTILINE | re.DOTALL | re.IGNORECASE)
            value = section and re.search(r"cap_carea\s*=\s*([0-9.eE+\-*]+)", section.group(1))
            if not value:
                break
            factors = value.group(1).split("*")
            return math.prod(float(factor) for factor in factors)
    raise BenchError("header: no MIM density")


# the bench

def children_cpu():
    children = os.times()
    return children.children_user + children.children_system


def timed(label, times, function, *args):
    """Runs one part, keeping its wall time and its ngspice processes' CPU time.

    Every part closes its ngspice processes before it returns, so their CPU time is counted.
    """
    started, cpu = time.time(), children_cpu()
    result = function(*args)
    times[label] = (time.time() - started, children_cpu() - cpu)
    return result


def thresholds_at(folder, name, header, env, latch_high=False):
    bench = SliceBench(folder, name, header, env["netlist"], env["vdd"], env["vrefn"], env["vrefp"],
                       latch_high)
    try:
        tables = threshold_tables(bench, env["vrefn"], env["vrefp"])
    finally:
        bench.close()
    return tables, bench


def corner_blocks(folder, header, env, tables):
    """Previous-decision shift and aperture at the corner."""
    vrefn, vrefp = env["vrefn"], env["vrefp"]
    high = SliceBench(folder, "latch_high", header, env["netlist"], env["vdd"], vrefn, vrefp, True)
    try:
        searches = {k: ts.threshold_search(th.MID_CODE, tables[k][th.MID_CODE], SPAN / 4,
                                           STEP_RESOLUTION, WIDENINGS) for k in TAPS}
        shifted = run_searches(high, searches)
    finally:
        high.close()
    shift = {k: shifted[k] - tables[k][th.MID_CODE] for k in TAPS}

    ramp = SliceBench(folder, "aperture", header, env["netlist"], env["vdd"], vrefn, vrefp)
    try:
        flips = {}
        for direction in (1, -1):
            searches = {}
            for k in TAPS:
                early = tables[k][th.MID_CODE] - direction * RAMP_RATE * APERTURE_EARLY
                late = tables[k][th.MID_CODE] - direction * RAMP_RATE * APERTURE_LATE
                searches[k] = ts.threshold_search(th.MID_CODE, 0.5 * (early + late),
                                                  0.5 * abs(late - early), APERTURE_RESOLUTION)
            flips[direction] = run_searches(ramp, searches, direction)
    finally:
        ramp.close()
    clock = ramp.clock
    aperture = {}
    for name, direction in (("rise", 1), ("fall", -1)):
        aperture[name] = {k: RAMP_ZERO + (tables[k][th.MID_CODE] - flips[direction][k])
                          / (direction * RAMP_RATE) - clock for k in TAPS}
    return shift, aperture, clock, high.rounds + ramp.rounds


def main():
    started = time.time()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        env = {"netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
               "vrefn": float(os.environ["SIGNOFF_VREFN"]), "vrefp": float(os.environ["SIGNOFF_VREFP"])}
        header = Path(os.environ["SIGNOFF_HEADER"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: environment: {error}", file=sys.stderr)
        return 1
    vrefn, vrefp, vdd = env["vrefn"], env["vrefp"], env["vdd"]
    times = {}
    figures = {}
    try:
        header_text = header.read_text()
        typical = folder / "header_tt.spice"
        typical.write_text(typical_header(header_text))
        typical_env = dict(env, vdd=TYPICAL_VDD)

        # thresholds against trim code, at tt for the search and at the corner
        tt_tables, tt_bench = timed("thresholds_tt", times, thresholds_at, folder, "thresholds_tt",
                                    typical, typical_env)
        tables, bench = timed("thresholds", times, thresholds_at, folder, "thresholds", header, env)
        shift, aperture, clock, rounds = timed("shift_aperture", times, corner_blocks, folder, header,
                                               env, tables)

        window = PERIOD / 2
        fits = {k: decision_fit(bench.decisions[k], tables[k][th.MID_CODE], window) for k in TAPS}

        memory_text = memory_deck(header, env["netlist"], vdd, vrefn, vrefp)
        timed("memory", times, run_batch, folder, "memory", memory_text)
        memory = memory_figures(read_table(folder / "memory.txt", 3 + 3 * len(TAPS)), vdd, vrefn, vrefp)

        pair_text, ladder_text = noise_decks(header, env["netlist"], vdd, vrefn, vrefp)
        pair_log = timed("noise_pair", times, run_batch, folder, "noise_pair", pair_text)
        ladder_log = timed("noise_ladder", times, run_batch, folder, "noise_ladder", ladder_text)
    except (BenchError, ts.SearchError, th.ParameterError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # noise estimate
    kelvin = temperature + 273.15
    try:
        netlist_text = Path(env["netlist"]).read_text()
        carea = capacitor_density(header_text)
        hold = hold_capacitance(netlist_text, gen_levels.slice_cell(16), carea)
        pair_density = density(pair_log, "noise_pair")
        ladder_density = density(ladder_log, "noise_ladder")
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    # Each input samples kT/C on its own hold capacitor, so the pair sees both.
    ktc = math.sqrt(2 * BOLTZMANN * kelvin / hold)
    # The first stage integrates its current for about the time DIP takes to fall, so its white
    # noise passes a bandwidth of 1/(2 T). This is an estimate from .noise at the start of the
    # evaluation: ngspice has no periodic noise analysis and devices are silent in transient.
    integration = memory[16]["integration"]
    first_stage = pair_density * math.sqrt(1 / (2 * integration))
    total_noise = math.hypot(ktc, first_stage)

    # rppd must be noisy: tap 16 sees about 400 ohm
    ladder_ohms = 0.5 * (trim.REFERENCE_OHMS + 16 * th.UNIT_OHMS)
    ladder_ratio = ladder_density / math.sqrt(4 * BOLTZMANN * kelvin * ladder_ohms)
    if not 0.5 < ladder_ratio < 2:
        print(f"model bench: ladder noise is {ladder_ratio:.3f} of 4kTR, poly resistors not noisy",
              file=sys.stderr)
        return 1

    params = {
        "corner": corner, "vdd": vdd, "vrefn": vrefn, "vrefp": vrefp, "taps": list(TAPS),
        "thresholds": {
            "tt": {str(k): {format(code, "04b"): tt_tables[k][code] for code in CODES} for k in TAPS},
            "corner": {str(k): {format(code, "04b"): tables[k][code] for code in CODES} for k in TAPS},
        },
        "previous_decision_shift": {str(k): shift[k] for k in TAPS},
        "aperture": {name: {str(k): value for k, value in aperture[name].items()} for name in aperture},
        "clock_to_slices": clock - CLOCK_MIDDLE,
        "memory": {"levels": [memory[k]["level"] for k in TAPS],
                   "fractions": [memory[k]["fraction"] for k in TAPS]},
        "decision": {"window": window,
                     "offset": {str(k): fits[k][0] for k in TAPS},
                     "slope": {str(k): fits[k][1] for k in TAPS}},
        "noise": {"ktc": ktc, "first_stage": first_stage, "total": total_noise,
                  "estimate": "kT/C from the extracted hold node, first stage from .noise at the "
                              "start of evaluation over 1/(2 T_integration)"},
    }
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # model
    try:
        model_started = time.time()
        converter, codes = mc.build(params)
        points, cycles = mc.LONG_RECORD
        output, _ = converter.sine(points, cycles)
        spectrum = mc.spectrum(output, cycles)
        alone = {name: mc.spectrum(part.sine(points, cycles)[0], cycles)["sndr_db"]
                 for name, part in mc.effects(converter).items()}
        dnl, inl = th.dnl_inl(converter.thresholds, vrefn, vrefp)
        times["model"] = (time.time() - model_started, 0.0)
    except (th.ParameterError, ValueError, ts.SearchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures["sndr_db"] = spectrum["sndr_db"]
    figures["sfdr_db"] = spectrum["sfdr_db"]
    figures["enob"] = spectrum["enob"]
    for name, value in alone.items():
        figures[f"sndr_{name}_db"] = value
    figures["dnl_lsb"] = float(np.max(np.abs(dnl)))
    figures["inl_lsb"] = float(np.max(np.abs(inl)))
    for k in TAPS:
        figures[f"tap{k}_offset_tt_mv"] = (tt_tables[k][th.MID_CODE] - ideal(k, vrefn, vrefp)) / MV
        figures[f"tap{k}_offset_mv"] = (tables[k][th.MID_CODE] - ideal(k, vrefn, vrefp)) / MV
        steps_tt = th.bit_steps(tt_tables[k])
        steps = th.bit_steps(tables[k])
        figures[f"tap{k}_trim_step_tt_mv"] = steps_tt[3] / 8 / MV
        figures[f"tap{k}_trim_step_mv"] = steps[3] / 8 / MV
        for bit in range(th.BITS):
            figures[f"tap{k}_bit{bit}_step_mv"] = steps[bit] / MV
        figures[f"tap{k}_trim_code"] = int(codes[k - 1])
        figures[f"tap{k}_trimmed_error_mv"] = (converter.thresholds[k - 1] - ideal(k, vrefn, vrefp)) / MV
        figures[f"tap{k}_previous_decision_shift_mv"] = shift[k] / MV
        figures[f"tap{k}_aperture_rise_ps"] = aperture["rise"][k] * 1e12
        figures[f"tap{k}_aperture_fall_ps"] = aperture["fall"][k] * 1e12
        figures[f"tap{k}_memory_fraction"] = memory[k]["fraction"]
        figures[f"tap{k}_hold_tap_side_mv"] = memory[k]["tap_side_mv"]
        figures[f"tap{k}_decision_offset_ns"] = fits[k][0] * 1e9
        figures[f"tap{k}_decision_tau_ps"] = fits[k][1] * 1e12
        figures[f"tap{k}_undecided_uv"] = math.exp((fits[k][0] - window) / fits[k][1]) * 1e6
    rise = [aperture["rise"][k] for k in TAPS]
    fall = [aperture["fall"][k] for k in TAPS]
    figures["aperture_spread_ps"] = max(max(rise) - min(rise), max(fall) - min(fall)) * 1e12
    ideals = th.ideal_thresholds(vrefn, vrefp)
    trimmed_tt = th.at_codes(*mc.threshold_tables(params, "tt"), codes)
    figures["trim_error_tt_mv"] = float(np.max(np.abs(trimmed_tt - ideals))) / MV
    figures["trim_error_mv"] = float(np.max(np.abs(converter.thresholds - ideals))) / MV
    figures["hold_ff"] = hold * 1e15
    figures["integration_ps"] = integration * 1e12
    figures["noise_ktc_mv"] = ktc / MV
    figures["noise_first_stage_mv"] = first_stage / MV
    figures["noise_total_mv"] = total_noise / MV
    figures["pair_noise_nv_rthz"] = pair_density * 1e9
    figures["ladder_noise_ratio"] = ladder_ratio
    figures["search_rounds"] = tt_bench.rounds + bench.rounds + rounds
    figures["ngspice_cpu_s"] = children_cpu()
    for label, (wall, cpu) in times.items():
        figures[f"wall_{label}_s"] = wall
        if label != "model":
            figures[f"cpu_{label}_s"] = cpu
    figures["wall_s"] = time.time() - started

    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, int) else f'{value:.4f}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
