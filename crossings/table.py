"""Writes doc/crossings.md from a `make crossings` run folder; the file it writes is generated."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

INTRO = """# Crossings

The specification's ranges allow corners beyond the five locked ones. This table holds every
row of the sign-off configuration at those crossings, on the cells as committed. It was
written by `crossings/table.py` from the run of `make crossings`, which calls `{command}`.
Stretch rows gate nothing and are marked so. A row missed here stands in `signoff/pending`
with its figure and reason.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
{corners}
"""


def fail(message):
    sys.exit(f"crossings/table.py: {message}")


def load_rows(limits):
    rows = {}
    for spec in tomllib.loads(limits.read_text())["spec"]:
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "reported"


def verdict(spec, value):
    if "min" not in spec and "max" not in spec:
        return "reported"
    met = spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)
    word = "met" if met else "missed"
    return f"{word} (stretch)" if spec.get("stretch") else word


def read_values(path, corners):
    if not path.is_file():
        fail(f"{path} is missing; run make crossings first")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path} has no row, where and value columns")
        for line in reader:
            if line["where"] not in corners:
                continue
            try:
                values[line["row"], line["where"]] = float(line["value"])
            except ValueError:
                fail(f"{path}: value {line['value']!r} of {line['row']} at {line['where']} is not a number")
    return values


def bench_figures(folder, bench, corner):
    run = folder / bench / corner
    figures = {}
    for name in ("run.log", "post.log"):
        log = run / name
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if match := FIGURE.match(line):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    if not figures:
        fail(f"{run} holds no printed figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of the run, e.g. build/crossings/spec")
    parser.add_argument("--config", type=Path, default=ROOT / "crossings" / "lpf3.toml")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "lpf3.limits.toml")
    parser.add_argument("--command", required=True, help="the signoff sim command of the run")
    parser.add_argument("--design", nargs="*", default=[], help="design testbenches with no row")
    parser.add_argument("--design-run", type=Path, help="spec folder of the design testbenches' run")
    parser.add_argument("--design-command", default="", help="the signoff sim command of that run")
    options = parser.parse_args(argv)

    config = tomllib.loads(options.config.read_text())
    benches = {bench["name"] for bench in config.get("bench", [])}
    if "include" in config:
        included = tomllib.loads((ROOT / config["include"]).read_text())
        benches |= {bench["name"] for bench in included.get("bench", [])}
    corners = config.get("corner", [])
    if not corners:
        fail(f"{options.config} adds no corner")
    names = [corner["name"] for corner in corners]
    rows = load_rows(options.limits)
    values = read_values(options.run / "values.csv", set(names))

    out = [INTRO.format(command=options.command, corners="\n".join(
        f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | {c.get('res', 'nominal')} |"
        for c in corners))]

    out.append("## Rows\n")
    out.append("| Row | Limit | " + " | ".join(names) + " |")
    out.append("|---|---|" + "---|" * len(names))
    missing = []
    for name, spec in rows.items():
        cells = []
        for corner in names:
            judged = not spec.get("corners") or corner in spec["corners"]
            if (name, corner) in values:
                value = values[name, corner]
                cells.append(f"{value:.4g} {verdict(spec, value) if judged else '(not judged here)'}")
            elif not judged:
                cells.append("not judged here")
            elif spec["figure"].split(".")[0] not in benches:
                cells.append("no testbench yet")
            else:
                cells.append("no figure")
                missing.append(f"{name} at {corner}")
        out.append(f"| {name} ({spec.get('unit', '')}) | {limit_text(spec)} | " + " | ".join(cells) + " |")
    if missing:
        fail("no figure for " + ", ".join(missing))

    if options.design:
        if options.design_run is None:
            fail("--design needs --design-run")
        out.append(f"\nThe block testbenches below ran on the schematic with `{options.design_command}`.")
    for bench in options.design:
        figures = {corner: bench_figures(options.design_run, bench, corner) for corner in names}
        keys = sorted(set().union(*figures.values()))
        out.append(f"\n## Design testbench {bench}\n")
        out.append("| Figure | " + " | ".join(names) + " |")
        out.append("|---|" + "---|" * len(names))
        for key in keys:
            out.append(f"| {key} | " + " | ".join(
                f"{figures[c][key]:.4g}" if key in figures[c] else "none" for c in names) + " |")
    print("\n".join(out))


if __name__ == "__main__":
    main()
