#!/usr/bin/env python3
"""pf_tracker through the kit's OpenROAD flow, then timed on the routed result at both Liberty corners."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow", "pf_tracker")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations left by detailed routing: the last count of a log that completed."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if "Complete detail routing" not in text or not counts:
        raise FlowError("detailed routing did not complete")
    return int(counts[-1])


def sections(text):
    """The timing script's output, split at its '== name' lines."""
    parts = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^== (\w+)\s*$", line)
        if match:
            name = match.group(1)
            if name in parts:
                raise FlowError(f"section {name} twice")
            parts[name] = []
        elif name:
            parts[name].append(line)
    return {key: "\n".join(lines) for key, lines in parts.items()}


def timing(text):
    """Worst setup and hold slack and DIR's late and early arrival, in ns, from one corner's report."""
    parts = sections(text)
    missing = [s for s in ("setup", "hold", "dir_late", "dir_early", "checks", "end") if s not in parts]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    if parts["checks"].strip():
        raise FlowError(f"check_setup reported:\n{parts['checks'].strip()}")

    def one(section, pattern):
        # a path report prints its arrival twice, the second time negated in the slack sum
        found = [float(x) for x in re.findall(pattern, parts[section])]
        if not found or len({abs(x) for x in found}) != 1 or len(found) > 2:
            raise FlowError(f"{section}: no single value in {found}")
        value = found[0]
        if abs(value) > 1e3:
            raise FlowError(f"{section}: {value} is no slack or delay")
        return value

    return {
        "setup": one("setup", r"worst slack max " + NUMBER),
        "hold": one("hold", r"worst slack min " + NUMBER),
        "dir_late": one("dir_late", NUMBER + r"\s+data arrival time"),
        "dir_early": one("dir_early", NUMBER + r"\s+data arrival time"),
    }


def summary(corners):
    """Worst slacks over the corners, and DIR's delay: latest at the slow corner, earliest at the fast."""
    return {
        "setup_slack_ns": min(c["setup"] for c in corners.values()),
        "hold_slack_ns": min(c["hold"] for c in corners.values()),
        "dir_delay_slow_ns": corners["slow"]["dir_late"],
        "dir_delay_fast_ns": corners["fast"]["dir_early"],
    }


def run(command, log, env):
    with open(log, "w") as f:
        done = subprocess.run(command, stdout=f, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        with open(log) as f:
            tail = f.readlines()[-30:]
        raise FlowError(f"{' '.join(command[:3])} failed ({done.returncode}), {log}:\n{''.join(tail)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/tracker_flow"))
    args = parser.parse_args(argv)
    work = os.path.abspath(os.path.join(args.out, "flow"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        env = dict(os.environ, NUM_CORES="2")
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"TRACKER_ROOT={ROOT}",
             f"WORK_HOME={work}", "NUM_CORES=2", "finish"], os.path.join(work, "make.log"), env)

        results = os.path.join(work, "results", "ihp-sg13g2", "pf_tracker", "base")
        logs = os.path.join(work, "logs", "ihp-sg13g2", "pf_tracker", "base")
        for name in ("6_final.odb", "6_final.spef"):
            if not os.path.isfile(os.path.join(results, name)):
                raise FlowError(f"the flow wrote no {name}")
        route_log = os.path.join(logs, "5_2_route.log")
        if not os.path.isfile(route_log):
            raise FlowError(f"{route_log}: missing")
        with open(route_log) as f:
            violations = route_violations(f.read())

        corners = {}
        for corner, liberty in CORNERS.items():
            log = os.path.join(work, f"timing_{corner}.log")
            env_corner = dict(env, RESULTS=results, SDC=os.path.join(FLOW, "constraint.sdc"),
                              LIBERTY=os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", liberty))
            run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "timing.tcl")], log, env_corner)
            with open(log) as f:
                try:
                    corners[corner] = timing(f.read())
                except FlowError as err:
                    raise FlowError(f"{log}: {err}")
        figures = summary(corners)
    except FlowError as err:
        print(f"tracker flow: {err}", file=sys.stderr)
        return 1

    for corner, values in corners.items():
        print(f"{corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns, "
              f"DIR {values['dir_early']:.4f} to {values['dir_late']:.4f} ns after CLK")
    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
