# generates doc/records.md from the model runs of make records
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from lpf3 import measure, modelbench, rawfile  # noqa: E402
from lpf3.post import differential  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "ss_hot", "ff_cold")
STEP_AT = 1e-6
STEP = 0.1
PILOT = 1e6
PILOT_AMPLITUDE = 0.01
RAMP_SLOPE = 0.1 / 200e-6


def corner_records(folder):
    params = (folder / "parameters.spice").read_text()
    figures = {}

    ac = rawfile.last_plot(rawfile.read(folder / "model.raw"), "AC")
    h = differential(ac)
    figures["delay_100k_ns"] = measure.group_delay(ac["frequency"], h, 100e3) * 1e9
    figures["delay_3m_ns"] = measure.group_delay(ac["frequency"], h, 3e6) * 1e9

    def run(name):
        text = modelbench.compose(ROOT / "benches" / "model" / f"{name}.sp", None, None, params)
        return rawfile.last_plot(modelbench.simulate(name, text, folder), "Transient")

    step = run("step")
    time, out = step["time"], differential(step)
    gain = 10 ** (measure.dc_gain_db(ac["frequency"], h) / 20)
    figures["overshoot_pct"] = measure.overshoot_pct(time, out, 0.0, STEP * gain)
    figures["settling_1pct_us"] = measure.settling_time(time, out, STEP_AT, STEP * gain, 0.01 * STEP * gain) * 1e6

    pilot = run("pilot")
    time, out = pilot["time"], differential(pilot)
    offset_out, slope, amplitude = measure.ramp_and_tone(time, out, PILOT, 20e-6, 200e-6)
    offset_in, _, _ = measure.ramp_and_tone(time, pilot["v(inp)"] - pilot["v(inn)"], PILOT, 20e-6, 200e-6)
    figures["pilot_gain_db"] = 20 * math.log10(amplitude / PILOT_AMPLITUDE)
    figures["ramp_gain"] = slope / RAMP_SLOPE
    figures["ramp_lag_ns"] = (offset_in - offset_out / (slope / RAMP_SLOPE)) / RAMP_SLOPE * 1e9
    return figures


ROWS = [
    ("Group delay at 100 kHz (ns)", "delay_100k_ns", "{:.1f}"),
    ("Group delay at 3 MHz (ns)", "delay_3m_ns", "{:.1f}"),
    ("Step overshoot (%)", "overshoot_pct", "{:.2f}"),
    ("Step settling to 1% (us)", "settling_1pct_us", "{:.3f}"),
    ("Pilot at 1 MHz, gain (dB)", "pilot_gain_db", "{:.3f}"),
    ("Ramp gain", "ramp_gain", "{:.4f}"),
    ("Ramp lag (ns)", "ramp_lag_ns", "{:.1f}"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of the model bench's corners")
    parser.add_argument("--command", required=True, help="the command that made the run")
    options = parser.parse_args()

    results = {}
    try:
        for corner in CORNERS:
            folder = options.run / corner
            if not (folder / "parameters.spice").exists():
                raise FileNotFoundError(f"{folder}/parameters.spice is missing: the model bench failed there")
            results[corner] = corner_records(folder)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model/records.py: {error}")

    print("# Model records\n")
    print("These records are too long for the sign-off run, so they use the Verilog-A model with the "
          "parameters that its node testbenches gave at each corner (node1 extracted, the other blocks "
          f"as schematics). They were made by `{options.command}` and `model/records.py`.\n")
    print("The step is 100 mV differential with a 1 ns edge. The pilot record is 200 us of a 20 mVpp "
          "1 MHz tone on a differential ramp of 100 mV in 200 us, fitted from 20 us on. The ramp lag "
          "is the delay of the output's ramp behind the input's, and equals the low-frequency group "
          "delay when the model is linear.\n")
    print("| Record | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for title, key, form in ROWS:
        print(f"| {title} | " + " | ".join(form.format(results[c][key]) for c in CORNERS) + " |")


if __name__ == "__main__":
    main()
