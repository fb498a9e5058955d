"""Figures of the runs in a `signoff sim` folder, for the characteristics generator."""

import math
import re
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lpf3.limits.toml"

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class RunError(RuntimeError):
    pass


def figures(run):
    """name -> value from one run's post.log; any other line is an error."""
    log = Path(run) / "post.log"
    if not log.is_file():
        raise RunError(f"{log} is missing, so the run or its post failed")
    found = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RunError(f"{log}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{log}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{log}:{number}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    if not found:
        raise RunError(f"{log} holds no figure")
    return found


def bench_runs(spec, bench):
    """run folder name (tt, tt_sample_3, ss_vcm_0.6, ...) -> figures, for one bench."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise RunError(f"{folder} is missing; run make characterise first")
    return {run.name: figures(run) for run in sorted(folder.iterdir()) if run.is_dir()}


def figure(runs, run, name):
    """One figure of one run, with the run named in the error when it is missing."""
    if run not in runs:
        raise RunError(f"no run {run}; found {', '.join(sorted(runs)) or 'none'}")
    if name not in runs[run]:
        raise RunError(f"run {run} printed no {name}")
    return runs[run][name]


def samples(runs, corner, name, count):
    """A figure over the mismatch samples of one corner, all of them present."""
    values = [figure(runs, f"{corner}_sample_{index}", name) for index in range(1, count + 1)]
    return values


def spec_bounds(names):
    """name -> (min, max) of rows of the specification's limits, an open end as an infinity."""
    if not LIMITS.is_file():
        raise RunError(f"{LIMITS} is missing")
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    found = {}
    for name in names:
        if name not in rows:
            raise RunError(f"{LIMITS} has no row {name}")
        found[name] = (rows[name].get("min", float("-inf")), rows[name].get("max", float("inf")))
    return found
