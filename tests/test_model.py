import json
import math
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from mbf import measure, model, model_bench
from mbf.model import ModelError, Parameters

ROOT = Path(__file__).resolve().parents[1]
K_T = model.BOLTZMANN * (27 + model.KELVIN)


def ideal(**changes):
    """A channel with a bare electrode, no node leakage and a far second pole."""
    given = dict(
        cin=25e-12, cf=0.2e-12, gpr=1e-30, cnode=[4e-12, 4e-12], gnode=[1e-30, 1e-30],
        cnode_reference=[4e-12, 4e-12], gnode_reference=[1e-30, 1e-30],
        a0=1000.0, f1=5e3, f2=1e12, acm=0.01, steering=50.0, tau=10.0,
        rs=1e-6, cdl=1.0, rct=1e-6, temp=27.0, junction_a=1e-30,
        noise_hz=[1.0, 1e6], noise_v=[1e-30, 1e-30], recovery=switches(),
    )
    given.update(changes)
    return Parameters(**given).check()


def switches(**changes):
    """Strong switches, rails at +-0.2 V, a 5 ms detector pulse beyond +-0.15 V, servo held, OUT reset."""
    given = dict(gswitch=[1e-6, 1e-6], out_low=-0.2, out_high=0.2, vs_low=-0.2, vs_high=0.2, tau_hold=1e9,
                 reset_out=True, detector=True, detect_low=-0.15, detect_high=0.15, pulse_s=5e-3)
    given.update(changes)
    return model.Recovery(**given).check()


def real_electrode(**changes):
    return ideal(rs=10e3, cdl=500e-12, rct=50e6, **changes)


def factors(p):
    total = p.cin + p.cf + p.cnode[0]
    return p.cin / total, p.cf / total


# EQUATIONS

def test_single_pole_loop_gain_and_band_edge():
    p = ideal()
    alpha, beta = factors(p)
    loop = beta * p.a0
    figures = model.figures(p)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(alpha * p.a0 / (1 + loop)), abs=0.01)
    assert figures["fhigh_hz"] == pytest.approx(p.f1 * (1 + loop), rel=0.01)


def test_closed_loop_is_inverting():
    p = ideal()
    assert model.closed_loop(100.0, p).real < 0


def test_servo_lower_edge_from_its_loop_gain():
    p = ideal()
    _, beta = factors(p)
    expected = p.steering / (1 + beta * p.a0) / (2 * math.pi * p.tau)
    assert model.figures(p)["flow_hz"] == pytest.approx(expected, rel=0.01)


def test_servo_loop_is_negative_feedback():
    # Below the servo corner T is the integrator's, -j large for a stable loop
    assert model.loop_gain(1e-4, ideal()).imag < -1000
    assert model.loop_gain(1e-4, ideal(steering=-50.0)).imag > 1000


def test_electrode_divider():
    # Rct open, so the double layer and 2 Cin form a divider
    p = ideal(rs=1e-6, cdl=500e-12, rct=1e15, a0=1e9)
    gain = abs(complex(model.closed_loop(1e3, p)))
    assert gain == pytest.approx(p.cin / p.cf * 500e-12 / (500e-12 + 2 * p.cin * (1 - 0)), rel=0.01)


def test_resistor_noise():
    resistance = 1e6
    p = ideal(rs=resistance)
    band = model.NOISE_BAND_HZ[1] - model.NOISE_BAND_HZ[0]
    # Both electrodes' resistors, equal on both sides
    expected = math.sqrt(2 * 4 * K_T * resistance * band)
    assert model.input_noise_vrms(p) == pytest.approx(expected, rel=0.01)


def test_ota_noise_is_referred_through_alpha():
    density = 100e-9
    p = ideal(noise_v=[density, density])
    alpha, _ = factors(p)
    band = model.NOISE_BAND_HZ[1] - model.NOISE_BAND_HZ[0]
    assert model.input_noise_vrms(p) == pytest.approx(density / alpha * math.sqrt(band), rel=0.01)


def test_cmrr_is_differential_over_common_gain():
    p = ideal(a0=1000.0, acm=0.01)
    assert 20 * math.log10(float(model.cmrr(model.MAINS_HZ, p))) == pytest.approx(100.0, abs=0.05)
    lower = ideal(a0=1000.0, acm=0.1)
    assert 20 * math.log10(float(model.cmrr(model.MAINS_HZ, lower))) == pytest.approx(80.0, abs=0.05)


def test_long_record_passes_spikes():
    _, _, _, figures = model.long_record(ideal())
    assert figures["spike_residual_pct"] < 1
    assert figures["fs_record_s"] >= model.FS_PULSE_S


# RECOVERY

def test_transient_gain_is_the_closed_loop_gain():
    p = ideal(recovery=switches(detector=False))
    t = np.arange(20000) * 2e-6
    emf = np.vstack((0.5e-3 * np.sin(2 * math.pi * 1e3 * t), np.zeros(len(t))))
    out, _, _, linear = model.transient(p, t, emf, np.zeros(len(t), dtype=bool))
    alpha, beta = factors(p)
    expected = alpha * p.a0 / (1 + beta * p.a0) * 0.5e-3
    assert linear.all()
    assert np.max(np.abs(out[len(t) // 2:])) == pytest.approx(expected, rel=0.01)
    assert out[np.argmax(emf[0])] < 0


def test_detector_pulse_brings_a_bare_electrode_back():
    p = ideal()
    assert model.natural_recovery_s(p) == (pytest.approx(p.recovery.pulse_s, abs=3e-5), True)


def test_no_detector_and_no_return_never_comes_back():
    p = ideal(recovery=switches(detector=False))
    assert model.natural_recovery_s(p) == (pytest.approx(model.RECOVERY_SPAN_S), False)


def test_fs_empties_the_input_nodes_with_the_switch_time_constant():
    p = ideal(recovery=switches(detector=False, gswitch=[1e-9, 1e-9]))
    t = model.recovery_grid(0.1)
    emf = np.vstack((model.artefact(t, 5e-3), np.zeros(len(t))))
    fs = (t > 1e-3) & (t < 50e-3)
    out, _, _, linear = model.transient(p, t, emf, fs)
    assert not linear[np.searchsorted(t, 0.5e-3)]
    tau = (p.cin + p.cf + p.cnode[0]) / (p.recovery.gswitch[0] + p.gnode[0] + p.gpr)
    assert tau == pytest.approx(29.2e-3, rel=0.01)
    after = np.searchsorted(t, 50e-3 + 1e-3)
    # The nodes hold exp(-49 ms / tau) of the step's charge when FS falls, and OUT shows it.
    alpha, beta = factors(p)
    expected = -alpha * p.a0 / (1 + beta * p.a0) * 5e-3 * math.exp(-49e-3 / tau)
    assert out[after] == pytest.approx(expected, rel=0.03)


def test_electrode_tail_after_fs_falls():
    p = real_electrode(tau=1e9, recovery=switches(detector=False))
    t = model.recovery_grid(0.2)
    emf = np.vstack((model.artefact(t, 1e-3), np.zeros(len(t))))
    fs = t < model.FS_PULSE_S
    out, _, _, linear = model.transient(p, t, emf, fs)
    pad = 2 * p.cin
    tau_e = p.rct * (p.cdl + pad)
    alpha, beta = factors(p)
    gain = alpha * p.a0 / (1 + beta * p.a0)
    tail = 1e-3 * pad / (p.cdl + pad) * math.exp(-model.FS_PULSE_S / tau_e)
    at = np.searchsorted(t, model.FS_PULSE_S + tau_e)
    assert linear[at]
    assert out[at] == pytest.approx(-gain * tail * (1 - math.exp(-1)), rel=0.05)


def test_settling_waits_for_the_electrode_tail():
    p = real_electrode(recovery=switches(pulse_s=200e-3))
    settle, back = model.fast_settle_s(p)
    assert back and 0.15 < settle < 0.3


def test_held_servo_keeps_its_state_while_fs_is_high():
    for tau_hold, moves in ((1e9, False), (0.1, True)):
        p = ideal(tau=0.1, recovery=switches(detector=False, gswitch=[1e-9, 1e-9], tau_hold=tau_hold,
                                             reset_out=False))
        t = model.recovery_grid(0.05)
        emf = np.vstack((model.artefact(t, 20e-3), np.zeros(len(t))))
        _, vs, _, _ = model.transient(p, t, emf, np.ones(len(t), dtype=bool))
        assert (abs(vs[-1]) > 1e-3) == moves


@pytest.mark.parametrize("name, value", [("gswitch", [0.0, 1e-6]), ("gswitch", 1e-6), ("detect_low", -0.3),
                                         ("detect_high", 0.25), ("pulse_s", -1e-3), ("reset_out", 1),
                                         ("vs_low", 0.1), ("tau_hold", 0.0), ("pulse_s", None)])
def test_bad_recovery_values_fail(name, value):
    with pytest.raises(ModelError):
        switches(**{name: value})


def test_no_detector_needs_no_levels():
    assert not switches(detector=False, detect_low=None, detect_high=None, pulse_s=None).detector


# PARAMETER FILE

def write(path, values):
    path.write_text(json.dumps(values))
    return path


def test_parameters_round_trip(tmp_path):
    p = ideal()
    model.save(p, tmp_path / "p.json")
    assert model.load(tmp_path / "p.json") == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"cin": 2.5e-11, "cf": ')
    with pytest.raises(ModelError, match="not JSON"):
        model.load(path)


def test_missing_and_unknown_parameters_fail(tmp_path):
    values = asdict(ideal())
    del values["tau"]
    values["tau_s"] = 10.0
    with pytest.raises(ModelError, match="missing \\['tau'\\], unknown \\['tau_s'\\]"):
        model.load(write(tmp_path / "p.json", values))


def test_missing_recovery_parameter_fails(tmp_path):
    values = asdict(ideal())
    del values["recovery"]["pulse_s"]
    with pytest.raises(ModelError, match="recovery: missing \\['pulse_s'\\]"):
        model.load(write(tmp_path / "p.json", values))


@pytest.mark.parametrize("name, value", [("cin", "25p"), ("tau", -1.0), ("a0", float("nan")),
                                         ("gnode", [1e-12]), ("noise_v", [1e-9, "x"]), ("f2", 1.0)])
def test_bad_parameter_values_fail(tmp_path, name, value):
    values = asdict(ideal())
    values[name] = value
    path = tmp_path / "p.json"
    path.write_text(json.dumps(values).replace("NaN", "NaN"))
    with pytest.raises(ModelError):
        model.load(path)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mbf.model", "--parameters", str(tmp_path / "absent.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_command_prints_the_figures(tmp_path):
    model.save(ideal(), tmp_path / "p.json")
    result = subprocess.run([sys.executable, "-m", "mbf.model", "--parameters", str(tmp_path / "p.json"),
                             "--record", str(tmp_path / "record.dat")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names == ["gain_db", "fhigh_hz", "flow_hz", "cmrr_db", "noise_uvrms", "natural_ms", "natural_back",
                     "settle_ms", "settle_back", "fs_record_s", "spike_residual_pct"]
    header = (tmp_path / "record.dat").read_text().splitlines()[0]
    assert header.split() == ["time_s", "vin_v", "vout_v"]


# MODEL BENCH

def test_ota_poles_of_a_two_pole_response():
    f = np.logspace(-1, 7, 801)
    a = model.ota_gain(f, 1000.0, 5e3, 60e3)
    a0, f1, f2 = model_bench.ota_poles(f, a, 0.0065)
    assert a0 == pytest.approx(1000.0, rel=1e-3)
    assert f1 == pytest.approx(5e3, rel=0.01)
    assert f2 == pytest.approx(60e3, rel=0.02)


def test_ota_poles_refuse_a_single_pole_response_read_as_two():
    f = np.logspace(-1, 7, 801)
    a = -1000.0 / (1 + 1j * f / 5e3) * 1.05 ** (f > 1e4)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_poles(f, a, 0.0065)


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("500p", 5e-10), ("50meg", 5e7), ("1.5e-3", 1.5e-3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garbage():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("ten")


def test_electrode_of_the_testbench():
    assert model_bench.electrode() == {"rs": 1e4, "cdl": 5e-10, "rct": 5e7}


def test_electrode_missing_element_fails(tmp_path):
    path = tmp_path / "electrode.spice"
    path.write_text(".subckt electrode EMF PAD\nRS EMF A 10k\nCDL A PAD 500p\n.ends electrode\n")
    with pytest.raises(model_bench.BenchError, match="RCT"):
        model_bench.electrode(path)


def test_compose_uses_the_run_netlist():
    deck = model_bench.compose("benches/model/ota.spice", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("circuit/mbf_" in line for line in lines)
    assert f".include {ROOT / 'benches/electrode.spice'}" in lines


def test_bench_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "mbf.model_bench"], cwd=ROOT, capture_output=True, text=True,
                            env=env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_printed_figures_of_a_deck(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: settle\nlow_mv = 62.7\n  pulse_ms = 218.7\nother = 1\n")
    assert model_bench.printed(log, ["low_mv", "pulse_ms"]) == {"low_mv": 62.7, "pulse_ms": 218.7}


@pytest.mark.parametrize("text, message", [("low_mv = 62.7\n", "no pulse_ms"),
                                           ("low_mv = 1\nlow_mv = 2\npulse_ms = 3\n", "printed twice"),
                                           ("low_mv = abc\npulse_ms = 3\n", "not a number"),
                                           ("low_mv = nan\npulse_ms = 3\n", "not a finite number")])
def test_printed_figures_refuse_a_missing_or_garbled_line(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.printed(log, ["low_mv", "pulse_ms"])
