"""node1 layout from the device sizes in cells/*.spice: $PYTHON_EXE layout/node1.py [output.gds]"""
import fnmatch
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUTPUT = ROOT / "build" / "layout" / "node1.gds"

INSTANCES = {"xin": "pair_in", "xterm": "pair", "xgyr": "pair", "xfold": "fold_stage", "xcm": "cmfb",
             "xap": "aux_p", "xan": "aux_p", "xbnp": "aux_n", "xbnn": "aux_n"}
PAIRED_NETS = [("foldp", "foldn"), ("v1p", "v1n"), ("sinkp", "sinkn"), ("wellp", "welln"), ("pwellp", "pwelln"),
               ("wellp_drive", "welln_drive"), ("pwellp_drive", "pwelln_drive"), ("inp", "inn"), ("v2p", "v2n"),
               ("xcm.taila", "xcm.tailb"), ("xap.*", "xan.*"), ("xbnp.*", "xbnn.*"),
               *((f"{pair}.tailb", f"{pair}.taila") for pair in ("xin", "xterm", "xgyr"))]

LAYERS = {"nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "met2.label": (69, 5), "met2.pin": (69, 16), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "poly.res": (66, 13), "boundary": (235, 4)}

GRID = 0.005
SD = 0.34           # source/drain region between gates, one contact column
HEAD = 0.45         # gate contact centre below the diffusion
ENDCAP = 0.15
TRACK = 0.5
COLUMN = 0.5
PIECE = 20.0        # longest strip between body taps
RESISTOR_PITCH = 0.83  # 0.35 um strips 0.48 um apart, as the kit's generator draws them


def fail(message):
    sys.exit(f"layout/node1.py: {message}")


def snap(value):
    return round(value / GRID) * GRID


# netlists

@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    w: float
    l: float


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text.strip().lower())
    if not match:
        fail(f"cannot read the size {text!r}")
    return float(match.group(1))


def read_cells():
    cells = {}
    paths = sorted(CELLS.glob("*.spice"))
    if not paths:
        fail(f"no cell netlists in {CELLS}")
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = cells[words[1]] = {"ports": words[2:], "elements": [], "file": path.name}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                plain = [word for word in words if "=" not in word]
                values = dict(word.lower().split("=", 1) for word in words if "=" in word)
                current["elements"].append((words[0], plain[1:-1], plain[-1], values))
    return cells


def flatten(cells):
    for cell in ["node1", *INSTANCES.values()]:
        if cell not in cells:
            fail(f"no .subckt {cell} in cells/*.spice")
    top = cells["node1"]
    found = {}
    devices = {}
    elements = {"": [], **{instance: cells[cell]["elements"] for instance, cell in INSTANCES.items()}}
    for element in top["elements"]:
        name, nets, model, values = element
        if model.startswith("sky130_fd_pr__"):
            elements[""].append(element)
        else:
            found[name] = (model, nets)
    for instance, cell in INSTANCES.items():
        if instance not in found:
            fail(f"cells/{top['file']} has no instance {instance} of {cell}")
        if found[instance][0] != cell:
            fail(f"{instance} in cells/{top['file']} is a {found[instance][0]}, not a {cell}")
    extra = sorted(set(found) - set(INSTANCES))
    if extra:
        fail(f"the floorplan has no place for {', '.join(extra)} in cells/{top['file']}")
    for instance, cell in {"": "node1", **INSTANCES}.items():
        ports = cells[cell]["ports"]
        nets = found[instance][1] if instance else ports
        if len(ports) != len(nets):
            fail(f"{instance} has {len(nets)} nets for the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nets))
        for name, element_nets, model, values in elements[instance]:
            if not model.startswith("sky130_fd_pr__"):
                fail(f"{cell}.{name} is a {model}; only kit devices are drawn")
            fixed = re.fullmatch(r"sky130_fd_pr__res_\w+_(\d+)p(\d+)", model)
            if fixed and "w" not in values:
                values["w"] = f"{fixed[1]}.{fixed[2]}"
            if "w" not in values or "l" not in values:
                fail(f"{cell}.{name} has no w and l")
            if "m" in values or "nf" in values:
                fail(f"{cell}.{name} has m or nf; repeat the instance instead")
            full = f"{instance}.{name}" if instance else name
            nets = [mapping.get(net, f"{instance}.{net}") for net in element_nets]
            devices[full] = Device(full, model[len("sky130_fd_pr__"):], tuple(nets),
                                   number(values["w"]), number(values["l"]))
    return top["ports"], devices


def partner(net):
    for p, n in PAIRED_NETS:
        for one, other in ((p, n), (n, p)):
            if fnmatch.fnmatchcase(net, one):
                return other.replace("*", net[len(one) - 1:]) if "*" in one else other
    return None


def side_of(net):
    for p, n in PAIRED_NETS:
        if fnmatch.fnmatchcase(net, p):
            return -1
        if fnmatch.fnmatchcase(net, n):
            return 1
    return 0


# floorplan items

@dataclass
class Strip:
    diffusion: str                  # "n" or "p" implant
    vt: str                         # "lvt", "" or None for a tap
    h: float
    sd: list
    gates: list = field(default_factory=list)     # (net, l)
    well: tuple = None
    body: str = None

    @property
    def width(self):
        return SD * len(self.sd) + sum(l for _, l in self.gates)


class Floorplan:
    def __init__(self, devices):
        self.devices = devices
        self.used = set()

    def take(self, pattern, required=True):
        chosen = [d for name, d in sorted(self.devices.items()) if fnmatch.fnmatchcase(name, pattern)]
        if not chosen and required:
            fail(f"no device {pattern} in the netlists")
        for device in chosen:
            if device.name in self.used:
                fail(f"{device.name} is placed twice")
            self.used.add(device.name)
        return chosen

    def check(self):
        missing = sorted(set(self.devices) - self.used)
        if missing:
            fail(f"the floorplan has no place for {', '.join(missing)}")


def kind_of(model):
    if model.startswith("nfet_01v8"):
        return "n", "lvt" if model.endswith("_lvt") else ""
    if model.startswith("pfet_01v8"):
        return "p", "lvt" if model.endswith("_lvt") else ""
    fail(f"no drawing for {model}")


def chain(devices, halves=False, dummies=False):
    """One diffusion strip of parallel devices, one finger each, with alternating source and drain.

    Every instance keeps its own width as one finger, because the kit's models are binned by
    finger width: an 8 um tail drawn as eight 1 um fingers carries 22% less current.
    """
    kind = {kind_of(d.model) for d in devices}
    shapes = {(d.nets[1], d.nets[3], round(d.l, 3), round(d.w, 3), frozenset((d.nets[0], d.nets[2])))
              for d in devices}
    if len(kind) > 1 or len(shapes) > 1:
        fail(f"{', '.join(d.name for d in devices)} differ and cannot share one strip")
    (diffusion, vt), = kind
    gate, body, length, width, _ = shapes.pop()
    if halves and len(devices) % 2:
        fail(f"{', '.join(d.name for d in devices)} are shared by both halves and need an even count")
    if width < 0.42:
        fail(f"{devices[0].name} is narrower than 0.42 um")
    total = len(devices) // (2 if halves else 1)
    source, drain = devices[0].nets[2], devices[0].nets[0]
    sd = [source if i % 2 == 0 else drain for i in range(total + 1)]
    gates = [(gate, snap(length))] * total
    if dummies:
        sd.append(sd[-1])
        gates.append((sd[-1], snap(min(length, 1.0))))
    return Strip(diffusion, vt, snap(width), sd, gates, body=body)


def pieces(strip, limit=PIECE):
    """Cuts a long strip at sources into pieces with a body tap between them, for the latch-up rule."""
    if strip.width <= limit:
        return [strip]
    parts, start = [], 0
    while start < len(strip.gates):
        end = start + 2
        while end + 2 <= len(strip.gates) and SD * (end + 3 - start) + sum(l for _, l in strip.gates[start:end + 2]) <= limit:
            end += 2
        if len(strip.gates) - end == 1:
            end += 1
        parts.append(Strip(strip.diffusion, strip.vt, strip.h, strip.sd[start:end + 1], strip.gates[start:end],
                           strip.well, strip.body))
        start = end
    tap = Strip("p" if strip.diffusion == "n" else "n", None, 0.0, [strip.body], [], strip.well)
    return [part for index, piece in enumerate(parts) for part in ([tap, piece] if index else [piece])]


def common_centroid(a_devices, b_devices):
    """Pair strip, one finger an instance: ABBA for two instances a side, AABBBBAA with tail-tied
    dummies for four, and plain AB for one, which no interdigitation can centre without
    changing the finger width."""
    devices = a_devices + b_devices
    if len({(d.model, round(d.w, 3), round(d.l, 3), d.nets[2], d.nets[3]) for d in devices}) > 1 \
            or any(len({d.nets[:2] for d in group}) > 1 for group in (a_devices, b_devices)) \
            or len(a_devices) != len(b_devices):
        fail(f"{', '.join(d.name for d in devices)} do not form a pair")
    a, b = a_devices[0], b_devices[0]
    diffusion, vt = kind_of(a.model)
    tail, length = a.nets[2], snap(a.l)
    patterns = {1: ([a.nets[0], tail, b.nets[0]], [a.nets[1], b.nets[1]]),
                2: ([a.nets[0], tail, b.nets[0], tail, a.nets[0]], [a.nets[1], b.nets[1], b.nets[1], a.nets[1]]),
                4: ([tail, tail, a.nets[0], tail, b.nets[0], tail, b.nets[0], tail, a.nets[0], tail, tail],
                    [tail] + [a.nets[1]] * 2 + [b.nets[1]] * 4 + [a.nets[1]] * 2 + [tail])}
    if len(a_devices) not in patterns:
        fail(f"no interdigitation for {len(a_devices)} instances a side in {a.name}")
    sd, gates = patterns[len(a_devices)]
    return Strip(diffusion, vt, snap(a.w), sd, [(g, length) for g in gates])


def split_pair(a_devices, b_devices):
    """Pair on a tail a side, one strip a finger: b on the left and a on the right for one instance
    a side, and for more each half holds half of the b fingers beside the axis and half of the a
    fingers outside them (ABBA, AABBBBAA)."""
    devices = a_devices + b_devices
    if len({(d.model, round(d.w, 3), round(d.l, 3), d.nets[3]) for d in devices}) > 1 \
            or any(len({d.nets[:3] for d in group}) > 1 for group in (a_devices, b_devices)) \
            or len(a_devices) != len(b_devices):
        fail(f"{', '.join(d.name for d in devices)} do not form a pair")
    count = len(a_devices)
    if count == 1:
        return [(chain(b_devices), chain(a_devices))]
    if count % 2:
        fail(f"no common-centroid arrangement for {count} instances a side in {a_devices[0].name}")
    half = count // 2
    left = b_devices[:half] + a_devices[:half]
    right = b_devices[half:] + a_devices[half:]
    return [(chain([one]), chain([other])) for one, other in zip(left, right)]


def tail_strip(b_devices, a_devices):
    """Tails of both sides in one strip, b fingers first and a fingers after a shared source, with a
    dummy at each end tied to the diffusion it ends, so every finger has the same surroundings."""
    devices = b_devices + a_devices
    if len({(d.model, round(d.w, 3), round(d.l, 3), d.nets[1], d.nets[2], d.nets[3]) for d in devices}) > 1 \
            or any(len({d.nets[0] for d in group}) > 1 for group in (b_devices, a_devices)) \
            or len(a_devices) != len(b_devices) or not a_devices:
        fail(f"{', '.join(d.name for d in devices)} are not the tails of one pair")
    diffusion, vt = kind_of(b_devices[0].model)
    gate, source, body = b_devices[0].nets[1:]
    count = len(b_devices)
    sd = [source if (count - i) % 2 == 0 else b_devices[0].nets[0] for i in range(count + 1)]
    sd += [source if i % 2 == 0 else a_devices[0].nets[0] for i in range(1, count + 1)]
    length = snap(b_devices[0].l)
    end = snap(min(length, 1.0))
    gates = [(sd[0], end)] + [(gate, length)] * (2 * count) + [(sd[-1], end)]
    return Strip(diffusion, vt, snap(b_devices[0].w), [sd[0], *sd, sd[-1]], gates, body=body)


def split_tails(b_devices, a_devices):
    """Tails a side in common centroid: each half holds half of the b tails beside the axis and half
    of the a tails outside them. An odd count leaves one tail a side for a strip on the axis."""
    if len(a_devices) != len(b_devices):
        fail(f"{', '.join(d.name for d in a_devices + b_devices)} need the same count of tails a side")
    centre = None
    if len(a_devices) % 2:
        centre = tail_strip(b_devices[-1:], a_devices[-1:])
        if centre.width > PIECE:
            fail(f"the tails {b_devices[-1].name} and {a_devices[-1].name} are longer than {PIECE} um on the axis")
        b_devices, a_devices = b_devices[:-1], a_devices[:-1]
    half = len(a_devices) // 2
    if not half:
        return centre, []
    strips = [tail_strip(b_devices[:half], a_devices[:half]), tail_strip(b_devices[half:], a_devices[half:])]
    return centre, list(zip(*(pieces(strip) for strip in strips)))


@dataclass
class Resistors:
    left: str
    right: str
    l: float
    count: int


def resistor_group(devices):
    """Parallel strips, each centred on the axis with the head of the left half's net on the left."""
    names = ", ".join(d.name for d in devices)
    if len({(d.model, round(d.w, 3), round(d.l, 3), frozenset(d.nets[:2]), d.nets[2]) for d in devices}) > 1:
        fail(f"{names} are not one set of parallel strips")
    device = devices[0]
    if device.model != "res_high_po_0p35":
        fail(f"no drawing for {device.model} ({device.name}); resistors are drawn as res_high_po_0p35 strips")
    if device.nets[2] != "vss":
        fail(f"{device.name} has its body on {device.nets[2]}; the strips lie on the vss substrate")
    one, other = device.nets[:2]
    if partner(one) != other:
        fail(f"{device.name} joins {one} and {other}, which are no mirrored pair; a strip must cross the axis")
    left, right = (one, other) if side_of(one) < 0 else (other, one)
    return Resistors(left, right, snap(device.l), len(devices))


@dataclass
class Row:
    name: str
    kind: str                       # "n", "p" or "dnw"
    centre: object = None
    sides: list = field(default_factory=list)       # (left strip, right strip), from the axis outwards
    spare_axis: bool = False        # nothing of its own needs the axis

    def __post_init__(self):
        self.sides = [pair for item in self.sides for pair in (item if isinstance(item, list) else [item])]


def well_key(spec, side):
    if spec is None:
        return None
    kind, nets = spec
    return (kind, nets if isinstance(nets, str) else nets[side])


def floorplan(devices):
    plan = Floorplan(devices)
    rows = []

    def mos(left, right=None, well=None, dummies=False):
        if right is None:
            strip = chain(plan.take(left), True, dummies)
            strips = [strip, Strip(strip.diffusion, strip.vt, strip.h, strip.sd, strip.gates, body=strip.body)]
        else:
            groups = [plan.take(pattern) for pattern in (left, right)]
            if len(groups[0]) != len(groups[1]):
                fail(f"{left} has {len(groups[0])} instances and {right} {len(groups[1])}; "
                     "mirrored strips need the same count")
            strips = [chain(group, False, dummies) for group in groups]
        for index, strip in enumerate(strips):
            strip.well = well_key(well, index)
        return list(zip(*(pieces(strip) for strip in strips)))

    def dummy_of(strip, net):
        return Strip(strip.diffusion, strip.vt, strip.h, [net] * len(strip.sd),
                     [(net, length) for _, length in strip.gates], strip.well, net)

    def single(name, well=None):
        strip = chain(plan.take(name))
        strip.well = well_key(well, 0)
        return strip

    def pair(a, b, a_right=None, b_right=None, well=None):
        if a_right is None:
            strip = common_centroid(plan.take(a), plan.take(b))
            strip.well = well_key(well, 0)
            return strip
        strips = [common_centroid(plan.take(x), plan.take(y)) for x, y in ((a, b), (a_right, b_right))]
        for index, strip in enumerate(strips):
            strip.well = well_key(well, index)
        return tuple(strips)

    def tap(nets, diffusion, well=None):
        nets = (nets, nets) if isinstance(nets, str) else nets
        return tuple(Strip(diffusion, None, 0.0, [net], [], well_key(well, i)) for i, net in enumerate(nets))

    vdd_well = ("n", "vdd")
    deep = ("dnw", "vdd")
    cascode_pwell = ("pw", ("pwellp", "pwelln"))
    follower_pwell = ("pw", ("pwellp_drive", "pwelln_drive"))
    cascode_well = ("n", ("wellp", "welln"))
    follower_well = ("n", ("wellp_drive", "welln_drive"))

    # nmos cascodes and the p-well followers, each in its own p-well of one deep n-well
    rows.append(Row("deep n-well", "dnw", tap("vdd", "n", deep)[0], [
        mos("xfold.xnp", "xfold.xnn", well=cascode_pwell),
        tap(("pwellp", "pwelln"), "p", cascode_pwell),
        tap("vdd", "n", deep),
        tap(("pwellp_drive", "pwelln_drive"), "p", follower_pwell),
        mos("xbnp.xf", "xbnn.xf", well=follower_pwell)]))

    # sinks, the output and fold pull-downs and the sink-to-p-well switches of power-down
    rows.append(Row("sinks", "n", tap("vss", "p")[0], [
        mos("xfold.xsp*", "xfold.xsn*"),
        mos("xfold.xpdp", "xfold.xpdn"),
        mos("xfold.xpfp", "xfold.xpfn"),
        mos("xfold.xeqp", "xfold.xeqn"),
        tap("vss", "p")]))

    # nmos of the p-well drivers
    rows.append(Row("p-well drivers", "n", tap("vss", "p")[0], [
        mos("xbnp.x3", "xbnn.x3"),
        mos("xbnp.x4", "xbnn.x4"),
        mos("xbnp.x5", "xbnn.x5"),
        mos("xbnp.xi", "xbnn.xi"),
        mos("xbnp.xh", "xbnn.xh"),
        mos("xbnp.xhy", "xbnn.xhy"),
        tap("vss", "p")]))

    # pmos cascodes, each in its own n-well, and the pmos of the p-well drivers; the lvt clamp
    # beside the lvt pair saves a threshold-implant spacing
    rows.append(Row("cascodes", "p", None, [
        mos("xfold.xcp", "xfold.xcn", well=cascode_well),
        tap(("wellp", "welln"), "n", cascode_well),
        tap("vdd", "n", vdd_well),
        pair("xbnp.x1", "xbnp.x2", "xbnn.x1", "xbnn.x2", well=vdd_well),
        mos("xbnp.xc", "xbnn.xc", well=vdd_well),
        mos("xbnp.xt", "xbnn.xt", well=vdd_well),
        mos("xbnp.x6", "xbnn.x6", well=vdd_well),
        tap("vdd", "n", vdd_well)]))

    # cmfb and n-well driver nmos
    # a shorted dummy of xpd's size faces it across the axis
    pulldown = single("xcm.xpd")
    rows.append(Row("cmfb", "n", single("xcm.xd"), [
        (pulldown, dummy_of(pulldown, "vss")),
        pair("xcm.xa1", "xcm.xa2", "xcm.xb1", "xcm.xb2"),
        mos("xcm.xta", "xcm.xtb"),
        tap("vss", "p"),
        pair("xap.x1", "xap.x2", "xan.x1", "xan.x2"),
        mos("xap.xt", "xan.xt"),
        tap("vss", "p")]))

    # cmfb loads and the n-well driver pmos, its follower in a well of its own
    rows.append(Row("loads", "p", single("xcm.xm*", vdd_well), [
        mos("xcm.xls*", "xcm.xlr*", well=vdd_well),
        tap("vdd", "n", vdd_well),
        mos("xap.x3", "xan.x3", well=vdd_well),
        mos("xap.x4", "xan.x4", well=vdd_well),
        mos("xap.xh", "xan.xh", well=vdd_well),
        mos("xap.xi", "xan.xi", well=vdd_well),
        mos("xap.xhx", "xan.xhx", well=vdd_well),
        tap("vdd", "n", vdd_well),
        tap(("wellp_drive", "welln_drive"), "n", follower_well),
        mos("xap.xf", "xan.xf", well=follower_well)]))

    # fold sources
    rows.append(Row("fold sources", "p", None, [
        tap("vdd", "n", vdd_well),
        mos("xfold.xbp", "xfold.xbn", well=vdd_well),
        mos("xin.xsp*", "xin.xsn*", well=vdd_well),
        mos("xterm.xsp", "xterm.xsn", well=vdd_well),
        mos("xgyr.xsp", "xgyr.xsn", well=vdd_well),
        tap("vdd", "n", vdd_well)]))

    # input pairs with their tails, dummies at the row ends
    # a shared tail is split between the halves; with tails of their own the b input, which drains
    # into foldp, is on the left, the tails are common-centroid, and the degeneration strips go in
    # a group of their own
    resistors = []
    axis_tails = []
    for instance in ("xin", "xterm", "xgyr"):
        a, b = plan.take(f"{instance}.xa*"), plan.take(f"{instance}.xb*")
        if a[0].nets[2] == b[0].nets[2]:
            rows.append(Row(f"{instance} pair", "n", common_centroid(a, b), [
                tap("vss", "p"),
                mos(f"{instance}.xt*", dummies=True),
                tap("vss", "p")]))
        else:
            centre, tails = split_tails(plan.take(f"{instance}.xtb*"), plan.take(f"{instance}.xta*"))
            row = Row(f"{instance} pair", "n", None, [split_pair(a, b), tap("vss", "p")])
            if tails:
                row.sides += [*tails, tap("vss", "p")]
            row.spare_axis = len(a) % 2 == 0
            rows.append(row)
            if centre:
                axis_tails.append((instance, row, centre))
        strips = plan.take(f"{instance}.xr*", required=False)
        if strips:
            resistors.append(resistor_group(strips))

    # The inputs of a pair with one finger a side must stay beside the axis, so an odd tail set
    # goes on the axis of a row whose inputs are common-centroid anyway, or into a row of its own.
    for instance, owner, centre in axis_tails:
        host = next((row for row in rows if row.spare_axis and row.centre is None), None)
        if host:
            host.centre = centre
        else:
            rows.insert(rows.index(owner) + 1, Row(f"{instance} tails", "n", centre, [tap("vss", "p")]))

    # capacitors over the rows, each pair anchored to one row
    capacitors = []
    for left, right, row in (("xfold.xcwp", "xfold.xcwn", "sinks"), ("xfold.xcvp", "xfold.xcvn", "fold sources"),
                             ("xap.xcx", "xan.xcx", "cmfb"), ("xbnp.xcc", "xbnn.xcc", "cascodes")):
        pair_of = [plan.take(left)[0], plan.take(right)[0]]
        if any(d.model != "cap_mim_m3_1" for d in pair_of):
            fail(f"{left} and {right} are not cap_mim_m3_1")
        capacitors.append((pair_of, row))

    plan.check()
    return rows, capacitors, resistors


# geometry

class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("node1")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.regions = {name: db.Region() for name in LAYERS}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.regions[layer].insert(db.Box(*(round(snap(v) * 1000) for v in (x0, y0, x1, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["met2.label"]).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
        self.cell.shapes(self.index["met2.pin"]).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    def write(self, path):
        for name, region in self.regions.items():
            self.cell.shapes(self.index[name]).insert(region.merged())
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def contacts(length, margin, pitch=0.34, size=0.17):
    count = max(1, int((length - 2 * margin + pitch - size) / pitch + 1e-9))
    start = snap((length - (count * size + (count - 1) * (pitch - size))) / 2)
    return [start + i * pitch + size / 2 for i in range(count)]


def draw_strip(out, strip, x0, y0, sign, band, terminals):
    """Draws a strip whose inner edge is at x0, extending outwards by sign; records its terminals."""
    def x(local):
        return x0 + sign * local

    tap = strip.vt is None
    h = band if tap else strip.h
    at = 0.0
    for index, net in enumerate(strip.sd):
        centre = at + SD / 2
        rows = contacts(h, 0.12 if tap else 0.08)
        for y in rows:
            out.square("licon", x(centre), y0 + y, 0.17)
        terminals.append(("d", net, snap(x(centre)), y0 + rows[0] - 0.085 - 0.08))
        at += SD
        if index < len(strip.gates):
            net, length = strip.gates[index]
            middle = snap(at + length / 2)
            half = max(length / 2, 0.135)
            out.box("poly", x(at), y0 - HEAD - 0.165, x(at + length), y0 + h + ENDCAP)
            out.box("poly", x(middle - half), y0 - HEAD - 0.165, x(middle + half), y0 - HEAD + 0.165)
            out.square("licon", x(middle), y0 - HEAD, 0.17)
            out.box("npc", x(middle) - 0.185, y0 - HEAD - 0.185, x(middle) + 0.185, y0 - HEAD + 0.185)
            terminals.append(("g", net, snap(x(middle)), y0 - HEAD + 0.165))
            at += length
    out.box("tap" if tap else "diff", x(0), y0, x(strip.width), y0 + h)
    return x(0), x(strip.width)


def place_row(row):
    """x placement of a row: (strip, inner x, sign) for every strip."""
    def spacing(a, b):
        if a.well == b.well:
            return 0.5 if a.vt is None or b.vt is None or a.vt == b.vt else 1.0
        kinds = {a.well and a.well[0], b.well and b.well[0]}
        if kinds == {"n"}:
            return 2.0
        if kinds == {"pw", "dnw"}:
            return 0.7
        if kinds == {"pw"}:
            return 1.7
        if None in kinds and kinds & {"pw", "dnw"}:
            return 2.6
        fail(f"row {row.name}: no spacing between wells {a.well} and {b.well}")

    placed = []
    if row.centre is not None:
        half = snap(row.centre.width / 2)
        placed.append((row.centre, -half, 1))
        previous = (row.centre, row.centre)
        edge = half
    else:
        previous, edge = None, None
    for left, right in row.sides:
        if abs(left.width - right.width) > 1e-6 or left.h != right.h:
            fail(f"row {row.name}: {left.sd} and {right.sd} are not mirror images")
        if previous is None:
            edge = snap(spacing(left, right) / 2)
        else:
            edge += max(spacing(previous[1], right), spacing(previous[0], left))
        placed.append((right, edge, 1))
        placed.append((left, -edge, -1))
        edge += right.width
        previous = (left, right)
    return placed


def build(output):
    ports, devices = flatten(read_cells())
    rows, capacitors, resistors = floorplan(devices)
    out = Layout()

    # x placement of every row, whose y follows once its channels are known
    placements = [place_row(row) for row in rows]
    bands = [max([s.h for s, _, _ in placed if s.vt is not None] + [0.42]) for placed in placements]

    # terminals in local row coordinates (y relative to the band bottom)
    local = []
    for row, placed, band in zip(rows, placements, bands):
        terminals = []
        scratch = Layout()
        for strip, x0, sign in placed:
            draw_strip(scratch, strip, x0, 0.0, sign, band, terminals)
        local.append(terminals)

    # channel 2r holds the gates of row r, channel 2r + 1 its sources and drains
    channels = {}
    for r, terminals in enumerate(local):
        for kind, net, x, _ in terminals:
            channels.setdefault(net, set()).add(2 * r + (kind == "d"))
    top_channel = 2 * len(rows) + 1
    for group in resistors:
        channels.setdefault(group.left, set()).add(2 * len(rows))
        channels.setdefault(group.right, set()).add(2 * len(rows))

    # capacitor columns, fixed before the other trunks
    # Each bottom-plate tab lands on the trunk of its bottom net, a supply or, for a Miller
    # capacitor, the mirrored pair of its output nets, and each top-plate pad on the trunk of its
    # top net. A new bottom net takes a column two steps further out, so its trunk clears the others.
    cap_sites = []
    forced = {}
    for (left, right), row_name in capacitors:
        r = [row.name for row in rows].index(row_name)
        supply = right.nets[1]
        if left.nets[1] != supply and partner(left.nets[1]) != supply:
            fail(f"{left.name} and {right.name} have bottom plates that are neither one net nor a mirrored pair")
        tab = forced.get(supply, (2 + 2 * len({site[5] for site in cap_sites})) * COLUMN + COLUMN / 2)
        pad_column = math.ceil((tab + 0.9 + left.w + 2.0 - COLUMN / 2) / COLUMN)
        pad = pad_column * COLUMN + COLUMN / 2
        for net, x in ((left.nets[1], tab), (supply, tab), (left.nets[0], pad), (right.nets[0], pad)):
            if forced.get(net, x) != x:
                fail(f"{left.name} needs a second trunk column for {net}")
            channels.setdefault(net, set()).add(2 * r + 0.5)
            forced[net] = x
        cap_sites.append((left, right, r, tab, pad, supply))

    # metal-2 trunks in mirrored columns, a net of both halves with one each side
    port_set = set(ports)
    trunks = {}                     # net -> list of x
    occupied = {}                   # column index -> list of (low, high)

    def lower(net):
        """Whether a port's pin goes on the bottom edge, the nearer one."""
        places = channels.get(net, ())
        return net != "vss" and bool(places) and sum(places) / len(places) < len(rows)

    def span(net):
        places = set(channels.get(net, ()))
        if net in port_set:
            places.add(-2 if lower(net) else top_channel + 1)
        if net == "vss":
            places |= {-1, top_channel}
        return min(places), max(places)

    def free(column, low, high):
        return all(high < a or low > b for a, b in occupied.get(column, []))

    # a resistor net's trunk lands on its heads or beyond them, so no track crosses the strips
    least = {net: math.ceil((group.l / 2 + 1.0 - COLUMN / 2) / COLUMN)
             for group in resistors for net in (group.left, group.right)}
    wanted = []
    for net in sorted(channels):
        if side_of(net) < 0:
            continue
        if len(channels[net]) < 2 and net not in port_set and net not in forced:
            continue
        mate = partner(net) if side_of(net) > 0 else None
        xs = [abs(x) if not mate else x for r, terms in enumerate(local) for _, n, x, _ in terms if n == net]
        wanted.append((net, mate, sum(xs) / len(xs) if xs else 0.0))
    wanted.sort(key=lambda item: (item[0] not in forced, -(span(item[0])[1] - span(item[0])[0]), item[0]))
    for net, mate, centre in wanted:
        low, high = span(net)
        if mate:
            low, high = min(low, span(mate)[0]), max(high, span(mate)[1])
        if net in forced:
            column = round((forced[net] - COLUMN / 2) / COLUMN)
            if not free(column, low, high):
                fail(f"the capacitor column of {net} is taken")
        else:
            start = max(least.get(net, 0), round((centre - COLUMN / 2) / COLUMN))
            column = next(c for step in range(400) for c in (start + step, start - step)
                          if c >= least.get(net, 0) and free(c, low, high))
        occupied.setdefault(column, []).append((low, high))
        x = column * COLUMN + COLUMN / 2
        if mate:
            trunks[net], trunks[mate] = [x], [-x]
        else:
            trunks[net] = [-x, x]

    lost = sorted(net for net in channels if net not in trunks and (len(channels[net]) > 1 or net in port_set))
    if lost:
        fail(f"no trunk for {', '.join(lost)}; a net of one side needs its partner in PAIRED_NETS")

    # metal-1 tracks packed per channel, mirrored nets sharing one
    tracks = {}                     # (channel, net) -> track index
    counts = {}
    for channel in range(2 * len(rows)):
        r, kind = divmod(channel, 2)
        spans = {}
        for k, net, x, _ in local[r]:
            if (k == "d") == bool(kind):
                spans.setdefault(net, [x, x])
                spans[net][0], spans[net][1] = min(spans[net][0], x), max(spans[net][1], x)
        for net in spans:
            for x in trunks.get(net, []):
                spans[net][0], spans[net][1] = min(spans[net][0], x), max(spans[net][1], x)
        groups, done = [], set()
        for net in sorted(spans, key=lambda n: (-(spans[n][1] - spans[n][0]), n)):
            if net in done:
                continue
            mate = partner(net)
            group = [net]
            if mate in spans and mate not in done and spans[net][1] * spans[net][0] > 0 \
                    and math.isclose(spans[mate][0], -spans[net][1], abs_tol=1e-6) \
                    and math.isclose(spans[mate][1], -spans[net][0], abs_tol=1e-6):
                group.append(mate)
            done.update(group)
            groups.append(group)
        lanes = []
        for group in groups:
            for index, lane in enumerate(lanes + [[]]):
                if all(spans[n][1] + 0.6 < a or spans[n][0] - 0.6 > b for n in group for a, b in lane):
                    if index == len(lanes):
                        lanes.append(lane)
                    lane.extend(spans[n] for n in group)
                    for n in group:
                        tracks[(channel, n)] = index
                    break
        counts[channel] = len(lanes)

    # row heights
    bases, y = [], 0.0
    for r, band in enumerate(bands):
        gate_tracks = max(counts[2 * r], 1)
        y += 0.9 + TRACK * (gate_tracks - 1) + 0.45
        if r and rows[r].kind != rows[r - 1].kind:
            y += 0.6
        # a deep n-well keeps 4.5 um from every other n-well
        for q in range(r):
            if {rows[q].kind, rows[r].kind} == {"dnw", "p"}:
                below = bands[q] + (1.37 if rows[q].kind == "dnw" else 0.3)
                above = 0.3 if rows[r].kind == "p" else 1.37
                y = max(y, bases[q] + below + 4.7 + above)
        bases.append(snap(y))
        y += band + 0.55 + TRACK * (max(counts[2 * r + 1], 1) - 1) + 0.45

    def track_y(channel, net):
        r, kind = divmod(channel, 2)
        index = tracks[(channel, net)]
        if kind:
            return bases[r] + bands[r] + 0.55 + TRACK * index
        return bases[r] - 0.9 - TRACK * index

    # devices, stubs and wells
    spans_y = {}                    # net -> list of y where its trunks need a via
    segments = {}                   # (channel, net) -> [x0, x1]
    for r, (row, placed, band) in enumerate(zip(rows, placements, bands)):
        y0 = bases[r]
        terminals = []
        edges = []
        for strip, x0, sign in placed:
            a, b = draw_strip(out, strip, x0, y0, sign, band, terminals)
            edges.append((min(a, b), max(a, b), strip))
        for kind, net, x, y_start in terminals:
            channel = 2 * r + (kind == "d")
            y_track = track_y(channel, net)
            if kind == "d":
                out.box("li", x - 0.085, y_start, x + 0.085, y_track + 0.085)
            else:
                out.box("li", x - 0.085, y_start, x + 0.085, y_track - 0.085)
            out.square("mcon", x, y_track, 0.17)
            segment = segments.setdefault((channel, net), [x, x])
            segment[0], segment[1] = min(segment[0], x), max(segment[1], x)
        draw_row_layers(out, row, edges, y0, band)

    for (channel, net), (x0, x1) in segments.items():
        y_track = track_y(channel, net)
        for x in trunks.get(net, []):
            x0, x1 = min(x0, x), max(x1, x)
            out.square("via", x, y_track, 0.15)
            spans_y.setdefault(net, []).append(y_track)
        out.box("met1", x0 - 0.2, y_track - 0.145, x1 + 0.2, y_track + 0.145)

    # resistor groups above the top row
    level = snap(y + 0.3)
    for group in resistors:
        draw_resistors(out, group, level, trunks, spans_y)
        level += RESISTOR_PITCH * group.count

    # capacitors, each footprint kept 1.3 um from the others
    centres = [bases[r] + bands[r] / 2 for _, _, r, _, _, _ in cap_sites]
    footprints = [db.DBox(tab - 0.4, y - left.l / 2 - 0.14, pad + 0.5, y + left.l / 2 + 0.14)
                  for (left, _, _, tab, pad, _), y in zip(cap_sites, centres)]
    for i, one in enumerate(footprints):
        for j, other in enumerate(footprints[:i]):
            if one.enlarged(1.3, 1.3).overlaps(other):
                fail(f"{cap_sites[i][0].name} and {cap_sites[j][0].name} overlap; anchor them to rows further apart")
    for (left, right, r, tab, pad, _), centre_y in zip(cap_sites, centres):
        for device, sign in ((left, -1), (right, 1)):
            draw_capacitor(out, device, sign, tab, pad, centre_y)
            spans_y.setdefault(device.nets[1], []).extend([centre_y - 0.5, centre_y + 0.5])
            spans_y.setdefault(device.nets[0], []).extend([centre_y - 0.25, centre_y + 0.25])

    # guard ring and boundary
    extent = db.Region()
    for name in ("met1", "diff", "met3", "nwell", "rpm"):
        extent += out.regions[name]
    box = extent.bbox()
    left, bottom = box.left / 1000 - 1.5, box.bottom / 1000 - 1.5
    right, top = box.right / 1000 + 1.5, box.top / 1000 + 1.5
    half = max(-left, right)
    left, right = -snap(half), snap(half)
    draw_ring(out, left, bottom, right, top)
    for x in trunks["vss"]:
        for y in (bottom + 0.17, top - 0.17):
            out.square("via", x, y, 0.15)
            spans_y.setdefault("vss", []).append(y)
    edges = (bottom - 2.0, top + 2.0)

    # trunks and port pins
    for net, xs in trunks.items():
        ys = spans_y.get(net, [])
        if net in port_set:
            ys = ys + [edges[0] + 0.2 if lower(net) else edges[1] - 0.2]
        if not ys:
            continue
        for x in xs:
            out.box("met2", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for net in ports:
        if net not in trunks:
            fail(f"the port {net} reaches no device")
        x = trunks[net][0]
        end = edges[0] + 0.6 if lower(net) else edges[1]
        out.box("met2.pin", x - 0.15, end - 0.6, x + 0.15, end)
        out.label(net, x, end - 0.3)
    out.box("boundary", left - 0.5, edges[0], right + 0.5, edges[1])
    out.write(output)
    width, height = right - left + 1.0, edges[1] - edges[0]
    print(f"node1: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, "
          f"{sum(len(p) for p in placements)} strips, written to {output}")


def draw_row_layers(out, row, edges, y0, band):
    """Implants by territory, threshold implant, wells and the deep n-well ring of one row."""
    edges = sorted(edges, key=lambda e: e[0])
    for index, (x0, x1, strip) in enumerate(edges):
        low = (edges[index - 1][1] + x0) / 2 if index else x0 - 0.3
        high = (x1 + edges[index + 1][0]) / 2 if index + 1 < len(edges) else x1 + 0.3
        out.box("psdm" if strip.diffusion == "p" else "nsdm", low, y0 - 0.2, high, y0 + band + 0.2)
        if strip.vt == "lvt":
            out.box("lvtn", x0 - 0.2, y0 - HEAD - 0.3, x1 + 0.2, y0 + strip.h + 0.3)
    lvtn = out.regions["lvtn"]
    out.regions["lvtn"] = lvtn.sized(200).sized(-200)
    nwell = db.Region()
    for (kind, net) in {strip.well for _, _, strip in edges if strip.well and strip.well[0] == "n"}:
        part = db.Region()
        for x0, x1, strip in edges:
            if strip.well == (kind, net):
                part.insert(db.Box(*(round(snap(v) * 1000) for v in (x0 - 0.3, y0 - 0.3, x1 + 0.3, y0 + band + 0.3))))
        nwell += part.merged().sized(700).sized(-700)
    out.regions["nwell"] += nwell
    if row.kind == "dnw":
        islands = db.Region()
        for net in {strip.well for _, _, strip in edges if strip.well and strip.well[0] == "pw"}:
            members = [(x0, x1) for x0, x1, strip in edges if strip.well == net]
            islands.insert(db.Box(*(round(snap(v) * 1000) for v in
                                    (min(a for a, _ in members) - 0.34, y0 - 0.34,
                                     max(b for _, b in members) + 0.34, y0 + band + 0.34))))
        inside = [(x0, x1) for x0, x1, strip in edges if strip.well and strip.well[0] in ("pw", "dnw")]
        deep = db.Box(*(round(snap(v) * 1000) for v in (min(a for a, _ in inside) - 0.34 - 1.03, y0 - 0.34 - 1.03,
                                                        max(b for _, b in inside) + 0.34 + 1.03,
                                                        y0 + band + 0.34 + 1.03)))
        out.regions["dnwell"].insert(deep)
        out.regions["nwell"] += db.Region(deep.enlarged(400, 400)) - islands


def draw_resistors(out, group, bottom, trunks, spans_y):
    """Strips from the centre y bottom upwards, drawn as the kit's res_high_po_0p35 cell; the heads of
    each side are joined on metal 1 and led to their trunk."""
    half = group.l / 2
    ys = [bottom + RESISTOR_PITCH * i for i in range(group.count)]
    for y in ys:
        out.box("poly", -half - 2.08, y - 0.175, half + 2.08, y + 0.175)
        out.box("poly.res", -half, y - 0.175, half, y + 0.175)
        out.box("npc", -half - 2.175, y - 0.27, half + 2.175, y + 0.27)
        for sign in (-1, 1):
            out.box("licon", sign * half, y - 0.095, sign * (half + 2.0), y + 0.095)
            out.box("li", sign * (half - 0.08), y - 0.175, sign * (half + 2.08), y + 0.175)
            for index in range(6):
                out.square("mcon", sign * (half + 0.095 + 0.36 * index), y, 0.17)
    out.box("psdm", -half - 2.19, ys[0] - RESISTOR_PITCH / 2, half + 2.19, ys[-1] + RESISTOR_PITCH / 2)
    out.box("rpm", -half - 2.28, ys[0] - 0.635, half + 2.28, ys[-1] + 0.635)
    middle = snap((ys[0] + ys[-1]) / 2)
    for net, sign in ((group.left, -1), (group.right, 1)):
        x, = trunks[net]
        if x * sign < half + 1.0:
            fail(f"the trunk of {net} crosses the strips of {group.left} and {group.right}")
        out.box("met1", sign * (half - 0.055), ys[0] - 0.145, sign * (half + 2.05), ys[-1] + 0.145)
        out.box("met1", sign * (half + 1.0), middle - 0.145, x + sign * 0.2, middle + 0.145)
        out.square("via", x, middle, 0.15)
        spans_y.setdefault(net, []).append(middle)


def draw_capacitor(out, device, sign, tab, pad, centre_y):
    """MIM with its bottom plate tabbed over the supply trunk and its top plate led to a pad over the well trunk."""
    inner = tab + 0.9
    x0, x1 = sign * inner, sign * (inner + device.w)
    y0, y1 = centre_y - device.l / 2, centre_y + device.l / 2
    out.box("capm", x0, y0, x1, y1)
    out.box("met3", x0 - sign * 0.14, y0 - 0.14, x1 + sign * 0.14, y1 + 0.14)
    out.box("met3", sign * (tab - 0.4), centre_y - 1.0, x0, centre_y + 1.0)
    for dy in (-0.5, 0.0, 0.5):
        out.square("via2", sign * tab, centre_y + dy, 0.2)
    out.box("met4", x0, y0, x1, y1)
    for x in contacts(device.w, 0.3, pitch=1.0, size=0.2):
        for y in contacts(device.l, 0.3, pitch=1.0, size=0.2):
            out.square("via3", sign * (inner + x), y0 + y, 0.2)
    out.box("met4", x1, centre_y - 0.5, sign * (pad + 0.5), centre_y + 0.5)
    out.box("met3", sign * (pad - 0.5), centre_y - 0.5, sign * (pad + 0.5), centre_y + 0.5)
    out.square("via3", sign * pad, centre_y + 0.25, 0.2)
    out.square("via2", sign * pad, centre_y - 0.25, 0.2)
    if pad - 0.5 - (inner + device.w) < 1.45:
        fail(f"{device.name}: the top-plate pad is too close to the bottom plate")


def draw_ring(out, left, bottom, right, top):
    """Substrate guard ring: p-tap, local interconnect and metal 1 on vss."""
    for x0, y0, x1, y1 in ((left, bottom, right, bottom + 0.34), (left, top - 0.34, right, top),
                           (left, bottom, left + 0.34, top), (right - 0.34, bottom, right, top)):
        out.box("tap", x0, y0, x1, y1)
        out.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        out.box("li", x0, y0, x1, y1)
        out.box("met1", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0 if horizontal else y1 - y0) - 0.8
        for offset in contacts(length, 0.1, pitch=0.5):
            x, y = (x0 + 0.4 + offset, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + 0.4 + offset)
            out.square("licon", x, y, 0.17)
            out.square("mcon", x, y, 0.17)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
