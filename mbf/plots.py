import argparse
import json
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mbf import measure, post  # noqa: E402
from mbf.measure import MeasurementError  # noqa: E402
from mbf.post import PostError  # noqa: E402
from mbf.spicedata import SpiceDataError, read  # noqa: E402

DEFAULT_RUN = "build/signoff/channel/spec"
SIZE_IN = (6, 4)
DPI = 100
TITLE_SIZE = 10
FOOTNOTE_WIDTH = 125
CORNERS = ("tt", "ss_cold", "ff_hot")
GAIN_WINDOW_DB = (39.0, 41.0)
BAND_EDGES_HZ = (5.0, 10e3)
CMRR_LIMITS_DB = {"limit": 40.0, "stretch": 50.0}
NOISE_BAND_HZ = post.NOISE_BAND_HZ
NOISE_TICKS_NV = (10, 20, 50, 100, 150, 200, 300, 500, 700, 1000, 2000, 5000)
RUN_HEADER = re.compile(r"^\*\s*run at\s+(.+)$")
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted\b")


class PlotError(Exception):
    pass


# RUN LABELS

def _configuration(run):
    """'configuration channel, SIGNOFF PASS, commit c3c90cf' from the report and commit beside the spec folder."""
    report = run.parent / "report.json"
    try:
        data = json.loads(report.read_text())
        name, verdict = data.get("name"), data.get("verdict")
    except FileNotFoundError:
        raise PlotError(f"{report}: file not found, so {run} is not the spec folder of a signoff run") from None
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        raise PlotError(f"{report}: cannot read ({error})") from None
    if not name or not verdict:
        raise PlotError(f"{report}: no configuration name or verdict")
    commit = run.parent / "commit"
    recorded = commit.read_text().strip() if commit.is_file() else ""
    return f"{name}, SIGNOFF {verdict}, commit {recorded or 'not recorded'}"


def _conditions(folder):
    """'tt, 0.5 V, 27 C' from the title line that signoff writes into run.sp."""
    path = folder / "run.sp"
    try:
        first = path.read_text().splitlines()[0]
    except FileNotFoundError:
        raise PlotError(f"{path}: file not found") from None
    except IndexError:
        raise PlotError(f"{path}: empty") from None
    match = RUN_HEADER.match(first)
    if not match:
        raise PlotError(f"{path}: first line is not signoff's 'run at' title")
    return match[1]


def _netlist(folder):
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path}: file not found") from None
    extracted = sorted({match[1] for match in map(EXTRACTED.match, lines) if match})
    if not extracted:
        return "every cell from its schematic"
    return f"{', '.join(extracted)} extracted from its layout, the other cells from their schematics"


def run_label(run, folder, source="Transistors"):
    return (f"{source}, signoff run of configuration {_configuration(run)}, {_conditions(folder)}.\n"
            f"Netlist: {_netlist(folder)}.")


def supply_of(folder):
    match = re.search(r"([\d.]+) V\b", _conditions(folder))
    if not match:
        raise PlotError(f"{folder / 'run.sp'}: no supply in the title line")
    return float(match[1])


def _folder(run, bench, corner):
    folder = run / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the {bench} bench did not run at {corner}")
    return folder


def _figure():
    return plt.subplots(figsize=SIZE_IN, dpi=DPI)


def _save(figure, path, footnote):
    lines = [textwrap.fill(line, FOOTNOTE_WIDTH) for line in footnote.splitlines()]
    footnote = "\n".join(lines)
    figure.text(0.01, 0.01, footnote, fontsize=6.5, va="bottom", ha="left", color="0.3")
    figure.tight_layout(rect=(0, 0.03 + 0.025 * footnote.count("\n"), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# PLOTS

def gain(run, path):
    figure, axes = _figure()
    labels, curves = [], {}
    for corner in CORNERS:
        folder = _folder(run, "ac", corner)
        data = read(folder / "ac.dat", ["vout", "vemf"])
        frequency = data.expect_scale("frequency")
        response = np.abs(data.complex("vout") / data.complex("vemf"))
        curves[corner] = (frequency, 20 * np.log10(response))
        axes.semilogx(*curves[corner], label=f"{corner} ({_conditions(folder)})", lw=1.2)
        labels.append(_netlist(folder))
    if len(set(labels)) != 1:
        raise PlotError("the corners of the ac bench ran on different netlists")

    low, high = GAIN_WINDOW_DB
    axes.axhspan(low, high, color="0.9", zorder=0)
    for edge in BAND_EDGES_HZ:
        axes.axvline(edge, color="0.6", ls="--", lw=0.8)
    axes.set_ylim(0, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, OUT over electrode EMF (dB)")
    axes.set_title("Closed-loop gain of the channel", fontsize=TITLE_SIZE)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower center")
    _save(figure, path, f"Transistors, signoff run of configuration {_configuration(run)}.\n"
                        f"Netlist: {labels[0]}.\nShaded from 39 to 41 dB, dashed at 5 Hz and 10 kHz.")
    return curves


def noise(run, path):
    folder = _folder(run, "noise", "tt")
    data = read(folder / "noise.dat", ["inoise"])
    frequency = data.expect_scale("frequency")
    density = data.real("inoise")
    low, high = NOISE_BAND_HZ
    total = measure.integrate_noise(frequency, density, low, high)

    figure, axes = _figure()
    axes.loglog(frequency, density * 1e9, lw=1.2)
    low_nv, high_nv = np.min(density) * 1e9, np.max(density) * 1e9
    axes.set_yticks([tick for tick in NOISE_TICKS_NV if low_nv / 1.5 <= tick <= high_nv * 1.5])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/$\\sqrt{Hz}$)")
    axes.set_title(f"Input-referred noise at tt, {total * 1e6:.1f} uVrms from {low:g} Hz to {high / 1e3:g} kHz",
                   fontsize=TITLE_SIZE)
    axes.grid(True, which="both", lw=0.3)
    _save(figure, path, run_label(run, folder) + "\nAn estimate from .noise, referred to the electrode EMF, "
                        "without the junction shot noise that the post script adds.")
    return total


def _sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def cmrr(run, path):
    bench = run / "cmrr"
    samples = sorted(bench.glob("tt_sample_*"), key=_sample_number) if bench.is_dir() else []
    if not samples:
        raise PlotError(f"{bench}: no tt_sample_N folder, the mismatch run of the cmrr bench is missing")
    values = []
    for folder in samples:
        [(_, value)] = [figure for figure in post.cmrr(folder, supply_of(folder)) if figure[0] == "cmrr_db"]
        values.append(value)
    labels = {_netlist(folder) for folder in samples}
    if len(labels) != 1:
        raise PlotError("the mismatch samples of the cmrr bench ran on different netlists")

    figure, axes = _figure()
    numbers = [_sample_number(folder) for folder in samples]
    axes.bar(numbers, values, color="tab:blue", width=0.7)
    for name, limit in CMRR_LIMITS_DB.items():
        axes.axhline(limit, color="tab:red" if name == "limit" else "tab:orange", ls="--", lw=1, label=f"{name}, {limit:g} dB")
    worst = int(np.argmin(values))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("CMRR at 50 Hz (dB)")
    axes.set_title(f"CMRR at 50 Hz over {len(values)} mismatch samples at tt, lowest {values[worst]:.1f} dB "
                   f"(sample {numbers[worst]})", fontsize=TITLE_SIZE)
    axes.set_ylim(0, max(values) * 1.1)
    axes.legend(fontsize=7, loc="lower right")
    _save(figure, path, run_label(run, samples[0]) + "\nFixed seeds, one bar a sample.")
    return dict(zip(numbers, values))


def neural(run, path):
    folder = _folder(run, "neural", "tt")
    data = read(folder / "neural.dat", ["vout", "vcm", "vemf"])
    time = data.expect_scale("time")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    emf, out = data.real("vemf"), data.real("vout") - data.real("vcm")
    top.plot(time * 1e3, emf * 1e6, lw=0.6)
    top.set_ylabel("EMF (uV)")
    top.set_title("Synthetic neural record through the channel at tt", fontsize=TITLE_SIZE)
    bottom.plot(time * 1e3, out * 1e3, lw=0.6, color="tab:green")
    bottom.set_ylabel("OUT - VCM (mV)")
    bottom.set_xlabel("time (ms)")
    for axes in (top, bottom):
        axes.grid(True, lw=0.3)
    _save(figure, path, run_label(run, folder) + "\nThe electrode EMF above, the channel output below.")
    return time, emf, out


def read_record(path):
    """time_s, vin_v and vout_v from a wrdata file or a plain table with a header line."""
    data = read(path, ["vin_v", "vout_v"])
    time = data.expect_scale("time_s")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time_s does not rise")
    return time, data.real("vin_v"), data.real("vout_v")


def model(run, path):
    folder = run / "model" / "tt"
    record = folder / "record.dat"
    if not record.is_file():
        raise PlotError(f"{record} is missing: the model bench has not run at tt, so there is no long "
                        "transient to plot")
    time, vin, vout = read_record(record)
    netlist = _netlist(folder) if (folder / "cells.spice").is_file() else "block netlists not recorded in the folder"

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    top.plot(time, vin * 1e3, lw=0.7)
    top.set_ylabel("input (mV)")
    top.set_title("Long low-frequency transient of the model at tt", fontsize=TITLE_SIZE)
    bottom.plot(time, vout * 1e3, lw=0.7, color="tab:green")
    bottom.set_ylabel("output (mV)")
    bottom.set_xlabel("time (s)")
    for axes in (top, bottom):
        axes.grid(True, lw=0.3)
    _save(figure, path, f"Python model, signoff run of configuration {_configuration(run)}, tt.\n"
                        f"Parameters from block benches. Netlist: {netlist}.\n"
                        "The model is linear, so OUT is not held within the supply as the transistors hold it.")
    return time, vin, vout


PLOTS = {
    "gain": (gain, "plot_gain.png"),
    "noise": (noise, "plot_noise.png"),
    "cmrr": (cmrr, "plot_cmrr.png"),
    "neural": (neural, "plot_neural.png"),
    "model": (model, "plot_model.png"),
}


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbf.plots",
                                     description="Plot the main curves of one channel run. Nothing is simulated.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help=f"spec folder of the run (default: {DEFAULT_RUN})")
    parser.add_argument("--out", default="doc", help="folder of the PNG files (default: doc)")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="make only these plots")
    args = parser.parse_args(argv)

    run = Path(args.run)
    if not run.is_dir():
        print(f"mbf.plots: run folder {run} does not exist (run signoff run signoff/channel.toml)",
              file=sys.stderr)
        return 1

    failed = False
    for name in args.only or PLOTS:
        make, file = PLOTS[name]
        path = Path(args.out) / file
        try:
            make(run, path)
        except (PlotError, PostError, SpiceDataError, MeasurementError) as error:
            print(f"mbf.plots {name}: {error}", file=sys.stderr)
            plt.close("all")
            failed = True
            continue
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
