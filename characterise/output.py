"""Sections on the response shape and the sampling load, from a characterise/output.toml run."""

from runs import bench_runs, figure

CORNERS = ("tt", "ss", "ff", "ss_hot", "ff_cold")
RAILS = (("0", "vss"), ("1", "vdd"))


def shape_table(spec):
    runs = bench_runs(spec, "shape")
    lines = [
        "| Corner | -3 dB frequency (MHz) | Deviation at 0.5 fc (dB) | at 0.8 fc (dB) | at fc (dB) "
        "| Peaking (dB) | Delay peak (ns) | Ideal's peak (ns) | Excess (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        value = lambda name: figure(runs, corner, name)
        lines.append(
            f"| {corner} | {value('f3db_mhz'):.3f} | {value('deviation_half_db'):+.3f} "
            f"| {value('deviation_0p8_db'):+.3f} | {round(value('deviation_fc_db'), 3) + 0.0:+.3f} "
            f"| {value('peaking_db'):.3f} | {value('delay_peak_ns'):.1f} | {value('ideal_delay_peak_ns'):.1f} "
            f"| {value('delay_excess_pct'):.1f} |")
    return "\n".join(lines)


def sampling_table(spec):
    runs = bench_runs(spec, "sampling")
    lines = [
        "| Corner | Final differential (mV) | Settling from vss (ns) | from vdd (ns) "
        "| Common mode from vss (ns) | from vdd (ns) |",
        "|---|---|---|---|---|---|",
    ]
    worst = (0.0, None, None)
    worst_level = 0.0
    for corner in CORNERS:
        settle = {}
        level = {}
        for rail, name in RAILS:
            run = f"{corner}_rail_{rail}"
            settle[name] = figure(runs, run, "settle_ns")
            level[name] = figure(runs, run, "cm_settle_ns")
            worst = max(worst, (settle[name], corner, name), key=lambda item: item[0])
            worst_level = max(worst_level, level[name])
        final = figure(runs, f"{corner}_rail_1", "final_mv")
        lines.append(
            f"| {corner} | {final:.2f} | {settle['vss']:.0f} | {settle['vdd']:.0f} "
            f"| {level['vss']:.0f} | {level['vdd']:.0f} |")
    return "\n".join(lines), worst, worst_level


def section(spec, command):
    shape = shape_table(spec)
    sampling, (worst, corner, rail), worst_level = sampling_table(spec)
    return f"""## Response shape

The differential response of the ac testbench is compared with the ideal third-order Butterworth
response that has the same -3 dB frequency (fc). The deviation is the measured gain, taken relative
to its DC value, minus the ideal's. At fc both are 3.01 dB down by construction. The group delay peak
is compared with the ideal's on the same frequency grid (50 points a decade). Run: `{command}`.

{shape}

The fold and buffer poles add phase lag in every integrator, which raises the Q of the complex
pole pair above a Butterworth's. A resistor in series with each ladder capacitor leads by about
1.3 degrees at fc and takes out most of it. What remains is largest at ss, where node 1's fold
pole is lowest, and the project rows shape_peaking and shape_delay_excess judge it.

## Sampling load

The buffer drives a 1 pF capacitor per side through a transmission gate (nfet_01v8 2/0.15 and
pfet_01v8 4/0.15), as an ADC's sampling input does. The capacitors are precharged to a rail, the
precharge switch opens at 4.99 us and the sampling switch closes at 5 us. The input holds a 100 mV
differential level, the wake-up row's input. Settling is counted from 5 us until the sampled
differential stays within 0.1% of its final value. The common mode is held to the same band in
volts. Run: `{command}`.

{sampling}

An ADC that samples this output differentially must allow an acquisition time of at least
{worst:.0f} ns, the slowest case ({corner}, precharged to {rail}). An input that also needs its common
mode within the band must allow {worst_level:.0f} ns. A capacitor precharged to vdd turns the follower
off, and only the buffer's sink current pulls it back down, so that case is the slow one.
"""
