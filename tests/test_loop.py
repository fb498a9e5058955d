import math
from pathlib import Path

import numpy as np
import pytest

from lpf3 import measure, post
from lpf3.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
FLAGS = ["--running", "v(ready)", "--running", "v(release)"]


def run(argv, capsys):
    status = post.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err


def poles(f, gain, *corners, unstable=()):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    h = gain * np.ones_like(s)
    for corner in corners:
        h = h / (1 + s / (2 * np.pi * corner))
    for corner in unstable:
        h = h / (1 - s / (2 * np.pi * corner))
    return h


def root(function, low, high):
    # bisection on a log scale
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_deg(f, *corners, unstable=()):
    return (-sum(math.degrees(math.atan(f / corner)) for corner in corners)
            + sum(math.degrees(math.atan(f / corner)) for corner in unstable))


SWEEP = np.logspace(0, 10, 1001)


# double injection

def test_double_injection_with_finite_impedance_on_both_sides():
    # drive side: Thevenin source -A v_load behind Zs; load side: ZL
    s = 2j * np.pi * SWEEP
    a = 50 / (1 + s / (2 * np.pi * 1e5))
    zs = 20e3 / (1 + s * 20e3 * 1e-12)
    zl = 5e3 / (1 + s * 5e3 * 4e-12)

    # voltage run: v_drive - v_load = 1
    v_load = 1 / (-a - zs / zl - 1)
    v_drive = v_load + 1
    # current run: 1 A into the drive node, the series source shorted
    v = 1 / (1 / zl + (1 + a) / zs)
    i_load = v / zl

    gain = measure.double_injection_loop_gain(v_drive, v_load, i_load)
    assert np.allclose(gain, a * zl / (zs + zl), rtol=1e-9)
    # the voltage ratio alone is off by the impedance ratio
    assert not np.allclose(-v_drive / v_load, gain, rtol=0.1)


def test_double_injection_refuses_mismatched_runs():
    with pytest.raises(MeasurementError, match="differ in shape"):
        measure.double_injection_loop_gain(np.ones(5), np.ones(5), np.ones(4))
    with pytest.raises(MeasurementError, match="no signal"):
        measure.double_injection_loop_gain(np.ones(5), np.zeros(5), np.ones(5))


# margins

def test_two_pole_margins():
    corners = (1e3, 10e6)
    unity = root(lambda f: abs(poles(f, 1000, *corners)) - 1, 1e3, 1e9)
    margins = measure.loop_margins(SWEEP, poles(SWEEP, 1000, *corners))
    assert margins.phase_margin_deg == pytest.approx(180 + phase_deg(unity, *corners), abs=0.02)
    assert margins.phase_margin_deg == pytest.approx(84.4, abs=0.2)
    assert margins.unity_hz == pytest.approx(unity, rel=1e-3)
    assert margins.gain_margin_db == math.inf and margins.phase_crossing_hz is None
    assert not margins.open_loop_unstable


def test_three_pole_margins():
    corners = (1e5, 20e6, 50e6)
    unity = root(lambda f: abs(poles(f, 100, *corners)) - 1, 1e5, 1e9)
    crossing = root(lambda f: phase_deg(f, *corners) + 180, 1e6, 1e10)
    margins = measure.loop_margins(SWEEP, poles(SWEEP, 100, *corners))
    assert margins.phase_margin_deg == pytest.approx(180 + phase_deg(unity, *corners), abs=0.05)
    assert margins.gain_margin_db == pytest.approx(-measure.gain_db(poles(crossing, 100, *corners)), abs=0.02)
    assert margins.phase_crossing_hz == pytest.approx(crossing, rel=2e-3)


def test_unstable_loop_has_negative_margins():
    corners = (1e4, 1e6, 2e6)
    unity = root(lambda f: abs(poles(f, 1000, *corners)) - 1, 1e4, 1e9)
    margins = measure.loop_margins(SWEEP, poles(SWEEP, 1000, *corners))
    assert margins.phase_margin_deg == pytest.approx(180 + phase_deg(unity, *corners), abs=0.05)
    assert margins.phase_margin_deg < -20


def test_sign_slip_turns_margin_negative():
    corners = (1e3, 10e6)
    unity = root(lambda f: abs(poles(f, 1000, *corners)) - 1, 1e3, 1e9)
    margins = measure.loop_margins(SWEEP, -poles(SWEEP, 1000, *corners))
    assert margins.open_loop_unstable
    assert margins.phase_margin_deg == pytest.approx(phase_deg(unity, *corners), abs=0.02)


def test_loop_holding_an_unstable_pole():
    # negative at DC, one right-half-plane pole at 1 kHz that the loop holds
    corners, unstable = (50e6, 50e6), (1e3,)
    gain = poles(SWEEP, -400, *corners, unstable=unstable)
    unity = root(lambda f: abs(poles(f, 400, *corners, unstable=unstable)) - 1, 1e3, 1e9)
    crossing = root(lambda f: phase_deg(f, *corners, unstable=unstable), 1e6, 1e10)

    margins = measure.loop_margins(SWEEP, gain)
    assert margins.open_loop_unstable
    assert margins.phase_margin_deg == pytest.approx(
        180 - abs(-180 + phase_deg(unity, *corners, unstable=unstable)), abs=0.02)
    assert margins.phase_margin_deg == pytest.approx(88.9, abs=0.2)
    assert margins.gain_margin_db == pytest.approx(
        -measure.gain_db(poles(crossing, 400, *corners, unstable=unstable)), abs=0.05)

    # with less gain the margin to losing the pole is at DC
    margins = measure.loop_margins(SWEEP, poles(SWEEP, -4, *corners, unstable=unstable))
    assert margins.gain_margin_db == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert margins.phase_crossing_hz == SWEEP[0]


def test_loop_that_cannot_hold_its_unstable_pole():
    with pytest.raises(MeasurementError, match="cannot hold"):
        measure.loop_margins(SWEEP, poles(SWEEP, -0.5, 50e6, unstable=(1e3,)))


def test_worst_of_several_crossings():
    # a resonance at 100 MHz lifts the gain above unity again, with less phase
    s = 2j * np.pi * SWEEP
    w = 2 * np.pi * 100e6
    gain = poles(SWEEP, 1000, 1e3) * (1 + 30 * s * w / (s**2 + 0.05 * w * s + w**2))

    dense = np.logspace(0, 10, 400001)
    s_dense = 2j * np.pi * dense
    dense_gain = poles(dense, 1000, 1e3) * (1 + 30 * s_dense * w / (s_dense**2 + 0.05 * w * s_dense + w**2))
    above = np.abs(dense_gain) >= 1
    edges = np.flatnonzero(above[1:] != above[:-1])
    assert edges.size >= 3
    worst = min(180 - abs(np.degrees(np.angle(dense_gain[k]))) for k in edges)

    margins = measure.loop_margins(SWEEP, gain)
    assert margins.phase_margin_deg == pytest.approx(worst, abs=1.0)
    assert margins.phase_margin_deg < 60
    assert margins.unity_hz > 50e6


def test_loop_below_unity_has_no_phase_margin():
    margins = measure.loop_margins(SWEEP, poles(SWEEP, 0.5, 1e6, 2e6, 3e6))
    assert margins.phase_margin_deg == math.inf and margins.unity_hz is None
    assert margins.gain_margin_db == pytest.approx(
        -measure.gain_db(poles(root(lambda f: phase_deg(f, 1e6, 2e6, 3e6) + 180, 1e5, 1e9),
                               0.5, 1e6, 2e6, 3e6)), abs=0.05)


def test_loop_above_unity_over_the_sweep():
    with pytest.raises(MeasurementError, match="stays above 1"):
        measure.loop_margins(SWEEP, poles(SWEEP, 1e12, 1e3))


def test_sweep_starting_above_the_first_pole():
    with pytest.raises(MeasurementError, match="starts above"):
        measure.loop_margins(SWEEP[300:], poles(SWEEP[300:], 1e6, 10.0))


def test_loop_gain_not_finite():
    gain = poles(SWEEP, 1000, 1e3)
    gain[10] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.loop_margins(SWEEP, gain)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_either_order(order):
    values = dict(list({"a": 61.5, "b": 47.25, "c": 88.0}.items())[::order])
    assert measure.smallest(values) == ("b", 47.25)


def test_smallest_refuses_nothing_and_nan():
    with pytest.raises(MeasurementError, match="no values"):
        measure.smallest({})
    with pytest.raises(MeasurementError, match="'b' is not a number"):
        measure.smallest({"a": 1.0, "b": math.nan})


# loop testbenches

def test_cmfb_bench_on_ngspice(simulate, tmp_path, capsys):
    simulate("loop_three_poles.cir")
    status, figures, err = run(["cmfb", "--raw", tmp_path / "cmfb.raw", "--loop", "a", *FLAGS], capsys)

    # the deck's stages give 100 over poles at 100 kHz, 20 MHz and 50 MHz
    corners = (1 / (2 * math.pi * 10e3 * 159.15494e-12), 1 / (2 * math.pi * 10e3 * 0.79577472e-12),
               1 / (2 * math.pi * 1e3 * 3.1831e-12))
    unity = root(lambda f: abs(poles(f, 100, *corners)) - 1, 1e5, 1e9)
    crossing = root(lambda f: phase_deg(f, *corners) + 180, 1e6, 1e10)
    assert status == 0, err
    assert figures["phase_margin_deg"] == pytest.approx(180 + phase_deg(unity, *corners), abs=0.05)
    assert figures["gain_margin_db"] == pytest.approx(-measure.gain_db(poles(crossing, 100, *corners)), abs=0.05)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["a_phase_margin_deg"] == figures["phase_margin_deg"]


def loop_runs(name, gain):
    # runs as a break with a drive impedance of 10 kohm and a load of 1 kohm would give them
    zs, zl = 10e3, 1e3
    a = gain * (zs + zl) / zl
    v_load = 1 / (-a - zs / zl - 1)
    v = 1 / (1 / zl + (1 + a) / zs)
    voltage = {"frequency": SWEEP.astype(complex), f"v({name}_vdrive)": v_load + 1, f"v({name}_vload)": v_load}
    current = {"frequency": SWEEP.astype(complex), f"i({name}_iload)": v / zl}
    return [("AC Analysis", voltage), ("AC Analysis", current)]


def operating_point(release=1.78):
    return ("Operating Point", {"v(vdd)": [1.8], "v(ready)": [1.8], "v(release)": [release]})


@pytest.mark.parametrize("order", [1, -1])
def test_auxloop_takes_worst_loop_in_either_order(write_raw, capsys, order):
    loops = {"wellp1": poles(SWEEP, 8, 2e6, 40e6), "pwellp1": poles(SWEEP, 2, 5e6, 200e6)}
    plots = [operating_point()]
    for name, gain in loops.items():
        plots += loop_runs(name, gain)
    raw = write_raw("auxloop.raw", plots)

    argv = ["auxloop", "--raw", raw, *FLAGS]
    for name in list(loops)[::order]:
        argv += ["--loop", name]
    status, figures, err = run(argv, capsys)

    expected = {name: measure.loop_margins(SWEEP, gain) for name, gain in loops.items()}
    assert status == 0, err
    assert expected["wellp1"].phase_margin_deg < expected["pwellp1"].phase_margin_deg
    assert figures["phase_margin_deg"] == pytest.approx(expected["wellp1"].phase_margin_deg, abs=1e-3)
    assert figures["unity_mhz"] == pytest.approx(expected["wellp1"].unity_hz / 1e6, rel=1e-4)
    assert figures["pwellp1_phase_margin_deg"] == pytest.approx(expected["pwellp1"].phase_margin_deg, abs=1e-3)
    assert "worst loop: wellp1" in err
    # two poles never reach -180 degrees
    assert "gain_margin_db" not in figures


def test_auxloop_dc_gain_of_each_loop_and_group(write_raw, capsys):
    loops = {"wellp1": poles(SWEEP, 8, 2e6, 40e6), "pwellp1": poles(SWEEP, 2, 5e6, 200e6),
             "pwelln1": poles(SWEEP, 0.6, 5e6, 20e6, 30e6)}
    plots = [operating_point()]
    for name, gain in loops.items():
        plots += loop_runs(name, gain)
    raw = write_raw("auxloop.raw", plots)

    argv = ["auxloop", "--raw", raw, *FLAGS, "--group", "nmos=pwellp1,pwelln1"]
    for name in loops:
        argv += ["--loop", name]
    status, figures, err = run(argv, capsys)

    assert status == 0, err
    for name, gain in (("wellp1", 8), ("pwellp1", 2), ("pwelln1", 0.6)):
        assert figures[f"{name}_dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["nmos_dc_gain_db"] == figures["pwelln1_dc_gain_db"]
    assert "lowest DC loop gain of nmos: pwelln1" in err


@pytest.mark.parametrize("group, message", [
    ("nmos=pwellp1,pwelln9", "pwelln9 not among the --loop names"),
    ("nmos", "expected GROUP=LOOP,LOOP"),
])
def test_auxloop_group_of_unknown_loops_refused(write_raw, capsys, group, message):
    raw = write_raw("auxloop.raw", [operating_point(), *loop_runs("pwellp1", poles(SWEEP, 2, 5e6, 200e6))])
    status, figures, err = run(["auxloop", "--raw", raw, "--loop", "pwellp1", *FLAGS, "--group", group], capsys)
    assert status == 1 and figures == {}
    assert message in err


def test_loop_below_unity_is_left_out_of_the_worst(write_raw, capsys):
    plots = [operating_point(), *loop_runs("wellp1", poles(SWEEP, 8, 2e6, 40e6)),
             *loop_runs("pwellp1", poles(SWEEP, 0.6, 5e6, 20e6, 30e6))]
    raw = write_raw("auxloop.raw", plots)
    status, figures, err = run(["auxloop", "--raw", raw, "--loop", "pwellp1", "--loop", "wellp1", *FLAGS], capsys)
    assert status == 0, err
    assert figures["phase_margin_deg"] == figures["wellp1_phase_margin_deg"]
    assert "pwellp1_phase_margin_deg" not in figures and "pwellp1_gain_margin_db" in figures
    assert "pwellp1: loop gain stays below 1" in err


def test_loop_bench_refused_when_not_running(write_raw, capsys):
    raw = write_raw("cmfb.raw", [operating_point(release=0.0), *loop_runs("vsink1", poles(SWEEP, 30, 1e5))])
    status, figures, err = run(["cmfb", "--raw", raw, "--loop", "vsink1", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert "v(release) is 0 V" in err and "not running" in err


def test_loop_bench_needs_running_flags(write_raw, capsys):
    raw = write_raw("cmfb.raw", [operating_point(), *loop_runs("vsink1", poles(SWEEP, 30, 1e5))])
    status, figures, err = run(["cmfb", "--raw", raw, "--loop", "vsink1"], capsys)
    assert status == 1 and figures == {}
    assert "--running" in err


@pytest.mark.parametrize("plots, message", [
    ([operating_point()], "0 AC plots hold v(vsink1_vdrive) and v(vsink1_vload)"),
    ([*loop_runs("vsink1", poles(SWEEP, 30, 1e5))], "no plot of kind 'Operating Point'"),
    ([operating_point(), loop_runs("vsink1", poles(SWEEP, 30, 1e5))[0]], "0 AC plots hold i(vsink1_iload)"),
    ([operating_point(), *loop_runs("vsink1", poles(SWEEP, 30, 1e5)), *loop_runs("vsink1", poles(SWEEP, 3, 1e5))],
     "2 AC plots hold"),
])
def test_loop_bench_refuses_incomplete_runs(write_raw, capsys, plots, message):
    raw = write_raw("cmfb.raw", plots)
    status, figures, err = run(["cmfb", "--raw", raw, "--loop", "vsink1", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert message in err


def test_loop_bench_refuses_runs_on_different_sweeps(write_raw, capsys):
    voltage, current = loop_runs("vsink1", poles(SWEEP, 30, 1e5))
    current[1]["frequency"] = current[1]["frequency"] * 1.01
    raw = write_raw("cmfb.raw", [operating_point(), voltage, current])
    status, figures, err = run(["cmfb", "--raw", raw, "--loop", "vsink1", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert "different frequencies" in err


@pytest.mark.parametrize("path", [CASES / "none.raw", CASES / "garbled_header.txt"])
def test_loop_bench_on_missing_or_garbled_file(capsys, path):
    status, figures, err = run(["cmfb", "--raw", path, "--loop", "vsink1", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert str(path) in err
