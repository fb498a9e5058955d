import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def uneven_time():
    """Time points whose step swings between about 0.2 and 1.8 of the mean, as a simulator's would."""

    def make(stop, steps, seed=1):
        rng = np.random.default_rng(seed)
        weights = 1 + 0.8 * np.sin(np.linspace(0, 37, steps)) * rng.uniform(0.5, 1, steps)
        return np.concatenate(([0.0], np.cumsum(weights) / weights.sum() * stop))

    return make


@pytest.fixture
def simulate(tmp_path):
    """Run a deck of tests/cases in tmp_path, where its raw files land; returns ngspice's stdout."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck):
        result = subprocess.run(
            ["ngspice", "-b", str(CASES / deck)], cwd=tmp_path, capture_output=True, text=True
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout

    return run


@pytest.fixture
def write_raw(tmp_path):
    """Write (plotname, {vector: values}) pairs as an ngspice binary raw file."""

    def write(name, plots):
        path = tmp_path / name
        with open(path, "wb") as stream:
            for plotname, vectors in plots:
                complex_data = any(np.iscomplexobj(values) for values in vectors.values())
                dtype = np.dtype("<c16" if complex_data else "<f8")
                table = np.column_stack([np.asarray(values, dtype=dtype) for values in vectors.values()])
                header = [
                    "Title: synthetic",
                    f"Plotname: {plotname}",
                    f"Flags: {'complex' if complex_data else 'real'}",
                    f"No. Variables: {table.shape[1]}",
                    f"No. Points: {table.shape[0]}",
                    "Variables:",
                    *(f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(vectors)),
                    "Binary:",
                ]
                stream.write(("\n".join(header) + "\n").encode())
                stream.write(table.tobytes())
        return path

    return write
