import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lpf3 import post

CASES = Path(__file__).parent / "cases"
PACKAGE = Path(__file__).parent.parent / "python"


def run(argv, capsys):
    status = post.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err


def differential_pair(common, difference):
    return {"v(outp)": common + difference / 2, "v(outn)": common - difference / 2}


FLAGS = ["--running", "v(xdut.ready)", "--running", "v(xdut.release)"]


def flags(time, rise=0.0, drop=None, instance="xdut", supply="v(vdd)"):
    """Supply and flags of a filter whose release rises at rise and, when drop is given, falls at drop."""
    release = np.where(time < rise, 0.0, 1.8)
    if drop is not None:
        release[time >= drop] = 0.0
    return {supply: np.full(time.size, 1.8), f"v({instance}.ready)": np.full(time.size, 1.8),
            f"v({instance}.release)": release}


def assert_not_running(status, figures, err, flag="v(xdut.release)"):
    assert status == 1 and figures == {}
    assert f"{flag} falls to " in err and "not running" in err


# benches on ngspice runs

def test_ac_from_signoff_dir(simulate, tmp_path, monkeypatch, capsys):
    simulate("rc_lowpass_ready.cir")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, _ = run(["ac", "--running", "v(ready)"], capsys)

    corner = 1 / (2 * math.pi * 1e3 * 40e-12)
    low = 10 * math.log10(1 + (1e4 / corner) ** 2)
    assert status == 0
    assert list(figures) == ["f3db_mhz", "dc_gain_db", "rejection_12mhz_db"]
    assert figures["f3db_mhz"] == pytest.approx(corner / 1e6, rel=1e-4)
    assert figures["dc_gain_db"] == pytest.approx(-low, abs=1e-4)
    assert figures["rejection_12mhz_db"] == pytest.approx(10 * math.log10(1 + (12e6 / corner) ** 2) - low, abs=1e-3)


def test_ac_with_running_flags(simulate, tmp_path, capsys):
    simulate("rc_lowpass_ready.cir")
    status, figures, _ = run(["ac", "--raw", tmp_path / "ac.raw", "--running", "v(ready)"], capsys)
    assert status == 0
    assert figures["f3db_mhz"] == pytest.approx(1 / (2 * math.pi * 1e3 * 40e-12) / 1e6, rel=1e-4)


@pytest.mark.parametrize("bench, deck", [("ac", "rc_lowpass_ready.cir"), ("noise", "divider_noise.cir")])
@pytest.mark.parametrize("flags", [["v(release)"], ["v(ready)", "v(release)"], ["v(release)", "v(ready)"]])
def test_small_signal_refused_when_a_flag_is_low(simulate, tmp_path, capsys, bench, deck, flags):
    simulate(deck)
    argv = [bench, "--raw", tmp_path / f"{bench}.raw"]
    for flag in flags:
        argv += ["--running", flag]
    status, figures, err = run(argv, capsys)
    assert status == 1
    assert figures == {}
    assert "v(release) is 0.9 V" in err and "not running" in err


def test_ac_refused_without_operating_point(simulate, tmp_path, capsys):
    simulate("rc_lowpass_ac.cir")
    status, figures, err = run(["ac", "--raw", tmp_path / "ac.raw", "--running", "v(ready)"], capsys)
    assert status == 1
    assert figures == {}
    assert "Operating Point" in err


def test_thd_of_sine_with_second_harmonic(simulate, tmp_path, capsys):
    simulate("sine_thd.cir")
    status, figures, _ = run(["thd", "--raw", tmp_path / "thd.raw", "--f0", "500e3", "--periods", "4", *FLAGS], capsys)
    assert status == 0
    assert figures == {"thd_db": pytest.approx(-40.0, abs=0.01)}


def test_thd_refused_when_release_falls_in_the_periods(simulate, tmp_path, capsys):
    simulate("sine_thd.cir")
    argv = ["thd", "--raw", tmp_path / "thd_release_low.raw", "--f0", "500e3", "--periods", "4", *FLAGS]
    assert_not_running(*run(argv, capsys))


def test_noise_of_divider(simulate, tmp_path, capsys):
    simulate("divider_noise.cir")
    status, figures, _ = run(["noise", "--raw", tmp_path / "noise.raw", "--running", "v(ready)"], capsys)

    # ngspice evaluates at 27 C, 300.15 K
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 2e3 * (4e6 - 1e3)) * 1e6
    assert status == 0
    assert figures == {"input_uvrms": pytest.approx(expected, rel=1e-4)}


@pytest.mark.parametrize("bench", ["ac", "noise"])
def test_small_signal_needs_running_flags(simulate, tmp_path, capsys, bench):
    simulate("rc_lowpass_ready.cir")
    status, figures, err = run([bench, "--raw", tmp_path / "ac.raw"], capsys)
    assert status == 1 and figures == {}
    assert "--running" in err


@pytest.mark.parametrize("running", ["1.0", "v(ref)"])
def test_startup_takes_slowest_case(simulate, tmp_path, capsys, running):
    simulate("startup_cases.cir")
    status, figures, err = run(
        ["startup", "--raw", tmp_path / "startup.raw", "--signal", "v(x)", "--running", running, "--start", "1e-6"],
        capsys,
    )

    # the second case has tau = 2 us, and the step rises over 1 ns
    assert status == 0
    assert figures == {"time_us": pytest.approx(2 * math.log(20), abs=2e-3)}
    assert "slowest case: 2 of 2" in err


def test_module_entry(simulate, tmp_path):
    simulate("rc_lowpass_ready.cir")
    environment = dict(os.environ, PYTHONPATH=str(PACKAGE))
    command = [sys.executable, "-m", "lpf3.post", "ac", "--running", "v(ready)", "--raw"]

    good = subprocess.run(command + [str(tmp_path / "ac.raw")], capture_output=True, text=True, env=environment)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("f3db_mhz = 3.97")

    bad = subprocess.run(command + [str(tmp_path / "none.raw")], capture_output=True, text=True, env=environment)
    assert bad.returncode == 1
    assert bad.stdout == "" and "none.raw: no such file" in bad.stderr


# benches on written waveforms

def two_tone_record(write_raw, uneven_time, rise=0.1e-6, drop=None):
    time = uneven_time(5e-6, 40000)
    tone1, tone2 = 2 * np.pi * 1e6 * time, 2 * np.pi * 12e6 * time
    source = 0.1 * np.sin(tone1) + 0.1 * np.sin(tone2)
    response = 0.09 * np.sin(tone1 - 0.8) + 0.005 * np.sin(tone2 - 2.5)
    vectors = {
        "time": time,
        **differential_pair(0.9, response),
        "v(inp)": 0.9 + source / 2,
        "v(inn)": 0.9 - source / 2,
        **flags(time, rise, drop),
    }
    return write_raw("function.raw", [("Transient Analysis", vectors)])


def test_function_gain_and_rejection(write_raw, capsys, uneven_time):
    raw = two_tone_record(write_raw, uneven_time)

    status, figures, _ = run(["function", "--raw", raw, "--window", "2e-6", *FLAGS], capsys)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=2e-3)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(0.9 / 0.05), abs=2e-3)

    status, figures, err = run(["function", "--raw", raw, "--window", "2.5e-6", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert "not a whole number of periods of 1e+06 Hz" in err


def test_function_refused_when_release_falls_in_the_window(write_raw, capsys, uneven_time):
    # low until 3.2 us, so high over the last 1 us but not over the last 2 us
    raw = two_tone_record(write_raw, uneven_time, rise=3.2e-6)
    status, figures, _ = run(["function", "--raw", raw, "--window", "1e-6", *FLAGS], capsys)
    assert status == 0
    assert_not_running(*run(["function", "--raw", raw, "--window", "2e-6", *FLAGS], capsys))

    raw = two_tone_record(write_raw, uneven_time, drop=4.5e-6)
    assert_not_running(*run(["function", "--raw", raw, "--window", "2e-6", *FLAGS], capsys))


def wake_plot(uneven_time, tau_difference=1e-6, tau_common=1e-6, rise=1.3e-6, drop=None, pins=None):
    """One case of the wakeup testbench: pd falls at 1 us with en high, unless pins gives other edges."""
    time = uneven_time(1e-6 + 60e-6, 20000)
    en = np.full(time.size, 1.8)
    pd = np.where(time < 1e-6, 1.8, 0.0)
    if pins is not None:
        en, pd = pins(time)
    start = 1e-6 if pins is None else 2e-6
    after = np.clip(time - start, 0, None)
    difference = 0.2 * (1 - np.exp(-after / tau_difference))
    common = 0.9 - 0.1 * np.exp(-after / tau_common)
    return {"time": time, **differential_pair(common, difference), **flags(time, rise, drop),
            "v(en)": en, "v(pd)": pd}


def wake_record(write_raw, plots):
    return write_raw("wakeup.raw", [("Transient Analysis", plot) for plot in plots])


def pd_pulse(time):
    # pd falls at 1 us, is high again from 1.5 to 2 us
    pd = np.where((time < 1e-6) | ((time >= 1.5e-6) & (time < 2e-6)), 1.8, 0.0)
    return np.full(time.size, 1.8), pd


def en_late(time):
    # pd falls at 1 us, en rises at 2 us
    return np.where(time < 2e-6, 0.0, 1.8), np.where(time < 1e-6, 1.8, 0.0)


@pytest.mark.parametrize("tau_difference, tau_common, expected", [
    (1e-6, 3e-6, 3e-6 * math.log(10)),
    (2e-6, 1e-6, 2e-6 * math.log(100)),
])
def test_wakeup_takes_slower_of_difference_and_common_mode(
    write_raw, capsys, uneven_time, tau_difference, tau_common, expected
):
    plots = [wake_plot(uneven_time, tau_difference, tau_common, rise=rise, pins=pins)
             for pins, rise in ((None, 1.3e-6), (pd_pulse, 2.3e-6), (en_late, 2.3e-6))]
    status, figures, _ = run(["wakeup", "--raw", wake_record(write_raw, plots), *FLAGS], capsys)
    assert status == 0
    wake = pytest.approx(expected * 1e6, rel=1e-3)
    assert figures == {"wake_release_us": wake, "output_cm_v": pytest.approx(0.9, abs=1e-6),
                       "wake_pd_pulse_us": wake, "wake_en_late_us": wake, "wake_us": wake}


def test_wakeup_counts_from_the_last_pin_edge_and_gives_the_worst_case(write_raw, capsys, uneven_time):
    # the pd pulse case settles from its second release, the en case from en
    plots = [wake_plot(uneven_time, 1e-6, 1e-6),
             wake_plot(uneven_time, 2e-6, 1e-6, rise=2.3e-6, pins=pd_pulse),
             wake_plot(uneven_time, 0.5e-6, 1.5e-6, rise=2.3e-6, pins=en_late)]
    status, figures, _ = run(["wakeup", "--raw", wake_record(write_raw, plots), *FLAGS], capsys)
    assert status == 0
    assert figures["wake_release_us"] == pytest.approx(1e6 * 1e-6 * math.log(100), rel=1e-3)
    assert figures["wake_pd_pulse_us"] == pytest.approx(1e6 * 2e-6 * math.log(100), rel=1e-3)
    assert figures["wake_en_late_us"] == pytest.approx(1e6 * 1.5e-6 * math.log(10), rel=1e-3)
    assert figures["wake_us"] == figures["wake_pd_pulse_us"]


@pytest.mark.parametrize("count", [1, 2, 4])
def test_wakeup_refused_without_three_cases(write_raw, capsys, uneven_time, count):
    raw = wake_record(write_raw, [wake_plot(uneven_time)] * count)
    status, figures, err = run(["wakeup", "--raw", raw, *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert f"{count} transient plots" in err


@pytest.mark.parametrize("pins, message", [
    (lambda time: (np.full(time.size, 1.8), np.zeros(time.size)), "from the start"),
    (lambda time: (np.full(time.size, 1.8), np.where(time < 5e-6, 0.0, 1.8)), "never wakes"),
    (lambda time: (np.where(time < 5e-6, 1.8, 0.0), np.zeros(time.size)), "never wakes"),
])
def test_wakeup_refused_without_a_wake(write_raw, capsys, uneven_time, pins, message):
    plots = [wake_plot(uneven_time), wake_plot(uneven_time, pins=pins), wake_plot(uneven_time)]
    status, figures, err = run(["wakeup", "--raw", wake_record(write_raw, plots), *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert message in err


@pytest.mark.parametrize("rise, drop", [
    # falls after the output settles at about 5.6 us, or on the last point of the run
    (1.3e-6, 30e-6),
    (1.3e-6, 61e-6),
])
@pytest.mark.parametrize("case", [0, 1, 2])
def test_wakeup_refused_unless_running_to_the_end(write_raw, capsys, uneven_time, rise, drop, case):
    plots = [wake_plot(uneven_time) for _ in range(3)]
    plots[case] = wake_plot(uneven_time, rise=rise, drop=drop)
    status, figures, err = run(["wakeup", "--raw", wake_record(write_raw, plots), *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert "v(xdut.release) ends the run at 0 V" in err and "not running" in err


@pytest.mark.parametrize("case", [0, 1, 2])
def test_wakeup_lasts_until_the_flags_rise(write_raw, capsys, uneven_time, case):
    # the output settles at about 5.6 us, the release rises at 7 us
    plots = [wake_plot(uneven_time) for _ in range(3)]
    plots[case] = wake_plot(uneven_time, rise=7e-6)
    status, figures, _ = run(["wakeup", "--raw", wake_record(write_raw, plots), *FLAGS], capsys)
    assert status == 0
    assert figures[f"wake_{post.WAKE_CASES[case]}_us"] == pytest.approx(6.0, rel=1e-3)
    assert figures["wake_us"] == pytest.approx(6.0, rel=1e-3)


def test_wakeup_counts_to_the_last_rise_of_a_flag(write_raw, capsys, uneven_time):
    # low from 30 to 40 us and high again to the end
    plot = wake_plot(uneven_time)
    plot["v(xdut.release)"][(plot["time"] >= 30e-6) & (plot["time"] < 40e-6)] = 0.0
    status, figures, _ = run(["wakeup", "--raw", wake_record(write_raw, [plot] * 3), *FLAGS], capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(39.0, rel=1e-3)


def supply_record(rise=0.0, drop=None):
    # 1 mA on many short steps, a step at 5 us, then 2 mA on few long steps
    time = np.concatenate((np.linspace(0, 5e-6, 1001), np.linspace(5e-6, 10e-6, 11)))
    current = np.where(np.arange(time.size) < 1001, -1e-3, -2e-3)
    return {"time": time, "i(vdd)": current, **flags(time, rise, drop)}


def test_power_is_time_weighted(write_raw, capsys):
    raw = write_raw("power.raw", [("Transient Analysis", supply_record())])
    status, figures, _ = run(["power", "--raw", raw, "--from", "0", "--to", "10e-6", *FLAGS], capsys)
    assert status == 0
    assert figures == {"supply_mw": pytest.approx(1.8 * 1.5, rel=1e-6)}

    status, figures, _ = run(["power", "--raw", raw, "--from", "6e-6", "--to", "8e-6", *FLAGS], capsys)
    assert figures == {"supply_mw": pytest.approx(1.8 * 2, rel=1e-6)}


@pytest.mark.parametrize("rise, drop", [(0, 7e-6), (0, 7.9e-6), (6.5e-6, None), (6e-6 + 1e-9, None)])
def test_power_refused_when_release_is_low_in_the_window(write_raw, capsys, rise, drop):
    raw = write_raw("power.raw", [("Transient Analysis", supply_record(rise, drop))])
    assert_not_running(*run(["power", "--raw", raw, "--from", "6e-6", "--to", "8e-6", *FLAGS], capsys))


def test_power_with_release_low_only_outside_the_window(write_raw, capsys):
    raw = write_raw("power.raw", [("Transient Analysis", supply_record(rise=2e-6, drop=9e-6))])
    status, figures, _ = run(["power", "--raw", raw, "--from", "6e-6", "--to", "8e-6", *FLAGS], capsys)
    assert status == 0
    assert figures == {"supply_mw": pytest.approx(1.8 * 2, rel=1e-6)}


def test_power_refused_with_a_dead_bias_core(write_raw, capsys):
    vectors = supply_record()
    vectors["v(xdut.ready)"] = np.full(vectors["time"].size, 0.02)
    raw = write_raw("power.raw", [("Transient Analysis", vectors)])
    status, figures, err = run(["power", "--raw", raw, "--from", "2e-6", "--to", "3e-6", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert "v(xdut.ready) falls to 0.02 V" in err and "not running" in err


@pytest.mark.parametrize("bench, argv", [
    ("power", ["--from", "2e-6", "--to", "3e-6"]),
    ("thd", ["--f0", "500e3", "--periods", "4"]),
    ("thd_level", ["--f0", "500e3", "--periods", "4"]),
    ("function", ["--window", "2e-6"]),
    ("wakeup", []),
    ("offset", ["--window", "0.5e-6"]),
    ("sampling", ["--close", "5e-6"]),
    ("bodybias", []),
])
def test_transient_figures_need_running_flags(write_raw, capsys, bench, argv):
    raw = write_raw(f"{bench}.raw", [("Transient Analysis", supply_record())])
    status, figures, err = run([bench, "--raw", raw, *argv], capsys)
    assert status == 1 and figures == {}
    assert ("--instance" if bench == "bodybias" else "--running") in err


def test_power_refused_without_flag_vectors(write_raw, capsys):
    vectors = supply_record()
    del vectors["v(xdut.release)"]
    raw = write_raw("power.raw", [("Transient Analysis", vectors)])
    status, figures, err = run(["power", "--raw", raw, "--from", "2e-6", "--to", "3e-6", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert "has no vector 'v(xdut.release)'" in err


def test_powerdown_current(write_raw, capsys):
    raw = write_raw("powerdown.raw", [("Transient Analysis", supply_record())])
    status, figures, _ = run(["powerdown", "--raw", raw, "--from", "2.5e-6", "--to", "7.5e-6"], capsys)
    assert status == 0
    assert figures == {"idd_ua": pytest.approx(1500, rel=1e-6)}


INSTANCES = ["--instance", "v(vddw)=v(xwake.ready),v(xwake.release)",
             "--instance", "v(vddr)=v(xramp.ready),v(xramp.release)"]


def woken(time, wake=None, ramp=None):
    """Flags of the wake-up instance and of the supply-ramp instance, each a flags() keyword dictionary."""
    vectors = {**flags(time, **(wake or {"rise": 0.5e-6}), instance="xwake", supply="v(vddw)"),
               **flags(time, **(ramp or {"rise": 0.6e-6}), instance="xramp", supply="v(vddr)")}
    # the ramp's supply and ready flag come up from 0 V over the first 0.2 us
    ramp_up = np.clip(time / 0.2e-6, 0, 1)
    vectors["v(vddr)"] = 1.8 * ramp_up
    vectors["v(xramp.ready)"] = 1.8 * ramp_up
    return vectors


@pytest.mark.parametrize("order", [1, -1])
def test_bodybias_names_worst_body(write_raw, capsys, order):
    time = np.linspace(0, 1e-6, 101)
    bodies = {"fwd_xm1": 0.12 * np.sin(np.pi * time / 1e-6), "fwd_xm2": np.full(101, 0.05)}
    vectors = {"time": time, "v(out)": np.full(101, 0.9), **woken(time), **dict(list(bodies.items())[::order])}
    raw = write_raw("bodybias.raw", [("Transient Analysis", vectors)])

    status, figures, err = run(["bodybias", "--raw", raw, *INSTANCES], capsys)
    assert status == 0
    assert figures == {"forward_mv": pytest.approx(120, rel=1e-9)}
    assert "worst body: case 1 fwd_xm1" in err
    assert "case 1: v(xwake.ready), v(xwake.release) high from 0.5 us" in err
    assert "case 1: v(xramp.ready), v(xramp.release) high from 0.6 us" in err


@pytest.mark.parametrize("order", [1, -1])
def test_bodybias_takes_worst_of_every_case(write_raw, capsys, order):
    time = np.linspace(0, 1e-6, 101)
    cases = [
        ("Transient Analysis", {"time": time, **woken(time), "fwd_xm1": np.full(101, 0.04)}),
        ("Transient Analysis", {"time": time, **woken(time), "fwd_xm1": np.full(101, 0.21)}),
    ][::order]
    raw = write_raw("bodybias.raw", cases)

    status, figures, err = run(["bodybias", "--raw", raw, *INSTANCES], capsys)
    assert status == 0
    assert figures == {"forward_mv": pytest.approx(210, rel=1e-9)}
    worst_case = 2 if order == 1 else 1
    assert f"worst body: case {worst_case} fwd_xm1" in err


@pytest.mark.parametrize("wake, ramp, reason", [
    ({"rise": 0.5e-6, "drop": 0.8e-6}, None, "v(xwake.release) ends the run at 0 V"),
    (None, {"rise": 0.6e-6, "drop": 1e-6}, "v(xramp.release) ends the run at 0 V"),
    (None, {"rise": 2e-6}, "v(xramp.release) ends the run at 0 V"),
])
def test_bodybias_refused_unless_each_instance_runs_at_the_end(write_raw, capsys, wake, ramp, reason):
    time = np.linspace(0, 1e-6, 101)
    small = {"time": time, **woken(time), "fwd_xm1": np.full(101, 0.04)}
    failing = {"time": time, **woken(time, wake, ramp), "fwd_xm1": np.full(101, 0.04)}
    raw = write_raw("bodybias.raw", [("Transient Analysis", small), ("Transient Analysis", failing)])

    status, figures, err = run(["bodybias", "--raw", raw, *INSTANCES], capsys)
    assert status == 1 and figures == {}
    assert f"case 2: {reason}" in err and "not running" in err


def test_bodybias_reads_the_wake_across_a_ringing_release_edge(write_raw, capsys):
    # the release line of the filter rings down to half the supply just after it rises
    time = np.linspace(0, 1e-6, 101)
    vectors = {"time": time, **woken(time), "fwd_xm1": np.full(101, 0.04)}
    vectors["v(xwake.release)"][time > 0.54e-6] = 0.9
    vectors["v(xwake.release)"][time > 0.56e-6] = 1.78
    raw = write_raw("bodybias.raw", [("Transient Analysis", vectors)])

    status, figures, err = run(["bodybias", "--raw", raw, *INSTANCES], capsys)
    assert status == 0
    assert figures == {"forward_mv": pytest.approx(40, rel=1e-9)}
    assert "case 1: v(xwake.ready), v(xwake.release) high from 0.57 us" in err


def test_bodybias_instance_needs_supply_and_flags(write_raw, capsys):
    time = np.linspace(0, 1e-6, 101)
    raw = write_raw("bodybias.raw", [("Transient Analysis", {"time": time, **woken(time), "fwd_xm1": time})])
    status, figures, err = run(["bodybias", "--raw", raw, "--instance", "v(vddw)"], capsys)
    assert status == 1 and figures == {}
    assert "expected SUPPLY=FLAG,FLAG" in err


def test_startup_core_that_never_starts(write_raw, capsys):
    time = np.linspace(0, 20e-6, 2001)
    started = {"time": time, "i(vcore)": 10e-6 * (1 - np.exp(-time / 1e-6))}
    stuck = {"time": time, "i(vcore)": 0.2e-6 * (1 - np.exp(-time / 1e-6))}
    raw = write_raw("startup.raw", [("Transient Analysis", started), ("Transient Analysis", stuck)])

    status, figures, err = run(
        ["startup", "--raw", raw, "--signal", "i(vcore)", "--running", "10e-6", "--start", "0"], capsys
    )
    assert status == 1 and figures == {}
    assert "case 2" in err and "never" in err


def test_loop_phase_margin(write_raw, capsys):
    frequency = np.logspace(0, 10, 501)
    s = 1j * frequency
    loop_gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))
    raw = write_raw("loop.raw", [("AC Analysis", {"frequency": frequency, "t_cmfb": loop_gain})])

    # analytic margin of this loop gain is 51.900 degrees
    status, figures, _ = run(["loop", "--raw", raw, "--signal", "t_cmfb"], capsys)
    assert status == 0
    assert figures == {"phase_margin_deg": pytest.approx(51.900, abs=0.05)}


# failures

def truncated(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


@pytest.mark.parametrize("damage, reason", [
    (lambda path: path.unlink(), "no such file"),
    (lambda path: path.write_bytes(b""), "file is empty"),
    (lambda path: path.write_bytes((CASES / "garbled_header.txt").read_bytes()), "is not 'Key: value'"),
    (truncated, "but only"),
])
def test_bad_raw_file_exits_1(simulate, tmp_path, capsys, damage, reason):
    simulate("rc_lowpass_ready.cir")
    damage(tmp_path / "ac.raw")

    status, figures, err = run(["ac", "--raw", tmp_path / "ac.raw", "--running", "v(ready)"], capsys)
    assert status == 1 and figures == {}
    assert "ac.raw" in err and reason in err


@pytest.mark.parametrize("argv, reason", [
    (["thd", "--f0", "500e3", "--periods", "4", *FLAGS], "no plot of kind 'Transient'"),
    (["loop", "--signal", "v(loop)"], "has no vector 'v(loop)'"),
    (["thd", "--periods", "4"], "--f0"),
    (["nonesuch"], "invalid choice"),
])
def test_bad_request_exits_1(simulate, tmp_path, capsys, argv, reason):
    simulate("rc_lowpass_ac.cir")
    status, figures, err = run([*argv, "--raw", tmp_path / "ac.raw"], capsys)
    assert status == 1 and figures == {}
    assert reason in err


def test_no_raw_location(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, figures, err = run(["ac", "--running", "v(ready)"], capsys)
    assert status == 1 and figures == {}
    assert "SIGNOFF_DIR" in err


def offset_record(write_raw, sign=1, rise=0.3e-6, drop=None):
    time = np.concatenate([np.linspace(0, 1e-6, 50), np.linspace(1.001e-6, 2e-6, 400)])
    settle = np.exp(-time / 0.1e-6)
    outp = 0.35 + sign * (6e-3 + 0.2 * settle) / 2
    outn = 0.35 - sign * (6e-3 + 0.2 * settle) / 2
    vectors = {"time": time, "v(outp)": outp, "v(outn)": outn, **flags(time, rise, drop)}
    return write_raw("offset.raw", [("Transient Analysis", vectors)])


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_keeps_sign_and_averages_the_end(write_raw, capsys, sign):
    raw = offset_record(write_raw, sign)
    status, figures, _ = run(["offset", "--raw", raw, "--window", "0.5e-6", *FLAGS], capsys)
    assert status == 0
    assert figures["output_offset_mv"] == pytest.approx(sign * 6.0, abs=1e-3)


@pytest.mark.parametrize("rise, drop", [(0.3e-6, 1.6e-6), (0.3e-6, 2e-6), (1.7e-6, None)])
def test_offset_refused_when_release_is_low_in_the_window(write_raw, capsys, rise, drop):
    raw = offset_record(write_raw, rise=rise, drop=drop)
    assert_not_running(*run(["offset", "--raw", raw, "--window", "0.5e-6", *FLAGS], capsys))


# tone on a level

def level_tone_expected(level, amplitude, second, third):
    # d + second d^2 + third d^3 with d = level + amplitude cos(wt)
    fundamental = amplitude + 2 * second * level * amplitude + third * (3 * level**2 * amplitude + 0.75 * amplitude**3)
    hd2 = second * amplitude**2 / 2 + 1.5 * third * level * amplitude**2
    hd3 = third * amplitude**3 / 4
    quiet = level + second * level**2 + third * level**3
    shift = second * amplitude**2 / 2 + 1.5 * third * level * amplitude**2
    return {
        "thd_db": 20 * math.log10(math.hypot(hd2, hd3) / fundamental),
        "hd2_db": 20 * math.log10(hd2 / fundamental),
        "hd3_db": 20 * math.log10(hd3 / fundamental),
        "out_level_mv": (quiet + shift) * 1e3,
        "dc_shift_mv": shift * 1e3,
    }


def test_thd_level_of_known_stage(simulate, tmp_path, capsys):
    simulate("level_tone.cir")
    status, figures, _ = run(
        ["thd_level", "--raw", tmp_path / "thd_level.raw", "--f0", "500e3", "--periods", "4", *FLAGS], capsys)
    assert status == 0
    expected = level_tone_expected(0.1, 0.05, 1.5, 4)
    assert list(figures) == list(expected)
    for name in ("thd_db", "hd2_db", "hd3_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.01)
    for name in ("out_level_mv", "dc_shift_mv"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-3)


def test_thd_level_refused_when_release_falls_in_the_quiet_run(simulate, tmp_path, capsys):
    simulate("level_tone.cir")
    argv = ["thd_level", "--raw", tmp_path / "thd_level_release_low.raw", "--f0", "500e3", "--periods", "4", *FLAGS]
    assert_not_running(*run(argv, capsys))


def level_tone_runs(uneven_time, level, shift, loud_drop=None, quiet_drop=None):
    time = uneven_time(10e-6, 20000)
    phase = np.cos(2 * np.pi * 500e3 * time)
    loud = {"time": time, **differential_pair(0.9, level + shift + 0.05 * phase + 0.002 * phase**2),
            **flags(time, 1e-6, loud_drop)}
    quiet = {"time": time, **differential_pair(0.9, np.full(time.size, level)), **flags(time, 1e-6, quiet_drop)}
    return loud, quiet


def test_thd_level_on_written_runs(write_raw, capsys, uneven_time):
    loud, quiet = level_tone_runs(uneven_time, -0.1, 0.003)
    raw = write_raw("thd_level.raw", [("Transient Analysis", loud), ("Transient Analysis", quiet)])
    status, figures, _ = run(["thd_level", "--raw", raw, "--f0", "500e3", "--periods", "4", *FLAGS], capsys)
    assert status == 0
    # the square adds 1 mV of level and a second harmonic of 1 mV
    assert figures["hd2_db"] == pytest.approx(20 * math.log10(0.001 / 0.05), abs=0.01)
    assert figures["out_level_mv"] == pytest.approx(-100 + 3 + 1, abs=0.01)
    assert figures["dc_shift_mv"] == pytest.approx(3 + 1, abs=0.01)


@pytest.mark.parametrize("order, reason", [
    ("loud", "1 transient plots, expected the tone run and then the quiet run"),
    ("loud loud", "the second transient carries 1 of the tone"),
    ("quiet loud", "so it is not the quiet run"),
    ("loud quiet quiet", "3 transient plots"),
])
def test_thd_level_refuses_runs_out_of_order(write_raw, capsys, uneven_time, order, reason):
    loud, quiet = level_tone_runs(uneven_time, 0.1, 0.0)
    runs = {"loud": loud, "quiet": quiet}
    raw = write_raw("thd_level.raw", [("Transient Analysis", runs[name]) for name in order.split()])
    status, figures, err = run(["thd_level", "--raw", raw, "--f0", "500e3", "--periods", "4", *FLAGS], capsys)
    assert status == 1 and figures == {}
    assert reason in err


@pytest.mark.parametrize("loud_drop, quiet_drop", [(9.9e-6, None), (None, 2.5e-6)])
def test_thd_level_refused_when_release_falls_in_either_run(write_raw, capsys, uneven_time, loud_drop, quiet_drop):
    loud, quiet = level_tone_runs(uneven_time, 0.1, 0.0, loud_drop, quiet_drop)
    raw = write_raw("thd_level.raw", [("Transient Analysis", loud), ("Transient Analysis", quiet)])
    assert_not_running(*run(["thd_level", "--raw", raw, "--f0", "500e3", "--periods", "4", *FLAGS], capsys))


def test_thd_level_with_release_low_before_the_periods(write_raw, capsys, uneven_time):
    # the last four periods start at 2 us, and the quiet run's release falls just before
    loud, quiet = level_tone_runs(uneven_time, 0.1, 0.0, quiet_drop=1.9e-6)
    quiet["v(xdut.release)"][quiet["time"] >= 1.95e-6] = 1.8
    raw = write_raw("thd_level.raw", [("Transient Analysis", loud), ("Transient Analysis", quiet)])
    status, figures, _ = run(["thd_level", "--raw", raw, "--f0", "500e3", "--periods", "4", *FLAGS], capsys)
    assert status == 0


# supply rejection and block currents

def test_psrr_of_unequal_dividers(simulate, tmp_path, capsys):
    simulate("supply_dividers.cir")
    argv = ["psrr", "--raw", tmp_path / "psrr.raw", "--running", "v(ready)", "--running", "v(release)"]
    for f in (10e3, 1e6, 4e6):
        argv += ["--frequency", f]
    status, figures, _ = run(argv, capsys)

    expected = {}
    for name, f in (("10khz", 10e3), ("1mhz", 1e6), ("4mhz", 4e6)):
        filtered = 1e3 / (1 + 2j * math.pi * f * 1e3 * 100e-12)
        outp, outn = filtered / (1e3 + filtered), 1.01 / 2.01
        expected[f"psrr_{name}_db"] = pytest.approx(-20 * math.log10(abs(outp - outn)), abs=0.01)
        expected[f"psrr_cm_{name}_db"] = pytest.approx(-20 * math.log10(abs(outp + outn) / 2), abs=0.01)
    assert status == 0
    assert figures == expected


def test_psrr_refused_when_release_is_low(simulate, tmp_path, capsys):
    simulate("rc_lowpass_ready.cir")
    argv = ["psrr", "--raw", tmp_path / "ac.raw", "--frequency", "1e6", "--running", "v(ready)", "--running", "v(release)"]
    status, figures, err = run(argv, capsys)
    assert status == 1 and figures == {}
    assert "v(release) is 0.9 V" in err and "not running" in err


def psrr_record(ripple):
    frequency = np.logspace(2, 8, 301)
    output = 1e-3 * ripple * (1 + 1j * frequency / 1e6)
    return [
        ("Operating Point", {"v(vdd)": [1.8], "v(ready)": [1.8], "v(release)": [1.75]}),
        ("AC Analysis", {"frequency": frequency, "v(vdd)": np.full(frequency.size, ripple, dtype=complex),
                         **differential_pair(0.2 * ripple, output)}),
    ]


def test_psrr_names_and_scales(write_raw, capsys):
    raw = write_raw("psrr.raw", psrr_record(0.25))
    argv = ["psrr", "--raw", raw, "--running", "v(release)"]
    status, figures, _ = run([*argv, "--frequency", "500", "--frequency", "2.5e6"], capsys)
    assert status == 0
    assert figures == {
        "psrr_500hz_db": pytest.approx(60 - 10 * math.log10(1 + 0.5e-3 ** 2), abs=1e-3),
        "psrr_cm_500hz_db": pytest.approx(-20 * math.log10(0.2), abs=1e-3),
        "psrr_2p5mhz_db": pytest.approx(60 - 10 * math.log10(1 + 2.5 ** 2), abs=1e-3),
        "psrr_cm_2p5mhz_db": pytest.approx(-20 * math.log10(0.2), abs=1e-3),
    }

    status, figures, err = run([*argv, "--frequency", "2e8"], capsys)
    assert status == 1 and figures == {}
    assert "outside the sweep" in err


def test_psrr_refused_without_ripple(write_raw, capsys):
    raw = write_raw("psrr.raw", psrr_record(0))
    status, figures, err = run(["psrr", "--raw", raw, "--running", "v(ready)", "--frequency", "1e6"], capsys)
    assert status == 1 and figures == {}
    assert "v(vdd) carries no ripple" in err


BLOCKS = {"control": 0.003e-6, "bias_core": 227e-6, "node1": 125e-6, "buffer": 80e-6}


def block_record(release_drop=None):
    time = np.linspace(0, 3e-6, 601)
    release = np.where(time < 1e-6, 0.0, 1.8)
    if release_drop is not None:
        release[time > release_drop] = 0.0
    vectors = {"time": time, "v(vdd)": np.full(time.size, 1.8), "v(ready)": np.full(time.size, 1.8),
               "v(release)": release, "i(vdd)": np.full(time.size, -sum(BLOCKS.values()))}
    vectors.update({f"i(v{block})": np.full(time.size, current) for block, current in BLOCKS.items()})
    vectors["i(vibias1)"] = np.full(time.size, 20e-6)
    return vectors


def block_argv(raw, blocks):
    argv = ["block_currents", "--raw", raw, "--from", "2e-6", "--to", "3e-6", "--line", "ibias1",
            "--running", "v(ready)", "--running", "v(release)"]
    for block in blocks:
        argv += ["--block", block]
    return argv


def test_block_currents_add_up(write_raw, capsys):
    raw = write_raw("block_currents.raw", [("Transient Analysis", block_record())])
    status, figures, _ = run(block_argv(raw, BLOCKS), capsys)

    total = sum(BLOCKS.values())
    assert status == 0
    assert figures == {
        **{f"{block}_ua": pytest.approx(current * 1e6, rel=1e-6) for block, current in BLOCKS.items()},
        "ibias1_ua": pytest.approx(20, rel=1e-6),
        "total_ua": pytest.approx(total * 1e6, rel=1e-6),
        "supply_mw": pytest.approx(1.8 * total * 1e3, rel=1e-6),
    }


def test_block_currents_refused_with_a_block_left_out(write_raw, capsys):
    raw = write_raw("block_currents.raw", [("Transient Analysis", block_record())])
    status, figures, err = run(block_argv(raw, ["control", "bias_core", "buffer"]), capsys)
    assert status == 1 and figures == {}
    assert "a supply path has no block of its own" in err


def test_block_currents_refused_when_release_falls(write_raw, capsys):
    raw = write_raw("block_currents.raw", [("Transient Analysis", block_record(release_drop=2.5e-6))])
    status, figures, err = run(block_argv(raw, BLOCKS), capsys)
    assert status == 1 and figures == {}
    assert "v(release) falls to 0 V" in err and "not running" in err


def test_block_currents_deck_copies_the_top_cell():
    root = Path(__file__).parent.parent
    top = (root / "cells" / "lpf3.spice").read_text().splitlines()
    top = [line.split() for line in top[top.index(".subckt lpf3 vdd vss inp inn outp outn en pd") + 1:]
           if line.startswith(("x", "cw"))]
    nets = {net for line in top for net in line[1:]}
    deck = [line.split() for line in (root / "benches" / "block_currents.sp").read_text().splitlines()]

    # each ammeter joins a net of the top cell to a net of the copy's own
    own = {"0": "vss"}
    for words in deck:
        if len(words) == 4 and words[0].startswith("v") and words[3] == "0" and "0" not in words[1:3]:
            first, second = words[1:3]
            if first in nets and second not in nets:
                own[second] = first
            elif second in nets and first not in nets:
                own[first] = second
    copy = [[line[0], *(own.get(net, net) for net in line[1:])] for line in deck if line and line[0].startswith(("x", "cw"))]
    assert copy == top


def sampling_record(write_raw, uneven_time, rise=0.5e-6, drop=None):
    time = uneven_time(6.5e-6, 60000)
    difference = 0.1 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 10e-9))
    vectors = {"time": time, "v(capp)": 0.4 + difference / 2, "v(capn)": 0.4 - difference / 2,
               **flags(time, rise, drop)}
    return write_raw("sampling.raw", [("Transient Analysis", vectors)])


def test_sampling_from_a_running_filter(write_raw, uneven_time, capsys):
    raw = sampling_record(write_raw, uneven_time)
    status, figures, _ = run(["sampling", "--raw", raw, "--close", "5e-6", *FLAGS], capsys)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1000), rel=2e-3)


@pytest.mark.parametrize("rise, drop", [(0.5e-6, 6e-6), (0.5e-6, 5.01e-6), (5.2e-6, None)])
def test_sampling_refused_when_release_is_low_after_the_switch_closes(write_raw, uneven_time, capsys, rise, drop):
    raw = sampling_record(write_raw, uneven_time, rise, drop)
    assert_not_running(*run(["sampling", "--raw", raw, "--close", "5e-6", *FLAGS], capsys))
