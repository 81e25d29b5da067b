import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbf.spicedata import read
from mbf.stimulus import SPIKE_DEAD_TIME_S, neural_record, spike_shape

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stimulus"


def generate(path, seed, duration=0.3, step=10e-6):
    command = [sys.executable, "-m", "mbf.stimulus", "neural", str(path), "--seed", str(seed),
               "--duration", str(duration), "--step", str(step)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def load(path):
    rows = [line.split() for line in path.read_text(encoding="ascii").splitlines()]
    assert all(len(row) == 2 for row in rows)
    return np.array(rows, dtype=float).T


def test_equal_seeds_give_equal_files(tmp_path):
    for name, seed in (("a.txt", 4), ("b.txt", 4), ("c.txt", 5)):
        assert generate(tmp_path / name, seed).returncode == 0
    assert (tmp_path / "a.txt").read_bytes() == (tmp_path / "b.txt").read_bytes()
    assert (tmp_path / "a.txt").read_bytes() != (tmp_path / "c.txt").read_bytes()


def test_file_format_and_swing(tmp_path):
    path = tmp_path / "neural.txt"
    assert generate(path, 4).returncode == 0
    t, v = load(path)
    assert t[0] == 0
    assert np.allclose(np.diff(t), 10e-6, rtol=1e-6)
    assert t[-1] >= 0.3
    swing = v.max() - v.min()
    assert 0.2e-3 < swing < 1e-3


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_record_contents(seed):
    record = neural_record(seed, 0.3)
    assert 3 <= len(record.spike_times) <= 20
    assert np.all(np.diff(record.spike_times) >= SPIKE_DEAD_TIME_S)
    assert np.all((record.spike_amplitudes >= 50e-6) & (record.spike_amplitudes <= 100e-6))
    assert np.all((record.frequencies >= 1) & (record.frequencies <= 100))
    assert record.amplitudes.sum() == pytest.approx(200e-6)
    assert record(np.array([-1e-3, 0.0])) == pytest.approx([0.0, 0.0])


def test_spike_shape():
    tau = np.linspace(-1e-3, 2e-3, 30001)
    shape = spike_shape(tau)
    assert shape.min() == pytest.approx(-1.0, abs=1e-6)
    assert 0.2 < shape.max() < 0.5
    assert np.all(np.abs(shape[(tau < 0) | (tau > 1e-3)]) < 0.01)


def test_bad_arguments_are_refused(tmp_path):
    result = generate(tmp_path / "x.txt", 1, step=0)
    assert result.returncode != 0
    assert not (tmp_path / "x.txt").exists()


def test_filesource_reads_the_file(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert generate(tmp_path / "neural.txt", 6, duration=0.02).returncode == 0
    shutil.copy(CASES / "filesource.sp", tmp_path)
    subprocess.run([ngspice, "-b", "filesource.sp"], cwd=tmp_path, capture_output=True, check=True)

    data = read(tmp_path / "filesource.dat", ["vemf"])
    t, v = load(tmp_path / "neural.txt")
    expected = np.interp(data.expect_scale("time"), t, v)
    assert data.scale[-1] == pytest.approx(0.02)
    assert np.max(np.abs(data["vemf"] - expected)) < 0.01 * (v.max() - v.min())
