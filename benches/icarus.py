"""Icarus compile and run for the tracker benches, and the reading of their figures."""
import re
import shutil
import subprocess

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def simulate(sources, image, plusargs=(), log=None):
    """Compile the sources into image and run it; returns vvp's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed ({build.returncode}):\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True)
    text = run.stdout + run.stderr
    if log:
        with open(log, "w") as f:
            f.write(text)
    if run.returncode != 0:
        raise BenchError(f"vvp failed ({run.returncode}):\n{text}")
    return text


def figures(text, names):
    """Integer figures printed as 'name = N'; each name exactly once, and no error or fatal line."""
    found = {}
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low:
            raise BenchError(f"simulator reported: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise BenchError(f"{name} printed twice")
            try:
                found[name] = int(value)
            except ValueError:
                raise BenchError(f"{name} is not a count: {value}")
            if found[name] < 0:
                raise BenchError(f"{name} is negative: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the simulator's output")
    return found
