"""Kit devices of a SPICE netlist, flattened from a deck's top level.

An extracted cell carries numbered devices (X0, X1, ...) whose names say nothing about their
role. Each one is named after the schematic device with the same kit cell, size and nets,
where the extraction's internal nets carry the schematic's hierarchical names joined by '_'
(xin_taila for the net taila inside instance xin), as Magic labels them.
"""

import glob
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT = "sky130_fd_pr__"

# sizes are compared to the nanometre
_DIGITS = 3

_NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u?)")


class NetlistError(ValueError):
    pass


@dataclass
class Cell:
    ports: list
    # (name, nets, child cell, parameters)
    instances: list = field(default_factory=list)

    @property
    def names(self):
        return {name for name, _, _, _ in self.instances}


@dataclass
class Device:
    path: str
    model: str
    nets: tuple
    params: dict
    # the schematic device it stands for; its own path when it has none
    schematic: str = ""

    def __post_init__(self):
        self.schematic = self.schematic or self.path

    @property
    def is_transistor(self):
        return self.model.startswith(("nfet", "pfet"))

    @property
    def is_resistor(self):
        return self.model.startswith("res") or self.model == "resistor"

    def size(self, key):
        text = self.params.get(key)
        if text is None:
            return None
        match = _NUMBER.fullmatch(text)
        if not match:
            raise NetlistError(f"{self.path}: cannot read {key}={text!r}")
        return float(match.group(1))

    def key(self, cell_path):
        """What an extraction keeps of this device: kit cell, sizes and nets, channel ends unordered."""
        nets = [_relative(net, cell_path) for net in self.nets]
        if self.is_transistor:
            if len(nets) != 4:
                raise NetlistError(f"{self.path}: a transistor needs four nets, has {len(nets)}")
            drain, gate, source, body = nets
            connection = (frozenset((drain, source)), gate, body)
        else:
            connection = (frozenset(nets[:2]), tuple(nets[2:]))
        sizes = tuple(None if self.size(key) is None else round(self.size(key), _DIGITS) for key in ("w", "l"))
        return self.model, connection, sizes


def logical_lines(text):
    """Lines of a SPICE netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def cells(text, deck=False):
    """name -> Cell for every .subckt of a netlist; kit instances and plain resistors, no capacitors.

    A deck's first line is its title, and its top level is the cell named ''.
    """
    if deck:
        text = text.partition("\n")[2]
    found = {}
    current = found.setdefault("", Cell([])) if deck else None
    control = False
    for line in logical_lines(text):
        words = line.lower().split()
        keyword = words[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"'{line[:60]}' names no cell")
            current = found.setdefault(words[1], Cell([word for word in words[2:] if "=" not in word]))
        elif keyword == ".ends":
            current = found[""] if deck else None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not nets:
                raise NetlistError(f"instance {keyword} names no cell")
            current.instances.append((keyword, nets[:-1], nets[-1], params))
        elif keyword.startswith("r"):
            if len(words) < 3:
                raise NetlistError(f"resistor {keyword} has fewer than two nets")
            current.instances.append((keyword, words[1:3], "resistor", {}))
    return found


def read_deck(path):
    """The cells of a deck and of the files it includes by relative path.

    Only relative includes are followed: in a signoff run they are the project's cells, while
    the kit's model files come by absolute path and would add its own device subcircuits.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None
    found = cells(text, deck=True)
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if not Path(name).is_absolute():
                try:
                    found.update(cells((path.parent / name).read_text()))
                except OSError as error:
                    raise NetlistError(f"{path}: include {name} cannot be read ({error.strerror})") from None
    return found


def library(pattern):
    """Cells of every file that a glob matches, such as the schematics cells/*.spice."""
    found = {}
    paths = sorted(glob.glob(pattern))
    if not paths:
        raise NetlistError(f"no file matches {pattern}")
    for path in paths:
        found.update(cells(Path(path).read_text()))
    return found


def flatten(netlist, cell, path, nets, schematics=None):
    """Kit devices of CELL under instance PATH, with nets in the caller's names.

    A cell whose instances differ from those of its schematic in SCHEMATICS is taken as an
    extraction, and its devices are named after the schematic's.
    """
    if cell not in netlist:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    definition = netlist[cell]
    if len(definition.ports) != len(nets):
        raise NetlistError(f"{path}: {cell} has {len(definition.ports)} ports, given {len(nets)} nets")
    local = dict(zip(definition.ports, nets))

    devices = []
    for name, nodes, child, params in definition.instances:
        where = f"{path}.{name}" if path else name
        resolved = tuple(local.get(node, f"{path}.{node}" if path else node) for node in nodes)
        if child == "resistor":
            devices.append(Device(where, child, resolved, params))
        elif child.startswith(KIT):
            devices.append(Device(where, child[len(KIT):], resolved, params))
        else:
            devices += flatten(netlist, child, where, resolved, schematics)

    schematic = (schematics or {}).get(cell)
    if schematic is not None and schematic.names != definition.names:
        reference = flatten({**netlist, **schematics}, cell, path, nets)
        _name_after(devices, reference, path)
    return devices


def _relative(net, cell_path):
    # inside the cell, Magic joins the hierarchy of a net's name with '_'
    prefix = cell_path + "."
    return net[len(prefix):].replace(".", "_") if net.startswith(prefix) else net


def _name_after(devices, reference, cell_path):
    """Give each extracted device the path of an unclaimed schematic device with its key."""
    unclaimed = {}
    for device in reference:
        unclaimed.setdefault(device.key(cell_path), []).append(device.path)
    for device in devices:
        paths = unclaimed.get(device.key(cell_path))
        if paths:
            device.schematic = paths.pop(0)
