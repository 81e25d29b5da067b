import gdstk
import pytest

from mbf import wells, wells_bench
from mbf.model_bench import BenchError
from mbf.spicedata import SpiceDataError, read
from mbf.wells import PS2NW, PW2DN, WellError
from tests.test_size import ROOT

CASES = ROOT / "tests" / "cases" / "wells"


def ext_case():
    return (CASES / "cell.ext").read_text()


def case_names():
    return wells.net_names((CASES / "own.spice").read_text(), (CASES / "reference.spice").read_text())


# EXTRACTION

def test_well_areas_and_perimeters_in_um():
    unit, substrate, nodes = wells.read_ext(ext_case())
    geometry = wells.well_geometry(unit, nodes)

    assert unit == pytest.approx(0.005)
    assert substrate == "VSS"
    assert geometry["INN"]["pwell"] == pytest.approx((2517.27, 481.52), rel=1e-5)
    assert geometry["a_10_20#"]["pwell"] == pytest.approx((100.0, 40.0))
    assert geometry["w_30_40#"]["nwell"] == pytest.approx((2102.13, 366.0), rel=1e-5)
    assert geometry["VDD"]["dnwell"] == pytest.approx((10776.59, 2070.12), rel=1e-5)
    assert "VSS" not in geometry


def test_net_names_follow_the_reference_device_order():
    assert case_names() == {"a_10_20#": "xa", "INN": "INN", "VSS": "VSS", "w_30_40#": "y", "VDD": "VDD"}


def test_diode_orientation_and_nets():
    unit, substrate, nodes = wells.read_ext(ext_case())
    lines = wells.diode_lines(wells.well_geometry(unit, nodes), case_names(), substrate)
    words = {line.split()[0]: line.split() for line in lines}

    assert sorted(words) == ["DWNy", "DWPINN", "DWPxa"]
    assert words["DWPINN"][1:4] == ["INN", "VDD", PW2DN]
    assert words["DWPxa"][1:4] == ["xa", "VDD", PW2DN]
    assert words["DWNy"][1:4] == ["VSS", "y", PS2NW]
    assert words["DWPINN"][4:] == ["area=2517.27", "pj=481.52"]


def test_unit_checked_against_the_layout():
    unit, _, nodes = wells.read_ext(ext_case())
    wells.check_unit(unit, nodes, 10776.59)
    with pytest.raises(WellError, match="deep n-well"):
        wells.check_unit(unit, nodes, 2 * 10776.59)


def test_dnwell_area_of_a_layout(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("top")
    cell.add(gdstk.rectangle((0, 0), (10, 20), layer=64, datatype=18))
    cell.add(gdstk.rectangle((5, 0), (15, 20), layer=64, datatype=18))   # overlap counted once
    cell.add(gdstk.rectangle((0, 0), (100, 100), layer=64, datatype=20))
    library.write_gds(tmp_path / "top.gds")

    assert wells.dnwell_area(tmp_path / "top.gds") == ("top", pytest.approx(300.0))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("scale 1000 1 500000\n", ""), "no scale"),
    (lambda text: text.replace("resistclasses 4400000", "resistclasses 120000"), "resistance classes"),
    (lambda text: text.replace('"INN" 0 0 10 40 m3 100690944 96304', '"INN" 0 0 10 40 m3 100690944'), "INN has"),
    (lambda text: text.replace("84085128", "8408x128"), "not a number"),
    (lambda text: text.replace('substrate "VSS"', 'node "VSS"'), "no substrate"),
])
def test_garbled_ext_fails(edit, message):
    with pytest.raises(WellError, match=message):
        wells.read_ext(edit(ext_case()))


def test_devices_that_differ_fail():
    own = (CASES / "own.spice").read_text()
    reference = (CASES / "reference.spice").read_text()
    with pytest.raises(WellError, match="device 2 differs"):
        wells.net_names(own, reference.replace("w=10 l=1", "w=10 l=2"))
    with pytest.raises(WellError, match="is both"):
        wells.net_names(own, reference.replace("X1 VSS xa xa xa", "X1 VSS xb xa xa"))
    with pytest.raises(WellError, match="3 devices"):
        wells.net_names(own, "\n".join(reference.splitlines()[:-2]))


def test_deep_nwell_on_two_nets_fails():
    unit, substrate, nodes = wells.read_ext(ext_case())
    geometry = wells.well_geometry(unit, nodes)
    geometry["INN"]["dnwell"] = (1.0, 4.0)
    with pytest.raises(WellError, match="2 nets"):
        wells.diode_lines(geometry, case_names(), substrate)


# BENCH

SCHEMATIC = """.subckt block VDD VSS A B
XM1 A B VSS A sky130_fd_pr__nfet_01v8_lvt W=1 L=1 AS=0.29 AD=0.29 PS=2.58 PD=2.58
CJA A VDD 19f   ; p-well, 40 um2, 30 um
CJB B VSS 60f   ; n-well, 400.5 um2, 40 um
CWA A VSS 10f
.ends block
"""


def test_schematic_wells_beside_their_capacitors():
    lines = wells_bench.schematic_wells(SCHEMATIC, "block")

    assert lines == [f"DWA A VDD {PW2DN} area=40 pj=30", f"DWB VSS B {PS2NW} area=400.5 pj=40"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("; p-well, 40 um2, 30 um", "; 40 um2, 30 um"), "no well kind"),
    (lambda text: text.replace("CJA A VDD", "CJA A VSS"), "p-well on VSS"),
    (lambda text: text.replace("CJB B VSS", "CJB B VDD"), "n-well on VDD"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("CJ")), "no well capacitor"),
])
def test_schematic_wells_without_geometry_fail(edit, message):
    with pytest.raises(BenchError, match=message):
        wells_bench.schematic_wells(edit(SCHEMATIC), "block")


def test_diodes_go_into_their_own_subcircuit():
    netlist = ".subckt other X Y\nCWX X Y 1f\n.ends other\n" + SCHEMATIC
    lines = wells_bench.schematic_wells(SCHEMATIC, "block")
    text = wells_bench.insert_diodes(netlist, "block", lines).splitlines()

    assert text.index(lines[0]) > text.index(".subckt block VDD VSS A B")
    assert text[text.index(lines[1]) + 1] == ".ends block"
    assert text[2] == ".ends other"
    with pytest.raises(BenchError, match="does not hold"):
        wells_bench.insert_diodes(netlist, "other", lines)
    with pytest.raises(BenchError, match="no subcircuit"):
        wells_bench.insert_diodes(netlist, "missing", lines)


def write_nodes(path, shift):
    values = {"vdd": 0.5, "vcm": 0.25, "vs": 0.26, "out": 0.25, "innn": 0.02, "inpn": 0.021,
              "innp": 0.47, "inpp": 0.471}
    values.update({node: values[node] + change for node, change in shift.items()})
    names = [f"{node}_dc" for node in values]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{values[node]:.12e}" for node in values) + "\n")
    return read(path)


NAMES = ["d.xdut.xota.dwpinnn", "d.xdut.xota.dwninnp", "d.xdut.xota.dwpinpn", "d.xdut.xota.dwninpp",
         "d.xdut.xservo.dwout"]


def write_currents(path, currents):
    path.write_text(" ".join(f"i{index}" for index in range(len(currents))) + "\n"
                    + " ".join(f"{value:.12e}" for value in currents) + "\n")
    return read(path)


def test_figures_known_answer(tmp_path):
    without = write_nodes(tmp_path / "without.dat", {})
    with_wells = write_nodes(tmp_path / "with.dat", {"vs": -0.002, "innn": 0.003, "inpn": 0.001,
                                                     "innp": -0.012, "inpp": -0.010})
    currents = write_currents(tmp_path / "currents.dat", [-2.6e-14, -7.1e-15, -2.5e-14, -7.0e-15, -1e-14])
    values = wells_bench.figures(without, with_wells, currents, NAMES)

    assert values["vs_offset_mv"] == pytest.approx(8.0)
    assert values["vs_shift_mv"] == pytest.approx(2.0)
    assert values["innn_shift_mv"] == pytest.approx(3.0)
    assert values["innp_shift_mv"] == pytest.approx(-12.0)
    assert values["nmos_body_offset_mv"] == pytest.approx(2.0)
    assert values["pmos_body_offset_mv"] == pytest.approx(-2.0)
    assert values["body_forward_mv"] == pytest.approx(42.0)           # VDD - INNP, 0.5 - 0.458
    assert values["innn_well_pa"] == pytest.approx(0.026)              # into the p-well
    assert values["innp_well_pa"] == pytest.approx(-0.0071)            # out of the n-well
    assert values["inpn_well_pa"] == pytest.approx(0.025)


def test_figures_with_a_missing_input_fail(tmp_path):
    without = write_nodes(tmp_path / "without.dat", {})
    currents = write_currents(tmp_path / "currents.dat", [-1e-14] * 5)
    broken = tmp_path / "broken.dat"
    broken.write_text((tmp_path / "without.dat").read_text().replace("vs_dc", "vx_dc"))
    with pytest.raises(SpiceDataError, match="vs_dc"):
        wells_bench.figures(without, read(broken), currents, NAMES)
    with pytest.raises(BenchError, match="innp has 0 well diodes"):
        wells_bench.figures(without, without, currents, [name for name in NAMES if "innp" not in name])
    with pytest.raises(SpiceDataError, match="not found"):
        read(tmp_path / "missing.dat")
