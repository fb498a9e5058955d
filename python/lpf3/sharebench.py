"""The share testbench: the sum-side share of each node's common-mode amplifier at rest,
from a transient of the running filter, printed as 'name = value' lines.

Run as ``python3 benches/share.py [--shift SIGMAS]`` from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. The amplifier's devices are found by their
connections, so the same search serves a schematic and an extracted node. Any failed
simulation, missing device or low flag ends it with status 1 and the reason on stderr.
"""

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import measure, modelbench, netlist, post, rawfile
from .modelbench import BenchError

DECK = modelbench.BENCHES / "share.sp"
NODES = {1: "xn1", 2: "xn2", 3: "xn3"}
KIT = "sky130_fd_pr__"

# threshold mismatch of the kit, in V um over sqrt(w l)
THRESHOLD_SIGMA = {"nfet_01v8": 3.36e-3, "nfet_01v8_lvt": 5.46e-3, "pfet_01v8": 5.86e-3, "pfet_01v8_lvt": 10.9e-3}

# flags checked over the last microsecond of the run
WINDOW = 1e-6


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def current(self):
        return f"@m.{self.path}.m{KIT}{self.model}[id]"

    @property
    def is_nmos(self):
        return self.model.startswith("nfet")


@dataclass
class Amplifier:
    node: int
    sum_inputs: list
    ref_inputs: list
    tails: list


def _size(device, key):
    value = device.size(key)
    if value is None:
        raise BenchError(f"{device.path}: gives no {key}")
    return value


def transistors(devices):
    """The kit transistors among flattened netlist devices, with their channel and gate nets."""
    found = []
    for device in devices:
        if not device.is_transistor:
            continue
        if len(device.nets) != 4:
            raise BenchError(f"{device.path}: a transistor needs four nets, has {len(device.nets)}")
        drain, gate, source, _ = device.nets
        found.append(Device(device.path, device.model, drain, gate, source, _size(device, "w"), _size(device, "l")))
    return found


def _other(device, net):
    """The channel terminal of DEVICE opposite NET, or None; an extraction may swap drain and source."""
    if device.drain == net:
        return device.source
    if device.source == net:
        return device.drain
    return None


def amplifier(devices, node, ports):
    """The common-mode amplifier of one node, found from the mirror that drives its sink diode."""
    drive, bias, vcm = ports["vsink_drive"], ports["vbn"], ports["vcm"]
    mirror = [d for d in devices if not d.is_nmos and d.gate != drive and _other(d, drive) is not None]
    sums = {d.gate for d in mirror}
    if len(sums) != 1:
        raise BenchError(f"node {node}: expected one mirror gate driving {drive}, found {sorted(sums) or 'none'}")
    sum_net = sums.pop()
    sum_inputs = [d for d in devices if d.is_nmos and d.gate != sum_net and _other(d, sum_net) is not None]
    tail_nets = {_other(d, sum_net) for d in sum_inputs}
    tails = [d for d in devices if d.is_nmos and d.gate == bias and any(_other(d, n) for n in tail_nets)]
    ref_inputs = [d for d in devices if d.is_nmos and d.gate == vcm and any(_other(d, n) for n in tail_nets)]
    if len(sum_inputs) < 2 or len(tails) < 2 or len(ref_inputs) < 2 or len(tail_nets) != 2:
        raise BenchError(f"node {node}: found {len(sum_inputs)} sum-side inputs, {len(ref_inputs)} reference "
                         f"inputs and {len(tails)} tails on {len(tail_nets)} tail nets; expected two of each")
    return Amplifier(node, sum_inputs, ref_inputs, tails)


def find_amplifiers(text):
    cells = netlist.cells(text)
    top = cells.get("lpf3")
    if top is None:
        raise BenchError("no .subckt lpf3 in the netlist")
    amplifiers = []
    for node, instance in NODES.items():
        match = [entry for entry in top.instances if entry[0] == instance]
        if len(match) != 1:
            raise BenchError(f"lpf3 has no instance {instance}")
        _, nets, child, _ = match[0]
        path = f"xdut.{instance}"
        outer = [f"xdut.{net}" for net in nets]
        devices = transistors(netlist.flatten(cells, child, path, outer))
        ports = dict(zip(cells[child].ports, outer))
        amplifiers.append(amplifier(devices, node, ports))
    return amplifiers


def threshold_sigma(device):
    if device.model not in THRESHOLD_SIGMA:
        raise BenchError(f"{device.path}: no threshold mismatch constant for {device.model}")
    return THRESHOLD_SIGMA[device.model] / math.sqrt(device.w * device.l)


def cases(amplifiers, shift):
    """The nominal run, then, with a shift, one run for each input device moved by that many sigmas."""
    runs = [("nominal", None, 0.0)]
    if shift:
        for amp in amplifiers:
            for device in amp.sum_inputs + amp.ref_inputs:
                for sign in (1, -1):
                    runs.append((f"node{amp.node}_{device.path.split('.')[-1]}_{'up' if sign > 0 else 'down'}",
                                 device, sign * shift * threshold_sigma(device)))
    return runs


def _measured(amplifiers):
    """The devices whose currents each run prints, in the order of the printed vectors."""
    return [d for amp in amplifiers for d in amp.sum_inputs + amp.tails]


def deck_text(template, amplifiers, runs):
    # ngspice records a device's current only at the first point of a transient, so each
    # current is read from the device at the end of its run and printed
    devices = _measured(amplifiers)
    control = []
    for number, (name, device, delta) in enumerate(runs):
        if device is not None:
            control.append(f"alter {device.current.replace('[id]', '[delvto]')} = {delta:.6g}")
        control += ["tran 5n 3u 0 5n", "write share.raw v(vdd) v(xdut.ready) v(xdut.release)"]
        for index, d in enumerate(devices):
            control += [f"let {_vector(number, index)} = {d.current}", f"print {_vector(number, index)}"]
        if device is not None:
            control.append(f"alter {device.current.replace('[id]', '[delvto]')} = 0")
    marker = "* runs"
    if marker not in template:
        raise BenchError(f"{DECK}: no '{marker}' line to place the runs at")
    return template.replace(marker, "\n".join(["save v(vdd) v(xdut.ready) v(xdut.release)", *control]))


def _vector(run, index):
    return f"current_{run}_{index}"


def read_currents(log, amplifiers, runs):
    printed = dict(re.findall(r"^(current_\d+_\d+) = (\S+)$", log, re.MULTILINE))
    devices = _measured(amplifiers)
    currents = []
    for number in range(len(runs)):
        values = {}
        for index, d in enumerate(devices):
            name = _vector(number, index)
            if name not in printed:
                raise BenchError(f"share.log has no {name}, the current of {d.path} in run {number}")
            try:
                values[d.path] = abs(float(printed[name]))
            except ValueError:
                raise BenchError(f"share.log: cannot read {name} = {printed[name]!r}") from None
        currents.append(values)
    return currents


def shares(plot, currents, amplifiers):
    time = plot["time"]
    stop = time[-1]
    post._check_running_between(plot, ["v(xdut.ready)", "v(xdut.release)"], "v(vdd)", stop - WINDOW, stop)
    figures = {}
    for amp in amplifiers:
        tails = sum(currents[d.path] for d in amp.tails)
        if not tails > 0:
            raise measure.MeasurementError(f"node {amp.node}: its amplifier's tails carry no current")
        figures[amp.node] = sum(currents[d.path] for d in amp.sum_inputs) / tails
    return figures


def run(folder, header, netlist, shift):
    text = modelbench.compose(DECK, header, netlist)
    body = Path(netlist).read_text() + "\n" + text.split("\n", 1)[1]
    amplifiers = find_amplifiers(body)
    runs = cases(amplifiers, shift)
    plots = modelbench.simulate("share", deck_text(text, amplifiers, runs), folder)
    transients = rawfile.plots_of_kind(plots, "Transient")
    if len(transients) != len(runs):
        raise BenchError(f"share.raw holds {len(transients)} transient runs, expected {len(runs)}")
    currents = read_currents((folder / "share.log").read_text(), amplifiers, runs)

    figures = {}
    every = []
    for (name, _, _), plot, values in zip(runs, transients, currents):
        values = shares(plot, values, amplifiers)
        every += values.values()
        if name == "nominal":
            figures.update({f"share{node}": value for node, value in values.items()})
        else:
            figures[f"{name}_largest"] = max(values.values())
            figures[f"{name}_smallest"] = min(values.values())
    figures["largest_share"] = max(every)
    figures["smallest_share"] = min(every)
    return figures


def main(argv=None):
    options = argparse.ArgumentParser(prog="benches/share.py")
    options.add_argument("--shift", type=float, default=0.0,
                         help="also move each input device's threshold by this many of its own sigmas")
    args = options.parse_args(argv)
    return modelbench.command_main("lpf3.sharebench",
                                   lambda folder, header, netlist: run(folder, header, netlist, args.shift))
