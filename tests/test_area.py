import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mbf import area
from mbf.area import AreaError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"

# Two NMOS on VSS, W=10 L=1 nf=2 and W=10 L=1 nf=1, in one substrate well:
#   (2 + 3 * 0.29 + 0.27) * (5 + 0.26 + 0.27) = 17.3642
#   (1 + 2 * 0.29 + 0.27) * (10 + 0.26 + 0.27) = 19.4805
#   (sqrt(36.8447) + 2 * 1.0) ** 2 = 65.124634
# A PMOS W=10 L=1 in its n-well: (sqrt(19.4805) + 2 * 1.5) ** 2 = 54.962532
# Two 5.5 um MIM units on one plate: (2 * 5.5 + 0.84 + 1.48) * (5.5 + 1.48) = 92.9736
# on two plates: 2 * (5.5 + 1.48) ** 2 = 97.4408
# A 100 um xhigh_po_0p35: (100 + 2 * 2.16) * (0.35 + 0.4) = 78.24
CELL = """\
.subckt cell VDD VSS A B
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 AS=1 AD=1 PS=1 PD=1  ; a comment
XM2 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AS=1 AD=1 PS=1 PD=1
XM3 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ W=10 L=1 AS=1 AD=1 PS=1 PD=1
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XC2 A {plate} sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
CWA A VSS 10f
CJB B VDD 5f
.ends cell
"""
MOS = 65.124634 + 54.962532
CELL_AREA = MOS + 92.9736 + 78.24


def write_cell(folder, name="cell", plate="B", extra=""):
    text = CELL.format(plate=plate).replace("cell", name).replace(".ends", extra + ".ends")
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def test_known_cell(tmp_path):
    ports, devices = area.read_subcircuit(write_cell(tmp_path), "cell")
    parts = area.estimate(devices)

    assert ports == ["VDD", "VSS", "A", "B"]
    assert [device.name for device in devices] == ["XM1", "XM2", "XM3", "XC1", "XC2", "XR1"]
    assert parts.mos == pytest.approx(MOS, abs=1e-4)
    assert parts.mim == pytest.approx(92.9736, abs=1e-6)
    assert parts.resistor == pytest.approx(78.24, abs=1e-9)


def test_separate_plates_cost_their_spacing(tmp_path):
    _, devices = area.read_subcircuit(write_cell(tmp_path, plate="C"), "cell")
    assert area.estimate(devices).mim == pytest.approx(97.4408, abs=1e-6)


def test_fingers_change_the_footprint():
    one = area.Device("XM", "nmos", ("d", "g", "VSS", "VSS"), {"w": 10.0, "l": 1.0, "nf": 1.0})
    two = one._replace(params={"w": 10.0, "l": 1.0, "nf": 2.0})
    assert area.mos_area(one) == pytest.approx(19.4805, abs=1e-9)
    assert area.mos_area(two) == pytest.approx(17.3642, abs=1e-9)


def test_isolated_well_takes_the_wider_border():
    device = area.Device("XM", "nmos", ("d", "g", "s", "R"), {"w": 10.0, "l": 1.0, "nf": 1.0})
    assert area.well_of(device, "VSS") == ("p-well", "R")
    assert area.estimate([device]).mos == pytest.approx((19.4805 ** 0.5 + 11.0) ** 2, abs=1e-6)


def write_channel(folder, report=True, figure=157169.0):
    for block in area.BLOCKS + (area.DRAWN,):
        write_cell(folder, block)
    (folder / "mbf_channel.spice").write_text(
        ".subckt mbf_channel VDD VSS ELEC ELREF IREF OUT VCM\n"
        "XBIAS VDD VSS A B mbf_bias\nXVCM VDD VSS A B mbf_vcm\n"
        "XFNN VDD VSS A B mbf_feedback\nXFNP VDD VSS A B mbf_feedback\n"
        "XFPN VDD VSS A B mbf_feedback\nXFPP VDD VSS A B mbf_feedback\n"
        "XOTA VDD VSS A B mbf_ota\nXSERVO VDD VSS A B mbf_servo\nXSET VDD VSS A B mbf_settle\n"
        ".ends mbf_channel\n")
    if report:
        (folder / "report.json").write_text(json.dumps({"figures": {area.AREA_FIGURE: figure}}))
    return folder / "report.json"


def run_area(report, circuit):
    return subprocess.run([sys.executable, "-m", "mbf.area", str(report), "--circuit", str(circuit)],
                          cwd=ROOT, capture_output=True, text=True)


def test_channel_total_counts_every_instance(tmp_path):
    report = write_channel(tmp_path)
    assert area.instance_counts(tmp_path / "mbf_channel.spice", area.BLOCKS) == {
        "mbf_bias": 1, "mbf_vcm": 1, "mbf_feedback": 4, "mbf_servo": 1, "mbf_settle": 1}

    done = run_area(report, tmp_path)
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines() if line.strip()}
    assert float(rows["mbf_feedback"][-1]) == pytest.approx(4 * CELL_AREA, abs=1)
    assert float(rows["channel"][-1]) == pytest.approx(8 * CELL_AREA + 157169, abs=1)
    assert "Estimate from the schematic netlists" in done.stdout


@pytest.mark.parametrize("content, message", [
    (None, "file not found"),
    ("{not json", "not a signoff report"),
    (json.dumps({"figures": {"mbf_ota.wiring_fF": 9000}}), "no figure mbf_ota.area_um2"),
    (json.dumps({"figures": {area.AREA_FIGURE: -3}}), "not a positive area"),
    (json.dumps([1, 2]), "not a signoff report"),
])
def test_bad_report_fails(content, message, tmp_path):
    report = write_channel(tmp_path, report=False)
    if content is not None:
        report.write_text(content)
    done = run_area(report, tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("extra, message", [
    ("XQ1 A B sky130_fd_pr__npn_05v5_W1p00L1p00\n", "has no area rule"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=2\n", "multiplier is not counted"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1\n", "no W"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=x L=1\n", "'x' is not a number"),
    ("XM9 A B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1.5\n", "not a whole number"),
    ("R1 A B 1k\n", "only kit devices"),
])
def test_bad_netlist_fails(extra, message, tmp_path):
    path = write_cell(tmp_path, extra=extra)
    with pytest.raises(AreaError, match=message):
        area.read_subcircuit(path, "cell")


def test_missing_block_fails(tmp_path):
    report = write_channel(tmp_path)
    (tmp_path / "mbf_servo.spice").unlink()
    done = run_area(report, tmp_path)
    assert done.returncode == 1
    assert "mbf_servo.spice: file not found" in done.stderr
    with pytest.raises(AreaError, match="no subcircuit other"):
        area.read_subcircuit(tmp_path / "mbf_bias.spice", "other")


# KIT RULES

def magic_rule(message):
    """The distance in um of the Magic tech file rule whose message contains the text."""
    text = (KIT / "magic" / "sky130A.tech").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        if message in line:
            numbers = re.findall(r"\s(\d+)\s", line.split('"', 1)[0] + " ")
            return int(numbers[-1]) / 1000
    raise AssertionError(f"no rule with {message!r} in the Magic tech file")


@pytest.mark.parametrize("constant, message", [
    ("MIM_SPACING", "MiM cap spacing < %d (capm.2a)"),
    ("MIM_ENCLOSURE", "Metal3 must surround MiM cap by %d (capm.3)"),
    ("POLY_ENDCAP", "poly overhang of transistor < %d (poly.8)"),
    ("DIFFUSION_SPACING", '"Diffusion spacing < %d (diff/tap.3)"'),
    ("RESISTOR_HEAD", "(licon.1c + li.5)"),
    ("RESISTOR_SPACING", "unrelated poly < %d (rpm.3 + rpm.7)"),
])
def test_rules_match_the_kit(constant, message):
    assert getattr(area, constant) == pytest.approx(magic_rule(message.strip('"')), abs=1e-9)


def test_plate_spacing_matches_the_kit():
    deck = (KIT / "klayout" / "drc" / "sky130A_mr.drc").read_text()
    [line] = [line for line in deck.splitlines() if '.output("capm.2b"' in line]
    assert float(re.search(r"isolated\(([\d.]+)", line)[1]) == area.MIM_PLATE_SPACING


def test_called_cell_counts_on_the_callers_nets(tmp_path):
    write_cell(tmp_path)
    (tmp_path / "mbf_inner.spice").write_text(
        ".subckt mbf_inner P Q VSS\nXM1 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AS=1 AD=1 PS=1 PD=1\n"
        ".ends mbf_inner\n")
    (tmp_path / "outer.spice").write_text(
        ".subckt outer VDD VSS A\nXI A A VSS mbf_inner\n"
        "XM2 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AS=1 AD=1 PS=1 PD=1\n.ends outer\n")
    _, devices = area.read_subcircuit(tmp_path / "outer.spice", "outer")
    assert [(device.name, device.nodes) for device in devices] == [
        ("XI.XM1", ("A", "A", "VSS", "VSS")), ("XM2", ("A", "A", "VSS", "VSS"))]
    # Both devices sit in one substrate well: (sqrt(2 * 19.4805) + 2) ** 2
    assert sum(area.estimate(devices)) == pytest.approx((math.sqrt(2 * 19.4805) + 2) ** 2)


def test_called_cell_with_wrong_ports_fails(tmp_path):
    (tmp_path / "mbf_inner.spice").write_text(
        ".subckt mbf_inner P Q VSS\nXM1 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1\n.ends mbf_inner\n")
    (tmp_path / "outer.spice").write_text(".subckt outer A\nXI A A mbf_inner\n.ends outer\n")
    with pytest.raises(AreaError, match="2 nodes for the 3 ports of mbf_inner"):
        area.read_subcircuit(tmp_path / "outer.spice", "outer")
