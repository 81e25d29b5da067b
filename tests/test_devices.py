import pytest

from mbf import devices
from mbf.devices import DeviceError
from mbf.spicedata import read
from tests.ngspice_case import run_case
from tests.test_size import ROOT

CASES = ROOT / "tests" / "cases" / "devices"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return run_case(CASES / "deck.spice", tmp_path_factory.mktemp("devices"))


def test_devices_found_by_their_nets(simulated):
    found = devices.load(simulated / "listing.txt", simulated / "show.txt")
    outputs = devices.select(found, drain="n2", gate="n1", source="0", within="x2.")
    reference = read(simulated / "reference.dat", ["i_out"]).real("i_out")[0]

    assert len(found) == 8
    assert sorted(device.path for device in outputs) == ["x2.xmout1", "x2.xmout2"]
    assert devices.total(outputs, "id") == pytest.approx(reference, rel=1e-5)
    assert devices.total(outputs, "id") > 0


def test_cut_names_still_match_once(simulated):
    found = devices.load(simulated / "listing.txt", simulated / "show.txt")
    deep = devices.select(found, body="n2", within="x1.xdeep.")

    assert [device.path for device in deep] == ["x1.xdeep.xmdiode"]


def test_ambiguous_cut_names_fail():
    listing = {"m.x1.xdeviceundertest.xma.msky130_fd_pr__nfet_01v8": ("a", "a", "0", "0"),
               "m.x1.xdeviceundertest.xmb.msky130_fd_pr__nfet_01v8": ("b", "a", "0", "0")}
    show = [("m.x1.xdeviceundertest", "x1.xdeviceundertest.x", {"id": 1.0}),
            ("m.x1.xdeviceundertest", "x1.xdeviceundertest.x", {"id": 2.0})]
    with pytest.raises(DeviceError, match="matches 2 devices"):
        devices.join(listing, show)


def test_selection_by_body_and_list_of_nets():
    listing = devices.read_listing(CASES / "listing.txt")
    show = [("m.xdut.xota.xmna1.ms", "xdut.xota.xmna1:nlowvt", {"id": 1e-7}),
            ("m.xdut.xota.xmna12.m", "xdut.xota.xmna12:nlow", {"id": 2e-7})]
    found = devices.join(listing, show)

    assert [device.path for device in devices.select(found, body="xdut.inpn")] == ["xdut.xota.xmna1"]
    assert len(devices.select(found, body=["xdut.inpn", "xdut.innn"])) == 2
    assert devices.total(devices.select(found, source="0"), "id") == pytest.approx(3e-7)


def test_bad_tables_fail(tmp_path):
    listing = devices.read_listing(CASES / "listing.txt")
    with pytest.raises(DeviceError, match="unparsed row"):
        devices.read_show(CASES / "garbled_show.txt")
    with pytest.raises(DeviceError, match="shown twice"):
        devices.join(listing, devices.read_show(CASES / "ambiguous_show.txt"))
    with pytest.raises(DeviceError, match="not shown"):
        devices.join(listing, [("m.xdut.xota.xmna1.ms", "xdut.xota.xmna1:nlowvt", {"id": 1.0})])
    with pytest.raises(DeviceError, match="file not found"):
        devices.read_listing(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(DeviceError, match="no MOS device"):
        devices.read_listing(tmp_path / "empty.txt")
    with pytest.raises(DeviceError, match="no device selected"):
        devices.total([], "id")
    with pytest.raises(DeviceError, match="was not shown"):
        devices.total(devices.join(listing, [("m.xdut.xota.xmna1.ms", "xdut.xota.xmna1:n", {}),
                                             ("m.xdut.xota.xmna12.m", "xdut.xota.xmna12:n", {})]), "gbs")


# SUPPLY CURRENTS

@pytest.fixture(scope="module")
def supplied(tmp_path_factory):
    return run_case(CASES / "supply.spice", tmp_path_factory.mktemp("supply"))


def supply_files(folder):
    return folder / "listing.txt", [folder / "supply_m.txt", folder / "supply_r.txt"]


def test_supply_currents_add_up_to_the_source(supplied):
    listing, shown = supply_files(supplied)
    currents = devices.supply_currents(listing, shown, ("vdd",), within="xcell.")
    reference = read(supplied / "supply.dat", ["supply"]).real("supply")[0]

    assert sorted(name.split(".")[2] for name in currents) == ["r1", "xn2", "xp1", "xp2"]
    assert sum(currents.values()) == pytest.approx(reference, rel=1e-5)


def test_reversed_device_draws_from_its_drain(supplied):
    # XP2 has its drain on VDD and BSIM4 swaps its terminals, so its vds is negative
    listing, shown = supply_files(supplied)
    currents = devices.supply_currents(listing, shown, ("vdd",), within="xcell.xp2.")
    [(name, current)] = currents.items()
    model, values = devices.read_named_show(supplied / "supply_m.txt")[name]

    assert values["vds"] < 0
    assert current == pytest.approx(values["id"], rel=1e-3)
    assert current > 0


@pytest.mark.parametrize("polarity, vds, expected", [
    ("nmos", 0.3, (1.02e-6, 0.0, -1.05e-6, 0.03e-6)),
    ("nmos", -0.3, (-0.98e-6, 0.0, 0.95e-6, 0.03e-6)),
    ("pmos", 0.3, (-1.02e-6, 0.0, 1.05e-6, -0.03e-6)),
    ("pmos", -0.3, (0.98e-6, 0.0, -0.95e-6, -0.03e-6)),
])
def test_mos_terminal_currents(polarity, vds, expected):
    values = {"id": 1e-6, "ibd": -0.02e-6, "ibs": 0.05e-6, "vds": vds}
    assert devices.mos_terminal_currents(values, polarity) == pytest.approx(expected, abs=1e-15)


def test_bad_supply_tables_fail(supplied, tmp_path):
    listing, shown = supply_files(supplied)
    with pytest.raises(DeviceError, match="was not shown"):
        devices.supply_currents(listing, shown[:1], ("vdd",), within="xcell.")
    with pytest.raises(DeviceError, match="file not found"):
        devices.supply_currents(listing, [tmp_path / "absent.txt"], ("vdd",), within="xcell.")
    with pytest.raises(DeviceError, match="ibd, ibs was not shown"):
        devices.mos_terminal_currents({"id": 1.0, "vds": 0.1}, "nmos")
    with pytest.raises(DeviceError, match="neither nmos nor pmos"):
        devices.mos_terminal_currents({"id": 1.0, "ibd": 0, "ibs": 0, "vds": 0.1}, "npn")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("m.x1.xm1.msky130_fd_pr__nfet_01v8:\n    model = x1.xm1:nlowvt_model.2\n"
                       "         id             ?????????\n")
    with pytest.raises(DeviceError, match="unparsed row"):
        devices.read_named_show(garbled)
    garbled.write_text("         id           1e-9\n")
    with pytest.raises(DeviceError, match="before any device"):
        devices.read_named_show(garbled)

    unknown = tmp_path / "unknown.txt"
    unknown.write_text("   12 : q.x1.q1 c b e npn\n")
    with pytest.raises(DeviceError, match="no node count"):
        devices.read_elements(unknown)
    diode = tmp_path / "diode.txt"
    diode.write_text(listing.read_text() + "   13 : d.xcell.d1 vdd 0 dmodel\n")
    with pytest.raises(DeviceError, match="d.xcell.d1 is on vdd and was not shown"):
        devices.supply_currents(diode, shown, ("vdd",), within="xcell.")
