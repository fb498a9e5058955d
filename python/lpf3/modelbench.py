"""The model testbench: node testbenches, the Verilog-A model and the transistor filter,
all at the corner that signoff gives, printed as 'name = value' lines.

Run as ``python3 benches/model.py`` from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Any failed simulation or measurement ends it
with status 1 and the reason on stderr.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import measure, model, post, rawfile

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "lpf3.va"
MINUTES = 20

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_ERROR = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small|no convergence|"
                    r"could not find a valid modelname|unknown (subckt|model)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def subcircuits(path):
    return {name.lower() for name in _SUBCKT.findall(Path(path).read_text())}


def compose(deck, header, netlist, params=""):
    lines = Path(deck).read_text().splitlines()
    out = [lines[0]] + [f".include {path}" for path in (header, netlist) if path]
    if params:
        out.append(params)
    out += _expand(deck, lines[1:], subcircuits(netlist) if netlist else set())
    return "\n".join(out) + "\n"


def _expand(source, lines, given):
    # the cells come from signoff's netlist, so an include that only repeats them is dropped;
    # the others are read in whole, since their own includes are relative to the root
    out = []
    for line in lines:
        match = _INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        path = Path(match.group(1))
        if not path.is_absolute():
            path = ROOT / path
        if not path.exists():
            raise BenchError(f"{source}: included file {path} is missing")
        text = path.read_text()
        defined = {name.lower() for name in _SUBCKT.findall(text)}
        if defined and defined <= given:
            continue
        out += _expand(path, text.splitlines(), given)
    return out


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with status {result.returncode} (see {log})")
    error = _ERROR.search(result.stdout + result.stderr)
    if error:
        raise BenchError(f"{name}: ngspice reported '{error.group(0).strip()}' (see {log})")
    if not raw.exists():
        raise BenchError(f"{name}: ngspice wrote no {raw.name} (see {log})")
    return rawfile.read(raw)


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    target = folder / "lpf3.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf could not compile {SOURCE}: {result.stderr.strip()}")


def ac_plot(plots, vector):
    # each testbench writes one named vector per ac run
    holding = [plot for plot in rawfile.plots_of_kind(plots, "AC") if vector in plot]
    if len(holding) != 1:
        raise rawfile.RawFileError(f"{plots[0].source}: {len(holding)} AC plots hold {vector}, expected one")
    return holding[0]


def ac_run(plots, vector):
    plot = ac_plot(plots, vector)
    return plot["frequency"], plot[vector]


def plate_run(plots):
    # the ladder plates ride in the test-current run, beside output_v
    plot = ac_plot(plots, "output_v")
    if "plate_v" not in plot:
        raise model.ExtractionError(
            f"{plot.source}: the test-current run holds no plate_v, the ladder plates' voltage")
    return plot["frequency"], plot["output_v"], plot["plate_v"]


def node(plots, inputs):
    post._check_running(rawfile.last_plot(plots, "Operating Point"),
                        ["v(ready)", "v(release)"], "v(vdd)")
    frequency, v_out, v_plate = plate_run(plots)
    y = model.admittance(frequency, v_out)
    tau = model.plate_lag(frequency, v_out, v_plate)
    pairs = {}
    for name, vector in inputs.items():
        f, v = ac_run(plots, vector)
        if len(f) != len(frequency) or not (f == frequency).all():
            raise model.ExtractionError(f"{vector} was swept at other frequencies")
        pairs[name] = model.fit_pair(frequency, model.transconductance(y, v))
    return frequency, v_out, model.fit_node(frequency, y, tau), pairs


def response(plots):
    plot = rawfile.last_plot(plots, "AC")
    h = post.differential(plot)
    return measure.f3db(plot["frequency"], h), measure.dc_gain_db(plot["frequency"], h)


def run(folder, header, netlist):
    compile_model(folder)

    def bench(name):
        return simulate(name, compose(BENCHES / "model" / f"{name}.sp", header, netlist), folder)

    _, _, node1, pairs1 = node(bench("node1"), {"gin1": "in_v", "g12": "v2_v"})
    _, _, node2, pairs2 = node(bench("node2"), {"g21": "v1_v", "g23": "v3_v"})
    plots3 = bench("node3")
    frequency, v3, node3, pairs3 = node(plots3, {"g32": "v2_v"})
    _, out = ac_run(plots3, "buffer_v")
    buffer = model.fit_pair(frequency, out / v3, lagging=False)

    values = model.parameters({**pairs1, **pairs2, **pairs3}, {"1": node1, "2": node2, "3": node3}, buffer)
    params = values.params()
    (folder / "parameters.spice").write_text(params + "\n")
    text = compose(BENCHES / "model" / "model.sp", header, netlist, params)
    f3db_model, dc_gain_model = response(simulate("model", text, folder))

    transistors = simulate("ac", compose(BENCHES / "ac.sp", header, netlist), folder)
    post._check_running(rawfile.last_plot(transistors, "Operating Point"),
                        ["v(xdut.ready)", "v(xdut.release)"], "v(vdd)")
    f3db_transistors, _ = response(transistors)

    figures = {
        "f3db_error_pct": 100 * abs(f3db_model - f3db_transistors) / f3db_transistors,
        "f3db_mhz": f3db_model / 1e6,
        "dc_gain_db": dc_gain_model,
        "transistor_f3db_mhz": f3db_transistors / 1e6,
    }
    for name in ("gin1", "g12", "go1", "g21", "g23", "go2", "g32", "go3"):
        figures[f"{name}_us"] = getattr(values, name) * 1e6
    for name in ("c1", "c2", "c3"):
        figures[f"{name}_pf"] = getattr(values, name) * 1e12
    for name in ("tau1", "tau2", "tau3"):
        figures[f"{name}_ns"] = getattr(values, name) * 1e9
    for name in ("pin1", "p12", "p21", "p23", "p32", "pbuf"):
        figures[f"{name}_mhz"] = getattr(values, name) / (2 * math.pi * 1e6)
    figures["abuf"] = values.abuf
    return figures


def command_main(name, bench):
    """Runs BENCH(folder, header, netlist) with signoff's environment and prints its figures;
    any error ends it with status 1 and the reason on stderr."""
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        figures = bench(folder, header, netlist)
        post.check_finite(figures)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    post.print_figures(figures)
    return 0


def main(argv=None):
    return command_main("lpf3.modelbench", run)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value
