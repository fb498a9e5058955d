"""Sections on distortion and the input common-mode range, from a characterise/distortion.toml run."""

import re

from runs import RunError, bench_runs, figure, spec_bounds

CORNERS = ("tt", "ss", "ff", "ss_hot", "ff_cold")
LEVELS = (0.0, 0.05, 0.1)
AMPLITUDES = (0.1, 0.2, 0.3, 0.4)
CM_CORNERS = CORNERS
COMMON_MODES = tuple(round(0.6 + 0.05 * step, 2) for step in range(13))

PARAMETER = re.compile(r"([a-z]+)_([-+0-9.e]+)")


def parameters(name, corner):
    """{parameter: value} of a run folder such as tt_amplitude_0.2_level_0, or None for another corner."""
    if not name.startswith(corner + "_"):
        return None
    rest = name[len(corner) + 1:]
    pairs = rest.split("_")
    if len(pairs) % 2:
        return None
    found = {}
    for key, value in zip(pairs[::2], pairs[1::2]):
        if not PARAMETER.fullmatch(f"{key}_{value}"):
            return None
        found[key] = float(value)
    return found


def run_at(runs, corner, **wanted):
    matches = []
    for name in runs:
        found = parameters(name, corner)
        if found is not None and found.keys() == wanted.keys() and all(
                abs(found[key] - value) < 1e-9 for key, value in wanted.items()):
            matches.append(name)
    if len(matches) != 1:
        where = ", ".join(f"{key} = {value:g}" for key, value in wanted.items())
        raise RunError(f"{len(matches)} runs at {corner} with {where}; expected one")
    return matches[0]


def crossing(amplitudes, thd, limit):
    """Largest amplitude with THD at the limit, linear in dB between the bracketing points."""
    if thd[0] > limit:
        return f"<{amplitudes[0] * 1e3:.0f}"
    for k in range(1, len(amplitudes)):
        if thd[k] > limit:
            fraction = (limit - thd[k - 1]) / (thd[k] - thd[k - 1])
            amplitude = amplitudes[k - 1] + fraction * (amplitudes[k] - amplitudes[k - 1])
            return f"{amplitude * 1e3:.0f} (interpolated)"
    return f">{amplitudes[-1] * 1e3:.0f}"


def level_section(runs, command):
    lines = [
        "| Corner | Level (mV) | THD (dB) | HD2 (dB) | HD3 (dB) | Output level shift (mV) |",
        "|---|---|---|---|---|---|",
    ]
    worst_thd = worst_shift = None
    for corner in CORNERS:
        for level in LEVELS:
            run = run_at(runs, corner, level=level)
            values = {name: figure(runs, run, name) for name in ("thd_db", "hd2_db", "hd3_db", "dc_shift_mv")}
            if worst_thd is None or values["thd_db"] > worst_thd[0]["thd_db"]:
                worst_thd = (values, corner, level)
            if worst_shift is None or abs(values["dc_shift_mv"]) > abs(worst_shift[0]["dc_shift_mv"]):
                worst_shift = (values, corner, level)
            lines.append(
                f"| {corner} | {level * 1e3:.0f} | {values['thd_db']:.1f} | {values['hd2_db']:.1f} "
                f"| {values['hd3_db']:.1f} | {round(values['dc_shift_mv'], 3) + 0.0:+.3f} |")

    (thd, thd_corner, thd_level), (shift, shift_corner, shift_level) = worst_thd, worst_shift
    worst = (
        f"The worst THD is {thd['thd_db']:.1f} dB ({thd_corner}, {thd_level * 1e3:.0f} mV level), where HD2 "
        f"reads {thd['hd2_db']:.1f} dB and HD3 {thd['hd3_db']:.1f} dB. The largest output level shift is "
        f"{shift['dc_shift_mv']:+.3f} mV ({shift_corner}, {shift_level * 1e3:.0f} mV level). The 100 mV "
        f"case is judged by the thd_dc_level row.")
    return f"""## THD against DC level

The thd_level testbench applies the thd row's tone (100 mVpp differential at 500 kHz, 0.9 V common
mode, 1 kohm a side) on a differential DC level, and then repeats the 10 us transient with the tone
off. THD and the second (HD2) and third (HD3) harmonics are taken against the fundamental over the
last four periods. The output level shift is the mean differential output over those periods with
the tone on, less the mean with it off. Run: `{command}`.

{chr(10).join(lines)}

{worst}
"""


def amplitude_section(runs, command, thd_limit):
    lines = [
        "| Corner | Amplitude (mVpp) | THD (dB) | HD2 (dB) | HD3 (dB) |",
        "|---|---|---|---|---|",
    ]
    largest = [f"| Corner | Largest amplitude at {thd_limit:g} dB THD (mVpp) |", "|---|---|"]
    for corner in CORNERS:
        thd = []
        for amplitude in AMPLITUDES:
            run = run_at(runs, corner, amplitude=amplitude, level=0.0)
            values = [figure(runs, run, name) for name in ("thd_db", "hd2_db", "hd3_db")]
            thd.append(values[0])
            lines.append(f"| {corner} | {amplitude * 1e3:.0f} | " + " | ".join(f"{v:.1f}" for v in values) + " |")
        largest.append(f"| {corner} | {crossing(AMPLITUDES, thd, thd_limit)} |")

    return f"""## THD against amplitude

The same testbench at zero DC level steps the differential amplitude of the 500 kHz tone from
100 to 400 mVpp. Run: `{command}`.

{chr(10).join(lines)}

The largest amplitude is interpolated linearly in dB between the two amplitudes that bracket
{thd_limit:g} dB. A bound such as >400 means that {thd_limit:g} dB was not crossed inside the sweep.

{chr(10).join(largest)}
"""


def common_mode_section(spec, command, bounds):
    ac = bench_runs(spec, "ac")
    thd = bench_runs(spec, "thd")
    tables = []
    missed_at = {vcm: [] for vcm in COMMON_MODES}
    for corner in CM_CORNERS:
        lines = [
            f"| Input common mode at {corner} (V) | -3 dB frequency (MHz) | DC gain (dB) | THD (dB) | Rows |",
            "|---|---|---|---|---|",
        ]
        for vcm in COMMON_MODES:
            response = run_at(ac, corner, vcm=vcm)
            values = {
                "f3db": figure(ac, response, "f3db_mhz"),
                "dc_gain": figure(ac, response, "dc_gain_db"),
                "thd": figure(thd, run_at(thd, corner, vcm=vcm), "thd_db"),
            }
            missed = [name for name, value in values.items() if not bounds[name][0] <= value <= bounds[name][1]]
            missed_at[vcm] += [(name, corner) for name in missed]
            lines.append(
                f"| {vcm:.2f} | {values['f3db']:.3f} | {values['dc_gain']:+.3f} | {values['thd']:.1f} "
                f"| {'held' if not missed else 'missed: ' + ', '.join(missed)} |")
        tables.append("\n".join(lines))

    summary = common_mode_summary(missed_at)
    joined = "\n\n".join(tables)
    rule = (f"A row holds when the -3 dB frequency lies from {bounds['f3db'][0]:g} to {bounds['f3db'][1]:g} MHz, "
            f"the DC gain from {bounds['dc_gain'][0]:g} to {bounds['dc_gain'][1]:g} dB and THD is at most "
            f"{bounds['thd'][1]:g} dB.")
    return f"""## Input common-mode range

The ac and thd testbenches of the binding rows are run with the input common mode stepped from 0.6
to 1.2 V in 50 mV steps, at the five locked corners. {rule} Run: `{command}`.

{joined}

{summary}
"""


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def misses(missed):
    rows = {}
    for name, corner in missed:
        rows.setdefault(name, []).append(corner)
    return words([f"the {name} row misses at {words(corners)}" for name, corners in rows.items()])


def common_mode_summary(missed_at):
    if missed_at[0.9]:
        return f"At 0.9 V {misses(missed_at[0.9])}, so the sweep shows no range."
    low = high = COMMON_MODES.index(0.9)
    while low > 0 and not missed_at[COMMON_MODES[low - 1]]:
        low -= 1
    while high < len(COMMON_MODES) - 1 and not missed_at[COMMON_MODES[high + 1]]:
        high += 1

    ends = []
    for inside, outside, word in ((low, low - 1, "Below"), (high, high + 1, "Above")):
        if 0 <= outside < len(COMMON_MODES):
            ends.append(f"{word} it, at {COMMON_MODES[outside]:.2f} V, {misses(missed_at[COMMON_MODES[outside]])}.")
        else:
            ends.append(f"The sweep ends at {COMMON_MODES[inside]:.2f} V with every row held, so the range "
                        f"reaches at least that far.")
    return (f"Every row holds at all five corners for an input common mode from {COMMON_MODES[low]:.2f} to "
            f"{COMMON_MODES[high]:.2f} V, resolved to the 50 mV steps of the sweep. " + " ".join(ends))


def section(spec_folder, command):
    bounds = spec_bounds(("f3db", "dc_gain", "thd"))
    runs = bench_runs(spec_folder, "thd_level")
    return "\n".join((
        level_section(runs, command),
        amplitude_section(runs, command, bounds["thd"][1]),
        common_mode_section(spec_folder, command, bounds),
    ))
