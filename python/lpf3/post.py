"""Figures of the lpf3 testbenches, printed as 'name = value' lines.

Run as ``python3 -m lpf3.post BENCH [options]``. The raw file is
``$SIGNOFF_DIR/BENCH.raw`` unless ``--raw`` names another. On any error the
reason goes to stderr, no figure is printed and the exit status is 1.
"""

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, netlist, rawfile


RUNNING_SHARE = 0.9

# largest tone left in the quiet run of thd_level, against the tone run's
QUIET_SHARE = 1e-3

# the device groups of noise_shares must add up to the input-referred noise power within this share
NOISE_SUM_SHARE = 0.01

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class UsageError(ValueError):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def differential(plot):
    return plot["v(outp)"] - plot["v(outn)"]


def common_mode(plot):
    return (plot["v(outp)"] + plot["v(outn)"]) / 2


def ac(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    plot = rawfile.last_plot(plots, "AC")
    frequency, h = plot["frequency"], differential(plot)
    return {
        "f3db_mhz": measure.f3db(frequency, h) / 1e6,
        "dc_gain_db": measure.dc_gain_db(frequency, h),
        "rejection_12mhz_db": measure.rejection_db(frequency, h, 12e6),
    }


def shape(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    plot = rawfile.last_plot(plots, "AC")
    frequency, h = plot["frequency"], differential(plot)
    fc = measure.f3db(frequency, h)
    ideal = measure.butterworth3(frequency, fc)
    dc = measure.dc_gain_db(frequency, h)

    figures = {"f3db_mhz": fc / 1e6}
    for name, share in (("half", 0.5), ("0p8", 0.8), ("fc", 1.0)):
        measured = measure.gain_db_at(frequency, h, share * fc) - dc
        figures[f"deviation_{name}_db"] = measured - float(measure.gain_db(measure.butterworth3(share * fc, fc)))
    figures["peaking_db"] = measure.peaking_db(frequency, h, fc)

    # the ideal on the same grid, so that both peaks carry the same sampling error
    delay = measure.delay_peak(frequency, h, 0.1 * fc, 2 * fc)
    ideal_delay = measure.delay_peak(frequency, ideal, 0.1 * fc, 2 * fc)
    figures["delay_peak_ns"] = delay * 1e9
    figures["ideal_delay_peak_ns"] = ideal_delay * 1e9
    figures["delay_excess_pct"] = (delay / ideal_delay - 1) * 100
    return figures


def thd(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    _check_running_at_end(plot, options, options.periods / options.f0)
    return {"thd_db": measure.thd_db(plot["time"], differential(plot), options.f0, options.periods)}


def thd_level(plots, options):
    # fails when the file holds no transient plot at all
    rawfile.last_plot(plots, "Transient")
    runs = rawfile.plots_of_kind(plots, "Transient")
    if len(runs) != 2:
        raise rawfile.RawFileError(
            f"{plots[0].source}: {len(runs)} transient plots, expected the tone run and then the quiet run")
    tone_run, quiet_run = runs
    time, output = tone_run["time"], differential(tone_run)
    f0, periods = options.f0, options.periods
    for run in runs:
        _check_running_at_end(run, options, periods / f0)

    fundamental, _ = measure.tone(time, output, f0, periods)
    if fundamental == 0:
        raise measure.MeasurementError(f"no component at the fundamental {f0:.6g} Hz")
    figures = {"thd_db": measure.thd_db(time, output, f0, periods)}
    for order in (2, 3):
        harmonic, _ = measure.tone(time, output, order * f0, order * periods)
        if harmonic == 0:
            raise measure.MeasurementError(f"harmonic {order} is exactly zero, so it has no level in dB")
        figures[f"hd{order}_db"] = 20 * math.log10(harmonic / fundamental)

    # both levels over the same whole periods at the end of the tone run
    quiet_time, quiet = quiet_run["time"], differential(quiet_run)
    leftover, _ = measure.tone(quiet_time, quiet, f0, periods)
    if leftover > QUIET_SHARE * fundamental:
        raise measure.MeasurementError(
            f"the second transient carries {leftover / fundamental:.3g} of the tone at {f0:.6g} Hz, "
            f"so it is not the quiet run")
    stop = time[-1]
    start = stop - periods / f0
    level = measure.mean_between(time, output, start, stop)
    figures["out_level_mv"] = level * 1e3
    figures["dc_shift_mv"] = (level - measure.mean_between(quiet_time, quiet, start, stop)) * 1e3
    return figures


def function(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    _check_running_at_end(plot, options, options.window)
    time = plot["time"]
    output = differential(plot)
    source = plot["v(inp)"] - plot["v(inn)"]

    gain = {}
    for f in (options.f1, options.f2):
        periods = _whole_periods(options.window, f)
        output_amplitude, _ = measure.tone(time, output, f, periods)
        input_amplitude, _ = measure.tone(time, source, f, periods)
        if input_amplitude == 0:
            raise measure.MeasurementError(f"input holds no tone at {f:.6g} Hz")
        gain[f] = 20 * math.log10(output_amplitude / input_amplitude)
    return {"gain_db": gain[options.f1], "rejection_db": gain[options.f1] - gain[options.f2]}


def final_mean(time, signal, window):
    return measure.mean_between(time, signal, time[-1] - window, time[-1])


# cases of benches/wakeup.sp, in the order of its transient plots
WAKE_CASES = ("release", "pd_pulse", "en_late")


def wake_start(plot, supply):
    """The last pin edge that brings en high with pd low, which must hold to the end of the record."""
    time = plot["time"]
    half = plot[supply] / 2
    en, pd = plot["v(en)"] - half, half - plot["v(pd)"]
    enabled = (en > 0) & (pd > 0)
    if not enabled[-1]:
        raise measure.MeasurementError("the record ends with en low or pd high, so the filter never wakes")
    if enabled.all():
        raise measure.MeasurementError("en is high and pd low from the start, so the record holds no wake-up")
    k = int(np.flatnonzero(~enabled)[-1])
    # the crossing of whichever pin was last on the wrong side
    edges = []
    for pin in (en, pd):
        if pin[k] <= 0 < pin[k + 1]:
            edges.append(time[k] + (time[k + 1] - time[k]) * -pin[k] / (pin[k + 1] - pin[k]))
    return max(edges)


def wakeup(plots, options):
    # fails when the file holds no transient plot at all
    rawfile.last_plot(plots, "Transient")
    runs = rawfile.plots_of_kind(plots, "Transient")
    if len(runs) != len(WAKE_CASES):
        raise rawfile.RawFileError(
            f"{plots[0].source}: {len(runs)} transient plots, expected the cases {', '.join(WAKE_CASES)}")

    figures = {}
    for case, plot in zip(WAKE_CASES, runs):
        time = plot["time"]
        start = wake_start(plot, options.supply)
        settled = []
        for signal, band in ((differential(plot), None), (common_mode(plot), 10e-3)):
            final = final_mean(time, signal, options.final_window)
            band = 0.01 * abs(final) if band is None else band
            settled.append(measure.settling_time(time, signal, start, final, band))
        # the nodes are preset from the input during the hold, so the output can sit in its band
        # before the filter runs; the wake-up lasts at least until the flags rise for good
        running = _running_from(plot, options.running, options.supply)
        wake = max(*settled, running - start)
        _check_running_between(plot, options.running, options.supply, start + wake, time[-1])
        figures[f"wake_{case}_us"] = wake * 1e6
        if case == WAKE_CASES[0]:
            figures["output_cm_v"] = final_mean(time, common_mode(plot), options.final_window)
    figures["wake_us"] = max(figures[f"wake_{case}_us"] for case in WAKE_CASES)
    return figures


def sampling(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    time = plot["time"]
    _check_running_between(plot, options.running, options.supply, options.close, time[-1])
    sampled = plot["v(capp)"] - plot["v(capn)"]
    level = (plot["v(capp)"] + plot["v(capn)"]) / 2

    final = final_mean(time, sampled, options.final_window)
    if final == 0:
        raise measure.MeasurementError("the sampled differential settles at zero, so it has no relative band")
    band = options.share * abs(final)
    settled = measure.settling_time(time, sampled, options.close, final, band)
    level_settled = measure.settling_time(time, level, options.close, final_mean(time, level, options.final_window), band)
    return {"final_mv": final * 1e3, "settle_ns": settled * 1e9, "cm_settle_ns": level_settled * 1e9}


def offset(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    _check_running_at_end(plot, options, options.window)
    return {"output_offset_mv": final_mean(plot["time"], differential(plot), options.window) * 1e3}


def power(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    _check_running_between(plot, options.running, options.supply, options.start, options.stop)
    delivered = -plot["i(vdd)"] * plot["v(vdd)"]
    return {"supply_mw": measure.mean_between(plot["time"], delivered, options.start, options.stop) * 1e3}


def powerdown(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    current = -plot["i(vdd)"]
    return {"idd_ua": measure.mean_between(plot["time"], current, options.start, options.stop) * 1e6}


def psrr(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    plot = rawfile.last_plot(plots, "AC")
    ripple = plot[options.supply]
    if np.any(ripple == 0):
        raise measure.MeasurementError(f"{options.supply} carries no ripple at some frequency")
    frequency, response, level = plot["frequency"], differential(plot) / ripple, common_mode(plot) / ripple
    figures = {}
    for f in options.frequency:
        name = _frequency_name(f)
        figures[f"psrr_{name}_db"] = -measure.gain_db_at(frequency, response, f)
        figures[f"psrr_cm_{name}_db"] = -measure.gain_db_at(frequency, level, f)
    return figures


def block_currents(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    time = plot["time"]

    def mean(values):
        return measure.mean_between(time, values, options.start, options.stop)

    _check_running_between(plot, options.running, options.supply, options.start, options.stop)
    figures = {f"{block}_ua": mean(plot[f"i(v{block})"]) * 1e6 for block in options.block}
    total = -mean(plot[options.source])
    if total <= 0:
        raise measure.MeasurementError(f"{options.source} delivers no current ({total * 1e6:.4g} uA)")

    # every path from the supply runs through one ammeter, so the blocks must add up to the total
    listed = sum(figures.values()) / 1e6
    if abs(listed - total) > 1e-3 * total:
        raise measure.MeasurementError(
            f"the listed blocks draw {listed * 1e6:.4g} uA of the {total * 1e6:.4g} uA that "
            f"{options.source} delivers, so a supply path has no block of its own")

    figures.update({f"{line}_ua": mean(plot[f"i(v{line})"]) * 1e6 for line in options.line or []})
    figures["total_ua"] = total * 1e6
    figures["supply_mw"] = mean(-plot[options.source] * plot[options.supply]) * 1e3
    return figures


def noise(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    plot = rawfile.last_plot(plots, "Noise Spectral")
    total = measure.integrated_noise(plot["frequency"], plot["inoise_spectrum"], options.low, options.high)
    return {"input_uvrms": total * 1e6}


@dataclass
class DeviceNoise:
    path: str
    # None for an element of the testbench outside the netlist's cells
    device: netlist.Device | None
    # input-referred, in V^2 over the band
    power: float
    flicker: float
    group: str | None = None

    @property
    def name(self):
        return self.device.schematic if self.device else self.path


def noise_shares(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    plot = rawfile.last_plot(plots, "Noise Spectral")
    frequency, output, referred = plot["frequency"], plot["onoise_spectrum"], plot["inoise_spectrum"]
    total = measure.integrated_noise(frequency, referred, options.low, options.high)
    if total == 0 or np.any(output == 0):
        raise measure.MeasurementError("the noise is zero, so it has neither a gain to the input nor shares")
    to_input = referred / output

    deck = options.deck or _default_path("run.sp")
    schematics = netlist.library(options.schematics) if options.schematics else None
    devices = {device.path: device for device in netlist.flatten(netlist.read_deck(deck), "", "", [], schematics)}
    groups = [_noise_group(text) for text in options.group]

    def power(names):
        return sum(measure.integrated_noise(frequency, plot[name] * to_input, options.low, options.high) ** 2
                   for name in names)

    rows = []
    for path, (totals, flicker) in _noise_vectors(plot, devices, deck).items():
        row = DeviceNoise(path, devices.get(path), power(totals), power(flicker))
        row.group = next((name for name, patterns in groups
                          if any(fnmatch.fnmatchcase(row.name, pattern) for pattern in patterns)), None)
        rows.append(row)

    unplaced = [row.name for row in rows if row.group is None]
    if unplaced:
        raise UsageError(f"{len(unplaced)} devices fall in no --group, such as {', '.join(unplaced[:5])}")
    empty = [name for name, _ in groups if not any(row.group == name for row in rows)]
    if empty:
        raise UsageError(f"--group {', '.join(empty)}: no device matches")

    # the devices' noise sources are independent, so their powers add up to the total
    whole = total**2
    listed = sum(row.power for row in rows)
    if abs(listed - whole) > NOISE_SUM_SHARE * whole:
        raise measure.MeasurementError(
            f"the devices add up to {math.sqrt(listed) * 1e6:.4g} uVrms of the {total * 1e6:.4g} uVrms of "
            f"inoise_spectrum, so the raw file lacks the noise of some devices")

    if options.devices:
        _write_device_noise(options.devices, rows, whole)
    figures = {"total_uvrms": total * 1e6}
    for name, _ in groups:
        members = [row for row in rows if row.group == name]
        share = sum(row.power for row in members)
        figures[f"{name}_pct"] = 100 * share / whole
        figures[f"{name}_flicker_pct"] = 100 * sum(row.flicker for row in members) / share if share else 0.0
    return figures


def bodybias(plots, options):
    # fails when the file holds no transient plot at all
    rawfile.last_plot(plots, "Transient")
    cases = rawfile.plots_of_kind(plots, "Transient")
    instances = [_instance(text) for text in options.instance]

    bodies = {}
    for number, plot in enumerate(cases, start=1):
        for supply, flags in instances:
            try:
                woken = _running_from(plot, flags, supply)
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"case {number}: {error}") from None
            print(f"case {number}: {', '.join(flags)} high from {woken * 1e6:.4g} us", file=sys.stderr)
        found = {name: values for name, values in plot.vectors.items() if name.startswith("fwd_")}
        if not found:
            raise rawfile.RawFileError(f"{plot.source}: plot '{plot.name}' has no fwd_ vectors")
        body, bias = measure.largest(found)
        print(f"case {number}: largest {body} at {bias * 1e3:.2f} mV", file=sys.stderr)
        bodies.update({f"case {number} {name}": values for name, values in found.items()})
    worst, bias = measure.largest(bodies)
    print(f"worst body: {worst} at {bias * 1e3:.2f} mV", file=sys.stderr)
    return {"forward_mv": bias * 1e3}


def startup(plots, options):
    # fails when the file holds no transient plot at all
    rawfile.last_plot(plots, "Transient")
    cases = rawfile.plots_of_kind(plots, "Transient")

    times = []
    for number, plot in enumerate(cases, start=1):
        running = _running_value(plot, options.running)
        if running == 0:
            raise measure.MeasurementError(f"case {number}: running value is zero")
        try:
            times.append(measure.settling_time(
                plot["time"], plot[options.signal], options.start, running, 0.05 * abs(running)))
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"case {number}: {options.signal} {error}") from None
    worst = max(range(len(times)), key=times.__getitem__)
    print(f"slowest case: {worst + 1} of {len(times)}", file=sys.stderr)
    return {"time_us": times[worst] * 1e6}


def loop(plots, options):
    plot = rawfile.last_plot(plots, "AC")
    return {"phase_margin_deg": measure.phase_margin_deg(plot["frequency"], plot[options.signal])}


def loops(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    margins = {name: measure.loop_margins(*_loop_gain(plots, name)) for name in options.loop}

    worst, phase_margin = measure.smallest({name: margin.phase_margin_deg for name, margin in margins.items()})
    figures = {"phase_margin_deg": phase_margin}
    crossed = {name: margin.gain_margin_db for name, margin in margins.items()
               if math.isfinite(margin.gain_margin_db)}
    if crossed:
        figures["gain_margin_db"] = measure.smallest(crossed)[1]
    if margins[worst].unity_hz is not None:
        figures["unity_mhz"] = margins[worst].unity_hz / 1e6
    print(f"worst loop: {worst}", file=sys.stderr)

    for group in options.group or []:
        group, members = _group(group, margins)
        lowest, gain = measure.smallest({name: margins[name].dc_gain_db for name in members})
        figures[f"{group}_dc_gain_db"] = gain
        print(f"lowest DC loop gain of {group}: {lowest}", file=sys.stderr)

    for name, margin in margins.items():
        figures[f"{name}_dc_gain_db"] = margin.dc_gain_db
        if margin.unity_hz is None:
            print(f"{name}: loop gain stays below 1, so the loop has no phase margin to judge", file=sys.stderr)
        else:
            figures[f"{name}_phase_margin_deg"] = margin.phase_margin_deg
            figures[f"{name}_unity_mhz"] = margin.unity_hz / 1e6
        if math.isfinite(margin.gain_margin_db):
            figures[f"{name}_gain_margin_db"] = margin.gain_margin_db
        else:
            print(f"{name}: the phase never reaches an odd multiple of 180 degrees, so no gain margin",
                  file=sys.stderr)
        if margin.open_loop_unstable:
            print(f"{name}: loop gain negative at DC, judged as one unstable open-loop pole", file=sys.stderr)
    return figures


BENCHES = {
    "ac": ac,
    "shape": shape,
    "thd": thd,
    "thd_level": thd_level,
    "function": function,
    "wakeup": wakeup,
    "offset": offset,
    "sampling": sampling,
    "power": power,
    "powerdown": powerdown,
    "psrr": psrr,
    "block_currents": block_currents,
    "noise": noise,
    "noise_shares": noise_shares,
    "bodybias": bodybias,
    "startup": startup,
    "loop": loop,
    "cmfb": loops,
    "auxloop": loops,
}


def parser():
    top = _Parser(prog="python3 -m lpf3.post", description="Print the figures of one testbench.")
    benches = top.add_subparsers(dest="bench", required=True, parser_class=_Parser)
    common = _Parser(add_help=False)
    common.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/BENCH.raw)")

    def bench(name, help):
        return benches.add_parser(name, parents=[common], help=help)

    def running(options):
        # a small-signal figure is refused unless these flags sit near the supply
        options.add_argument("--running", action="append", required=True,
                             help="operating-point vector that must sit near the supply, repeatable")
        options.add_argument("--supply", default="v(vdd)", help="operating-point vector of the supply")

    def running_over_window(options):
        # a figure from a transient is refused unless these flags stay near the supply while it is measured
        options.add_argument("--running", action="append", required=True,
                             help="vector that must stay near the supply over the measured window, repeatable")
        options.add_argument("--supply", default="v(vdd)", help="supply voltage vector")

    options = bench("ac", "cutoff, DC gain and 12 MHz rejection")
    running(options)

    options = bench("shape", "response and group delay against the ideal Butterworth at the same cutoff")
    running(options)

    options = bench("thd", "harmonic distortion of the differential output")
    options.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    options.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    running_over_window(options)

    options = bench("thd_level", "THD, second and third harmonic and output level shift of a tone on a DC level")
    options.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    options.add_argument("--periods", type=int, required=True,
                         help="whole periods at the end of the tone run and the quiet run")
    running_over_window(options)

    options = bench("function", "gain and rejection from a two-tone transient")
    options.add_argument("--f1", type=float, default=1e6, help="passband tone in Hz")
    options.add_argument("--f2", type=float, default=12e6, help="stopband tone in Hz")
    options.add_argument("--window", type=float, required=True,
                         help="seconds at the end of the record, whole periods of both tones")
    running_over_window(options)

    options = bench("wakeup", "settling of differential and common-mode output after the last pin edge, "
                              "worst of three pin orders")
    options.add_argument("--final-window", type=float, default=100e-9,
                         help="seconds at the end of the record that give the final value")
    running_over_window(options)

    options = bench("sampling", "settling of a switched sampling capacitor, differential and common mode")
    options.add_argument("--close", type=float, required=True, help="time in s at which the switch starts to close")
    options.add_argument("--share", type=float, default=1e-3,
                         help="band as a share of the final differential value")
    options.add_argument("--final-window", type=float, default=200e-9,
                         help="seconds at the end of the record that give the final value")
    running_over_window(options)

    options = bench("offset", "differential output offset at the end of the record")
    options.add_argument("--window", type=float, required=True, help="seconds at the end of the record to average")
    running_over_window(options)

    for name, help in (("power", "supply power"), ("powerdown", "supply current in power-down")):
        options = bench(name, help)
        options.add_argument("--from", dest="start", type=float, required=True, help="window start in s")
        options.add_argument("--to", dest="stop", type=float, required=True, help="window end in s")
        if name == "power":
            running_over_window(options)

    options = bench("psrr", "supply rejection of the differential and common-mode output at chosen frequencies")
    options.add_argument("--frequency", type=float, action="append", required=True,
                         help="ripple frequency in Hz, repeatable")
    running(options)

    options = bench("block_currents", "supply current of each block and of the whole supply")
    options.add_argument("--block", action="append", required=True,
                         help="block fed through the ammeter vNAME, repeatable")
    options.add_argument("--line", action="append",
                         help="line between blocks through the ammeter vNAME, left out of the sum, repeatable")
    options.add_argument("--from", dest="start", type=float, required=True, help="window start in s")
    options.add_argument("--to", dest="stop", type=float, required=True, help="window end in s")
    running_over_window(options)
    options.add_argument("--source", default="i(vdd)", help="current vector of the supply source")

    options = bench("noise", "integrated input-referred noise")
    options.add_argument("--low", type=float, default=1e3, help="band start in Hz")
    options.add_argument("--high", type=float, default=4e6, help="band end in Hz")
    running(options)

    options = bench("noise_shares", "share of each device group in the integrated input-referred noise")
    options.add_argument("--low", type=float, default=1e3, help="band start in Hz")
    options.add_argument("--high", type=float, default=4e6, help="band end in Hz")
    options.add_argument("--group", action="append", required=True,
                         help="GROUP=PATTERN,PATTERN,...: devices whose schematic path matches a glob, "
                              "repeatable; a device counts in the first group it matches")
    options.add_argument("--deck", help="the deck that ran, for its netlist (default $SIGNOFF_DIR/run.sp)")
    options.add_argument("--schematics",
                         help="glob of the schematic cells, whose device names an extracted cell's devices take")
    options.add_argument("--devices", help="CSV file to write with the noise of every device")
    running(options)

    options = bench("bodybias", "largest forward body bias over the fwd_ vectors of every transient plot")
    options.add_argument("--instance", action="append", required=True,
                         help="SUPPLY=FLAG,FLAG,...: one filter's supply and flags, which must all end the run "
                              "near that supply, repeatable")

    options = bench("startup", "worst start-up time over every transient plot")
    options.add_argument("--signal", required=True, help="vector that shows the core running")
    options.add_argument("--running", required=True,
                         help="running value in A, or a vector whose last value is the running value")
    options.add_argument("--start", type=float, required=True, help="start time in s")

    options = bench("loop", "phase margin of a loop gain")
    options.add_argument("--signal", required=True, help="vector holding the loop gain")
    for name, help in (("cmfb", "common-mode loops"), ("auxloop", "body-drive loops")):
        options = bench(name, f"worst phase and gain margin of the {help}, each broken by double injection")
        options.add_argument("--loop", action="append", required=True,
                             help="break name: its runs hold v(NAME_vdrive), v(NAME_vload) and i(NAME_iload)")
        options.add_argument("--group", action="append",
                             help="GROUP=LOOP,LOOP,...: print GROUP_dc_gain_db, the lowest DC loop gain of those loops")
        running(options)
    return top


def main(argv=None):
    try:
        options = parser().parse_args(argv)
        path = options.raw or _default_raw(options.bench)
        figures = BENCHES[options.bench](rawfile.read(path), options)
        check_finite(figures)
    except ValueError as error:
        print(f"lpf3.post: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


def check_finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} came out as {value}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _default_raw(bench):
    return _default_path(f"{bench}.raw", "--raw")


def _default_path(name, option="--deck"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError(f"no {option} given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def _noise_group(text):
    name, _, patterns = text.partition("=")
    patterns = [pattern.lower() for pattern in patterns.split(",") if pattern]
    if not FIGURE_NAME.fullmatch(name) or not patterns:
        raise UsageError(f"--group {text!r}: expected GROUP=PATTERN,PATTERN,... with GROUP a figure name")
    return name, patterns


def _noise_vectors(plot, devices, deck):
    """Device path -> names of its total noise vectors and of its flicker generators.

    ngspice writes each device's output noise density as onoise.m.PATH.ELEMENT for a transistor
    and onoise_r.PATH.ELEMENT for a kit resistor, and each generator inside it as that name
    with '.WORD' or '_WORD' added (.id, .1overf, _thermal, _1overf). A resistor of the kit holds
    two elements, its body and its heads, which both count for its instance.
    """
    names = [name for name in plot.vectors
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    present = set(names)
    totals, generators = [], {}
    for name in names:
        match = re.fullmatch(r"(.+)[._]([0-9a-z]+)", name)
        if match and match.group(1) in present:
            generators.setdefault(match.group(1), []).append((match.group(2), name))
        else:
            totals.append(name)
    if not totals:
        raise rawfile.MissingVectorError(
            f"{plot.source}: plot '{plot.name}' has no noise vector of any device; the noise command "
            f"needs its points-per-summary argument")

    found = {}
    for name in totals:
        path = _noise_device(name[len("onoise") + 1:], devices)
        entry = found.setdefault(path, ([], []))
        entry[0].append(name)
        entry[1].extend(vector for word, vector in generators.get(name, []) if word == "1overf")

    missing = [path for path, device in devices.items()
               if (device.is_transistor or device.is_resistor) and path not in found]
    if missing:
        raise rawfile.MissingVectorError(
            f"{plot.source}: no noise vector for {len(missing)} devices of {deck}, such as {', '.join(missing[:5])}")
    return found


def _noise_device(name, devices):
    # m.xdut.xn1.x0.msky130_fd_pr__nfet_01v8: a type letter, the instance path, then the kit's own elements
    if re.match(r"[a-z]\.", name):
        name = name[2:]
    parts = name.split(".")
    for end in range(len(parts), 0, -1):
        if ".".join(parts[:end]) in devices:
            return ".".join(parts[:end])
    if len(parts) > 1:
        raise netlist.NetlistError(f"noise vector of {name} names no device of the netlist")
    return name


def _write_device_noise(path, rows, whole):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["group", "device", "netlist", "model", "w_um", "l_um", "uvrms", "share_pct", "flicker_pct"])
        for row in sorted(rows, key=lambda row: -row.power):
            model, w, l = "", "", ""
            if row.device:
                model = row.device.model
                w, l = ("" if row.device.size(key) is None else f"{row.device.size(key):g}" for key in ("w", "l"))
            writer.writerow([row.group, row.name, row.path, model, w, l, f"{math.sqrt(row.power) * 1e6:.4g}",
                             f"{100 * row.power / whole:.4g}",
                             f"{100 * row.flicker / row.power:.3g}" if row.power else "0"])


def _check_running(plot, names, supply):
    # a small-signal run is only worth reading about a filter that runs
    level = float(plot[supply][0])
    for name in names:
        value = float(plot[name][0])
        if not value >= RUNNING_SHARE * level:
            raise measure.MeasurementError(
                f"{name} is {value:.4g} V at the operating point, below {RUNNING_SHARE:g} of "
                f"{supply} ({level:.4g} V), so the filter is not running")


def _group(text, margins):
    name, _, members = text.partition("=")
    members = [member for member in members.split(",") if member]
    if not name or not members:
        raise UsageError(f"--group {text!r}: expected GROUP=LOOP,LOOP,...")
    unknown = [member for member in members if member not in margins]
    if unknown:
        raise UsageError(f"--group {name}: {', '.join(unknown)} not among the --loop names")
    return name, members


def _loop_gain(plots, name):
    # the voltage run holds both sides of the break and the current run the current through
    # it, each exactly once
    runs = rawfile.plots_of_kind(plots, "AC")
    found = []
    for vectors in ((f"v({name}_vdrive)", f"v({name}_vload)"), (f"i({name}_iload)",)):
        holding = [plot for plot in runs if all(vector in plot for vector in vectors)]
        if len(holding) != 1:
            raise rawfile.RawFileError(
                f"{plots[0].source}: {len(holding)} AC plots hold {' and '.join(vectors)}, expected one")
        found.append(holding[0])
    voltage_run, current_run = found

    frequency = voltage_run["frequency"]
    if not np.array_equal(frequency, current_run["frequency"]):
        raise measure.MeasurementError(f"{name}: the two injection runs use different frequencies")
    gain = measure.double_injection_loop_gain(
        voltage_run[f"v({name}_vdrive)"], voltage_run[f"v({name}_vload)"], current_run[f"i({name}_iload)"])
    return frequency, gain


def _check_running_between(plot, names, supply, start, stop):
    # both window edges are checked as well as every time point between them
    time = plot["time"]
    margin = 1e-9 * max(abs(time[0]), abs(time[-1]))
    if not (time[0] - margin <= start <= stop <= time[-1] + margin):
        raise measure.MeasurementError(
            f"window [{start:.6g}, {stop:.6g}] s for the running flags lies outside the record "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    at = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(at, time, plot[supply])

    for name in names:
        value = np.interp(at, time, plot[name])
        k = int(np.argmin(value - RUNNING_SHARE * level))
        if not value[k] >= RUNNING_SHARE * level[k]:
            raise measure.MeasurementError(
                f"{name} falls to {value[k]:.4g} V at {at[k] * 1e6:.4g} us, inside the window "
                f"[{start * 1e6:.4g}, {stop * 1e6:.4g}] us and below {RUNNING_SHARE:g} of {supply} "
                f"({level[k]:.4g} V), so the filter is not running")


def _check_running_at_end(plot, options, window):
    time = plot["time"]
    _check_running_between(plot, options.running, options.supply, time[-1] - window, time[-1])


def _running_from(plot, flags, supply):
    # the start of the last stretch in which every flag is high, which must reach the end of the run;
    # against the final supply, because on a supply ramp a flag can follow the supply up from 0 V
    level = RUNNING_SHARE * float(plot[supply][-1])
    high = np.ones(len(plot["time"]), dtype=bool)
    for name in flags:
        if not plot[name][-1] >= level:
            raise measure.MeasurementError(
                f"{name} ends the run at {plot[name][-1]:.4g} V, below {RUNNING_SHARE:g} of {supply} "
                f"({level / RUNNING_SHARE:.4g} V), so the filter is not running")
        high &= plot[name] >= level
    low = np.flatnonzero(~high)
    return float(plot["time"][low[-1] + 1 if low.size else 0])


def _instance(text):
    supply, _, flags = text.partition("=")
    flags = [flag for flag in flags.split(",") if flag]
    if not supply or not flags:
        raise UsageError(f"--instance {text!r}: expected SUPPLY=FLAG,FLAG,...")
    return supply, flags


def _frequency_name(f):
    # 10e3 gives 10khz, 2.5e6 gives 2p5mhz
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz"), (1, "hz")):
        if f >= scale:
            break
    return f"{f / scale:g}".replace(".", "p") + unit


def _running_value(plot, running):
    try:
        return float(running)
    except ValueError:
        return float(plot[running][-1])


def _whole_periods(window, f):
    periods = round(window * f)
    if periods < 1 or abs(window * f - periods) > 1e-6 * max(periods, 1):
        raise UsageError(f"window of {window:.6g} s is not a whole number of periods of {f:.6g} Hz")
    return periods


if __name__ == "__main__":
    sys.exit(main())
