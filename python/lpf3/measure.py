"""Measurements on ngspice waveforms: frequency responses, tones, settling and noise."""

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

HALF_POWER_DB = 10 * np.log10(2)

# ngspice sweep ends can miss their nominal value by a few ulps
_EDGE_TOLERANCE = 1e-9


class MeasurementError(ValueError):
    pass


def gain_db(h):
    return 20 * np.log10(np.abs(h))


def dc_gain_db(frequency, h):
    frequency, h = _sweep(frequency, h)
    return float(gain_db(h[0]))


def gain_db_at(frequency, h, f):
    frequency, h = _sweep(frequency, h)
    f = _inside(f, frequency[0], frequency[-1], "frequency", "sweep")
    return float(np.interp(np.log10(f), np.log10(frequency), gain_db(h)))


def f3db(frequency, h):
    frequency, h = _sweep(frequency, h)
    gain = gain_db(h)
    target = gain[0] - HALF_POWER_DB

    below = np.flatnonzero(gain < target)
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls {HALF_POWER_DB:.4f} dB below its DC value "
            f"(lowest is {gain.min() - gain[0]:.3f} dB at {frequency[gain.argmin()]:.4g} Hz)"
        )
    k = below[0]
    return _log_crossing(frequency, gain, k, target)


def rejection_db(frequency, h, f):
    return dc_gain_db(frequency, h) - gain_db_at(frequency, h, f)


def phase_margin_deg(frequency, loop_gain):
    frequency, loop_gain = _sweep(frequency, loop_gain)
    magnitude = gain_db(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    if magnitude[0] < 0:
        raise MeasurementError(
            f"loop gain is already below 1 at the lowest frequency ({magnitude[0]:.2f} dB)"
        )
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0:
        raise MeasurementError(
            f"loop gain never crosses 1 (lowest is {magnitude.min():.2f} dB at {frequency[-1]:.4g} Hz)"
        )
    k = below[0]

    crossing = _log_crossing(frequency, magnitude, k, 0.0)
    fraction = np.log(crossing / frequency[k - 1]) / np.log(frequency[k] / frequency[k - 1])
    return float(180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]))


def double_injection_loop_gain(v_drive, v_load, i_load, injected=1.0):
    """Loop gain at a break from one voltage-injection and one current-injection run.

    The break is a series voltage source from the drive side to the load side and a current
    source of `injected` amperes into the drive side, each run with the other source at zero.
    v_drive and v_load are the two sides in the voltage run, i_load the current through the
    series source towards the load in the current run. Middlebrook's combination of the two
    ratios is exact for any finite impedance on either side of the break.
    """
    v_drive, v_load, i_load = (np.asarray(x, dtype=complex) for x in (v_drive, v_load, i_load))
    if not v_drive.shape == v_load.shape == i_load.shape or v_drive.ndim != 1:
        raise MeasurementError(
            f"injection runs differ in shape ({v_drive.shape}, {v_load.shape}, {i_load.shape})")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasurementError("an injection run carries no signal to the load side")

    voltage_ratio = -v_drive / v_load
    current_ratio = -(i_load - injected) / i_load
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is not finite at some frequency")
    return gain


# a loop gain must be this close to real at the lowest frequency of its sweep
_DC_PHASE_TOLERANCE_DEG = 10


@dataclass(frozen=True)
class LoopMargins:
    # inf, with no unity frequency, for a loop gain that stays below 1
    phase_margin_deg: float
    unity_hz: float | None
    # inf when the phase never reaches an odd multiple of 180 degrees inside the sweep
    gain_margin_db: float
    phase_crossing_hz: float | None
    # the loop gain is negative at DC
    open_loop_unstable: bool
    # |T| at the lowest frequency of the sweep
    dc_gain_db: float


def loop_margins(frequency, loop_gain):
    """Phase and gain margin of a loop gain T, where the loop closes as 1 + T.

    The phase is followed up from the lowest frequency, where T must be real. A loop gain that
    is positive there starts at 0 degrees. One that is negative there is taken to hold one
    unstable open-loop pole, which the feedback makes stable only by circling -1 once
    anticlockwise, so it starts at -180 degrees and must rise. Either way the phase margin at a
    unity crossing is 180 - |phase|, negative for an unstable loop, and the worst crossing
    counts. The gain margin is the smallest change of |T|, up or down, that puts T on -1 at a
    phase of an odd multiple of 180 degrees, the lowest frequency included.
    """
    frequency, loop_gain = _sweep(frequency, loop_gain)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain is not finite at some frequency")
    magnitude = gain_db(loop_gain)

    start = np.degrees(np.angle(loop_gain[0]))
    open_loop_unstable = bool(abs(start) > 90)
    reference = -180.0 if open_loop_unstable else 0.0
    offset = (start - reference + 180) % 360 - 180
    if abs(offset) > _DC_PHASE_TOLERANCE_DEG:
        raise MeasurementError(
            f"loop gain has a phase of {start:.1f} degrees at the lowest frequency, so the sweep "
            f"starts above the loop's first poles")
    if open_loop_unstable and magnitude[0] < 0:
        raise MeasurementError(
            f"loop gain is negative and below 1 at the lowest frequency ({magnitude[0]:.2f} dB), "
            f"so the loop cannot hold its unstable open-loop pole")
    phase = np.degrees(np.unwrap(np.angle(loop_gain))) - start + reference + offset

    unity = [(f, 180 - abs(p)) for f, p in _crossings(frequency, magnitude, phase, 0.0)]
    if unity:
        unity_hz, phase_margin = min(unity, key=lambda crossing: crossing[1])
    elif magnitude.max() < 0:
        unity_hz, phase_margin = None, np.inf
    else:
        raise MeasurementError(
            f"loop gain stays above 1 over the whole sweep (lowest is {magnitude.min():.2f} dB "
            f"at {frequency[-1]:.4g} Hz)")

    candidates = [(frequency[0], magnitude[0])] if open_loop_unstable else []
    lowest, highest = np.floor(phase.min() / 360) * 360 - 180, phase.max() + 360
    for level in np.arange(lowest, highest, 360):
        candidates += _crossings(frequency, phase, magnitude, level)
    gain_margin, phase_crossing_hz = np.inf, None
    for f, g in candidates:
        if abs(g) < gain_margin:
            gain_margin, phase_crossing_hz = abs(g), float(f)
    return LoopMargins(float(phase_margin), unity_hz, float(gain_margin), phase_crossing_hz,
                       open_loop_unstable, float(magnitude[0]))


def smallest(values: Mapping):
    if not values:
        raise MeasurementError("no values to compare")
    for name, value in values.items():
        if np.isnan(value):
            raise MeasurementError(f"'{name}' is not a number")
    name = min(values, key=values.get)
    return name, float(values[name])


def tone(time, x, f, periods, points_per_period=256):
    """Amplitude and phase in radians of x = A cos(2 pi f t + phase) over the last periods."""
    grid, samples = _last_periods(time, x, f, periods, points_per_period)
    phasor = _phasor(grid, samples, f)
    return float(abs(phasor)), float(np.angle(phasor))


def thd_db(time, x, f0, periods, harmonics=9):
    if harmonics < 2:
        raise MeasurementError(f"THD needs at least the second harmonic, got harmonics={harmonics}")
    grid, samples = _last_periods(time, x, f0, periods, 64 * harmonics)
    amplitude = np.array([abs(_phasor(grid, samples, k * f0)) for k in range(1, harmonics + 1)])
    if amplitude[0] == 0:
        raise MeasurementError(f"no component at the fundamental {f0:.6g} Hz")
    return float(20 * np.log10(np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0]))


def settling_time(time, x, start, final, band):
    time, x = _record(time, x)
    start = _inside(start, time[0], time[-1], "start time", "record")

    # clip the record at start
    after = time > start
    x = np.concatenate(([np.interp(start, time, x)], x[after]))
    time = np.concatenate(([start], time[after]))
    deviation = x - final

    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasurementError(
            f"never settles: ends at {x[-1]:.6g}, outside {final:.6g} +/- {band:.3g}"
        )
    if not outside.any():
        return 0.0

    k = np.flatnonzero(outside)[-1]
    edge = final + np.sign(deviation[k]) * band
    fraction = (edge - x[k]) / (x[k + 1] - x[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start)


def mean_between(time, x, t0, t1):
    time, x = _record(time, x)
    if not t0 < t1:
        raise MeasurementError(f"averaging window [{t0:.6g}, {t1:.6g}] s is empty")
    t0 = _inside(t0, time[0], time[-1], "window start", "record")
    t1 = _inside(t1, time[0], time[-1], "window end", "record")

    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    y = np.concatenate(([np.interp(t0, time, x)], x[inside], [np.interp(t1, time, x)]))
    return float(_trapezoid(t, y) / (t1 - t0))


def integrated_noise(frequency, density, f_low, f_high):
    frequency, density = _sweep(frequency, density)
    if not f_low < f_high:
        raise MeasurementError(f"noise band [{f_low:.6g}, {f_high:.6g}] Hz is empty")
    f_low = _inside(f_low, frequency[0], frequency[-1], "band start", "sweep")
    f_high = _inside(f_high, frequency[0], frequency[-1], "band end", "sweep")

    power = np.abs(density) ** 2
    inside = (frequency > f_low) & (frequency < f_high)
    f = np.concatenate(([f_low], frequency[inside], [f_high]))
    p = np.concatenate(([np.interp(f_low, frequency, power)], power[inside],
                        [np.interp(f_high, frequency, power)]))
    return float(np.sqrt(_trapezoid(f, p)))


def largest(values: Mapping):
    if not values:
        raise MeasurementError("no values to compare")
    peaks = {}
    for name, value in values.items():
        value = np.asarray(value, dtype=float)
        if value.size == 0:
            raise MeasurementError(f"'{name}' holds no values")
        peaks[name] = float(value.max())
        if np.isnan(peaks[name]):
            raise MeasurementError(f"'{name}' holds values that are not numbers")
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


def group_delay(frequency, h, f):
    """-d(phase)/d(omega) at f, from the unwrapped phase of the sweep."""
    frequency, h = _sweep(frequency, h)
    f = _inside(f, frequency[0], frequency[-1], "frequency", "sweep")
    return float(np.interp(np.log10(f), np.log10(frequency), _delay(frequency, h)))


def overshoot_pct(time, x, initial, final):
    time, x = _record(time, x)
    step = final - initial
    if step == 0:
        raise MeasurementError("the step has no height")
    return float(max(0.0, (np.max((x - initial) / step) - 1) * 100))


def ramp_and_tone(time, x, f, t0, t1, points=20000):
    """Least-squares fit of a + b t + A cos(2 pi f t + phase) over [t0, t1]: (a, b, A)."""
    time, x = _record(time, x)
    t0 = _inside(t0, time[0], time[-1], "window start", "record")
    t1 = _inside(t1, time[0], time[-1], "window end", "record")
    grid = np.linspace(t0, t1, points)
    samples = np.interp(grid, time, x)
    w = 2 * np.pi * f
    basis = np.column_stack([np.ones_like(grid), grid, np.cos(w * grid), np.sin(w * grid)])
    (a, b, c, d), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(a), float(b), float(np.hypot(c, d))


def butterworth3(frequency, fc):
    """The ideal third-order Butterworth low-pass with its -3 dB frequency at fc."""
    s = 1j * np.asarray(frequency, dtype=float) / fc
    return 1 / (1 + 2 * s + 2 * s**2 + s**3)


def peaking_db(frequency, h, f_high):
    """Largest gain above the DC value up to f_high, zero for a response that never rises."""
    frequency, h = _sweep(frequency, h)
    f_high = _inside(f_high, frequency[0], frequency[-1], "frequency", "sweep")
    gain = gain_db(h)
    return float(max(0.0, np.max(gain[frequency <= f_high] - gain[0])))


def delay_peak(frequency, h, f_low, f_high):
    """Largest group delay between f_low and f_high, refined by a parabola in log frequency."""
    frequency, h = _sweep(frequency, h)
    f_low = _inside(f_low, frequency[0], frequency[-1], "frequency", "sweep")
    f_high = _inside(f_high, frequency[0], frequency[-1], "frequency", "sweep")
    delay = _delay(frequency, h)

    inside = np.flatnonzero((frequency >= f_low) & (frequency <= f_high))
    if inside.size < 3:
        raise MeasurementError(f"fewer than three points between {f_low:.6g} and {f_high:.6g} Hz")
    k = inside[np.argmax(delay[inside])]
    if k in (inside[0], inside[-1]):
        raise MeasurementError(
            f"group delay peaks at the edge of {f_low:.6g} to {f_high:.6g} Hz, not inside it")
    x = np.log10(frequency[k - 1:k + 2])
    a, b, c = np.polyfit(x - x[1], delay[k - 1:k + 2], 2)
    return float(c - b * b / (4 * a)) if a < 0 else float(delay[k])


def _sweep(frequency, y):
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y)
    if frequency.shape != y.shape or frequency.ndim != 1:
        raise MeasurementError(f"frequency ({frequency.shape}) and data ({y.shape}) differ in shape")
    if frequency.size < 2:
        raise MeasurementError("sweep has fewer than two points")
    if frequency[0] > frequency[-1]:
        frequency, y = frequency[::-1], y[::-1]
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("sweep frequencies are not positive and increasing")
    return frequency, y


def _delay(frequency, h):
    return -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * frequency)


def _record(time, x):
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    if time.shape != x.shape or time.ndim != 1:
        raise MeasurementError(f"time ({time.shape}) and data ({x.shape}) differ in shape")
    if time.size < 2:
        raise MeasurementError("record has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("record time is not increasing")
    return time, x


def _inside(value, low, high, what, span):
    margin = _EDGE_TOLERANCE * max(abs(low), abs(high))
    if value < low - margin or value > high + margin:
        raise MeasurementError(
            f"{what} {value:.6g} lies outside the {span} [{low:.6g}, {high:.6g}]"
        )
    return min(max(value, low), high)


def _trapezoid(x, y):
    return np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)


def _log_crossing(frequency, y, k, target):
    fraction = (y[k - 1] - target) / (y[k - 1] - y[k])
    log_f = np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1])
    return float(10**log_f)


def _crossings(frequency, y, other, level):
    """(frequency, other) wherever y passes level, both linear in log frequency."""
    above = y >= level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = (y[k - 1] - level) / (y[k - 1] - y[k])
        log_f = np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1])
        found.append((float(10**log_f), float(other[k - 1] + fraction * (other[k] - other[k - 1]))))
    return found


def _last_periods(time, x, f, periods, points_per_period):
    time, x = _record(time, x)
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number of at least 1, got {periods}")
    span = periods / f
    start = time[-1] - span
    if start < time[0] - _EDGE_TOLERANCE * span:
        raise MeasurementError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than {periods} periods of {f:.6g} Hz"
        )
    count = int(periods) * points_per_period
    grid = start + span * np.arange(count) / count
    return grid, np.interp(grid, time, x)


def _phasor(grid, samples, f):
    return 2 * np.mean(samples * np.exp(-2j * np.pi * f * grid))
