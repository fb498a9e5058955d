import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pair_transfer.py"
NAMES = ("cell", "former", "high", "wide", "deep", "x15", "x20")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def ramp(curve, span=0.4):
    vd = np.linspace(-span, span, 801)
    vectors = {"time": np.linspace(0, 80e-6, vd.size), "v(inp)": 0.9 + vd / 2, "v(inn)": 0.9 - vd / 2,
               "v(inp_high)": 1.0 + vd / 2, "v(inn_high)": 1.0 - vd / 2}
    for name in NAMES:
        # each fold source reads 10 uA less or more than its side's share
        vectors[f"i(v{name}p)"] = 10e-6 + curve(vd) / 2
        vectors[f"i(v{name}n)"] = 10e-6 - curve(vd) / 2
    return vectors


def test_pair_transfer_of_a_cubic(write_raw):
    gm, cubic = 70e-6, -0.4
    raw = write_raw("cubic.raw", [("Transient Analysis", ramp(lambda v: gm * (v + cubic * v**3)))])
    result = run(raw, "--level", 0.1, "--amplitude", 0.05)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # a cubic on a dc level V under a tone of peak a: hd2 = 3 c V a / 2 and hd3 = c a^2 / 4 over the fundamental
    level, amplitude = 0.1, 0.05
    fundamental = 1 + cubic * (3 * level**2 + 0.75 * amplitude**2)
    for name in NAMES:
        assert values[f"{name}_gm_us"] == pytest.approx(70, rel=1e-4)
        assert values[f"{name}_hd2_db"] == pytest.approx(
            20 * np.log10(abs(1.5 * cubic * level * amplitude) / fundamental), abs=0.01)
        assert values[f"{name}_hd3_db"] == pytest.approx(
            20 * np.log10(abs(0.25 * cubic * amplitude**2) / fundamental), abs=0.01)
    assert values["x20_current_ua"] == pytest.approx(10)
    assert "cell_current_ua" not in values


def test_pair_transfer_refuses_a_ramp_short_of_the_tone(write_raw):
    raw = write_raw("short.raw", [("Transient Analysis", ramp(lambda v: 70e-6 * v, span=0.12))])
    result = run(raw)
    assert result.returncode != 0
    assert "short of the tone" in result.stderr


def test_pair_transfer_refuses_a_missing_raw(tmp_path):
    result = run(tmp_path / "none.raw")
    assert result.returncode != 0
    assert "no such file" in result.stderr
