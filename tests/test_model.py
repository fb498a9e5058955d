import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lpf3 import model, modelbench, post, rawfile

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def simulate_node(tmp_path, **values):
    # the case deck with its .param line changed
    deck = (CASES / "model_node.cir").read_text()
    line = ".param " + " ".join(
        f"{name}={value}" for name, value in {"g": "100u", "go": "10u", "c": "3p", "tau": "2n", **values}.items())
    deck = deck.replace(".param g=100u go=10u c=3p tau=2n", line)
    (tmp_path / "node.cir").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "node.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return rawfile.read(tmp_path / "node.raw")


def run_node(tmp_path, **values):
    plots = simulate_node(tmp_path, **values)
    frequency, v_out, v_plate = modelbench.plate_run(plots)
    y = model.admittance(frequency, v_out)
    tau = model.plate_lag(frequency, v_out, v_plate)
    _, v_in = modelbench.ac_run(plots, "in_v")
    return model.fit_node(frequency, y, tau), model.fit_pair(frequency, model.transconductance(y, v_in))


# known transconductor node

def test_recovers_known_node(tmp_path):
    node, pair = run_node(tmp_path)
    assert node.go == pytest.approx(10e-6, rel=0.01)
    assert node.c == pytest.approx(3e-12, rel=0.01)
    assert pair.g == pytest.approx(100e-6, rel=0.01)
    assert pair.pole == pytest.approx(2 * math.pi * 100e6, rel=0.01)


@pytest.mark.parametrize("go, c, tau", [(10e-6, 3e-12, 1e-12), (75e-6, 3e-12, 1.8e-9), (20e-6, 6e-12, 8e-9)])
def test_recovers_node_behind_resistor(tmp_path, go, c, tau):
    node, _ = run_node(tmp_path, go=go, c=c, tau=tau)
    assert node.go == pytest.approx(go, rel=0.01)
    assert node.c == pytest.approx(c, rel=0.01)
    assert node.tau == pytest.approx(tau, rel=0.01)


def test_resistor_loss_is_not_read_as_conductance():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    y = 10e-6 + s * 3e-12 / (1 + s * 2e-9)
    v_out = 2 / y
    node = model.fit_node(frequency, y, model.plate_lag(frequency, v_out, v_out / (1 + s * 2e-9)))
    assert node.go == pytest.approx(10e-6, rel=1e-3)
    assert model.fit_node(frequency, y, 0.0).go > 13e-6


def test_inverted_pair_is_caught(tmp_path):
    _, pair = run_node(tmp_path, g="-100u")
    assert pair.g == pytest.approx(-100e-6, rel=0.01)
    with pytest.raises(model.ExtractionError, match="gin1 .* wrong sign"):
        model.check_signs({"gin1": pair.g, "g12": -1, "g21": 1, "g23": -1, "g32": 1})


def test_doubled_pair_is_caught(tmp_path):
    _, pair = run_node(tmp_path, g="200u")
    assert pair.g == pytest.approx(200e-6, rel=0.01)


def test_plate_that_leads_is_refused():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    v_out = 2 / (10e-6 + s * 3e-12)
    with pytest.raises(model.ExtractionError, match="plate leads"):
        model.plate_lag(frequency, v_out, v_out * (1 + s * 2e-9))


def test_still_plate_is_refused():
    frequency = np.logspace(4, 8, 81)
    v_out = np.ones(frequency.size, dtype=complex)
    with pytest.raises(model.ExtractionError, match="does not move"):
        model.plate_lag(frequency, v_out, np.zeros(frequency.size, dtype=complex))


@pytest.mark.parametrize("tau", [math.nan, math.inf, -1e-9])
def test_bad_time_constant_is_refused(tau):
    frequency = np.logspace(4, 8, 81)
    y = 10e-6 + 2j * np.pi * frequency * 3e-12
    with pytest.raises(model.ExtractionError, match="time constant"):
        model.fit_node(frequency, y, tau)


@pytest.mark.parametrize("share, refused", [(0.05, False), (0.2, True)])
def test_node_below_zero_conductance(share, refused):
    # node 2 lumped with a share of its capacitance in front of the resistor
    c, tau = 6e-12, 1.8e-9
    node2 = model.Node(go=-share * model.resistor_loss(c, tau), c=c, tau=tau)
    pairs = {name: model.Pair(g=sign * 75e-6, pole=2 * math.pi * 100e6) for name, sign in model.SIGNS.items()}
    pairs["gin1"] = model.Pair(g=150e-6, pole=2 * math.pi * 100e6)
    nodes = {"1": model.Node(75e-6, 3e-12, tau), "2": node2, "3": model.Node(75e-6, 3e-12, tau)}
    buffer = model.Pair(g=0.98, pole=2 * math.pi * 60e6)
    if refused:
        with pytest.raises(model.ExtractionError, match="node 2 has output conductance"):
            model.parameters(pairs, nodes, buffer)
    else:
        assert model.parameters(pairs, nodes, buffer).go2 == node2.go


def test_pair_that_leads_is_refused():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    g = 100e-6 * (1 + s / (2 * np.pi * 50e6))
    with pytest.raises(model.ExtractionError, match="leads"):
        model.fit_pair(frequency, g)


# bad input

def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "node.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "node.raw").write_bytes((CASES / "garbled_header.txt").read_bytes())
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "node.raw")


def test_missing_run_fails(tmp_path):
    run_node(tmp_path)
    plots = rawfile.read(tmp_path / "node.raw")
    with pytest.raises(rawfile.RawFileError, match="0 AC plots hold v2_v"):
        modelbench.ac_run(plots, "v2_v")


def test_missing_plate_vector_fails(tmp_path):
    simulate_node(tmp_path)
    deck = (tmp_path / "node.cir").read_text().replace("write node.raw output_v plate_v", "write node.raw output_v")
    (tmp_path / "node.cir").write_text(deck)
    (tmp_path / "node.raw").unlink()
    subprocess.run(["ngspice", "-b", "node.cir"], cwd=tmp_path, capture_output=True, check=True)
    with pytest.raises(model.ExtractionError, match="no plate_v"):
        modelbench.plate_run(rawfile.read(tmp_path / "node.raw"))


@pytest.mark.parametrize("values, reason", [
    ([1.0, np.nan], "not finite"),
    ([1.0], "at least two"),
])
def test_bad_sweep_fails(values, reason):
    frequency = np.array([1e4, 1e5])[: len(values)]
    with pytest.raises(model.ExtractionError, match=reason):
        model.admittance(frequency, np.array(values, dtype=complex))


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# deck composition

def test_compose_drops_cells_that_signoff_gives(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pair a b\n.ends\n.subckt ladder a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/pair.spice\n.include benches/model/bias.spice\nr1 a 0 1k\n.end\n")
    text = modelbench.compose(deck, "header.spice", netlist)
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include header.spice", f".include {netlist}"]
    assert ".subckt pair" not in text
    assert "xcore vdd 0 run run_b" in text
    assert lines[-2:] == ["r1 a 0 1k", ".end"]


def test_compose_fails_on_missing_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/nokit.spice\n.end\n")
    with pytest.raises(modelbench.BenchError, match="missing"):
        modelbench.compose(deck, "header.spice", netlist)


# the model itself

G_IDEAL = 96e-6
C_IDEAL = G_IDEAL / (2 * math.pi * 4e6)


def run_model(tmp_path, **changes):
    # the ideal ladder with far poles, changed by name
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    modelbench.compile_model(tmp_path)
    g, c = G_IDEAL, C_IDEAL
    far = 2 * math.pi * 1e12
    values = model.Parameters(
        gin1=2 * g, g12=-g, go1=g, c1=c, tau1=0.0, pin1=far, p12=far,
        g21=g, g23=-g, go2=0.0, c2=2 * c, tau2=0.0, p21=far, p23=far,
        g32=g, go3=g, c3=c, tau3=0.0, p32=far, abuf=1.0, pbuf=far)
    values = dataclasses.replace(values, **changes)
    deck = ROOT / "benches" / "model" / "model.sp"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    header = tmp_path / "header.spice"
    header.write_text("")
    plots = modelbench.simulate("model", modelbench.compose(deck, header, netlist, values.params()), tmp_path)
    return values, plots


def test_model_is_a_butterworth_at_ideal_values(tmp_path):
    _, plots = run_model(tmp_path)
    f3db, dc_gain = modelbench.response(plots)
    assert f3db == pytest.approx(4e6, rel=1e-3)
    assert dc_gain == pytest.approx(0.0, abs=0.01)


def ladder(values, frequency):
    # the model's equations solved with Y = go + sC / (1 + s tau) at each node
    out = []
    for s in 2j * np.pi * frequency:
        y1 = values.go1 + s * values.c1 / (1 + s * values.tau1)
        y2 = values.go2 + s * values.c2 / (1 + s * values.tau2)
        y3 = values.go3 + s * values.c3 / (1 + s * values.tau3)
        a = np.array([[y1, -values.g12, 0], [-values.g21, y2, -values.g23], [0, -values.g32, y3]])
        out.append(np.linalg.solve(a, [values.gin1, 0, 0])[2])
    return np.array(out)


def test_model_puts_each_capacitor_behind_its_resistor(tmp_path):
    values, plots = run_model(tmp_path, tau1=3e-9, tau2=5e-9, tau3=4e-9)
    plot = rawfile.last_plot(plots, "AC")
    frequency = plot["frequency"].real
    h = post.differential(plot)
    assert np.allclose(h, ladder(values, frequency), rtol=1e-3, atol=1e-6)

    # the resistors must show at 100 MHz for the comparison to hold them
    plain = dataclasses.replace(values, tau1=0.0, tau2=0.0, tau3=0.0)
    assert abs(h[-1]) > 2 * abs(ladder(plain, frequency[-1:])[0])
