import math

import numpy as np
import pytest

from lpf3 import measure
from lpf3.measure import MeasurementError


def first_order(frequency, dc=2.0, corner=4e6):
    return dc / (1 + 1j * frequency / corner)


def sweep(start, stop, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


# gain

def test_gain_db():
    assert measure.gain_db(np.array([10.0, 0.1j, -1.0])) == pytest.approx([20.0, -20.0, 0.0])


def test_first_order_response():
    frequency = sweep(1e3, 1e9)
    h = first_order(frequency)

    dc = 20 * math.log10(2 / abs(1 + 1j * 1e3 / 4e6))
    at_12mhz = 20 * math.log10(2 / abs(1 + 3j))
    assert measure.dc_gain_db(frequency, h) == pytest.approx(dc, abs=1e-9)
    assert measure.gain_db_at(frequency, h, 12e6) == pytest.approx(at_12mhz, abs=1e-3)
    assert measure.rejection_db(frequency, h, 12e6) == pytest.approx(dc - at_12mhz, abs=1e-3)
    assert measure.f3db(frequency, h) == pytest.approx(4e6, rel=1e-4)


def test_descending_sweep():
    frequency = sweep(1e3, 1e9)[::-1]
    h = first_order(frequency)
    assert measure.f3db(frequency, h) == pytest.approx(4e6, rel=1e-4)
    assert measure.dc_gain_db(frequency, h) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_f3db_after_a_peak():
    q, natural = 2.0, 1e6
    frequency = sweep(1e3, 1e8)
    x = frequency / natural
    h = 1 / (1 - x**2 + 1j * x / q)

    # |h|^2 = 1/2 gives u^2 - (2 - 1/q^2) u - 1 = 0 with u = (f/natural)^2
    b = 2 - 1 / q**2
    expected = natural * math.sqrt((b + math.sqrt(b**2 + 4)) / 2)
    assert measure.gain_db(h).max() > 6
    assert measure.f3db(frequency, h) == pytest.approx(expected, rel=1e-3)


def test_f3db_never_reached():
    frequency = sweep(1e3, 1e6)
    with pytest.raises(MeasurementError, match="never falls 3.0103 dB"):
        measure.f3db(frequency, first_order(frequency))


def test_gain_outside_sweep():
    frequency = sweep(1e3, 1e7)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.gain_db_at(frequency, first_order(frequency), 12e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.rejection_db(frequency, first_order(frequency), 500.0)


def test_sweep_end_a_few_ulps_short():
    frequency = sweep(1e3, 12e6)
    frequency[-1] *= 1 - 4e-16
    h = first_order(frequency)
    assert measure.gain_db_at(frequency, h, 12e6) == pytest.approx(measure.gain_db(h[-1]), abs=1e-9)


# phase margin

def two_pole_margin(dc, pole1, pole2):
    # (1 + u/p1^2)(1 + u/p2^2) = dc^2 with u = f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - dc**2
    crossing = math.sqrt((-b + math.sqrt(b**2 - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def test_phase_margin_two_poles():
    frequency = sweep(1, 1e10, per_decade=50)
    s = 1j * frequency
    loop_gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))

    expected = two_pole_margin(1000, 1e3, 1e6)
    assert 45 < expected < 60
    assert measure.phase_margin_deg(frequency, loop_gain) == pytest.approx(expected, abs=0.05)


def test_phase_margin_negative_for_unstable_loop():
    frequency = sweep(1, 1e9, per_decade=50)
    loop_gain = 100 / (1 + 1j * frequency / 1e5) ** 3

    # (1 + u^2)^(3/2) = 100 with u = f/1e5
    u = math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(u))
    assert expected < -50
    assert measure.phase_margin_deg(frequency, loop_gain) == pytest.approx(expected, abs=0.05)


def test_phase_margin_without_crossing():
    frequency = sweep(1, 1e6)
    with pytest.raises(MeasurementError, match="never crosses 1"):
        measure.phase_margin_deg(frequency, 1000 / (1 + 1j * frequency / 1e4))
    with pytest.raises(MeasurementError, match="already below 1"):
        measure.phase_margin_deg(frequency, 0.5 / (1 + 1j * frequency / 1e2))


# tones

def test_tone_of_pure_sine_with_offset(uneven_time):
    f = 1e6
    time = uneven_time(10 / f, 4000)
    x = 0.3 + 0.2 * np.cos(2 * np.pi * f * time + 0.7)

    amplitude, phase = measure.tone(time, x, f, periods=8)
    assert amplitude == pytest.approx(0.2, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-4)

    amplitude, phase = measure.tone(time, -x, f, periods=8)
    assert phase == pytest.approx(0.7 - np.pi, abs=1e-4)


def test_tone_ignores_other_whole_period_tone(uneven_time):
    time = uneven_time(3e-6, 20000)
    x = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.05 * np.sin(2 * np.pi * 12e6 * time)

    assert measure.tone(time, x, 1e6, periods=2)[0] == pytest.approx(0.1, rel=1e-4)
    assert measure.tone(time, x, 12e6, periods=24)[0] == pytest.approx(0.05, rel=1e-3)


def test_tone_needs_whole_periods_in_record(uneven_time):
    time = uneven_time(3e-6, 1000)
    with pytest.raises(MeasurementError, match="shorter than 4 periods"):
        measure.tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, periods=4)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, periods=1.5)


@pytest.mark.parametrize(
    "harmonics, expected",
    [
        ({2: 0.01}, -40.0),
        ({2: 0.01, 3: 0.005}, 20 * math.log10(math.hypot(0.01, 0.005))),
        ({3: 0.001, 9: 0.001}, 20 * math.log10(math.hypot(0.001, 0.001))),
    ],
)
def test_thd(harmonics, expected, uneven_time):
    f0 = 500e3
    time = uneven_time(10 / f0, 20000)
    x = 0.9 + np.sin(2 * np.pi * f0 * time)
    for k, amplitude in harmonics.items():
        x += amplitude * np.sin(2 * np.pi * k * f0 * time + 0.3 * k)
    assert measure.thd_db(time, x, f0, periods=5) == pytest.approx(expected, abs=0.02)


def test_thd_counts_only_requested_harmonics(uneven_time):
    f0 = 500e3
    time = uneven_time(10 / f0, 20000)
    x = np.sin(2 * np.pi * f0 * time) + 0.01 * np.sin(4 * np.pi * f0 * time) + 0.1 * np.sin(8 * np.pi * f0 * time)
    assert measure.thd_db(time, x, f0, periods=5, harmonics=3) == pytest.approx(-40.0, abs=0.02)


# settling

def test_settling_of_exponential(uneven_time):
    start, tau = 1e-6, 1e-6
    time = uneven_time(20e-6, 5000)
    x = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)

    assert measure.settling_time(time, x, start, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert measure.settling_time(time, x, start, 1.0, 0.05) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settling_from_above(uneven_time):
    tau = 2e-6
    time = uneven_time(40e-6, 5000)
    x = 1 + 0.5 * np.exp(-time / tau)
    assert measure.settling_time(time, x, 0.0, 1.0, 0.01) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settling_counts_last_exit():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    x = np.array([0.0, 1.0, 1.5, 1.0, 1.0, 1.0])
    assert measure.settling_time(time, x, 0.0, 1.0, 0.1) == pytest.approx(2.8)
    assert measure.settling_time(time, x, 0.5, 1.0, 0.1) == pytest.approx(2.3)


def test_settled_throughout():
    time = np.linspace(0, 1, 11)
    assert measure.settling_time(time, np.full(11, 1.001), 0.2, 1.0, 0.01) == 0.0


def test_never_settles():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="never settles"):
        measure.settling_time(time, time, 0.0, 0.5, 0.01)


# averages and noise

def test_mean_is_time_weighted():
    # 1 mA on many short steps, then 0 on few long steps
    time = np.concatenate((np.linspace(0, 5, 1001), [5.001, 7.5, 10]))
    x = np.concatenate((np.full(1001, 1e-3), [0.0, 0.0, 0.0]))
    assert measure.mean_between(time, x, 0, 10) == pytest.approx(1e-3 * 5.0005 / 10, rel=1e-9)


def test_mean_of_ramp_between_samples(uneven_time):
    time = uneven_time(10, 37)
    assert measure.mean_between(time, 3 * time, 2.05, 6.3) == pytest.approx(3 * (2.05 + 6.3) / 2, rel=1e-12)


def test_mean_window_outside_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.mean_between(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError, match="empty"):
        measure.mean_between(time, time, 0.6, 0.5)


def test_noise_of_flat_density():
    frequency = sweep(100, 1e8, per_decade=10)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(4e6 - 1e3)
    assert measure.integrated_noise(frequency, density, 1e3, 4e6) == pytest.approx(expected, rel=1e-12)


def test_noise_of_rising_density():
    frequency = sweep(100, 1e8, per_decade=10)
    density = 1e-9 * np.sqrt(frequency)
    expected = 1e-9 * math.sqrt((4e6**2 - 1e3**2) / 2)
    assert measure.integrated_noise(frequency, density, 1e3, 4e6) == pytest.approx(expected, rel=1e-12)


def test_noise_band_outside_sweep():
    frequency = sweep(1e4, 1e8, per_decade=10)
    with pytest.raises(MeasurementError, match="band start 1000 lies outside the sweep"):
        measure.integrated_noise(frequency, np.ones(frequency.size), 1e3, 4e6)


# worst value

@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_either_order(order):
    values = list({"fwd_a": 0.12, "fwd_b": 0.31, "fwd_c": -0.2}.items())[::order]
    assert measure.largest(dict(values)) == ("fwd_b", 0.31)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_arrays(order):
    values = list({"fwd_a": np.array([0.0, 0.25, 0.1]), "fwd_b": np.array([0.2, 0.2])}.items())[::order]
    assert measure.largest(dict(values)) == ("fwd_a", 0.25)


def test_largest_all_negative():
    assert measure.largest({"fwd_a": [-0.3, -0.5], "fwd_b": [-0.1]}) == ("fwd_b", -0.1)


def test_largest_of_nothing():
    with pytest.raises(MeasurementError, match="no values"):
        measure.largest({})


# model records

def test_group_delay_of_first_order():
    tau = 1 / (2 * np.pi * 1e6)
    frequency = np.logspace(3, 8, 2001)
    h = 1 / (1 + 2j * np.pi * frequency * tau)
    for f in (1e4, 1e6):
        expected = tau / (1 + (2 * np.pi * f * tau) ** 2)
        assert measure.group_delay(frequency, h, f) == pytest.approx(expected, rel=1e-3)
    # a lead is a negative delay, not its magnitude
    assert measure.group_delay(frequency, 1 / h, 1e4) == pytest.approx(-tau, rel=1e-3)


def test_overshoot_of_second_order_step():
    zeta, wn = 0.5, 2 * np.pi * 1e6
    time = np.linspace(0, 5e-6, 20001)
    wd = wn * np.sqrt(1 - zeta**2)
    x = 0.2 + 0.1 * (1 - np.exp(-zeta * wn * time) * (np.cos(wd * time) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * time)))
    expected = 100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(time, x, 0.2, 0.3) == pytest.approx(expected, rel=1e-3)
    # a falling step is measured the same way
    assert measure.overshoot_pct(time, 0.5 - x, 0.3, 0.2) == pytest.approx(expected, rel=1e-3)


def test_ramp_and_tone(uneven_time):
    time = uneven_time(100e-6, 40000)
    x = 0.01 + 500 * time + 0.003 * np.cos(2 * np.pi * 1e6 * time + 0.4)
    a, b, amplitude = measure.ramp_and_tone(time, x, 1e6, 20e-6, 100e-6)
    assert a == pytest.approx(0.01, abs=1e-5)
    assert b == pytest.approx(500, rel=1e-3)
    assert amplitude == pytest.approx(0.003, rel=1e-3)


def test_records_refuse_flat_step():
    with pytest.raises(measure.MeasurementError, match="no height"):
        measure.overshoot_pct([0, 1e-6, 2e-6], [0.1, 0.1, 0.1], 0.1, 0.1)
