import json
import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbf import plots
from mbf.plots import PlotError
from tests.cases.post.make_cases import VCM, VDD, write

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = "* The cells of bench {bench}\n* mbf_ota, extracted by the project\n* mbf_ota\n.subckt mbf_ota\n"
SCHEMATIC = "* The cells of bench {bench}\n* mbf_ota\n.subckt mbf_ota\n"
HEADERS = {"tt": "tt, 0.5 V, 27 C", "ss_cold": "ss, 0.45 V, 0 C, res high, cap high",
           "ff_hot": "ff, 0.55 V, 70 C, res low, cap low"}
# CMRR of the three samples at 50 Hz, the lowest in the middle
SAMPLES_DB = {1: 72.0, 2: 45.0, 3: 90.0}


def bench_folder(run, bench, corner, cells=EXTRACTED, header="tt, 0.5 V, 27 C"):
    folder = run / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {header}\n.include cells.spice\n")
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def cmrr_sample(folder, cmrr_db):
    # 40 dB of differential gain, and a common-mode response that gives the CMRR at 50 Hz
    f = np.logspace(0, 4, 41)
    vdm = 100 * np.ones_like(f, dtype=complex)
    vcmo = 100 * 10 ** (-cmrr_db / 20) * (f / 50) * 1j
    write(folder / "cmrr.dat", "frequency", f, [("vdm", vdm), ("vcmo", vcmo)])
    write(folder / "op.dat", "vdd", [VDD], [("vout_dc", [VCM]), ("vdd", [VDD])])


def make_run(root, samples=SAMPLES_DB, model=True, cells=EXTRACTED):
    run = root / "spec"
    run.mkdir(parents=True)
    (root / "report.json").write_text(json.dumps({"name": "channel", "verdict": "PASS", "figures": {}}))
    (root / "commit").write_text("0123abc\n")

    # 100 of gain between 1 Hz and 20 kHz, a tenth of it at ss_cold
    f = np.logspace(-3, 6, 181)
    for corner, gain in (("tt", 100.0), ("ss_cold", 10.0), ("ff_hot", 100.0)):
        folder = bench_folder(run, "ac", corner, cells, HEADERS[corner])
        s = 2j * np.pi * f
        response = gain * (s / (2 * np.pi)) / (1 + s / (2 * np.pi)) / (1 + s / (2 * np.pi * 20e3))
        vemf = 1e-3 * np.exp(0.2j) * np.ones_like(f)
        write(folder / "ac.dat", "frequency", f, [("vout", response * vemf), ("vemf", vemf)])

    # 100 nV/sqrt(Hz) from 10 Hz to 10 kHz: 9.995 uVrms
    folder = bench_folder(run, "noise", "tt", cells)
    f = np.logspace(1, 4, 31)
    write(folder / "noise.dat", "frequency", f, [("inoise", np.full_like(f, 1e-7))])

    for number, value in samples.items():
        cmrr_sample(bench_folder(run, "cmrr", f"tt_sample_{number}", cells), value)

    folder = bench_folder(run, "neural", "tt", cells)
    t = np.arange(1001) * 1e-4
    emf = 1e-4 * np.sin(2 * np.pi * 50 * t)
    write(folder / "neural.dat", "time", t, [("vout", VCM - 100 * emf), ("vcm", np.full_like(t, VCM)), ("vemf", emf)])

    if model:
        folder = run / "model" / "tt"
        folder.mkdir(parents=True)
        t = np.arange(201) * 0.05
        step = np.where(t >= 2.0, 0.01, 0.0)
        lines = ["time_s vin_v vout_v"] + [f"{a:.6e} {b:.6e} {-b * 100 * math.exp(-max(a - 2.0, 0) / 0.16):.6e}"
                                            for a, b in zip(t, step)]
        (folder / "record.dat").write_text("\n".join(lines) + "\n")
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_plots(run, out):
    return subprocess.run([sys.executable, "-m", "mbf.plots", str(run), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_every_plot_is_written_small(tmp_path):
    run = make_run(tmp_path / "run")
    done = run_plots(run, tmp_path / "doc")
    assert done.returncode == 0, done.stderr
    for _, file in plots.PLOTS.values():
        path = tmp_path / "doc" / file
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100e3


def test_known_answers(tmp_path):
    run = make_run(tmp_path / "run")
    curves = plots.gain(run, tmp_path / "gain.png")
    frequency, gain_db = curves["tt"]
    index = np.argmin(abs(frequency - 1e3))
    assert gain_db[index] == pytest.approx(40.0, abs=0.02)
    assert curves["ss_cold"][1][index] == pytest.approx(20.0, abs=0.02)

    assert plots.noise(run, tmp_path / "noise.png") == pytest.approx(0.1e-6 * math.sqrt(9990), rel=1e-3)

    time, emf, out = plots.neural(run, tmp_path / "neural.png")
    assert np.allclose(out, -100 * emf, atol=1e-12)


@pytest.mark.parametrize("samples", [SAMPLES_DB, {1: 90.0, 2: 45.0, 3: 72.0}, {1: 45.0, 2: 72.0, 3: 90.0}])
def test_cmrr_of_every_sample(samples, tmp_path):
    run = make_run(tmp_path / "run", samples=samples)
    values = plots.cmrr(run, tmp_path / "cmrr.png")
    assert values == pytest.approx(samples, abs=0.01)


def test_samples_in_numeric_order(tmp_path):
    samples = {number: 50.0 + number for number in (1, 2, 10, 11)}
    run = make_run(tmp_path / "run", samples=samples)
    assert list(plots.cmrr(run, tmp_path / "cmrr.png")) == [1, 2, 10, 11]


def test_missing_model_record_fails_and_says_so(tmp_path):
    run = make_run(tmp_path / "run", model=False)
    done = run_plots(run, tmp_path / "doc")
    assert done.returncode == 1
    assert "model/tt/record.dat is missing" in done.stderr
    assert "model bench has not run" in done.stderr
    assert (tmp_path / "doc" / "plot_gain.png").is_file()
    assert not (tmp_path / "doc" / "plot_model.png").exists()


def test_missing_run_fails(tmp_path):
    done = run_plots(tmp_path / "absent", tmp_path / "doc")
    assert done.returncode == 1
    assert "does not exist" in done.stderr


def test_folder_that_is_not_a_signoff_run_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (tmp_path / "run" / "report.json").unlink()
    with pytest.raises(PlotError, match="report.json: file not found"):
        plots.noise(run, tmp_path / "noise.png")


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path / "run")
    for path in (run / "ac" / "ff_hot").iterdir():
        path.unlink()
    (run / "ac" / "ff_hot").rmdir()
    with pytest.raises(PlotError, match="the ac bench did not run at ff_hot"):
        plots.gain(run, tmp_path / "gain.png")


def test_no_mismatch_samples_fails(tmp_path):
    run = make_run(tmp_path / "run", samples={})
    with pytest.raises(PlotError, match="no tt_sample_N folder"):
        plots.cmrr(run, tmp_path / "cmrr.png")


def test_labels_name_the_netlist(tmp_path):
    extracted = make_run(tmp_path / "extracted")
    schematic = make_run(tmp_path / "schematic", cells=SCHEMATIC)
    folder = extracted / "noise" / "tt"

    label = plots.run_label(extracted, folder)
    assert label.startswith("Transistors, signoff run of configuration channel, SIGNOFF PASS, commit 0123abc")
    assert str(extracted) not in label
    assert "tt, 0.5 V, 27 C" in label
    assert "mbf_ota extracted from its layout" in label
    assert "every cell from its schematic" in plots.run_label(schematic, schematic / "noise" / "tt")


def test_label_of_a_run_without_commit_says_so(tmp_path):
    run = make_run(tmp_path / "run")
    (tmp_path / "run" / "commit").unlink()
    assert "channel, SIGNOFF PASS, commit not recorded" in plots.run_label(run, run / "noise" / "tt")


def test_report_without_verdict_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text(json.dumps({"name": "channel"}))
    with pytest.raises(PlotError, match="no configuration name or verdict"):
        plots.noise(run, tmp_path / "noise.png")


def test_record_as_wrdata_or_table(tmp_path):
    table = tmp_path / "table.dat"
    table.write_text("time_s vin_v vout_v\n0 0 0\n1 1e-3 -0.1\n")
    time, vin, vout = plots.read_record(table)
    assert list(vout) == [0.0, -0.1]

    wrdata = tmp_path / "wrdata.dat"
    write(wrdata, "time_s", [0.0, 1.0], [("vin_v", [0.0, 1e-3]), ("vout_v", [0.0, -0.1])])
    assert list(plots.read_record(wrdata)[2]) == [0.0, -0.1]

    table.write_text("time_s vin_v vout_v\n1 0 0\n0 1e-3 -0.1\n")
    with pytest.raises(PlotError, match="does not rise"):
        plots.read_record(table)
    table.write_text("time_s vin_v\n0 0\n1 1e-3\n")
    with pytest.raises(Exception, match="no vector 'vout_v'"):
        plots.read_record(table)
