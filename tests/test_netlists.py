import re
import subprocess
import sys
from pathlib import Path

from mbf.size import logical_lines

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["mbf_bias", "mbf_vcm", "mbf_feedback", "mbf_ota", "mbf_servo", "mbf_hold", "mbf_settle", "mbf_channel"]
OWN = set(CELLS)


def element_lines(path):
    return [line for _, line in logical_lines(path)]


def test_cells_hold_only_kit_devices_and_estimates():
    problems = []
    for cell in CELLS:
        for line in element_lines(ROOT / "circuit" / f"{cell}.spice"):
            if line.lower().startswith((".subckt", ".ends")):
                continue
            name = line.split()[0]
            kind = name[0].upper()
            if kind == "X":
                tokens = [token for token in line.split()[1:] if "=" not in token]
                model = tokens[-1]
                if not (model.startswith("sky130_fd_pr__") or model in OWN):
                    problems.append(f"{cell}: {name} uses {model}")
            elif kind == "C" and re.match(r"C[WJ]\w+$", name):
                continue                                   # wire and well estimates
            else:
                problems.append(f"{cell}: {name} is not a kit device")
    assert not problems, "\n".join(problems)


def test_no_multiplier_on_own_subcircuits():
    for cell in CELLS:
        for line in element_lines(ROOT / "circuit" / f"{cell}.spice"):
            tokens = line.lower().split()
            if tokens[0].startswith("x") and any(token.startswith(("m=", "mult=")) for token in tokens):
                raise AssertionError(f"{cell}: {tokens[0]} carries a multiplier")


def test_every_mos_has_junction_areas():
    for cell in CELLS:
        for line in element_lines(ROOT / "circuit" / f"{cell}.spice"):
            if "fet_01v8" in line:
                for key in ("AS=", "AD=", "PS=", "PD="):
                    assert key in line, f"{cell}: {line.split()[0]} has no {key}"


def test_feedback_netlist_is_current(tmp_path):
    script = ROOT / "circuit" / "mbf_feedback.py"
    copy = tmp_path / "mbf_feedback.py"
    copy.write_text(script.read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "mbf_feedback.spice").read_text() == (ROOT / "circuit" / "mbf_feedback.spice").read_text()


def test_benches_use_the_generated_input_capacitor():
    generator = (ROOT / "circuit" / "mbf_feedback.py").read_text()
    units = int(re.search(r"^UNITS_IN = (\d+)", generator, re.M).group(1))
    side = float(re.search(r"^UNIT_W = ([\d.]+)", generator, re.M).group(1)) + 0.15
    for deck in ("noise", "cin"):
        text = (ROOT / "benches" / f"{deck}.spice").read_text()
        match = re.search(r"^let cin = (\d+) \* 2e-15 \* ([\d.]+) \* ([\d.]+)$", text, re.M)
        assert match, f"{deck}: no cin line"
        assert int(match.group(1)) == units, f"{deck}: {match.group(1)} units, the network has {units}"
        assert float(match.group(2)) == float(match.group(3)) == side, f"{deck}: unit side differs"
