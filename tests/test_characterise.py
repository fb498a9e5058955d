import numpy as np
import pytest

from lpf3 import measure
from test_post import run

FC = 3.837e6
SWEEP = np.logspace(3, 8, 251)


def third_order(frequency, w0, q):
    """A real pole and a complex pair at the same natural frequency; q = 1 is the Butterworth."""
    s = 1j * frequency / w0
    return 1 / ((1 + s) * (1 + s / q + s**2))


def response_raw(write_raw, h, release=1.8):
    operating_point = ("Operating Point", {"v(vdd)": [1.8], "v(ready)": [1.8], "v(release)": [release]})
    ac = ("AC Analysis", {"frequency": SWEEP.astype(complex), "v(outp)": 0.9 + h / 2, "v(outn)": 0.9 - h / 2})
    return write_raw("ac.raw", [operating_point, ac])


def shape(write_raw, capsys, h, release=1.8):
    raw = response_raw(write_raw, h, release)
    return run(["shape", "--raw", raw, "--running", "v(ready)", "--running", "v(release)"], capsys)


def test_ideal_butterworth_has_no_deviation(write_raw, capsys):
    status, figures, _ = shape(write_raw, capsys, measure.butterworth3(SWEEP, FC))
    assert status == 0
    assert figures["f3db_mhz"] == pytest.approx(FC / 1e6, rel=2e-3)
    # linear interpolation in a sweep of 50 points a decade reads the gain to within 0.005 dB
    for name in ("deviation_half_db", "deviation_0p8_db", "deviation_fc_db"):
        assert figures[name] == pytest.approx(0, abs=5e-3), name
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-9)
    assert figures["delay_excess_pct"] == pytest.approx(0, abs=0.1)

    # the ideal's delay peak is about 2.74 / (2 pi fc)
    assert figures["delay_peak_ns"] == pytest.approx(2.743 / (2 * np.pi * FC) * 1e9, rel=3e-3)


def test_raised_q_peaks_and_delays(write_raw, capsys):
    status, figures, _ = shape(write_raw, capsys, third_order(SWEEP, FC, 1.3))
    assert status == 0
    assert figures["peaking_db"] > 0.5
    assert figures["deviation_0p8_db"] > 0.5
    assert figures["deviation_fc_db"] == pytest.approx(0, abs=0.02)
    assert figures["delay_excess_pct"] > 10


def test_gain_offset_is_taken_out(write_raw, capsys):
    _, ideal, _ = shape(write_raw, capsys, measure.butterworth3(SWEEP, FC))
    _, lower, _ = shape(write_raw, capsys, 0.9 * measure.butterworth3(SWEEP, FC))
    assert lower == pytest.approx(ideal, abs=1e-6)


def test_shape_refused_when_release_is_low(write_raw, capsys):
    status, figures, err = shape(write_raw, capsys, measure.butterworth3(SWEEP, FC), release=0.4)
    assert status == 1 and figures == {}
    assert "v(release)" in err and "not running" in err


def test_delay_peak_at_sweep_edge_is_refused():
    frequency = np.logspace(5, 6, 41)
    with pytest.raises(measure.MeasurementError, match="edge"):
        measure.delay_peak(frequency, measure.butterworth3(frequency, FC), 1e5, 1e6)


# sampling load

def sampled_raw(write_raw, uneven_time, tau, level_tau):
    time = uneven_time(6.5e-6, 60000)
    after = np.clip(time - 5e-6, 0, None)
    difference = 0.1 * (1 - np.exp(-after / tau))
    level = 0.4 + 1.4 * np.exp(-after / level_tau)
    vectors = {"time": time, "v(capp)": level + difference / 2, "v(capn)": level - difference / 2,
               "v(vdd)": np.full(time.size, 1.8), "v(ready)": np.full(time.size, 1.8),
               "v(release)": np.full(time.size, 1.8)}
    return write_raw("sampling.raw", [("Transient Analysis", vectors)])


def sampling(raw, capsys):
    return run(["sampling", "--raw", raw, "--close", "5e-6", "--running", "v(ready)", "--running", "v(release)"], capsys)


def test_sampling_settles_in_seven_time_constants(write_raw, uneven_time, capsys):
    raw = sampled_raw(write_raw, uneven_time, 10e-9, 20e-9)
    status, figures, _ = sampling(raw, capsys)
    assert status == 0
    assert figures["final_mv"] == pytest.approx(100, rel=1e-6)
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1000), rel=2e-3)

    # the common mode comes down 1.4 V into the same 0.1 mV band
    assert figures["cm_settle_ns"] == pytest.approx(20 * np.log(1.4 / 1e-4), rel=2e-3)


def test_sampling_that_never_settles_is_refused(write_raw, uneven_time, capsys):
    raw = sampled_raw(write_raw, uneven_time, 1e-6, 20e-9)
    status, figures, err = sampling(raw, capsys)
    assert status == 1 and figures == {}
    assert "never settles" in err
