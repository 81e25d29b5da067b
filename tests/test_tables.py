import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mbf import tables
from mbf.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tables"

# nfet_01v8 source junction emission coefficient (njs) in the kit's model card
NJS_NFET = 1.2928
BOLTZMANN_OVER_Q = 8.617333e-5


# DECK
def test_deck_names_device_corner_and_junctions():
    text = tables.deck("pfet_01v8_lvt", "ss", 0)

    assert text.startswith("* ")
    assert ".lib" not in text
    assert "continuous/parameters_fet_ss.spice" in text
    assert "corners/ss.spice" in text
    assert "corners/ss/specialized_cells.spice" in text
    assert "parameters_fet_tt" not in text
    assert "\n.temp 0\n" in text
    assert "\n.option gmin=1e-15\n" in text
    assert "set num_threads=1" in text

    instances = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(instances) == len(tables.LENGTHS)
    for line, length in zip(instances, tables.LENGTHS):
        assert " sky130_fd_pr__pfet_01v8_lvt " in line
        assert f" l={length:g} " in line
        assert line.endswith("w=4 l=%g nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58" % length)
    assert "@m.xm5.msky130_fd_pr__pfet_01v8_lvt[gmbs]" in text
    assert "dc VB 0.3 -0.4 -0.025 VG 0 -0.5 -0.025" in text


def test_missing_model_file_stops(tmp_path):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    names = [name.format(corner="ff") for name in tables.MODEL_FILES]
    library.write_text(".lib ff\n" + "".join(f".include {name}\n" for name in names) + ".endl ff\n")
    for name in names[1:]:
        (library.parent / name).parent.mkdir(parents=True, exist_ok=True)
        (library.parent / name).write_text("")

    with pytest.raises(TableError, match="parameters_fet_ff.spice is missing"):
        tables.model_lines("ff", tmp_path)
    with pytest.raises(TableError, match="no section ss"):
        tables.model_lines("ss", tmp_path)


# LOADER
def test_known_values_and_midpoints():
    table = tables.load("nfet_01v8", "tt", 27, folder=CASES)

    assert table.width_um == pytest.approx(4)
    assert table.lookup("ID", 1, 0.2, 0) == pytest.approx(1e-9)
    assert table.lookup("ID", 2, 0.25, 0.1) == pytest.approx(4e-9)
    assert table.lookup("GM_ID", 2, 0.25, 0.1) == pytest.approx(27)
    assert table.lookup("GMB_ID", 1, 0.2, 0) == pytest.approx(7)
    assert table.lookup("IB", 1, 0.2, 0.1) == pytest.approx(2.5e-14)
    assert table.lookup("GJ", 1, 0.2, 0) == pytest.approx(1e-15)

    assert table.lookup("ID", 1, 0.2125, 0) == pytest.approx(1.5e-9)
    assert table.lookup("ID", 1, 0.2, 0.05) == pytest.approx(1.5e-9)
    assert table.lookup("GDS", 2, 0.2375, 0.1) == pytest.approx(0.6e-9)


def test_vgs_for_inverts_lookup():
    table = tables.load("nfet_01v8", "tt", 27, folder=CASES)

    vgs = table.vgs_for(1, 0.05, 2.5e-9)
    assert vgs == pytest.approx(0.2 + 0.025 / 1.5)
    assert table.lookup("ID", 1, vgs, 0.05) == pytest.approx(2.5e-9)
    for wanted in (0.2, 0.23, 0.25):
        current = table.lookup("ID", 2, wanted, 0.1)
        assert table.vgs_for(2, 0.1, current) == pytest.approx(wanted)


def test_outside_the_table_raises():
    table = tables.load("nfet_01v8", "tt", 27, folder=CASES)

    with pytest.raises(TableError, match="no length"):
        table.lookup("ID", 1e-6, 0.2, 0)
    with pytest.raises(TableError, match="outside"):
        table.lookup("ID", 1, 0.3, 0)
    with pytest.raises(TableError, match="outside"):
        table.vgs_for(1, 0, 1e-6)
    with pytest.raises(TableError, match="no column"):
        table.lookup("VTH", 1, 0.2, 0)


@pytest.mark.parametrize("folder, message", [
    ("missing", "cannot read table"),
    ("empty", "empty table"),
    ("garbled", r"nfet_01v8_tt_27C.csv:20: unparsed row"),
])
def test_bad_table_raises(folder, message):
    path = CASES / folder / "nfet_01v8_tt_27C.csv"
    with pytest.raises(TableError, match=message) as caught:
        tables.load("nfet_01v8", "tt", 27, folder=CASES / folder)
    assert str(path) in str(caught.value)


def test_wrong_case_in_file_raises(tmp_path):
    text = (CASES / "nfet_01v8_tt_27C.csv").read_text()
    (tmp_path / "nfet_01v8_ss_27C.csv").write_text(text)
    with pytest.raises(TableError, match="holds nfet_01v8 tt 27 C"):
        tables.load("nfet_01v8", "ss", 27, folder=tmp_path)


# REAL RUN
def test_bad_case_name_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mbf.tables", "--out", str(tmp_path), "--only", "nfet_01v9:tt:27"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown device" in done.stderr


def test_single_run_physics(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mbf.tables", "--out", str(tmp_path), "--jobs", "1",
                           "--only", "nfet_01v8:tt:27"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "1 of 1 tables" in done.stdout

    table = tables.load("nfet_01v8", "tt", 27, folder=tmp_path)
    assert table.meta["AS"] == "1.16e-12" and table.meta["PD"] == "8.58e-06"
    assert list(table.lengths_um) == [0.5, 1, 2, 4, 8]
    assert table.vgs[-1] == pytest.approx(0.5) and table.vbs[0] == pytest.approx(-0.3)

    current = table.data["ID"]
    assert np.all(np.diff(current, axis=1) > 0)
    assert np.all(current[:, -1, -1] > 2 * current[:, -1, 12])
    assert np.all(table.data["GMB_ID"] > 0)
    assert np.all(table.data["GMB_ID"] < table.data["GM_ID"])
    assert table.data["GM_ID"].max() < 1 / (BOLTZMANN_OVER_Q * 300.15)

    for length in table.lengths_um:
        forward = table.lookup("IB", length, 0.25, 0.3)
        assert forward > 1000 * abs(table.lookup("IB", length, 0.25, 0))
        assert all(table.lookup("GJ", length, 0.25, vbs) > 0 for vbs in table.vbs[table.vbs > 0])

        # Forward diode: IB/GJ is the emission coefficient times kT/q
        ideality = forward / table.lookup("GJ", length, 0.25, 0.3) / (BOLTZMANN_OVER_Q * 300.15)
        assert ideality == pytest.approx(NJS_NFET, rel=0.02)
