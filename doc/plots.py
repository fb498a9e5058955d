# generates doc/response.png, doc/wakeup.png, doc/thd.png and doc/noise.png from the raw files of make plots
import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from lpf3 import measure, rawfile
from lpf3.post import differential

DOC = Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ff", "ss_hot", "ff_cold")
WAKEUP_CORNERS = ("tt", "ss")
OUTPUTS = ["v(outp)", "v(outn)"]

# sweep and record ends of the decks in benches/
SPANS = {
    "ac": (1e3, 100e6),
    "noise": (1e3, 10e6),
    "wakeup": (0.0, 6e-6),
    "thd": (0.0, 10e-6),
}

# cases of benches/wakeup.sp: pd falls at 0.2 us, pulses high from 0.5 to 0.55 us, or en rises at 0.4 us
WAKE_CASES = ("release", "pd_pulse", "en_late")
STROKES = {"release": "-", "pd_pulse": "--", "en_late": ":"}
COLOURS = {"tt": "tab:blue", "ss": "tab:red"}

# post lines of signoff/lpf3.toml
F0 = 500e3
PERIODS = 4
HARMONICS = 9

# f3db row of signoff/lpf3.limits.toml
WINDOW_MHZ = (3.0, 5.0)


class PlotError(Exception):
    pass


def load(run, bench, corner, kind, names, index=-1):
    path = run / bench / corner / f"{bench}.raw"
    try:
        plots = rawfile.read(path)
        rawfile.last_plot(plots, kind)
        plot = rawfile.plots_of_kind(plots, kind)[index]
        vectors = [plot[name] for name in names]
    except rawfile.RawFileError as error:
        raise PlotError(str(error)) from None

    for name, values in zip(names, vectors):
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: vector '{name}' holds values that are not finite")

    # a run that stopped early still writes what it reached
    scale = vectors[0]
    first, last = SPANS[bench]
    tolerance = 1e-6 * last
    if abs(scale[0] - first) > tolerance or abs(scale[-1] - last) > tolerance:
        raise PlotError(
            f"{path}: '{names[0]}' runs from {scale[0]:.6g} to {scale[-1]:.6g}, "
            f"not {first:.6g} to {last:.6g}")
    return path, plot


def measured(path, function, *arguments, **options):
    try:
        return function(*arguments, **options)
    except measure.MeasurementError as error:
        raise PlotError(f"{path}: {error}") from None


def figure():
    fig = Figure(figsize=(6.4, 4.0), dpi=100)
    ax = fig.subplots()
    ax.grid(True, which="major", alpha=0.4)
    return fig, ax


def response(run):
    fig, ax = figure()
    low, high = WINDOW_MHZ
    ax.axvspan(low * 1e6, high * 1e6, color="0.9", label=f"{low:g} to {high:g} MHz window")
    ax.axhline(-3, color="0.4", linestyle="--", linewidth=0.8, label="-3 dB")

    for corner in CORNERS:
        path, plot = load(run, "ac", corner, "AC", ["frequency", *OUTPUTS])
        frequency, h = plot["frequency"], differential(plot)
        cutoff = measured(path, measure.f3db, frequency, h)
        ax.semilogx(frequency, measure.gain_db(h), label=f"{corner} ({cutoff / 1e6:.2f} MHz)")

    ax.set_xlim(SPANS["ac"])
    ax.set_ylim(-80, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|v(outp) - v(outn)| (dB re 1 V)")
    ax.set_title("differential response, 1 V differential input")
    ax.legend(loc="lower left", fontsize=8)
    return fig


def wakeup(run):
    fig, ax = figure()
    for index, case in enumerate(WAKE_CASES):
        for corner in WAKEUP_CORNERS:
            _, plot = load(run, "wakeup", corner, "Transient", ["time", *OUTPUTS], index)
            ax.plot(plot["time"] * 1e6, differential(plot) * 1e3, label=f"{corner}, {case}",
                    color=COLOURS[corner], linestyle=STROKES[case], linewidth=1)

    ax.set_xlim(0, 2.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("v(outp) - v(outn) (mV)")
    ax.set_title("wake-up from power-down, 100 mV differential input")
    ax.legend(loc="lower right", fontsize=7)
    return fig


def thd(run):
    records = {}
    for corner in CORNERS:
        path, plot = load(run, "thd", corner, "Transient", ["time", *OUTPUTS])
        time, output = plot["time"], differential(plot)
        distortion = measured(path, measure.thd_db, time, output, F0, PERIODS, HARMONICS)
        records[corner] = (path, time, output, distortion)
    worst = max(records, key=lambda corner: records[corner][3])
    path, time, output, distortion = records[worst]

    # the grid and bins of measure.thd_db, whole periods so that every bin is exact
    span = PERIODS / F0
    count = PERIODS * 64 * HARMONICS
    grid = time[-1] - span + span * np.arange(count) / count
    amplitude = 2 * np.abs(np.fft.rfft(np.interp(grid, time, output))) / count
    bins = np.arange(amplitude.size) / span
    shown = slice(1, PERIODS * (HARMONICS + 1) + 1)
    bins, amplitude = bins[shown], amplitude[shown]
    fundamental = amplitude[PERIODS - 1]
    level = 20 * np.log10(np.maximum(amplitude / fundamental, 1e-8))

    fig, ax = figure()
    floor = -140
    ax.vlines(bins / 1e6, floor, level, color="C0", linewidth=1.5)
    harmonics = np.arange(PERIODS - 1, bins.size, PERIODS)
    ax.plot(bins[harmonics] / 1e6, level[harmonics], "o", color="C0", markersize=3)
    ax.set_xlim(0, bins[-1] / 1e6 + 0.25)
    ax.set_ylim(floor, 10)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("v(outp) - v(outn) (dB re fundamental)")
    ax.set_title(f"output spectrum at {worst}, the worst corner: THD {distortion:.1f} dB "
                 f"(100 mVpp, {F0 / 1e3:g} kHz)", fontsize=10)
    return fig, worst, {corner: record[3] for corner, record in records.items()}


def noise(run):
    fig, ax = figure()
    for corner in CORNERS:
        _, plot = load(run, "noise", corner, "Noise Spectral", ["frequency", "inoise_spectrum"])
        ax.loglog(plot["frequency"], np.abs(plot["inoise_spectrum"]), label=corner)

    ax.grid(True, which="minor", alpha=0.15)
    ax.set_xlim(SPANS["noise"])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (V/sqrt(Hz))")
    ax.set_title("input-referred differential noise density")
    ax.legend(loc="upper right", fontsize=8)
    return fig


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff sim run.")
    parser.add_argument("run", type=Path, help="spec folder of the run, e.g. build/plots/spec")
    options = parser.parse_args()
    if not options.run.is_dir():
        sys.exit(f"doc/plots.py: {options.run}: no such folder")

    # every plot is drawn before any is written
    try:
        figures = {"response.png": response(options.run), "wakeup.png": wakeup(options.run)}
        figures["thd.png"], worst, distortion = thd(options.run)
        figures["noise.png"] = noise(options.run)
    except PlotError as error:
        sys.exit(f"doc/plots.py: {error}")

    for name, fig in figures.items():
        fig.tight_layout()
        fig.savefig(DOC / name, dpi=100)
        print(f"wrote doc/{name}")

    values = ", ".join(f"{corner} {value:.1f} dB" for corner, value in distortion.items())
    print(f"THD: {values}; worst {worst}")


if __name__ == "__main__":
    main()
