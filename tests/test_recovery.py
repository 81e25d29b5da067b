import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbf.post import PostError, recovery_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "recovery"))

import make_cases  # noqa: E402

PERIOD_MS = 1.0


def arrays(case):
    time, vectors = case
    values = dict(vectors)
    return time, values["vout"] - values["vcm"], values["vemf"]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    where = tmp_path_factory.mktemp("recovery")
    make_cases.main(where)
    return where / "recovery"


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "mbf.post", "recovery", "--dir", str(folder), "--vdd", "0.5"]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in (line.split() for line in result.stdout.splitlines())}


def assert_refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# RECOVERY TIME

def test_offset_decay_sets_the_natural_time():
    # 0.2 V decaying with 20 ms falls through 20 mV 46.05 ms after the step, and the first period
    # whose mean is inside starts at 46 ms
    time, out, emf = arrays(make_cases.natural())
    back, baseline = recovery_time(time, out, emf, 0.05, 0.05, 1000.0)
    assert back == pytest.approx(46.0, abs=0.5)
    assert baseline == pytest.approx(40.0, abs=0.05)


def test_gain_sets_the_settle_time_from_the_fs_edge():
    # the tone is 1.9 dB low until 7 ms after FS falls, while OUT is back after 1 ms
    time, out, emf = arrays(make_cases.settle())
    back, _ = recovery_time(time, out, emf, 0.05, 0.051, 10.0)
    assert back == pytest.approx(7.0, abs=0.5)
    from_step, _ = recovery_time(time, out, emf, 0.05, 0.05, 10.0)
    assert from_step == pytest.approx(8.0, abs=0.5)


def test_a_shifted_output_fails_both_ways():
    time, out, emf = arrays(make_cases.natural())
    high, _ = recovery_time(time, -out, emf, 0.05, 0.05, 1000.0)
    assert high == pytest.approx(46.0, abs=0.5)


def test_never_back_gives_the_span_only_beyond_the_limit():
    time, out, emf = arrays(make_cases.natural(span=1.1, never=True))
    span, _ = recovery_time(time, out, emf, 0.05, 0.05, 1000.0)
    assert span == pytest.approx(1050.0, abs=PERIOD_MS)
    time, out, emf = arrays(make_cases.natural(never=True))
    with pytest.raises(PostError, match="not back within the record"):
        recovery_time(time, out, emf, 0.05, 0.05, 1000.0)


def test_no_settled_periods_before_the_step_is_refused():
    time, out, emf = arrays(make_cases.natural())
    with pytest.raises(PostError, match="no settled periods"):
        recovery_time(time, out, emf, 0.01, 0.01, 1000.0)


def test_no_tone_is_refused():
    time, out, emf = arrays(make_cases.natural())
    with pytest.raises(PostError, match="no 1000 Hz tone"):
        recovery_time(time, out, np.zeros_like(emf), 0.05, 0.05, 1000.0)


# POST

def test_figures_of_both_cases(folder):
    values = figures(run_post(folder))
    assert values["natural_ms"] == pytest.approx(46.0, abs=0.5)
    assert values["settle_ms"] == pytest.approx(7.0, abs=0.5)
    assert values["natural_vs_mv"] == pytest.approx(30.0, abs=0.01)
    assert math.isfinite(values["settle_vs_mv"])


@pytest.mark.parametrize("absent", ["recovery_natural.dat", "recovery_settle.dat"])
def test_a_missing_case_is_refused(absent, folder, tmp_path):
    for path in folder.iterdir():
        if path.name != absent:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_case_is_refused(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    lines = (tmp_path / "recovery_settle.dat").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:3])
    (tmp_path / "recovery_settle.dat").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_fs_in_the_natural_case_is_refused(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "recovery_natural.dat").write_bytes((folder / "recovery_settle.dat").read_bytes())
    assert_refused(run_post(tmp_path), "FS rises in the run without the control")


def test_settle_case_without_an_fs_pulse_is_refused(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "recovery_settle.dat").write_bytes((folder / "recovery_natural.dat").read_bytes())
    assert_refused(run_post(tmp_path), "FS never moves")
