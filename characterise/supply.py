"""Section on supply rejection, supply power over mismatch and supply current by block."""

import statistics

from runs import bench_runs, figure, samples

SAMPLES = 30
REJECTION_CORNERS = ("tt", "ss_hot")
FREQUENCIES = (("10khz", "10 kHz"), ("1mhz", "1 MHz"), ("4mhz", "4 MHz"))
POWER_LIMIT_MW = 1.2

# instance in the top cell, and its cell
BLOCKS = (
    ("xctl", "control"),
    ("xcore", "bias_core"),
    ("xbias", "bias_cascode"),
    ("xn1", "node1"),
    ("xn2", "node2"),
    ("xn3", "node3"),
    ("xbuf", "buffer"),
)

# bias core port, the line it feeds, and the cell whose diode sinks it
LINES = (
    ("ibias1", "ibn", "bias_cascode"),
    ("ibias2", "icn", "bias_cascode"),
    ("ibias3", "isr", "bias_cascode"),
    ("ibias4", "icm", "bias_cascode"),
    ("ibias5", "ibn", "bias_cascode"),
    ("ibias6", "ibuf", "buffer"),
)


def spread(values):
    return statistics.mean(values), statistics.stdev(values)


def current_text(value):
    return f"{value:.1f}" if abs(value) >= 0.1 else f"{value:.2g}"


def rejection_table(spec):
    runs = bench_runs(spec, "psrr")
    lines = [
        "| Corner | Ripple | Nominal (dB) | Mean (dB) | Sigma (dB) | Worst sample (dB) | Common mode, nominal (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    worst = {}
    common = {}
    for corner in REJECTION_CORNERS:
        for name, label in FREQUENCIES:
            key = f"psrr_{name}_db"
            nominal = figure(runs, corner, key)
            values = samples(runs, corner, key, SAMPLES)
            mean, sigma = spread(values)
            worst[corner, name] = min(values)
            common[corner, name] = figure(runs, corner, f"psrr_cm_{name}_db")
            lines.append(
                f"| {corner} | {label} | {nominal:.1f} | {mean:.1f} | {sigma:.1f} | {min(values):.1f} | {common[corner, name]:.1f} |")
    return "\n".join(lines), worst, common


def power_table(spec):
    runs = bench_runs(spec, "power")
    nominal = figure(runs, "tt", "supply_mw")
    values = samples(runs, "tt", "supply_mw", SAMPLES)
    mean, sigma = spread(values)
    above = sum(value > POWER_LIMIT_MW for value in values)
    lines = [
        "| Corner | Nominal (mW) | Mean (mW) | Sigma (mW) | Nominal + 3 sigma (mW) | Lowest (mW) "
        "| Highest (mW) | Samples above 1.2 mW |",
        "|---|---|---|---|---|---|---|---|",
        f"| tt | {nominal:.3f} | {mean:.3f} | {sigma:.4f} | {nominal + 3 * sigma:.3f} | {min(values):.3f} "
        f"| {max(values):.3f} | {above} of {SAMPLES} |",
    ]
    return "\n".join(lines), nominal, sigma


def block_tables(spec):
    runs = bench_runs(spec, "block_currents")
    drawn = {cell: figure(runs, "tt", f"{cell}_ua") for _, cell in BLOCKS}
    line_current = {port: figure(runs, "tt", f"{port}_ua") for port, _, _ in LINES}
    total = figure(runs, "tt", "total_ua")
    supply_mw = figure(runs, "tt", "supply_mw")

    # each line counted in the cell that sinks it rather than in the core that sources it
    sunk = dict(drawn)
    for port, _, cell in LINES:
        sunk["bias_core"] -= line_current[port]
        sunk[cell] += line_current[port]

    blocks = [
        "| Instance | Cell | From vdd (uA) | Share (%) | Lines counted where sunk (uA) | Share (%) |",
        "|---|---|---|---|---|---|",
    ]
    for instance, cell in BLOCKS:
        blocks.append(
            f"| {instance} | {cell} | {current_text(drawn[cell])} | {100 * drawn[cell] / total:.1f} "
            f"| {current_text(sunk[cell])} | {100 * sunk[cell] / total:.1f} |")
    blocks.append(f"| sum | | {sum(drawn.values()):.1f} | {100 * sum(drawn.values()) / total:.1f} "
                  f"| {sum(sunk.values()):.1f} | {100 * sum(sunk.values()) / total:.1f} |")
    blocks.append(f"| vdd source | | {total:.1f} | 100.0 | {total:.1f} | 100.0 |")

    lines = [
        "| Core port | Line | Sunk in | Current (uA) |",
        "|---|---|---|---|",
    ]
    for port, net, cell in LINES:
        lines.append(f"| {port} | {net} | {cell} | {current_text(line_current[port])} |")
    lines.append(f"| sum | | | {sum(line_current.values()):.1f} |")
    return "\n".join(blocks), "\n".join(lines), sum(drawn.values()), supply_mw, sum(line_current.values())


def section(spec_folder, command):
    rejection, worst, common_mode = rejection_table(spec_folder)
    power, nominal_mw, sigma_mw = power_table(spec_folder)
    blocks, lines, block_sum, block_mw, line_sum = block_tables(spec_folder)
    lowest = min(worst, key=worst.get)
    common = common_mode["tt", "4mhz"]
    if common < 0:
        common_text = f"Near the cutoff the output common mode moves more than the supply ({common:.1f} dB at 4 MHz at tt)"
    else:
        common_text = f"The output common mode rejects the supply by only {common:.1f} dB at 4 MHz at tt"
    verdict = "stays inside" if nominal_mw + 3 * sigma_mw <= POWER_LIMIT_MW else "exceeds"

    return f"""## Supply

The tables of this section come from one run, `{command}`, with 30 fixed-seed mismatch samples
wherever the tables give a mean or a sigma.

### Supply rejection

The psrr testbench holds both inputs at 0.9 V through 1 kohm a side, loads each output with 1 pF
and puts 1 V of ac ripple on vdd about the running operating point. The en and pd pins keep their
own quiet sources. The rejection is 20 log10 of the vdd ripple over the differential output ripple,
v(outp) - v(outn), and because the passband gain is close to 0 dB it is also the rejection referred
to the input below the cutoff. The common-mode column is the same ratio for (v(outp) + v(outn)) / 2,
where a negative figure means that the output common mode moves more than the supply. A figure is
refused unless the ready and release flags sit above 0.9 of vdd at the operating point.

{rejection}

On nominal devices only node1's extraction is unbalanced, so the mismatch samples set the
differential rejection. {common_text}, and mismatch turns part of that common-mode ripple into a
differential signal. The lowest sample reads {worst[lowest]:.1f} dB at {lowest[0]}, with the ripple at
{dict(FREQUENCIES)[lowest[1]]}.

### Supply power over mismatch

The power testbench averages the power that vdd delivers from 2 to 3 us, with the filter running
and its input quiet. The specification limits the supply power to 1.2 mW at the typical corner.

{power}

The specification's row judges the nominal part only. The nominal figure plus three sigma of the
samples, {nominal_mw + 3 * sigma_mw:.3f} mW, {verdict} the same 1.2 mW.

### Supply current by block

The block_currents testbench is a copy of the top cell with a 0 V ammeter in the supply of every
block and in each bias line that leaves the bias core, with the input and load of the power
testbench. The currents are averaged from 2 to 3 us at tt. The bias core sources the bias lines and
diodes in bias_cascode and buffer sink them, so the bias core's current from vdd includes the
{line_sum:.1f} uA that flow on into those two blocks. The last two columns of the first table
count each line in the block that sinks it. The ladder and the wire loads draw no supply current.

{blocks}

{lines}

The blocks add up to {block_sum:.1f} uA, which the testbench reads as {block_mw:.4f} mW delivered by
vdd. The power testbench reads {nominal_mw:.4f} mW at tt.
"""
