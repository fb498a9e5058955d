import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lpf3 import model, modelbench, rawfile

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def run_node(tmp_path, **values):
    # the case deck with its .param line changed
    deck = (CASES / "model_node.cir").read_text()
    line = ".param " + " ".join(f"{name}={value}" for name, value in {"g": "100u", "go": "10u", "c": "3p", **values}.items())
    deck = deck.replace(".param g=100u go=10u c=3p", line)
    (tmp_path / "node.cir").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "node.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    plots = rawfile.read(tmp_path / "node.raw")
    frequency, v_out = modelbench.ac_run(plots, "output_v")
    y = model.admittance(frequency, v_out)
    _, v_in = modelbench.ac_run(plots, "in_v")
    return model.fit_node(frequency, y), model.fit_pair(frequency, model.transconductance(y, v_in))


# known transconductor node

def test_recovers_known_node(tmp_path):
    node, pair = run_node(tmp_path)
    assert node.go == pytest.approx(10e-6, rel=0.01)
    assert node.c == pytest.approx(3e-12, rel=0.01)
    assert pair.g == pytest.approx(100e-6, rel=0.01)
    assert pair.pole == pytest.approx(2 * math.pi * 100e6, rel=0.01)


def test_inverted_pair_is_caught(tmp_path):
    _, pair = run_node(tmp_path, g="-100u")
    assert pair.g == pytest.approx(-100e-6, rel=0.01)
    with pytest.raises(model.ExtractionError, match="gin1 .* wrong sign"):
        model.check_signs({"gin1": pair.g, "g12": -1, "g21": 1, "g23": -1, "g32": 1})


def test_doubled_pair_is_caught(tmp_path):
    _, pair = run_node(tmp_path, g="200u")
    assert pair.g == pytest.approx(200e-6, rel=0.01)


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

def test_model_is_a_butterworth_at_ideal_values(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    modelbench.compile_model(tmp_path)
    g = 96e-6
    c = g / (2 * math.pi * 4e6)
    far = 2 * math.pi * 1e12
    values = model.Parameters(
        gin1=2 * g, g12=-g, go1=g, c1=c, pin1=far, p12=far,
        g21=g, g23=-g, go2=0.0, c2=2 * c, p21=far, p23=far,
        g32=g, go3=g, c3=c, p32=far, abuf=1.0, pbuf=far)
    deck = ROOT / "benches" / "model" / "model.sp"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    header = tmp_path / "header.spice"
    header.write_text("")
    plots = modelbench.simulate("model", modelbench.compose(deck, header, netlist, values.params()), tmp_path)
    f3db, dc_gain = modelbench.response(plots)
    assert f3db == pytest.approx(4e6, rel=1e-3)
    assert dc_gain == pytest.approx(0.0, abs=0.01)
