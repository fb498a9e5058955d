import numpy as np
import pytest

from lpf3 import measure, rawfile, sharebench
from lpf3.modelbench import BenchError

N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8"

CMFB = f"""
.subckt cmfb vdd vss outp outn vcm vsink vbn run_b
xa1 sum outp taila vss {N} w=1 l=1
xa2 ref vcm taila vss {N} w=1 l=1
xb1 sum outn tailb vss {N} w=1 l=1
xb2 ref vcm tailb vss {N} w=1 l=1
xta taila vbn vss vss {N} w=2.9 l=2
xtb tailb vbn vss vss {N} w=2.9 l=2
xls1 sum sum vdd vdd {P} w=2 l=2
xlr1 ref ref vdd vdd {P} w=2 l=2
xm1 vsink sum vdd vdd {P} w=2 l=2
xd vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends cmfb
"""

# a node whose pair inputs also sit on the node outputs, as the termination pair's do
NODE = f"""
.subckt node{{n}} vdd vss vp vn vbn vcm vsink_drive vsink
xcm vdd vss vp vn vcm vsink_drive vbn vss cmfb
xterm foldp vn tail vss {N} w=2 l=1
xtt tail vbn vss vss {N} w=10 l=1
xsk vp vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends node{{n}}
"""

# the same amplifier as an extraction gives it: flat, numbered devices and nets, fingers split
EXTRACTED = f"""
.subckt node1 vdd vss vp vn vbn vcm vsink_drive vsink
X0 net_3 vp net_7 vss {N} ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1
X1 net_9 vcm net_7 vss {N} w=1 l=1
X2 net_3 vn net_8 vss {N} w=1 l=1
X3 net_9 vcm net_8 vss {N} w=1 l=1
X4 net_7 vbn vss vss {N} w=2.9 l=2
X5 net_8 vbn vss vss {N} w=2.9 l=2
X6 net_3 net_3 vdd vdd {P} w=2 l=2
X7 vsink_drive net_3 vdd vdd {P} w=1 l=2
X8 vsink_drive net_3 vdd vdd {P} w=1 l=2
X9 net_9 net_9 vdd vdd {P} w=2 l=2
X10 vsink_drive vsink_drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X11 foldp vn net_20 vss {N} w=2 l=1
X12 net_20 vbn vss vss {N} w=10 l=1
.ends node1
"""

TOP = """
.subckt lpf3 vdd vss
xn1 vdd vss v1p v1n ibn icm vs1 vs1 node1
xn2 vdd vss v2p v2n ibn icm vs2 vs2 node2
xn3 vdd vss v3p v3n ibn icm vs3 vs3 node3
.ends lpf3
"""


def netlist(extracted=False):
    nodes = [NODE.replace("{n}", str(n)) for n in (2, 3)]
    nodes.append(EXTRACTED if extracted else NODE.replace("{n}", "1"))
    return CMFB + "".join(nodes) + TOP


def test_schematic_amplifiers_found_by_their_connections():
    amplifiers = sharebench.find_amplifiers(netlist())
    assert [amp.node for amp in amplifiers] == [1, 2, 3]
    first = amplifiers[0]
    assert sorted(d.path for d in first.sum_inputs) == ["xdut.xn1.xcm.xa1", "xdut.xn1.xcm.xb1"]
    assert sorted(d.path for d in first.tails) == ["xdut.xn1.xcm.xta", "xdut.xn1.xcm.xtb"]
    assert sorted(d.path for d in first.ref_inputs) == ["xdut.xn1.xcm.xa2", "xdut.xn1.xcm.xb2"]
    assert first.sum_inputs[0].current == f"@m.xdut.xn1.xcm.xa1.m{N}[id]"


def test_extracted_amplifier_found_among_numbered_devices():
    amplifiers = sharebench.find_amplifiers(netlist(extracted=True))
    first = amplifiers[0]
    assert sorted(d.path for d in first.sum_inputs) == ["xdut.xn1.x0", "xdut.xn1.x2"]
    assert sorted(d.path for d in first.tails) == ["xdut.xn1.x4", "xdut.xn1.x5"]
    assert {d.w for d in first.sum_inputs} == {1.0}


def test_extracted_amplifier_with_drains_and_sources_swapped():
    # Magic writes a device's two channel terminals in either order
    swapped = (netlist(extracted=True)
               .replace("X0 net_3 vp net_7 vss", "X0 net_7 vp net_3 vss")
               .replace("X4 net_7 vbn vss vss", "X4 vss vbn net_7 vss")
               .replace("X3 net_9 vcm net_8 vss", "X3 net_8 vcm net_9 vss")
               .replace("X7 vsink_drive net_3 vdd vdd", "X7 vdd net_3 vsink_drive vdd"))
    first = sharebench.find_amplifiers(swapped)[0]
    assert sorted(d.path for d in first.sum_inputs) == ["xdut.xn1.x0", "xdut.xn1.x2"]
    assert sorted(d.path for d in first.tails) == ["xdut.xn1.x4", "xdut.xn1.x5"]
    assert sorted(d.path for d in first.ref_inputs) == ["xdut.xn1.x1", "xdut.xn1.x3"]


def test_missing_mirror_is_an_error():
    broken = netlist().replace("xm1 vsink sum vdd vdd", "xm1 other sum vdd vdd")
    with pytest.raises(BenchError, match="node 1: expected one mirror gate"):
        sharebench.find_amplifiers(broken)


def test_missing_node_instance_is_an_error():
    broken = netlist().replace("xn3 vdd", "xq3 vdd")
    with pytest.raises(BenchError, match="no instance xn3"):
        sharebench.find_amplifiers(broken)


def test_shift_cases_use_each_devices_own_sigma():
    amplifiers = sharebench.find_amplifiers(netlist())
    runs = sharebench.cases(amplifiers, 4.5)
    assert runs[0] == ("nominal", None, 0.0)
    assert len(runs) == 1 + 3 * 4 * 2
    name, device, delta = runs[1]
    assert name == "node1_xa1_up"
    assert delta == pytest.approx(4.5 * 5.46e-3)


def test_deck_places_runs_and_alters_back():
    amplifiers = sharebench.find_amplifiers(netlist())
    runs = sharebench.cases(amplifiers, 4.5)[:2]
    text = sharebench.deck_text("title\n.control\n* runs\n.endc\n", amplifiers, runs)
    assert text.count("tran 5n 3u") == 2
    assert f"alter @m.xdut.xn1.xcm.xa1.m{N}[delvto] = 0.02457" in text
    assert text.rstrip().endswith(".endc")
    with pytest.raises(BenchError, match="no '\\* runs' line"):
        sharebench.deck_text("title\n.control\n.endc\n", amplifiers, runs)


def log_for(amplifiers, runs, values):
    devices = [d for amp in amplifiers for d in amp.sum_inputs + amp.tails]
    return "\n".join(f"current_{r}_{i} = {values(d)!r}" for r in range(len(runs)) for i, d in enumerate(devices))


def running_plot(release_low_at=None):
    time = np.linspace(0, 3e-6, 301)
    release = np.full_like(time, 1.78)
    if release_low_at is not None:
        release[time >= release_low_at] = 0.1
    return rawfile.Plot("Transient Analysis", {"time": time, "v(vdd)": np.full_like(time, 1.8),
                                              "v(xdut.ready)": np.full_like(time, 1.8),
                                              "v(xdut.release)": release})


def test_share_is_sum_side_over_tails():
    amplifiers = sharebench.find_amplifiers(netlist())
    runs = sharebench.cases(amplifiers, 0)
    log = log_for(amplifiers, runs, lambda d: -2e-6 if d.path.endswith(("xta", "xtb")) else 1.2e-6)
    currents = sharebench.read_currents(log, amplifiers, runs)
    shares = sharebench.shares(running_plot(), currents[0], amplifiers)
    assert shares == {1: pytest.approx(0.6), 2: pytest.approx(0.6), 3: pytest.approx(0.6)}


def test_share_refused_when_release_falls():
    amplifiers = sharebench.find_amplifiers(netlist())
    runs = sharebench.cases(amplifiers, 0)
    log = log_for(amplifiers, runs, lambda d: 1e-6)
    currents = sharebench.read_currents(log, amplifiers, runs)
    with pytest.raises(measure.MeasurementError, match="release"):
        sharebench.shares(running_plot(release_low_at=2.5e-6), currents[0], amplifiers)


def test_missing_or_garbled_current_is_an_error():
    amplifiers = sharebench.find_amplifiers(netlist())
    runs = sharebench.cases(amplifiers, 0)
    log = log_for(amplifiers, runs, lambda d: 1e-6)
    with pytest.raises(BenchError, match="has no current_0_0"):
        sharebench.read_currents(log.replace("current_0_0 =", "other ="), amplifiers, runs)
    garbled = log.replace("current_0_1 = 1e-06", "current_0_1 = nan?")
    with pytest.raises(BenchError, match="current_0_1"):
        sharebench.read_currents(garbled, amplifiers, runs)


def test_without_signoff_environment_exits_1(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sharebench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
