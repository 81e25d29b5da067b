import pytest

from mbf import fingers
from mbf.fingers import FingerError
from tests.test_size import ROOT

CASE = ROOT / "tests" / "cases" / "fingers" / "extracted.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return {key: float(value) for key, value in (word.split("=") for word in line.split() if "=" in word)}


def test_parallel_fingers_merge():
    text, count, merged = fingers.merge(CASE.read_text())
    found = devices(text)

    assert (count, merged) == (5, 3)
    assert found["X0"].split()[1:6] == ["OUT", "IN", "VSS", "IN", "sky130_fd_pr__nfet_01v8_lvt"]
    assert parameters(found["X0"]) == pytest.approx(
        {"w": 30, "l": 2, "nf": 3, "as": 1.45 + 1.45 + 1.45, "ad": 2.9 + 2.9 + 1.45,
         "ps": 10.29 * 3, "pd": 20.58 * 2 + 10.29})


def test_other_body_or_length_stays_apart():
    found = devices(fingers.merge(CASE.read_text())[0])

    assert parameters(found["X3"])["nf"] == 1 and found["X3"].split()[4] == "VSS"
    assert parameters(found["X4"]) == pytest.approx(
        {"w": 10, "l": 4, "nf": 1, "as": 1.45, "ad": 1.45, "ps": 10.29, "pd": 10.29})


def test_capacitors_and_other_devices_kept():
    text = fingers.merge(CASE.read_text())[0]

    assert "C0 IN OUT 0.35f" in text
    assert "C1 OUT VSS 12.5f" in text
    assert "X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert text.splitlines()[1].startswith(".subckt") and text.splitlines()[-1] == ".ends"


def test_missing_area_fails():
    text = CASE.read_text().replace(" as=1.45 ps=10.29 w=10 l=4", " ps=10.29 w=10 l=4")
    with pytest.raises(FingerError, match="no as"):
        fingers.merge(text)


def test_garbled_value_fails():
    with pytest.raises(FingerError, match="not a number"):
        fingers.merge(CASE.read_text().replace("w=10 l=4", "w=1O l=4"))


def test_empty_or_truncated_netlist_fails():
    with pytest.raises(FingerError, match="no .subckt"):
        fingers.merge("")
    with pytest.raises(FingerError, match="no .ends"):
        fingers.merge(CASE.read_text().replace(".ends", ""))
    with pytest.raises(FingerError, match="no MOS"):
        fingers.merge(".subckt cell A B\nC0 A B 1f\n.ends\n")


def test_missing_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_schematic_names_and_orientation_kept():
    schematic = ".subckt cell VDD VSS IN OUT\nXMN1 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt W=30 L=2 nf=3\n.ends\n"
    flipped = CASE.read_text().replace("X0 OUT IN VSS IN", "X0 VSS IN OUT IN", 1)
    found = devices(fingers.merge(flipped, schematic)[0])

    assert found["XMN1"].split()[1:4] == ["OUT", "IN", "VSS"]
    assert parameters(found["XMN1"])["as"] == pytest.approx(2.9 + 1.45 + 1.45)
    assert parameters(found["XMN1"])["ps"] == pytest.approx(20.58 + 10.29 + 10.29)
    assert "X3" in found and "X4" in found


def test_garbled_schematic_fails():
    with pytest.raises(FingerError, match="schematic XMN1"):
        fingers.merge(CASE.read_text(), "XMN1 OUT IN sky130_fd_pr__nfet_01v8_lvt W=30\n")


def test_schematic_order_and_capacitor_names_kept():
    schematic = (".subckt cell VDD VSS IN OUT\n"
                 "XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n"
                 "XMN2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ; body on VSS\n"
                 "XMN1 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt W=30 L=2 nf=3\n.ends\n")
    text = fingers.merge(CASE.read_text(), schematic)[0]
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]

    assert names == ["XCO", "XMN2", "XMN1", "X4"]
    assert "XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text


def test_parallel_schematic_devices_share_the_fingers():
    schematic = (".subckt cell VDD VSS IN OUT\n"
                 "XMN1 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1\n"
                 "XMN2 OUT IN VSS IN sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=2\n.ends\n")
    found = devices(fingers.merge(CASE.read_text(), schematic)[0])

    assert parameters(found["XMN1"])["w"] + parameters(found["XMN2"])["w"] == pytest.approx(30)
    assert {parameters(found["XMN1"])["nf"], parameters(found["XMN2"])["nf"]} == {1, 2}
