"""Section on the input-referred noise by device group, from a characterise/noise.toml run."""

import csv
from pathlib import Path

from runs import LIMITS, RunError, bench_runs, figure, spec_bounds

CORNERS = ("tt", "ss", "ff", "ss_hot", "ff_cold", "ff_rc_high_hot")
LARGEST = 12

# group of the run's --group options, its name in the tables and its instances
GROUPS = (
    ("node1_input_pair", "Node 1 input pair", "xn1.xin: xa1, xa2, xb1, xb2"),
    ("node1_feedback_pairs", "Node 1 termination and gyrator pairs", "xn1.xterm, xn1.xgyr: xa, xb"),
    ("node1_tails", "Node 1 pair tails", "xn1.xin, xn1.xterm, xn1.xgyr: xta, xtb"),
    ("node1_fold_sources", "Node 1 fold sources", "xn1.xin, xn1.xterm, xn1.xgyr: xsp, xsn; xn1.xfold: xbp, xbn"),
    ("node1_sinks", "Node 1 sinks", "xn1.xfold: xsp1 to xsp4, xsn1 to xsn4"),
    ("node2_pairs", "Node 2 pairs", "xn2.xfwd, xn2.xback: xa, xb"),
    ("node2_tails", "Node 2 pair tails", "xn2.xfwd, xn2.xback: xta, xtb"),
    ("node2_fold_sources", "Node 2 fold sources", "xn2.xfwd, xn2.xback: xsp, xsn; xn2.xfold: xbp, xbn"),
    ("node2_sinks", "Node 2 sinks", "xn2.xfold: xsp1 to xsp4, xsn1 to xsn4"),
    ("node3_pairs", "Node 3 pairs", "xn3.xfwd, xn3.xterm: xa, xb"),
    ("node3_tails", "Node 3 pair tails", "xn3.xfwd, xn3.xterm: xta, xtb"),
    ("node3_fold_sources", "Node 3 fold sources", "xn3.xfwd, xn3.xterm: xsp, xsn; xn3.xfold: xbp, xbn"),
    ("node3_sinks", "Node 3 sinks", "xn3.xfold: xsp1 to xsp4, xsn1 to xsn4"),
    ("degeneration", "Pair degeneration resistors", "xrd of every pair"),
    ("cascodes", "Fold cascodes", "xfold: xcp, xcn, xnp, xnn of every node"),
    ("cmfb", "Common-mode amplifiers", "xcm of every node"),
    ("body_drive", "Body-drive amplifiers", "xap, xan, xbnp, xbnn of every node"),
    ("ladder_resistors", "Ladder series resistors", "xladder: xr1p to xr3n"),
    ("buffer", "Output buffer", "xbuf"),
    ("bias", "Bias core, bias lines and control", "xcore, xbias, xctl"),
    ("source_resistors", "Testbench source resistors", "rsp, rsn, 1 kohm each"),
    ("off_devices", "Off devices", "power-down pulls, preset switches and node 1's layout dummies"),
)


def noise_limit():
    limit = spec_bounds(("noise",))["noise"][1]
    if limit == float("inf"):
        raise RunError(f"{LIMITS} has no noise row with a max")
    return limit


def share_text(value):
    return f"{value:.1f}" if value >= 0.05 else "<0.1"


def group_tables(runs):
    head = "| Group | Instances | " + " | ".join(CORNERS) + " |"
    rule = "|---|---|" + "---|" * len(CORNERS)
    shares, flicker = [head, rule], [head, rule]
    sums = {corner: 0.0 for corner in CORNERS}
    for name, label, instances in GROUPS:
        values = [figure(runs, corner, f"{name}_pct") for corner in CORNERS]
        parts = [figure(runs, corner, f"{name}_flicker_pct") for corner in CORNERS]
        for corner, value in zip(CORNERS, values):
            sums[corner] += value
        shares.append(f"| {label} | {instances} | " + " | ".join(share_text(value) for value in values) + " |")
        flicker.append(f"| {label} | {instances} | " + " | ".join(f"{part:.0f}" for part in parts) + " |")
    shares.append("| Sum of the groups (%) | | " + " | ".join(f"{sums[corner]:.1f}" for corner in CORNERS) + " |")
    shares.append("| Total (uVrms) | | " + " | ".join(
        f"{figure(runs, corner, 'total_uvrms'):.1f}" for corner in CORNERS) + " |")
    return "\n".join(shares), "\n".join(flicker)


def devices(spec, corner):
    path = Path(spec) / "noise_shares" / corner / "noise_devices.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing, so the run or its post failed")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise RunError(f"{path} holds no device")
    return rows


def device_table(spec, corner):
    labels = {name: label for name, label, _ in GROUPS}
    lines = [
        "| Device | Group | Kit cell | W/L (um) | Noise (uVrms) | Share (%) | Flicker part (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in devices(spec, corner)[:LARGEST]:
        if row["group"] not in labels:
            raise RunError(f"{corner}: device {row['device']} is in group {row['group']}, which no table row names")
        size = f"{row['w_um']}/{row['l_um']}" if row["w_um"] else f"l={row['l_um']}"
        name = row["device"] if row["netlist"] == row["device"] else f"{row['device']} ({row['netlist']})"
        lines.append(
            f"| {name} | {labels[row['group']]} | {row['model']} | {size} "
            f"| {float(row['uvrms']):.1f} | {float(row['share_pct']):.2f} | {float(row['flicker_pct']):.0f} |")
    return "\n".join(lines)


def section(spec, command):
    runs = bench_runs(spec, "noise_shares")
    limit = noise_limit()
    shares, flicker = group_tables(runs)
    totals = {corner: figure(runs, corner, "total_uvrms") for corner in CORNERS}
    worst = max(CORNERS, key=totals.get)
    labels = {name: label for name, label, _ in GROUPS}
    ranked = sorted(labels, key=lambda name: -figure(runs, worst, f"{name}_pct"))[:3]
    named = [f"{labels[name].lower()} ({figure(runs, worst, f'{name}_pct'):.1f}%)" for name in ranked]
    largest = f"{', '.join(named[:-1])} and {named[-1]}"
    kinds = {kind: sum(figure(runs, worst, f"node{node}_{kind}_pct") for node in (1, 2, 3))
             for kind in ("fold_sources", "sinks")}
    pairs = sum(figure(runs, worst, f"{name}_pct") for name in ("node1_input_pair", "node1_feedback_pairs",
                                                                 "node2_pairs", "node3_pairs"))
    if totals[worst] > limit:
        cut = (1 - (limit / totals[worst]) ** 2) * 100
        verdict = f"above the limit of {limit:g} uVrms, which {cut:.2f}% less noise power would meet"
    else:
        verdict = f"within the limit of {limit:g} uVrms"

    return f"""## Noise by device group

The noise_shares testbench is the noise row's testbench (one differential source, 1 kohm a side,
1 pF loads, the same operating point and sweep) with ngspice keeping the noise density of every
device. Each device's density is referred to the input by the ratio of inoise_spectrum to
onoise_spectrum at each frequency, the gain that the noise row uses, and its power is integrated
from 1 kHz to 4 MHz. A share is the part of the input-referred noise power, so the shares of all
devices add up to the total, and a run is refused unless they do so within 1%. Devices are grouped
by their path in the schematic. Each of node1's extracted devices takes the name of the schematic
device with the same kit cell, size and nets. The layout's dummies have none and count as off
devices. The corners are the five locked corners and ff_rc_high_hot, a crossing of the
specification's ranges. Run: `{command}`.

### Share of the noise power (%)

{shares}

The highest total is {totals[worst]:.1f} uVrms at {worst},
{verdict}.
There the largest groups are {largest}.
Over the three nodes the fold sources carry {kinds['fold_sources']:.1f}% of the power, the sinks
{kinds['sinks']:.1f}% and the pairs {pairs:.1f}%.

### Flicker part of each group's noise (%)

The part of a group's own noise power that comes from the flicker generators of its devices. The
rest is thermal noise.

{flicker}

### Largest devices at {worst}

The {LARGEST} devices with the most noise at {worst}. An extracted device of node1 is named by
its schematic path, with its name in the extraction in brackets.

{device_table(spec, worst)}
"""
