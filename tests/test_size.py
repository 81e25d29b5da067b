import subprocess
import sys
from pathlib import Path

import pytest

from mbf import size
from mbf.size import Intent, SizeError
from mbf.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "size"
NFET = "nfet_01v8_lvt"


def density(name, current, vgs=0.35, vbs=0):
    return Intent("cell", name, NFET, 4, current, vgs, vbs, None, None, None, False)


def mirror(name, reference, ratio):
    return Intent("cell", name, NFET, 4, None, None, None, None, reference, ratio, False)


def by_name(intent):
    return {device.name: device for device in size.size(intent, CASES)}


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "mbf.size", *arguments], cwd=ROOT, capture_output=True, text=True)


# SIZING
def test_density_width_from_table():
    sized = by_name([density("XM1", 100), density("XM2", 200), density("XM3", 100, vbs=0.05)])

    # The worst-corner case table holds 10 nA/um at VGS 0.35 V, twice that with 50 mV forward body
    # bias, and the typical one holds 10 nA/um at 0.3 V
    assert sized["XM1"].W == pytest.approx(10)
    assert sized["XM2"].W == pytest.approx(20)
    assert sized["XM3"].W == pytest.approx(5)
    assert sized["XM1"].vgs_worst == pytest.approx(0.35)
    assert sized["XM1"].vgs == pytest.approx(0.3)
    assert sized["XM1"].gm == pytest.approx(25 * 100e-9)
    assert sized["XM1"].gmb == pytest.approx(7 * 100e-9)
    assert sized["XM1"].gds == pytest.approx(1e-9)
    assert sized["XM1"].ib == pytest.approx(-10e-15)


def test_body_on_gate_follows_vgs():
    row = density("XM1", 100, vgs=0.3, vbs=size.GATE)
    sized = {device.name: device for device in size.size([row], CASES / "gate")}

    # 10 nA/um with 0.3 V on gate and body at the worst corner. The typical table holds 5 and
    # 20 nA/um at 0.25 and 0.3 V on both, so 10 nA/um lies a third of the way up.
    assert sized["XM1"].W == pytest.approx(10)
    assert sized["XM1"].vgs_worst == pytest.approx(0.3)
    assert sized["XM1"].vgs == pytest.approx(0.25 + 0.05 / 3)
    assert sized["XM1"].vbs == pytest.approx(sized["XM1"].vgs)


def test_mirror_follows_reference():
    sized = by_name([mirror("XM2", "XM1", 1.26), density("XM1", 100), mirror("XM3", "XM1", 0.25),
                     mirror("XM4", "XM1", 0.03), mirror("XM5", "XM2", 0.5)])

    assert sized["XM2"].W == pytest.approx(13)
    assert sized["XM2"].current == pytest.approx(126)
    assert sized["XM3"].W == pytest.approx(2.5)
    assert sized["XM3"].current == pytest.approx(25)
    assert sized["XM3"].vgs == pytest.approx(0.3)
    assert sized["XM4"].W == pytest.approx(0.42)
    assert "clamped" in sized["XM4"].note
    assert sized["XM5"].W == pytest.approx(7)


@pytest.mark.parametrize("width, rounded", [
    (0.44, 0.4), (3.94, 3.9), (3.96, 4.0), (4.4, 4), (4.6, 5), (12.5, 13), (125.3, 125),
])
def test_rounding(width, rounded):
    assert size.round_width(width) == pytest.approx(rounded)


def test_bad_intent_stops():
    with pytest.raises(SizeError, match="reference XM9 is not in the intent"):
        size.size([density("XM1", 100), mirror("XM2", "XM9", 1)], CASES)
    with pytest.raises(SizeError, match="XM1 more than once"):
        size.size([density("XM1", 100), density("XM1", 200)], CASES)
    with pytest.raises(TableError, match="XM1: .*outside"):
        size.size([density("XM1", 100, vgs=0.4)], CASES)


def test_missing_table_stops(tmp_path):
    done = run("--tables", str(tmp_path))

    assert done.returncode != 0
    assert str(tmp_path / "nfet_01v8_lvt_ss_0C.csv") in done.stderr
    assert done.stdout == ""


# NETLIST
def test_netlist_sizes_parses_comments_and_continuations():
    sizes = size.netlist_sizes(CASES / "parse.spice")

    assert sizes == {
        "XM1": ("nfet_01v8_lvt", 10, 4, 2.9, 2.9, 20.58, 20.58),
        "XM2": ("pfet_01v8_lvt", 2.5, 1, 0.725, 0.725, 5.58, 5.58),
        "XMR1": ("pfet_01v8_lvt", 0.42, 8, 0.1218, 0.1218, 1.42, 1.42),
    }


def test_netlist_without_width_stops():
    with pytest.raises(SizeError, match=r"no_width.spice:3: XM2 has no W"):
        size.netlist_sizes(CASES / "no_width.spice")
    with pytest.raises(SizeError, match="cannot read netlist"):
        size.netlist_sizes(CASES / "missing.spice")


def test_compare_reports_every_difference(tmp_path):
    sized = size.size([density("XM1", 100), mirror("XM2", "XM1", 0.25), density("XM3", 100)], CASES)
    (tmp_path / "cell.spice").write_text(
        ".subckt cell A B\n"
        "XM1 A A B B sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58\n"
        "XM2 A A B B sky130_fd_pr__nfet_01v8_lvt W=2.6 L=2 AS=0.754 AD=0.754 PS=5.78 PD=5.9\n"
        "XM4 A A B B sky130_fd_pr__pfet_01v8_lvt W=1 L=1 AS=0.29 AD=0.29 PS=2.58 PD=2.58\n"
        "XMR1 A A A A sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42\n"
        ".ends cell\n")

    differences = {(item.name, item.text.split()[0]): item.fatal for item in size.compare(sized, tmp_path, ("cell",))}
    assert differences == {
        ("XM2", "L"): True,
        ("XM2", "W"): False,
        ("XM2", "PD"): True,
        ("XM3", "missing"): True,
        ("XM4", "pfet_01v8_lvt"): True,
    }


# REAL TABLES AND NETLISTS
def test_real_sizing_runs():
    done = run()

    assert done.returncode == 0, done.stderr
    for row in size.INTENT:
        assert f"{row.cell}/{row.name} " in done.stdout
    assert "mbf_ota" in done.stdout.split("\n\n")[-1]


def test_netlists_match_sizes():
    done = run("--check")

    assert done.returncode == 0, done.stdout + done.stderr


def test_fixed_width_held_to_its_budget(tmp_path):
    rows = [Intent("cell", "XM1", NFET, 4, 100, 0.35, 0, 10, None, None, False),
            Intent("cell", "XM2", NFET, 4, 100, 0.34, 0, 10, None, None, False)]
    sized = size.size(rows, CASES)
    (tmp_path / "cell.spice").write_text(
        ".subckt cell A B\n"
        "XM1 A A B B sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58\n"
        "XM2 A A B B sky130_fd_pr__nfet_01v8_lvt W=10 L=4 AS=2.9 AD=2.9 PS=20.58 PD=20.58\n"
        ".ends cell\n")

    # 10 nA/um needs 0.35 V at the worst corner, which XM2's budget does not allow
    assert sized[0].vgs_worst == pytest.approx(0.35)
    differences = size.compare(sized, tmp_path, ("cell",))
    assert [(item.name, item.fatal) for item in differences] == [("XM2", True)]
    assert "above the 0.34 V budget" in differences[0].text
