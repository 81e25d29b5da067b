import re

import pytest

from mbf import crossings
from mbf.crossings import CrossingError
from tests.test_size import ROOT

CASE = ROOT / "tests" / "cases" / "crossings"


def areas(line):
    return {key: float(value) for key, value in re.findall(r"(AS|AD|PS|PD)=([\d.]+)", line)}


def test_only_the_scaled_side_moves(tmp_path):
    count = crossings.write_netlist(CASE / "mbf_ota.spice", tmp_path / "out" / "mbf_ota.spice", factor=1.02)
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
    (tmp_path / "mbf_ota.spice").write_text("XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=1\n")
    with pytest.raises(CrossingError, match="no device"):
        crossings.write_netlist(tmp_path / "mbf_ota.spice", tmp_path / "out.spice")


def test_lower_case_extraction_is_scaled():
    text, count = crossings.scale_junctions("XMNA2 xa gan VSS INNN sky130_fd_pr__nfet_01v8_lvt w=340 l=2 "
                                            "nf=34 as=49.3 ad=52.2 ps=349.86 pd=370.44\n")
    assert count == 1
    assert "as=50.286 ad=53.244 ps=356.857 pd=377.849" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrossingError, match="does not exist"):
        crossings.write_netlist(tmp_path / "missing.spice", tmp_path / "out.spice")
