"""Figures of the lpf3 testbenches, printed as 'name = value' lines.

Run as ``python3 -m lpf3.post BENCH [options]``. The raw file is
``$SIGNOFF_DIR/BENCH.raw`` unless ``--raw`` names another. On any error the
reason goes to stderr, no figure is printed and the exit status is 1.
"""

import argparse
import math
import os
import sys

import numpy as np

from . import measure, rawfile


RUNNING_SHARE = 0.9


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


def thd(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    return {"thd_db": measure.thd_db(plot["time"], differential(plot), options.f0, options.periods)}


def function(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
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


def wakeup(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    time = plot["time"]

    settled = []
    for signal, band in ((differential(plot), None), (common_mode(plot), 10e-3)):
        final = final_mean(time, signal, options.final_window)
        band = 0.01 * abs(final) if band is None else band
        settled.append(measure.settling_time(time, signal, options.release, final, band))
    return {"wake_us": max(settled) * 1e6}


def offset(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    return {"output_offset_mv": final_mean(plot["time"], differential(plot), options.window) * 1e3}


def power(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    delivered = -plot["i(vdd)"] * plot["v(vdd)"]
    return {"supply_mw": measure.mean_between(plot["time"], delivered, options.start, options.stop) * 1e3}


def powerdown(plots, options):
    plot = rawfile.last_plot(plots, "Transient")
    current = -plot["i(vdd)"]
    return {"idd_ua": measure.mean_between(plot["time"], current, options.start, options.stop) * 1e6}


def noise(plots, options):
    _check_running(rawfile.last_plot(plots, "Operating Point"), options.running, options.supply)
    plot = rawfile.last_plot(plots, "Noise Spectral")
    total = measure.integrated_noise(plot["frequency"], plot["inoise_spectrum"], options.low, options.high)
    return {"input_uvrms": total * 1e6}


def bodybias(plots, options):
    # fails when the file holds no transient plot at all
    rawfile.last_plot(plots, "Transient")
    cases = rawfile.plots_of_kind(plots, "Transient")

    bodies = {}
    for number, plot in enumerate(cases, start=1):
        found = {name: values for name, values in plot.vectors.items() if name.startswith("fwd_")}
        if not found:
            raise rawfile.RawFileError(f"{plot.source}: plot '{plot.name}' has no fwd_ vectors")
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

    for name, margin in margins.items():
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
    "thd": thd,
    "function": function,
    "wakeup": wakeup,
    "offset": offset,
    "power": power,
    "powerdown": powerdown,
    "noise": noise,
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

    options = bench("ac", "cutoff, DC gain and 12 MHz rejection")
    running(options)

    options = bench("thd", "harmonic distortion of the differential output")
    options.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    options.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")

    options = bench("function", "gain and rejection from a two-tone transient")
    options.add_argument("--f1", type=float, default=1e6, help="passband tone in Hz")
    options.add_argument("--f2", type=float, default=12e6, help="stopband tone in Hz")
    options.add_argument("--window", type=float, required=True,
                         help="seconds at the end of the record, whole periods of both tones")

    options = bench("wakeup", "settling of differential and common-mode output after release")
    options.add_argument("--release", type=float, required=True, help="release time in s")
    options.add_argument("--final-window", type=float, default=100e-9,
                         help="seconds at the end of the record that give the final value")

    options = bench("offset", "differential output offset at the end of the record")
    options.add_argument("--window", type=float, required=True, help="seconds at the end of the record to average")

    for name, help in (("power", "supply power"), ("powerdown", "supply current in power-down")):
        options = bench(name, help)
        options.add_argument("--from", dest="start", type=float, required=True, help="window start in s")
        options.add_argument("--to", dest="stop", type=float, required=True, help="window end in s")

    options = bench("noise", "integrated input-referred noise")
    options.add_argument("--low", type=float, default=1e3, help="band start in Hz")
    options.add_argument("--high", type=float, default=4e6, help="band end in Hz")
    running(options)

    bench("bodybias", "largest forward body bias over the fwd_ vectors of every transient plot")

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
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError("no --raw given and SIGNOFF_DIR is not set")
    return os.path.join(folder, f"{bench}.raw")


def _check_running(plot, names, supply):
    # a small-signal run is only worth reading about a filter that runs
    level = float(plot[supply][0])
    for name in names:
        value = float(plot[name][0])
        if not value >= RUNNING_SHARE * level:
            raise measure.MeasurementError(
                f"{name} is {value:.4g} V at the operating point, below {RUNNING_SHARE:g} of "
                f"{supply} ({level:.4g} V), so the filter is not running")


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
