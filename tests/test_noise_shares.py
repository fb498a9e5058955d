import csv

import numpy as np
import pytest

from lpf3 import netlist
from test_post import run

N = "sky130_fd_pr__nfet_01v8_lvt"
R = "sky130_fd_pr__res_high_po_0p35"
C = "sky130_fd_pr__cap_mim_m3_1"

FREQUENCY = np.logspace(3, 7, 81)
GAIN = 1 / np.sqrt(1 + (FREQUENCY / 4e6) ** 6)

STAGE = f"""
* one transconductor: a device, its tail, a tail resistor and a load
.subckt stage vdd vss inp out vbn
xa out inp tail vss {N} w=2 l=1
xt tail vbn vss vss {N} w=10 l=1
xrd tail vss vss {R} l=5.5
xc out vss {C} w=7 l=7
.ends stage
"""

TOP = """
.subckt top vdd vss inp out vbn
xin vdd vss inp mid vbn stage
xout vdd vss mid out vbn stage
.ends top
"""

# the same cell as Magic extracts it: flat and numbered, drain and source swapped on X0, a
# dummy on a tail (X6) and a wire capacitance
EXTRACTED = f"""
.subckt top vdd vss inp out vbn
X0 xin_tail inp mid vss {N} ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=1
X1 xin_tail vbn vss vss {N} w=10 l=1
X2 xin_tail vss vss {R} l=5.5
X3 out mid xout_tail vss {N} w=2 l=1
X4 xout_tail vbn vss vss {N} w=10 l=1
X5 xout_tail vss vss {R} l=5.5
X6 xout_tail xout_tail xout_tail vss {N} w=10 l=1
X7 mid vss {C} w=7 l=7
X8 out vss {C} w=7 l=7
C0 mid out 1.2e-15
.ends top
"""

# 'run' in the control section is a command, not a resistor
DECK = """* title line
.include cells.spice
rsp src inp 1k
xdut vdd 0 inp out vbn top
.control
run
.endc
.end
"""

# input-referred density of each device in V/sqrt(Hz): white, and flicker at 1 kHz
SCHEMATIC_DEVICES = {
    "xdut.xin.xa": (20e-9, 40e-9),
    "xdut.xin.xt": (5e-9, 0.0),
    "xdut.xin.xrd": (8e-9, 0.0),
    "xdut.xout.xa": (10e-9, 10e-9),
    "xdut.xout.xt": (3e-9, 0.0),
    "xdut.xout.xrd": (6e-9, 0.0),
    "rsp": (4e-9, 0.0),
}

EXTRACTED_DEVICES = {
    "xdut.x0": SCHEMATIC_DEVICES["xdut.xin.xa"],
    "xdut.x1": SCHEMATIC_DEVICES["xdut.xin.xt"],
    "xdut.x2": SCHEMATIC_DEVICES["xdut.xin.xrd"],
    "xdut.x3": SCHEMATIC_DEVICES["xdut.xout.xa"],
    "xdut.x4": SCHEMATIC_DEVICES["xdut.xout.xt"],
    "xdut.x5": SCHEMATIC_DEVICES["xdut.xout.xrd"],
    "xdut.x6": (1e-12, 0.0),
    "rsp": SCHEMATIC_DEVICES["rsp"],
}

KIT_RESISTORS = {"xdut.xin.xrd", "xdut.xout.xrd", "xdut.x2", "xdut.x5"}

GROUPS = ["--group", "input=xdut.xin.xa", "--group", "output=xdut.xout.xa",
          "--group", "tails=xdut.*.xt,xdut.*.xrd", "--group", "sources=rs?", "--group", "dummies=xdut.x[0-9]*"]
FLAGS = ["--running", "v(ready)", "--running", "v(release)"]


def density(white, flicker):
    return white, flicker * np.sqrt(1e3 / FREQUENCY)


def noise_vectors(devices):
    """The noise plot's vectors as ngspice names them, with the points-per-summary argument."""
    vectors = {"frequency": FREQUENCY}
    total = np.zeros(FREQUENCY.size)
    for path, (white, flicker) in devices.items():
        white, flicker = (part * GAIN for part in density(white, flicker))
        if path.startswith("r"):
            elements = [(f"onoise_{path}", "_thermal", "_1overf")]
        elif path in KIT_RESISTORS:
            # a kit resistor: its body and heads, each with its own generators
            white, flicker = white / np.sqrt(2), flicker / np.sqrt(2)
            elements = [(f"onoise_r.{path}.x0.{part}", "_thermal", "_1overf") for part in ("rbody", "rhead")]
        else:
            elements = [(f"onoise.m.{path}.m{N}", ".id", ".1overf")]
        for name, thermal, one_over_f in elements:
            vectors[name] = np.hypot(white, flicker)
            vectors[name + thermal] = white
            vectors[name + one_over_f] = flicker
            total += white**2 + flicker**2
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / GAIN
    return vectors


def write_case(tmp_path, write_raw, devices=SCHEMATIC_DEVICES, cells=STAGE + TOP, release=1.8, edit=None):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(DECK)
    vectors = noise_vectors(devices)
    if edit:
        edit(vectors)
    operating_point = ("Operating Point", {"v(vdd)": [1.8], "v(ready)": [1.8], "v(release)": [release]})
    return write_raw("noise_shares.raw", [operating_point, ("Noise Spectral Density Curves", vectors)])


def shares(tmp_path, capsys, raw, *extra, groups=GROUPS):
    argv = ["noise_shares", "--raw", raw, "--deck", tmp_path / "run.sp", "--low", "1e3", "--high", "1e7",
            "--devices", tmp_path / "devices.csv", *groups, *FLAGS, *extra]
    return run(argv, capsys)


def band_power(white, flicker):
    white, flicker = density(white, flicker)
    power = white**2 + flicker**2 + 0 * FREQUENCY
    return np.sum(np.diff(FREQUENCY) * (power[1:] + power[:-1]) / 2)


def expected(devices, members):
    whole = sum(band_power(*parts) for parts in devices.values())
    return 100 * sum(band_power(*devices[name]) for name in members) / whole, np.sqrt(whole)


def test_shares_of_the_groups(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw)
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 0, err

    share, total = expected(SCHEMATIC_DEVICES, ["xdut.xin.xa"])
    assert figures["total_uvrms"] == pytest.approx(total * 1e6, rel=1e-5)
    assert figures["input_pct"] == pytest.approx(share, rel=1e-5)
    assert figures["output_pct"] == pytest.approx(expected(SCHEMATIC_DEVICES, ["xdut.xout.xa"])[0], rel=1e-5)
    tails = ["xdut.xin.xt", "xdut.xin.xrd", "xdut.xout.xt", "xdut.xout.xrd"]
    assert figures["tails_pct"] == pytest.approx(expected(SCHEMATIC_DEVICES, tails)[0], rel=1e-5)
    assert sum(value for name, value in figures.items() if name.endswith("_pct") and "flicker" not in name) \
        == pytest.approx(100, rel=1e-5)

    # the flicker part of the input device's own power
    white, flicker = density(*SCHEMATIC_DEVICES["xdut.xin.xa"])
    flicker_power = np.sum(np.diff(FREQUENCY) * (flicker[1:] ** 2 + flicker[:-1] ** 2) / 2)
    assert figures["input_flicker_pct"] == pytest.approx(
        100 * flicker_power / band_power(*SCHEMATIC_DEVICES["xdut.xin.xa"]), rel=1e-5)
    assert figures["tails_flicker_pct"] == 0


def test_total_is_the_noise_figure(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw)
    _, figures, _ = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    _, noise, _ = run(["noise", "--raw", raw, "--low", "1e3", "--high", "1e7", *FLAGS], capsys)
    assert figures["total_uvrms"] == pytest.approx(noise["input_uvrms"], rel=1e-12)


def test_a_device_counts_in_the_first_group_it_matches(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw)
    groups = ["--group", "inputs=xdut.*.xa", "--group", "output=xdut.xout.xa", "--group", "rest=*"]
    status, figures, err = shares(tmp_path, capsys, raw, groups=groups)
    assert status == 1 and figures == {}
    assert "--group output: no device matches" in err

    status, figures, _ = shares(tmp_path, capsys, raw, groups=[groups[0], groups[1], groups[4], groups[5]])
    assert status == 0
    assert figures["inputs_pct"] == pytest.approx(expected(SCHEMATIC_DEVICES, ["xdut.xin.xa", "xdut.xout.xa"])[0])


def test_device_file(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw)
    shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    with open(tmp_path / "devices.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["device"] for row in rows[:2]] == ["xdut.xin.xa", "xdut.xout.xa"]
    assert {row["device"] for row in rows} == set(SCHEMATIC_DEVICES)
    first = rows[0]
    assert (first["group"], first["model"], first["w_um"], first["l_um"]) == ("input", "nfet_01v8_lvt", "2", "1")
    resistor = next(row for row in rows if row["device"] == "xdut.xin.xrd")
    assert (resistor["w_um"], resistor["l_um"]) == ("", "5.5")
    assert sum(float(row["share_pct"]) for row in rows) == pytest.approx(100, rel=1e-3)


def test_extracted_devices_take_schematic_names(tmp_path, write_raw, capsys):
    library = tmp_path / "schematics"
    library.mkdir()
    (library / "stage.spice").write_text(STAGE)
    (library / "top.spice").write_text(TOP)
    raw = write_case(tmp_path, write_raw, devices=EXTRACTED_DEVICES, cells=STAGE + EXTRACTED)
    status, figures, err = shares(tmp_path, capsys, raw, "--schematics", str(library / "*.spice"))
    assert status == 0, err

    reference, _ = expected(EXTRACTED_DEVICES, ["xdut.x0"])
    assert figures["input_pct"] == pytest.approx(reference, rel=1e-5)
    assert figures["dummies_pct"] == pytest.approx(expected(EXTRACTED_DEVICES, ["xdut.x6"])[0], rel=1e-5)
    with open(tmp_path / "devices.csv", newline="") as stream:
        names = {row["netlist"]: row["device"] for row in csv.DictReader(stream)}
    assert names["xdut.x0"] == "xdut.xin.xa"
    assert names["xdut.x3"] == "xdut.xout.xa"
    assert names["xdut.x5"] == "xdut.xout.xrd"
    assert names["xdut.x6"] == "xdut.x6"


def test_extraction_without_schematics_is_placed_by_its_own_names(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw, devices=EXTRACTED_DEVICES, cells=STAGE + EXTRACTED)
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 1 and figures == {}
    assert "fall in no --group, such as xdut.x0" in err


@pytest.mark.parametrize("missing", ["onoise.m.xdut.xout.xt.m" + N, "onoise_r.xdut.xin.xrd.x0.rhead"])
def test_refused_when_a_device_vector_is_missing(tmp_path, write_raw, capsys, missing):
    def drop(vectors):
        for name in [name for name in vectors if name.startswith(missing)]:
            del vectors[name]

    raw = write_case(tmp_path, write_raw, edit=drop)
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 1 and figures == {}
    if missing.endswith("rhead"):
        # the resistor keeps its body, so only the sum shows the loss
        assert "the devices add up to" in err
    else:
        assert "no noise vector for 1 devices" in err and "xdut.xout.xt" in err


def test_refused_without_the_summary_vectors(tmp_path, write_raw, capsys):
    def keep_totals(vectors):
        for name in [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]:
            del vectors[name]

    raw = write_case(tmp_path, write_raw, edit=keep_totals)
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 1 and figures == {}
    assert "points-per-summary" in err


def test_refused_when_the_devices_do_not_add_up(tmp_path, write_raw, capsys):
    def louder(vectors):
        vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.02
        vectors["inoise_spectrum"] = vectors["inoise_spectrum"] * 1.02

    raw = write_case(tmp_path, write_raw, edit=louder)
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 1 and figures == {}
    assert "the devices add up to" in err


def test_refused_on_a_garbled_raw_file(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw)
    raw.write_bytes(raw.read_bytes()[:-100])
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 1 and figures == {}
    assert "only" in err and "bytes follow" in err


def test_refused_when_the_filter_is_not_running(tmp_path, write_raw, capsys):
    raw = write_case(tmp_path, write_raw, release=0.4)
    status, figures, err = shares(tmp_path, capsys, raw, groups=GROUPS[:-2])
    assert status == 1 and figures == {}
    assert "not running" in err


@pytest.mark.parametrize("group", ["input", "=xdut.xin.xa", "2nd=xdut.xin.xa", "input="])
def test_refused_on_a_bad_group(tmp_path, write_raw, capsys, group):
    raw = write_case(tmp_path, write_raw)
    status, figures, err = shares(tmp_path, capsys, raw, groups=["--group", group, "--group", "rest=*"])
    assert status == 1 and figures == {}
    assert "expected GROUP=PATTERN" in err


def test_deck_cells_and_top_level():
    cells = netlist.cells(DECK.replace(".include cells.spice", STAGE), deck=True)
    assert [name for name, *_ in cells[""].instances] == ["rsp", "xdut"]
    assert set(cells) == {"", "stage"}
