import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "post" / "make_cases.py"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# name: (expected, absolute tolerance)
EXPECTED = {
    "gain": {"midband_db": (20 * math.log10(95), 0.01), "out_dc_v": (0.262, 1e-4), "out_offset_mv": (12.0, 0.01)},
    "startup": {"gain_db": (20 * math.log10(102), 0.01)},
    "ac": {"fhigh_hz": (20e3, 200.0), "flow_hz": (2.0, 0.02), "peak_db": (40.0, 0.01)},
    "cmrr": {"cmrr_db": (100.0, 0.01), "dm_gain_db": (40.0, 0.01)},
    # white 100 nV/sqrt(Hz) over 9990 Hz, and 2 pA of junction current into 6 pF
    "noise": {
        "vin_uvrms": (math.hypot(0.1 * math.sqrt(9990), 6.711766), 1e-3),
        "vin_ota_uvrms": (0.1 * math.sqrt(9990), 1e-3),
        "vin_shot_uvrms": (6.711766, 1e-3),
    },
    # main loop crosses at its second pole, servo likewise (see make_cases.py)
    "loop": {
        "pm_deg": (53.130102, 0.5),
        "fc_hz": (7000.0, 35.0),
        "servo_pm_deg": (63.434949, 0.5),
        "servo_fc_hz": (1.5, 0.0075),
        "cm_pm_deg": (50.710593, 0.5),
        "cm_fc_hz": (20e3, 100.0),
    },
    # 108 uA for 10 us, a 10 us ramp to 8 uA and 8 uA for 980 us: 9.5 uA over 1 ms at 0.5 V
    # The blocks draw 298, 80, 9119.9, 2.1 and 0 nA at 0.5 V (see make_cases.py)
    "power": {"supply_uw": (4.75, 1e-4), "imn5_na": (2015.0, 0.01), "imn6_na": (310.5, 0.01),
              "power_bias_nw": (147.5, 1e-3), "power_vcm_nw": (40.0, 1e-3), "power_ota_nw": (4559.95, 1e-3),
              "power_servo_nw": (1.05, 1e-4), "power_feedback_nw": (0.0, 1e-9),
              "power_settle_nw": (1.5, 1e-4)},
    "aol": {"gain_db": (60 - 10 * math.log10(1.01), 0.01), "gbw_hz": (100 * math.sqrt(1e6 - 1), 100.0)},
    "neural": {"residual_pct": (0.0, 0.1), "gain_fit_db": (40.0, 0.01), "delay_us": (37.0, 1.0)},
}

ENVIRONMENT = {"noise": {"SIGNOFF_TEMP": "27"}}


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("post")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def run_post(bench, folder=None, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    command = [sys.executable, "-m", "mbf.post", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert message in lines[0]


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_bench_figures(bench, cases):
    values = figures(run_post(bench, cases / bench, **ENVIRONMENT.get(bench, {})))
    assert set(values) == set(EXPECTED[bench])
    for name, (expected, tolerance) in EXPECTED[bench].items():
        assert values[name] == pytest.approx(expected, abs=tolerance), name


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_empty_folder_is_refused(bench, tmp_path):
    assert_refused(run_post(bench, tmp_path), "file not found")


@pytest.mark.parametrize("bench, absent", [
    ("loop", "servo_i.dat"),
    ("loop", "cm_v.dat"),
    ("loop", "loop_v.dat"),
    ("noise", "shot.dat"),
    ("noise", "show.txt"),
    ("cmrr", "op.dat"),
    ("power", "supply_m.txt"),
    ("power", "supply_r.txt"),
])
def test_one_missing_file_is_refused(bench, absent, tmp_path, cases):
    for path in (cases / bench).iterdir():
        if path.name != absent:
            shutil.copy(path, tmp_path)
    assert_refused(run_post(bench, tmp_path), f"{absent}: file not found")


def test_noise_junctions_follow_the_temperature(cases):
    # 0.7 pA of conductance terms at 27 C scale with the absolute temperature, 1.3 pA of net current does not
    cold = figures(run_post("noise", cases / "noise", SIGNOFF_TEMP="0"))
    hot = figures(run_post("noise", cases / "noise", SIGNOFF_TEMP="70"))
    shot = EXPECTED["noise"]["vin_shot_uvrms"][0]
    for result, kelvin in ((cold, 273.15), (hot, 343.15)):
        current = 1.3e-12 + 0.7e-12 * kelvin / 300.15
        assert result["vin_shot_uvrms"] == pytest.approx(shot * math.sqrt(current / 2e-12), abs=1e-3)
    assert cold["vin_shot_uvrms"] < shot < hot["vin_shot_uvrms"]


def test_noise_without_temperature_is_refused(cases):
    assert_refused(run_post("noise", cases / "noise"), "no temperature")


@pytest.mark.parametrize("case, message", [
    ("cmrr_rail_high", "within 50 mV of a rail"),
    ("cmrr_rail_low", "within 50 mV of a rail"),
    ("cmrr_low_gain", "outside 39 to 41 dB"),
])
def test_cmrr_of_a_broken_channel_is_refused(case, message, cases):
    assert_refused(run_post("cmrr", cases / case), message)


@pytest.mark.parametrize("case, message", [
    ("power_split_short", "4214.55 nW in all against 4750 nW"),
    ("power_split_stray", "xdut.xextra.msky130_fd_pr__nfet_01v8_lvt draws supply current and is in no block"),
])
def test_power_split_that_does_not_add_up_is_refused(case, message, cases):
    assert_refused(run_post("power", cases / case), message)


@pytest.mark.parametrize("block, message", [
    ("xdut.xvcm.", "no element under xdut.xvcm."),
    ("xdut.xset.", "shown device m.xdut.xset.x1.msky13 matches 0 devices of the listing"),
])
def test_power_split_without_a_block_is_refused(block, message, cases, tmp_path):
    for path in (cases / "power").iterdir():
        shutil.copy(path, tmp_path)
    listing = tmp_path / "listing.txt"
    listing.write_text("".join(line + "\n" for line in listing.read_text().splitlines() if block not in line))
    assert_refused(run_post("power", tmp_path), message)


def test_garbled_file_is_refused(cases):
    assert_refused(run_post("ac", cases / "ac_garbled"), "3 fields, header has 5")


def test_undefined_measurement_is_refused(cases):
    assert_refused(run_post("aol", cases / "aol_no_crossing"), "never falls through 1")


def test_run_folder_from_environment(cases):
    values = figures(run_post("power", SIGNOFF_DIR=str(cases / "power"), SIGNOFF_VDD="0.5"))
    assert values["supply_uw"] == pytest.approx(4.75, abs=1e-4)


def test_no_run_folder_is_refused():
    assert_refused(run_post("gain"), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("bench", ["cmrr", "power"])
def test_supply_other_than_signoff_vdd_is_refused(bench, cases):
    assert_refused(run_post(bench, cases / bench, SIGNOFF_VDD="0.45"), "SIGNOFF_VDD is 0.45 V")


def write_cin(folder, values, cin=7.3e-12):
    names = ["c_inpn", "c_inpp", "c_innn", "c_innp"]
    header = " frequency " + " ".join(names) + " cin"
    row = " 1.0e+03 " + " ".join(f"{value:.6e}" for value in values) + f" {cin:.6e}"
    (folder / "cin.dat").write_text(header + "\n" + row + "\n")


@pytest.mark.parametrize("values", [[0.4e-12, 0.5e-12, 0.73e-12, 0.6e-12], [0.73e-12, 0.6e-12, 0.5e-12, 0.4e-12]])
def test_cin_share_takes_the_largest_node(values, tmp_path):
    write_cin(tmp_path, values)
    result = figures(run_post("cin", tmp_path))
    assert result["cin_share_pct"] == pytest.approx(10.0, abs=1e-6)
    assert result["cnode_pf"] == pytest.approx(0.73, abs=1e-9)


def test_cin_negative_capacitance_is_refused(tmp_path):
    write_cin(tmp_path, [-0.4e-12, -0.5e-12, -0.7e-12, -0.6e-12])
    assert_refused(run_post("cin", tmp_path), "must be positive")


def test_cin_one_negative_node_is_refused(tmp_path):
    write_cin(tmp_path, [0.4e-12, -0.5e-12, 0.7e-12, 0.6e-12])
    assert_refused(run_post("cin", tmp_path), "c_inpp")
