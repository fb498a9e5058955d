"""Transconductance and harmonics of pair variants from the pair_transfer ramp:
python3 benches/pair_transfer.py RAW [--amplitude V] [--level V]"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from lpf3 import rawfile  # noqa: E402
from lpf3.measure import MeasurementError  # noqa: E402

VARIANTS = ("cell", "former", "high", "wide", "deep", "x15", "x20")


def harmonics(vd, di, level, amplitude):
    order = np.argsort(vd)
    vd, di = vd[order], di[order]
    if level + amplitude > vd[-1] or level - amplitude < vd[0]:
        raise MeasurementError(f"the ramp spans {vd[0]:.3f} to {vd[-1]:.3f} V, short of the tone")
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    spectrum = np.fft.rfft(np.interp(level + amplitude * np.cos(phase), vd, di))
    fundamental = abs(spectrum[1])
    gm = (np.interp(1e-3, vd, di) - np.interp(-1e-3, vd, di)) / 2e-3
    return abs(gm), 20 * np.log10(abs(spectrum[2]) / fundamental), 20 * np.log10(abs(spectrum[3]) / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--amplitude", type=float, default=0.05, help="differential tone peak, V")
    parser.add_argument("--level", type=float, default=0.1, help="differential dc level, V")
    args = parser.parse_args(argv)
    try:
        plot = rawfile.last_plot(rawfile.read(args.raw), "transient")
        for name in VARIANTS:
            inputs = ("v(inp_high)", "v(inn_high)") if name == "high" else ("v(inp)", "v(inn)")
            vd = np.real(plot[inputs[0]] - plot[inputs[1]])
            di = np.real(plot[f"i(v{name}p)"] - plot[f"i(v{name}n)"])
            gm, hd2, hd3 = harmonics(vd, di, args.level, args.amplitude)
            print(f"{name}_gm_us = {gm * 1e6:.5g}")
            print(f"{name}_hd2_db = {hd2:.5g}")
            print(f"{name}_hd3_db = {hd3:.5g}")
            # the drawn cell returns its own current through its fold sources
            if name != "cell":
                current = np.real(plot[f"i(v{name}p)"] + plot[f"i(v{name}n)"])[np.argmin(abs(vd))] / 2
                print(f"{name}_current_ua = {current * 1e6:.5g}")
    except (rawfile.RawFileError, MeasurementError) as error:
        sys.exit(f"pair_transfer: {error}")


if __name__ == "__main__":
    main()
