import re
from pathlib import Path

import numpy as np
import pytest

from lpf3 import rawfile
from lpf3.rawfile import RawFileError

CASES = Path(__file__).parent / "cases"
PLOT_ORDER = ["op1", "tran1", "ac1", "noise1", "noise2"]
PRINTED = re.compile(r"^(\w+)\.([^\s\[]+)(?:\[(\d+)\])? = (\S+)$")
LENGTH = re.compile(r"^length\((\w+)\.(\S+)\) = (\S+)$")


def printed_values(stdout):
    values, lengths = [], []
    for line in stdout.splitlines():
        if match := LENGTH.match(line):
            plot, vector, count = match.groups()
            lengths.append((plot, vector, int(float(count))))
        elif match := PRINTED.match(line):
            plot, vector, index, text = match.groups()
            parts = [float(part) for part in text.split(",")]
            value = complex(*parts) if len(parts) == 2 else parts[0]
            values.append((plot, vector, int(index or 0), value))
    return values, lengths


def vector(plot, name):
    # ngspice prints integrated noise as inoise_total but writes it as v(inoise_total)
    return plot[name] if name in plot else plot[f"v({name})"]


@pytest.mark.parametrize("raw", ["rc_network.raw", "rc_network_ascii.raw"])
def test_matches_ngspice_print(simulate, tmp_path, raw):
    values, lengths = printed_values(simulate("rc_network.cir"))
    assert len(values) == 18 and len(lengths) == 3

    plots = rawfile.read(tmp_path / raw)
    assert [plot.name for plot in plots] == [
        "Operating Point",
        "Transient Analysis",
        "AC Analysis",
        "Noise Spectral Density Curves",
        "Integrated Noise",
    ]
    by_label = dict(zip(PLOT_ORDER, plots))

    for label, name, count in lengths:
        assert len(by_label[label][name]) == count
    for label, name, index, expected in values:
        got = vector(by_label[label], name)[index]
        assert got == pytest.approx(expected, rel=1e-13, abs=1e-300), (label, name, index)


def test_plot_layout(simulate, tmp_path):
    simulate("rc_network.cir")
    op, tran, ac, spectrum, total = rawfile.read(tmp_path / "rc_network.raw")

    assert (op.scale, tran.scale, ac.scale, spectrum.scale) == ("v(in)", "time", "frequency", "frequency")
    assert list(tran.vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert list(spectrum.vectors) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert ac["v(out)"].dtype == complex and ac["frequency"].dtype == float
    assert tran["v(out)"].dtype == float
    assert ac["frequency"][0] == 1e3 and ac["frequency"][-1] == pytest.approx(1e8)
    assert "V(OUT)" in tran and tran["V(OUT)"] is tran["v(out)"]
    assert len(total["v(inoise_total)"]) == 1


def test_read_plot_takes_last_of_kind(simulate, tmp_path):
    simulate("startup_cases.cir")
    first, second = rawfile.read(tmp_path / "startup.raw")

    chosen = rawfile.read_plot(tmp_path / "startup.raw", "Transient")
    assert np.array_equal(chosen["v(x)"], second["v(x)"])
    assert not np.array_equal(first["v(x)"], second["v(x)"])

    # the second case charges with twice the time constant, so it lags at 2 us
    at = 2e-6
    assert np.interp(at, second["time"], second["v(x)"]) < np.interp(at, first["time"], first["v(x)"])


def test_read_plot_without_kind(simulate, tmp_path):
    simulate("rc_lowpass_ac.cir")
    with pytest.raises(RawFileError, match=r"ac\.raw: no plot of kind 'Transient' \(plots: 'AC Analysis'\)"):
        rawfile.read_plot(tmp_path / "ac.raw", "Transient")


def test_missing_vector_names_what_is_there(simulate, tmp_path):
    simulate("rc_lowpass_ac.cir")
    plot = rawfile.read_plot(tmp_path / "ac.raw", "AC")

    with pytest.raises(KeyError) as caught:
        plot["v(out)"]
    message = str(caught.value)
    assert isinstance(caught.value, RawFileError)
    assert "ac.raw" in message and "'v(out)'" in message
    assert "v(outp)" in message and "v(outn)" in message


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match=r"nothing\.raw: no such file"):
        rawfile.read(tmp_path / "nothing.raw")


@pytest.mark.parametrize("content", [b"", b"\n  \n"])
def test_empty_file(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError, match=r"empty\.raw: file is empty"):
        rawfile.read(path)


def test_garbled_header():
    with pytest.raises(RawFileError, match=r"garbled_header\.txt: plot 1: header line 'Flags real' is not"):
        rawfile.read(CASES / "garbled_header.txt")


def test_binary_garbage(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawFileError, match=r"noise\.raw: plot 1: header"):
        rawfile.read(path)


def test_header_cut_short(simulate, tmp_path):
    simulate("rc_lowpass_ac.cir")
    data = (tmp_path / "ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: data.index(b"Variables:\n") + 30])
    with pytest.raises(RawFileError, match=r"cut\.raw: plot 1: variable list is cut short"):
        rawfile.read(cut)


def test_data_cut_short(simulate, tmp_path):
    simulate("rc_lowpass_ac.cir")
    data = (tmp_path / "ac.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(RawFileError, match=r"cut\.raw: plot 1 \('AC Analysis'\): header promises 401 points "
                                           r"of 7 vectors \(44912 bytes\) but only 44904 bytes follow"):
        rawfile.read(cut)


def test_ascii_values_cut_short(simulate, tmp_path):
    simulate("rc_network.cir")
    text = (tmp_path / "rc_network_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.index("Plotname: AC Analysis") - 400])
    with pytest.raises(RawFileError, match=r"cut\.raw: plot 2 \('Transient Analysis'\): header promises 308 points"):
        rawfile.read(cut)


def test_bad_point_count(simulate, tmp_path):
    simulate("rc_lowpass_ac.cir")
    data = (tmp_path / "ac.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(b"No. Points: 401", b"No. Points: 4o1"))
    with pytest.raises(RawFileError, match=r"bad\.raw: .*'No. Points: 4o1' is not a count"):
        rawfile.read(bad)


def test_operating_point_with_its_first_vector_twice(simulate, tmp_path):
    simulate("rc_lowpass_ready.cir")
    plot = rawfile.read_plot(tmp_path / "ac.raw", "Operating Point")
    assert list(plot.vectors) == ["v(vdd)", "v(ready)", "v(release)"]
    assert plot["v(ready)"][0] == pytest.approx(1.71)


def _second_variable_renamed(data, old, new):
    head, tail = data.split(b"Binary:", 1)
    return head.replace(old, new, 1) + b"Binary:" + tail


def test_repeated_name_other_than_the_first(simulate, tmp_path):
    simulate("rc_lowpass_ready.cir")
    data = (tmp_path / "ac.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(_second_variable_renamed(data, b"\t3\tv(release)", b"\t3\tv(ready)"))
    with pytest.raises(RawFileError, match="repeats a name"):
        rawfile.read(bad)


def test_first_vector_twice_with_different_values(simulate, tmp_path):
    simulate("rc_lowpass_ready.cir")
    data = (tmp_path / "ac.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(_second_variable_renamed(data, b"\t1\tv(vdd)", b"\t1\tv(vdd)").replace(
        np.float64(1.8).tobytes() * 2, np.float64(1.8).tobytes() + np.float64(1.7).tobytes(), 1))
    with pytest.raises(RawFileError, match="twice with different values"):
        rawfile.read(bad)
