import re

import pytest

from mbf import crossings
from mbf.crossings import CrossingError
from tests.test_size import ROOT

CASE = ROOT / "tests" / "cases" / "crossings"


def areas(line):
    return {key: float(value) for key, value in re.findall(r"(AS|AD|PS|PD)=([\d.]+)", line)}


def test_only_the_scaled_side_moves(tmp_path):
    count = crossings.write_circuit(CASE, tmp_path / "out", factor=1.02)
    lines = {line.split()[0]: line for line in (tmp_path / "out" / "mbf_ota.spice").read_text().splitlines()
             if line.startswith("X")}

    assert count == 1
    assert areas(lines["XMA"]) == {"AS": 2.9, "AD": 2.9, "PS": 20.58, "PD": 20.58}
    assert areas(lines["XMB"]) == pytest.approx({"AS": 2.958, "AD": 2.958, "PS": 20.9916, "PD": 20.9916})
    assert "CJINNN INNN VDD 540f" in (tmp_path / "out" / "mbf_ota.spice").read_text()


def test_missing_area_fails():
    with pytest.raises(CrossingError, match="no PD"):
        crossings.scale_junctions("XM1 D G S INNN sky130_fd_pr__nfet_01v8_lvt W=1 L=1 AS=1 AD=1 PS=1\n")


def test_no_scaled_device_fails(tmp_path):
    (tmp_path / "in").mkdir()
    (tmp_path / "in" / "mbf_ota.spice").write_text("XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n")
    with pytest.raises(CrossingError, match="no device"):
        crossings.write_circuit(tmp_path / "in", tmp_path / "out")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CrossingError, match="does not exist"):
        crossings.write_circuit(tmp_path, tmp_path / "out")
