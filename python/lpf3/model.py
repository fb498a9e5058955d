"""Parameters of the lpf3 signal-flow model from small-signal runs of its blocks.

Every figure is per side of the differential half circuit. A node testbench drives
+1 A into the plus output and draws 1 A from the minus output, so the differential
output voltage is 2 / Y, where Y = G_o + jwC / (1 + jw tau) is the node's admittance
and tau that of the ladder's series resistor and capacitor. A pair driven by 1 V
differential then gives v_out = G / Y, so G = Y v_out.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

from .measure import MeasurementError, _inside

# the transconductances at their dc value, the lag and the node admittance at the
# specified cutoff, where the model must hold
F_LOW = 10e3
F_FIT = 4e6

# sign of each pair's current into its node in the ladder: the V2 pair at node 1 and the
# V3 pair at node 2 subtract
SIGNS = {"gin1": 1, "g12": -1, "g21": 1, "g23": -1, "g32": 1}

# largest share of a node's capacitance that may sit in front of its ladder resistor
NODE_SHARE = 0.1


class ExtractionError(MeasurementError):
    pass


@dataclass
class Pair:
    g: float
    pole: float


@dataclass
class Node:
    go: float
    c: float
    tau: float


@dataclass
class Parameters:
    gin1: float
    g12: float
    go1: float
    c1: float
    tau1: float
    pin1: float
    p12: float
    g21: float
    g23: float
    go2: float
    c2: float
    tau2: float
    p21: float
    p23: float
    g32: float
    go3: float
    c3: float
    tau3: float
    p32: float
    abuf: float
    pbuf: float

    def params(self):
        return "\n".join(f".param {field.name}={getattr(self, field.name):.9g}" for field in fields(self))


def value_at(frequency, y, f):
    frequency, y = _sweep(frequency, y)
    f = _inside(f, frequency[0], frequency[-1], "frequency", "sweep")
    x = np.log10(frequency)
    return complex(np.interp(math.log10(f), x, y.real), np.interp(math.log10(f), x, y.imag))


def admittance(frequency, v_out, current=1.0):
    frequency, v_out = _sweep(frequency, v_out)
    if np.any(v_out == 0):
        raise ExtractionError("the node does not move under the test current")
    return 2 * current / v_out


def transconductance(y, v_out, v_in=1.0):
    y = np.asarray(y, dtype=complex)
    v_out = np.asarray(v_out, dtype=complex)
    if y.shape != v_out.shape:
        raise ExtractionError(f"admittance and output sweeps differ ({y.size} and {v_out.size} points)")
    return y * v_out / v_in


def plate_lag(frequency, v_node, v_plate):
    # the plate follows the node through the series resistor: v_node / v_plate = 1 + jw tau
    frequency, v_node = _sweep(frequency, v_node)
    frequency, v_plate = _sweep(frequency, v_plate)
    if np.any(v_plate == 0):
        raise ExtractionError("the ladder plate does not move under the test current")
    ratio = value_at(frequency, v_node / v_plate, F_FIT)
    if ratio.imag < 0:
        raise ExtractionError(f"the ladder plate leads its node at {F_FIT:.3g} Hz (v_node/v_plate = {ratio:.4g})")
    return ratio.imag / (2 * math.pi * F_FIT)


def fit_node(frequency, y, tau):
    # Take all of the node's capacitance as behind the series resistor. The wiring and
    # device capacitance at the node itself, a few percent of C, is lumped with the ladder's.
    if not math.isfinite(tau) or tau < 0:
        raise ExtractionError(f"the ladder time constant is {tau:.4g} s")
    w = 2 * math.pi * F_FIT
    at_fit = value_at(frequency, y, F_FIT)
    c = at_fit.imag * (1 + (w * tau) ** 2) / w
    node = Node(go=at_fit.real - resistor_loss(c, tau), c=c, tau=tau)
    if not node.c > 0:
        raise ExtractionError(f"node capacitance comes out as {node.c:.4g} F")
    return node


def resistor_loss(c, tau):
    # the conductance that the ladder resistor adds to Re Y at F_FIT
    w = 2 * math.pi * F_FIT
    return w**2 * tau * c / (1 + (w * tau) ** 2)


def fit_pair(frequency, g, lagging=True):
    # one pole whose lag at F_FIT matches the run: G0 / G(jw) = 1 + jw / p
    g0 = value_at(frequency, g, F_LOW).real
    if g0 == 0:
        raise ExtractionError("the pair gives no current")
    ratio = g0 / value_at(frequency, g, F_FIT)
    if not ratio.imag > 0:
        if lagging:
            raise ExtractionError(f"the pair leads at {F_FIT:.3g} Hz (G0/G = {ratio:.4g})")
        return Pair(g=g0, pole=math.inf)
    return Pair(g=g0, pole=2 * math.pi * F_FIT / ratio.imag)


def check_signs(values):
    for name, sign in SIGNS.items():
        value = values[name]
        if math.copysign(1, value) != sign:
            raise ExtractionError(
                f"{name} is {value * 1e6:.4g} uS, the wrong sign for the ladder")


def parameters(pairs, nodes, buffer):
    values = {name: pair.g for name, pair in pairs.items()}
    check_signs(values)
    for name, node in nodes.items():
        # Lumping the capacitance at the node behind the resistor takes up to NODE_SHARE of
        # the resistor's loss from go. Node 2's go is near zero and can come out that far
        # below it, so only a lower go is refused.
        if not node.go > -NODE_SHARE * resistor_loss(node.c, node.tau):
            raise ExtractionError(f"node {name} has output conductance {node.go:.4g} S")

    # a pole above the model's reach is left at a decade beyond any other
    highest = max(pair.pole for pair in [*pairs.values(), buffer] if math.isfinite(pair.pole))

    def pole(pair):
        return pair.pole if math.isfinite(pair.pole) else 10 * highest

    return Parameters(
        gin1=pairs["gin1"].g, g12=pairs["g12"].g, go1=nodes["1"].go, c1=nodes["1"].c,
        tau1=nodes["1"].tau, pin1=pole(pairs["gin1"]), p12=pole(pairs["g12"]),
        g21=pairs["g21"].g, g23=pairs["g23"].g, go2=nodes["2"].go, c2=nodes["2"].c,
        tau2=nodes["2"].tau, p21=pole(pairs["g21"]), p23=pole(pairs["g23"]),
        g32=pairs["g32"].g, go3=nodes["3"].go, c3=nodes["3"].c, tau3=nodes["3"].tau,
        p32=pole(pairs["g32"]),
        abuf=buffer.g, pbuf=pole(buffer),
    )


def _sweep(frequency, y):
    frequency = np.asarray(frequency, dtype=float).real
    y = np.asarray(y, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ExtractionError("a sweep needs at least two frequencies")
    if y.shape != frequency.shape:
        raise ExtractionError(f"sweep has {frequency.size} frequencies and {y.size} values")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(y)):
        raise ExtractionError("the sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ExtractionError("frequencies must be positive and rising")
    return frequency, y
