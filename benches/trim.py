#!/usr/bin/env python3
"""Trim search of all 31 comparator slices on the loaded ladder, in one ngspice process."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "netlist"))

import gen_levels  # noqa: E402
import trim_search as ts  # noqa: E402

SLICES = gen_levels.SLICES
MV = 1e-3

# search windows and counts
SPAN = 32 * MV
NEAR_SPAN = 8 * MV

# Each threshold is printed as the middle of its last bracket, so it is off by at most half the
# resolution. The trimmed thresholds end in 0.125 mV (seven halvings of 16 mV, the first at the
# ideal and already decided by the code search), so a residual is within 0.0625 mV, far inside
# a trim step (about 4.5 mV at tt) and trim_error's 3.75 mV. Two codes whose distances from the
# ideal differ by less than 0.125 mV can swap, and the one kept is then at most 0.125 mV further
# out. The untrimmed threshold ends in 0.5 mV (seven halvings of 64 mV), since it is only printed.
RESOLUTION = 0.125 * MV
BEFORE_RESOLUTION = 0.5 * MV

# A threshold outside its window is followed outward this many times (to 248 mV from the ideal
# for a near window), so that a slice beyond the trim's reach still prints its error. The near
# window is a quarter of the first one, so code 8 reuses the points of the untrimmed search.
WIDENINGS = 4
MAX_ROUNDS = ts.slice_rounds(SPAN, NEAR_SPAN, RESOLUTION, BEFORE_RESOLUTION, WIDENINGS)

# one evaluation per transient: the clock source rises at 0.1 ns and stays high, and the slices'
# CLK follows 0.7 ns later at tt
CLOCK_RISE = 0.1e-9
STEP = 20e-12

# The transient is halted at each check and the outputs are read, and it resumes only while a
# slice has not split. In most rounds some slice sits close enough to its threshold to split only
# between 1.8 and 2.0 ns, and each resume costs about three short steps, so the first check is at
# 2.0 ns. One still undecided at the last stop fails the bench.
CHECKS = (2.0e-9, 2.4e-9, 3.2e-9)
LAST_STOP = 6.4e-9

SOURCE_OHMS = SLICES * 100
REFERENCE_OHMS = 10

# clock generator with the converter's spine wires; every slice is in the deck
SLICE_BED = HERE.parent / "netlist" / "pf_slicebed.spice"

# Singular-matrix warnings during gmin stepping are recovered by ngspice and are not failures.
# ngspice-45 reports the first halt of a transient at its stop as "Too many iterations without
# convergence" and later ones as "pause requested". Both are the stop, and the time that each
# read reaches is checked instead.
ERROR_LINE = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)",
                        re.IGNORECASE)
REACHED = re.compile(r"^\s*time\[last\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def ideal_threshold(tap, vrefn, vrefp):
    return vrefn + tap * (vrefp - vrefn) / (SLICES + 1)


def trim_level(code, bit, vdd):
    return vdd if (code >> bit) & 1 else 0.0


def deck(header, netlist, vdd, vrefn, vrefp):
    wire_ff = gen_levels.VIN_WIRE_FF / SLICES
    taps = " ".join(f"tap{k}" for k in range(1, SLICES + 1))
    lines = [
        "pemroflash trim search, ladder and 31 comparator slices",
        f".include {header}",
        f".include {netlist}",
        f".include {SLICE_BED}",
        "",
        f"vdd vdd 0 {vdd}",
        "",
        "* references",
        f"vrefp refpsrc 0 {vrefp}",
        f"vrefn refnsrc 0 {vrefn}",
        f"rrefp refpsrc refp {REFERENCE_OHMS}",
        f"rrefn refnsrc refn {REFERENCE_OHMS}",
        f"xladder refp refn {taps} 0 pf_ladder",
        "",
        "* clocks, through the clock generator as in the converter",
        f"vclock clkin 0 pulse(0 {vdd} {CLOCK_RISE} 50p 50p 10n 20n)",
        "xclocks clkin clkc clkcb smp smpb vdd 0 pf_slicebed absent=0",
        "",
    ]
    for k in range(1, SLICES + 1):
        ideal = ideal_threshold(k, vrefn, vrefp)
        lines += [f"* slice {k}",
                  f"vin{k} insrc{k} 0 dc {ideal:.6f}",
                  f"rin{k} insrc{k} in{k} {SOURCE_OHMS}",
                  f"cin{k} in{k} 0 {wire_ff:.4f}f"]
        for bit in range(ts.BITS):
            lines.append(f"vtr{k}_{bit} tr{k}_{bit} 0 dc {trim_level(ts.MID_CODE, bit, vdd)}")
        trims = " ".join(f"tr{k}_{bit}" for bit in reversed(range(ts.BITS)))
        lines += [f"xcmp{k} in{k} tap{k} smp smpb clkc clkcb op{k} on{k} {trims} vdd 0 {gen_levels.slice_cell(k)}",
                  f"xlatch{k} op{k} on{k} t{k} tb{k} done{k} vdd 0 pf_srlatch",
                  ""]
    # trapezoidal integration, as in the converter benches: the 8-cycle power probe took 134 s with
    # it against 196 s with gear; gear was not rerun on this bench for the sampled front end
    # Direct Newton never finds this deck's operating point (not even in 1000 iterations), so
    # noopiter goes straight to the gmin stepping that does, 100 iterations sooner each round.
    lines += [".options method=trap reltol=1e-4 klu noinit noopiter", ".end", ""]
    return "\n".join(lines)


def nets():
    return [f"{side}{k}" for k in range(1, SLICES + 1) for side in ("op", "on")]


def read_commands(stop=None):
    """Sets the halt after stop, or none, so that the transient runs to its end."""
    # A stop condition fires again at every later point, so each is deleted before the next is
    # set. delete all drops the saves with it, so they are set again.
    commands = ["delete all", "save " + " ".join(f"v({net})" for net in nets())]
    if stop is not None:
        commands.append(f"stop when time > {stop:g}")
    return commands


def level_commands():
    commands = ["let last = length(time) - 1", "print time[last]"]
    return commands + [f"print v({net})[last]" for net in nets()]


def round_commands(requests, vdd):
    """ngspice commands for one round: inputs and trim codes, then the transient to its first check."""
    commands = ["destroy all"]
    for name, (code, vin) in sorted(requests.items()):
        commands.append(f"alter vin{name} dc = {vin:.7f}")
        for bit in range(ts.BITS):
            commands.append(f"alter vtr{name}_{bit} dc = {trim_level(code, bit, vdd)}")
    commands += read_commands(CHECKS[0])
    commands.append(f"tran {STEP:g} {LAST_STOP:g}")
    return commands + level_commands()


def resume_commands(stop=None):
    return read_commands(stop) + ["resume"] + level_commands()


def check_errors(text):
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise ts.SearchError(f"ngspice: {line.strip()}")


def check_reached(text, stop):
    """The transient must have run past stop; an analysis that ended early raises."""
    times = REACHED.findall(text)
    if len(times) != 1:
        raise ts.SearchError(f"expected one time[last], got {len(times)}")
    try:
        reached = float(times[0])
    except ValueError:
        raise ts.SearchError(f"unreadable time[last]: {times[0]!r}") from None
    if not reached >= stop * (1 - 1e-9):
        raise ts.SearchError(f"transient ended at {reached:g} s, before {stop:g} s")
    return reached


def read_decisions(text, slices, vdd, undecided=None):
    """Decision of every slice from one round's ngspice output.

    A slice whose outputs have not split raises, or is added to undecided when that list is given.
    """
    check_errors(text)
    levels = ts.read_levels(text, [f"{side}{k}" for k in slices for side in ("op", "on")])
    decisions = {}
    for k in slices:
        try:
            decisions[k] = ts.decision(levels[f"op{k}"], levels[f"on{k}"], vdd)
        except ts.SearchError as error:
            if undecided is None:
                raise ts.SearchError(f"slice {k}: {error}") from None
            undecided.append(k)
    return decisions


def decide_round(run, requests, vdd):
    """Decisions for one round, read at each check until every slice has split."""
    decisions, pending = {}, sorted(requests)
    text = run(round_commands(requests, vdd))
    stops = CHECKS + (LAST_STOP,)
    for index, stop in enumerate(stops):
        last = index == len(stops) - 1
        if index:
            text = run(resume_commands(None if last else stop))
        check_errors(text)
        check_reached(text, stop)

        # at the last stop an undecided slice raises
        undecided = None if last else []
        decisions.update(read_decisions(text, pending, vdd, undecided))
        pending = undecided
        if not pending:
            return decisions


def figures(results):
    """Printed figures from the slice results, in mV."""
    if not results:
        raise ts.SearchError("no slice results")
    values = {}
    for k in sorted(results):
        result = results[k]
        values[f"slice{k}_code"] = result.code
        values[f"slice{k}_step_mv"] = result.step / MV
        values[f"slice{k}_residual_mv"] = result.residual / MV
        values[f"slice{k}_before_mv"] = (result.before - result.ideal) / MV
    after_slice, after = ts.worst({k: r.residual for k, r in results.items()})
    before_slice, before = ts.worst({k: r.before - r.ideal for k, r in results.items()})
    steps = [r.step for r in results.values()]
    values["step_min_mv"] = min(steps) / MV
    values["step_max_mv"] = max(steps) / MV
    values["worst_after_slice"] = after_slice
    values["worst_before_slice"] = before_slice
    values["error_after_mv"] = abs(after) / MV
    values["error_before_mv"] = abs(before) / MV
    return values


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.4f}"


class Ngspice:
    """One interactive ngspice process. Each batch of commands ends at an echoed marker."""

    def __init__(self, deck_path, log_path, program=("ngspice", "-p")):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen([*program, str(deck_path)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.batches = 0

    def run(self, commands):
        self.batches += 1
        started = time.time()
        marker = f"@@end of batch {self.batches}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ts.SearchError(f"ngspice ended before batch {self.batches}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise ts.SearchError(f"ngspice ended during batch {self.batches}")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.write(f"@@ batch {self.batches}: {time.time() - started:.1f} s\n")
        self.log.flush()
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except OSError:
            pass
        code = self.process.wait()
        self.log.close()
        return code


def search_all(workdir, header, netlist, vdd, vrefn, vrefp):
    """Trims every slice in one ngspice process; returns the slice results and the round count."""
    deck_path = workdir / "trim.sp"
    deck_path.write_text(deck(header, netlist, vdd, vrefn, vrefp))

    slices = list(range(1, SLICES + 1))
    ideals = {k: ideal_threshold(k, vrefn, vrefp) for k in slices}
    searches = {k: ts.trim_slice(ideals[k], True, SPAN, NEAR_SPAN, RESOLUTION, BEFORE_RESOLUTION,
                                WIDENINGS)
                for k in slices}

    spice = Ngspice(deck_path, workdir / "ngspice.log")
    try:
        check_errors(spice.run(["save " + " ".join(f"v({net})" for net in nets())]))

        def simulate(requests):
            return decide_round(spice.run, requests, vdd)

        results, rounds = ts.run_lockstep(searches, simulate, max_rounds=MAX_ROUNDS)
    except ts.SearchError:
        spice.close()
        raise
    if spice.close() != 0:
        raise ts.SearchError("ngspice did not exit cleanly")
    return results, rounds


def corner_settings(env):
    """Run folder, supply and references of the corner signoff runs the command at."""
    return (Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREFN"]),
            float(env["SIGNOFF_VREFP"]))


def print_figures(values, rounds, started):
    """The bench's figures, then its round count and the CPU its ngspice processes took."""
    children = os.times()
    for name, value in values.items():
        print(f"{name} = {format_value(value)}")
    print(f"rounds = {rounds}")
    print(f"ngspice_cpu_s = {children.children_user + children.children_system:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


def main():
    env = os.environ
    workdir, vdd, vrefn, vrefp = corner_settings(env)

    started = time.time()
    try:
        results, rounds = search_all(workdir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                                     vrefn, vrefp)
    except ts.SearchError as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures(results), rounds, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
