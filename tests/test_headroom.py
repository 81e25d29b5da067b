import pytest

from mbf import devices
from mbf.devices import DeviceError
from tests.device_tables import write_device_tables
from tests.ngspice_case import run_case
from tests.test_post import assert_refused, figures, run_post
from tests.test_size import ROOT

CASES = ROOT / "tests" / "cases" / "headroom"
UT_27C = 8.617333262e-5 * 300.15
OTA, BIAS, SERVO = "xdut.xota.", "xdut.xbias.", "xdut.xservo."


# PLANTED DEVICE
@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    return run_case(CASES / "planted.spice", tmp_path_factory.mktemp("headroom"))


def test_planted_device_is_named(planted):
    result = run_post("headroom", planted, SIGNOFF_TEMP="27", SIGNOFF_VDD="0.5")
    values = figures(result)
    assert values["headroom_mv"] == pytest.approx(-2 * UT_27C * 1e3, abs=0.05)
    assert values["headroom_ota_mv"] == values["headroom_mv"]
    assert values["headroom_bias_mv"] > 0 and values["headroom_servo_mv"] > 0
    assert "xdut.xota.xmc7 (common-mode trim)" in result.stderr


def test_planted_margin_follows_the_temperature(planted):
    hot = figures(run_post("headroom", planted, SIGNOFF_TEMP="70"))
    assert hot["headroom_mv"] == pytest.approx((2 * UT_27C - 4 * 8.617333262e-5 * 343.15) * 1e3, abs=0.05)


# HAND-WRITTEN TABLES
def device(path, drain, gate, source, body="0", vds=0.3, vgs=0.3, current=1e-7):
    return (path, drain, gate, source, body, {"vds": vds, "vgs": vgs, "id": current})


def base(ratio_a=1.0, ratio_b=1.0):
    return [
        device(BIAS + "xmb1", "iref", "iref", "0"),
        device(OTA + "xmpa1", OTA + "gap", OTA + "gap", "vdd", "xdut.inpp"),
        device(OTA + "xmpa2", OTA + "xa", OTA + "gap", "vdd", "xdut.innp", current=1e-7 * ratio_a),
        device(OTA + "xmpb1", OTA + "gbp", OTA + "gbp", "vdd", "xdut.innp"),
        device(OTA + "xmpb2", OTA + "xb", OTA + "gbp", "vdd", "xdut.inpp", current=1e-7 * ratio_b),
        device(OTA + "xmp7", OTA + "y", OTA + "vby", "vdd", OTA + "y", vds=-0.2),
        device(SERVO + "xms0", SERVO + "t", "xdut.vbs", "0"),
    ]


def write(folder, rows, vdd=0.5):
    write_device_tables(folder, rows)
    (folder / "headroom.dat").write_text(" vdd vdd vs_dc vcm_dc\n"
                                         f" {vdd:.6e} {vdd:.6e} {0.262:.10e} {0.25:.10e}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_either_order(order, tmp_path):
    sinks = [device(OTA + "xmna3", OTA + "gap", "xdut.vbn", "0", vds=0.15),
             device(OTA + "xmnb3", OTA + "gbp", "xdut.vbn", "0", vds=0.12)]
    write(tmp_path, base() + sinks[::order])
    result = run_post("headroom", tmp_path, SIGNOFF_TEMP="27")
    assert figures(result)["headroom_mv"] == pytest.approx(120 - 4 * UT_27C * 1e3, abs=1e-3)
    assert "xdut.xota.xmnb3" in result.stderr


def test_diode_is_judged_on_its_gate(tmp_path):
    # A source with a small gate voltage and a diode whose drain-source voltage is not read
    rows = base() + [device(OTA + "xmna3", OTA + "gap", "xdut.vbn", "0", vds=0.3, vgs=0.05),
                     device(OTA + "xmsr", OTA + "vsp", OTA + "vsp", "vdd", "vcm", vds=0.3, vgs=-0.14)]
    write(tmp_path, rows)
    values = figures(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"))
    assert values["headroom_mv"] == pytest.approx(140 - 4 * UT_27C * 1e3, abs=1e-3)
    assert values["vgs_min_mv"] == pytest.approx(140, abs=1e-6)
    assert values["vds_min_mv"] == pytest.approx(200, abs=1e-6)


def test_exempt_roles_are_not_judged(tmp_path):
    rows = base() + [device(SERVO + "xmr1", "out", SERVO + "g", SERVO + "r1", "out", vds=1e-6, vgs=0.02),
                     device(SERVO + "xms7", SERVO + "g", SERVO + "g", "vcm", "vcm", vds=0.03, vgs=0.03),
                     device(SERVO + "xmf1", SERVO + "n", "xdut.fs", "vcm", "0", vds=0.0, vgs=0.0)]
    write(tmp_path, rows)
    assert figures(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"))["headroom_mv"] == \
        pytest.approx(200 - 4 * UT_27C * 1e3, abs=1e-3)


def test_idle_hold_devices_are_not_judged(tmp_path):
    # With the reset low the hold's switches are off and its limiters carry nothing
    rows = base() + [device(SERVO + "xh.xmh1", SERVO + "g", "xdut.rs", SERVO + "xh.ga", vds=0.2, vgs=0.0),
                     device(SERVO + "xh.xmh3", SERVO + "xh.gb", "xdut.vbs", "0", vds=1e-6, vgs=0.2)]
    write(tmp_path, rows)
    assert figures(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"))["headroom_mv"] == \
        pytest.approx(200 - 4 * UT_27C * 1e3, abs=1e-3)


def test_unclassified_device_is_refused(tmp_path):
    write(tmp_path, base() + [device(SERVO + "xmnew", SERVO + "t", "vcm", "0")])
    assert_refused(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"), "xdut.xservo.xmnew")


def test_block_without_devices_is_refused(tmp_path):
    write(tmp_path, [row for row in base() if not row[0].startswith(SERVO)])
    assert_refused(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"), "no device under xdut.xservo.")


def test_missing_mirror_device_is_refused(tmp_path):
    write(tmp_path, [row for row in base() if row[0] != OTA + "xmpb2"])
    assert_refused(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"), "PMOS pair b output")


def test_without_temperature_is_refused(tmp_path):
    write(tmp_path, base())
    assert_refused(run_post("headroom", tmp_path), "no temperature")


def test_missing_show_is_refused(tmp_path):
    write(tmp_path, base())
    (tmp_path / "show.txt").unlink()
    assert_refused(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"), "show.txt: file not found")


def test_garbled_show_is_refused(tmp_path):
    write(tmp_path, base())
    show = tmp_path / "show.txt"
    show.write_text(show.read_text().replace("vds", "vds x", 1))
    assert_refused(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"), "unparsed row")


@pytest.mark.parametrize("ratio_a, ratio_b, worst", [(0.7, 1.2, 0.7), (1.2, 0.7, 0.7), (1.3, 0.9, 1.3)])
def test_mirror_ratio_farther_from_one(ratio_a, ratio_b, worst, tmp_path):
    write(tmp_path, base(ratio_a, ratio_b))
    values = figures(run_post("headroom", tmp_path, SIGNOFF_TEMP="27"))
    assert values["pmos_mirror_ratio_a"] == pytest.approx(ratio_a, rel=1e-6)
    assert values["pmos_mirror_ratio_b"] == pytest.approx(ratio_b, rel=1e-6)
    assert values["pmos_mirror_ratio"] == pytest.approx(worst, rel=1e-6)


def test_a_device_that_fits_two_rules_is_refused():
    found = [devices.Device("m.x1.xm1", "x1.xm1", "a", "a", "0", "0", None, {"vds": 0.1})]
    rules = [devices.Rule("diode", "vgs", "x1.", "a", devices.SAME),
             devices.Rule("sink", "vds", "x1.", "a", source="0")]
    with pytest.raises(DeviceError, match="fits 2 rules"):
        devices.classify(found, rules, ("x1.",))
