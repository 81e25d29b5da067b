import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mbf import spicedata
from mbf.spicedata import SpiceDataError, read

CASES = Path(__file__).parent / "cases" / "spicedata"


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    """Folder holding rc_ac.dat, rc_op.dat and rc_new.dat from a real ngspice run of rc.sp."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "not found"),
    ("empty.dat", "empty"),
    ("header_only.dat", "no data rows"),
    ("short_row.dat", "2 fields, header has 3"),
    ("non_numeric.dat", "not a number"),
    ("nan.dat", "not a finite number"),
    ("inf.dat", "not a finite number"),
    ("blank_inside.dat", "blank line"),
    ("no_header.dat", "not a header"),
    ("repeated_name.dat", "appears twice"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(SpiceDataError, match=message):
        read(CASES / name)


def test_error_names_the_line():
    with pytest.raises(SpiceDataError, match=r"non_numeric\.dat:3:"):
        read(CASES / "non_numeric.dat")


def test_complex_vector_reads_complex(rc):
    data = read(rc / "rc_ac.dat", ["vout", "vin"])
    assert data.scale_name == "frequency"
    assert not np.iscomplexobj(data.scale)
    vout = data.complex("vout")
    assert np.iscomplexobj(vout)
    assert len(vout) == len(data.scale) == 21

    # first-order RC with tau = 159 us
    expected = 1 / (1 + 2j * np.pi * data.scale * 1e3 * 159e-9)
    assert np.allclose(vout, expected, rtol=1e-6)
    assert np.allclose(data["vin"], 1)


def test_absent_vector_raises(rc):
    with pytest.raises(SpiceDataError, match="no vector 'vemf'"):
        read(rc / "rc_ac.dat", ["vout", "vemf"])
    data = read(rc / "rc_ac.dat")
    with pytest.raises(SpiceDataError, match="no vector 'vcm'"):
        data["vcm"]


def test_kind_checks(rc):
    data = read(rc / "rc_ac.dat")
    with pytest.raises(SpiceDataError, match="complex"):
        data.real("vout")
    op = read(rc / "rc_op.dat")
    with pytest.raises(SpiceDataError, match="real"):
        op.complex("vdd")
    with pytest.raises(SpiceDataError, match="expected 'time'"):
        op.expect_scale("time")


def test_op_scale_repeats_a_vector_name(rc):
    # The op plot's scale is its first node, here vdd, which the deck also writes
    data = read(rc / "rc_op.dat", ["vout_dc", "vdd"])
    assert data.scale_name == "vdd"
    assert list(data) == ["vout_dc", "vdd"]
    assert data.real("vout_dc")[0] == pytest.approx(0.5)
    assert data.real("vdd")[0] == pytest.approx(0.5)


def test_new_plot_scale_is_first_vector(rc):
    data = read(rc / "rc_new.dat", ["ij_inpn", "cin"])
    assert data.scale_name == "ij_inpn"
    assert not np.iscomplexobj(data["ij_inpn"])
    assert data["ij_inpn"][0] == pytest.approx(1.5e-12)
    assert data["cin"][0] == pytest.approx(6e-12)


def test_printed_lines_without_names_are_all_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model of parameters.json\ngain_db = 40.4\n  flow_hz = 0.06\n")
    assert spicedata.printed(log) == {"gain_db": 40.4, "flow_hz": 0.06}


def test_printed_line_given_twice_is_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_db = 40.4\ngain_db = 40.5\n")
    with pytest.raises(SpiceDataError, match="gain_db printed twice"):
        spicedata.printed(log)
