"""Datasheet curves from the runs that plots/run.sh leaves in build/plots"""
import csv
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "euryldo.limits.toml"
LOADS = {0: "0 mA", 0.001: "1 mA", 0.02: "20 mA"}
BLOCKS = {"euryldo_ea": "amplifier", "euryldo_buf": "buffer", "euryldo_fda": "FDA"}
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 60_000

plt.rcParams.update({
    "font.size": 8,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "lines.linewidth": 1.0,
    "legend.fontsize": 7,
})


def fail(message):
    raise SystemExit(f"curves: {message}")


def wave(path, names):
    if not path.is_file():
        fail(f"no waveform file {path}")
    with open(path) as file:
        header = file.readline().split()
        rows = [line.split() for line in file if line.strip()]
    if header[1:] != names:
        fail(f"{path} holds {header[1:]}, expected {names}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        fail(f"{path} is garbled")
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10 or not np.isfinite(data).all():
        fail(f"{path} is garbled")
    return dict(zip(header, data.T))


def run_folder(runs, bench, corner, iload=None):
    base = runs / bench / "spec" / bench
    if iload is None:
        if (base / corner).is_dir():
            return base / corner
    else:
        for folder in base.glob(f"{corner}_iload_*"):
            if float(folder.name.split("_iload_")[1]) == iload:
                return folder
    where = corner if iload is None else f"{corner}, iload {iload}"
    fail(f"no run of {bench} at {where} under {base}")


def footer(figure, run, folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        fail(f"no {cells}")
    extracted = [line[2:].split(",")[0] for line in cells.read_text().splitlines()
                 if line.startswith("* ") and line.endswith(", extracted by Magic")]
    names = [BLOCKS.get(cell, cell) for cell in extracted]
    if len(names) > 1:
        names[-2:] = [f"{names[-2]} and {names[-1]}"]
    netlist = f"{', '.join(names)} extracted" if names else "schematic"
    figure.text(0.01, 0.01, f"signoff sim {run}, {netlist}", fontsize=6, color="0.4")


# A 64-colour palette keeps every file well under the 60 kB budget
def save(figure, doc, name):
    path = doc / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    if path.stat().st_size > MAX_BYTES:
        fail(f"{path} is {path.stat().st_size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path}")


def load_step(runs, doc):
    folder = run_folder(runs, "load_step", "tt")
    data = wave(folder / "load_step.txt", ["v(vout)", "@iload[current]"])
    time_us = data["time"] * 1e6

    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharey="row", height_ratios=[2, 1])
    windows = [(19.8, 21.3, "0 to 20 mA step"), (29.8, 31.3, "20 to 0 mA release")]
    for column, (start, stop, title) in enumerate(windows):
        inside = (time_us >= start) & (time_us <= stop)
        axes[0, column].plot(time_us[inside], data["v(vout)"][inside])
        axes[0, column].set_title(title)
        axes[1, column].plot(time_us[inside], 1e3 * data["@iload[current]"][inside], color="C1")
        axes[1, column].set_xlabel("time (us)")
        for axis in axes[:, column]:
            axis.set_xlim(start, stop)
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("load (mA)")
    figure.suptitle("Load step, 100 pF, tt")
    footer(figure, "load_step, tt", folder)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, doc, "curve_load_step.png")


def loop_gain(runs, doc):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for index, (iload, label) in enumerate(LOADS.items()):
        folder = run_folder(runs, "stability", "tt", iload)
        for name, style in (("loop_fb.txt", "-"), ("loop_gate.txt", "--")):
            data = wave(folder / name, ["lg_db", "lg_ph"])
            color = f"C{index}"
            magnitude.semilogx(data["frequency"], data["lg_db"], style, color=color,
                               label=label if style == "-" else None)
            phase.semilogx(data["frequency"], data["lg_ph"], style, color=color)
    magnitude.plot([], [], "--", color="0.4", label="broken at the pass gate")
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 80)
    magnitude.legend(loc="lower left", ncols=2)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-360, 45)
    phase.set_yticks(range(-360, 1, 90))
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(10, 1e9)
    magnitude.set_title("Loop gain at tt, broken at FB (solid) and at the pass gate (dashed)")
    footer(figure, "stability, tt, iload 0, 1 and 20 mA", folder)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, doc, "curve_loop_gain.png")


def psrr(runs, doc):
    corners = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["corner"]}
    figure, axis = plt.subplots(figsize=SIZE)
    for name in ("tt", "ss_cold", "ff_hot"):
        folder = run_folder(runs, "psrr", name)
        data = wave(folder / "psrr.txt", ["rej"])
        corner = corners[name]
        axis.semilogx(data["frequency"], data["rej"], label=f"{name} ({corner['vdd']} V, {corner['temp']} °C)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlim(100, 1e8)
    axis.legend()
    axis.set_title("Supply rejection at 20 mA, 100 pF")
    footer(figure, "psrr, tt, ss_cold and ff_hot", folder)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, doc, "curve_psrr.png")


def mismatch(runs, doc):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"] == "mismatch.vout_v"]
    if not rows:
        fail(f"no mismatch.vout_v row in {LIMITS}")
    table = runs / "mismatch" / "spec" / "values.csv"
    if not table.is_file():
        fail(f"no {table}")
    with open(table, newline="") as file:
        values = list(csv.DictReader(file))

    figure, axes = plt.subplots(1, len(rows), figsize=SIZE, sharex=True, sharey=True, squeeze=False)
    for axis, row in zip(axes[0], rows):
        try:
            vout = [float(value["value"]) for value in values
                    if value["row"] == row["name"] and value["where"].startswith("tt ")]
        except (KeyError, ValueError):
            fail(f"{table} is garbled")
        if len(vout) != row["samples"]:
            fail(f"{table} holds {len(vout)} samples of {row['name']} at tt, expected {row['samples']}")
        bins = np.arange(row["min"] - 0.004, row["max"] + 0.006, 0.002)
        axis.hist(vout, bins=bins, color="C0", edgecolor="white")
        for limit in (row["min"], row["max"]):
            axis.axvline(limit, color="C3", linestyle="--", linewidth=0.8)
        axis.set_title(f"VIN {row['at']['vdd']} V, {1e3 * row['at']['iload']:g} mA")
        axis.set_xlabel("VOUT (V)")
    axes[0, 0].set_ylabel("samples")
    axes[0, 0].yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.suptitle(f"VOUT over {rows[0]['samples']} mismatch samples at tt, limits dashed")
    first = sorted((runs / "mismatch" / "spec" / "mismatch").glob("tt_*_sample_1"))
    if not first:
        fail("no mismatch sample folder at tt")
    footer(figure, f"mismatch, tt, {rows[0]['samples']} samples", first[0])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, doc, "curve_mismatch.png")


def startup(runs, doc):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, iload in zip(axes, (0, 0.02)):
        folder = run_folder(runs, "startup", "tt", iload)
        data = wave(folder / "startup.txt", ["v(vin)", "v(vref)", "v(vout)"])
        time_us = data["time"] * 1e6
        inside = time_us <= 20
        for name, label in (("v(vin)", "VIN"), ("v(vref)", "VREF"), ("v(vout)", "VOUT")):
            axis.plot(time_us[inside], data[name][inside], label=label)
        axis.set_title(f"load {LOADS[iload]}")
        axis.set_xlabel("time (us)")
        axis.set_xlim(0, 20)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="upper left")
    figure.suptitle("Start-up with a 10 us ramp of VIN and VREF, tt")
    footer(figure, "startup, tt", folder)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, doc, "curve_startup.png")


def trace(path):
    if not path.is_file():
        fail(f"no trace {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        fail(f"{path} is garbled")
    if data.shape[1] != 2 or len(data) < 10 or not np.isfinite(data).all():
        fail(f"{path} is garbled")
    return data[:, 0], data[:, 1]


# The model steps at 60 us, once settled, and the transistors at 20 us
def model_step(runs, doc):
    folder = run_folder(runs, "model", "tt")
    figure, axis = plt.subplots(figsize=SIZE)
    for name, start, label in (("transistor_step.dat", 20e-6, "transistors"),
                               ("model_step.dat", 60e-6, "real-number model")):
        time, vout = trace(folder / name)
        inside = (time >= start - 0.2e-6) & (time <= start + 1.5e-6)
        axis.plot(1e6 * (time[inside] - start), vout[inside], label=label)
    axis.set_xlabel("time from the start of the step (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_xlim(-0.2, 1.5)
    axis.legend(loc="lower right")
    axis.set_title("0 to 20 mA in 500 ns, 100 pF, tt: model against transistors")
    footer(figure, "model, tt", folder)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, doc, "curve_model_step.png")


def main():
    if len(sys.argv) != 3:
        fail("usage: curves.py RUNS DOC")
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    if not runs.is_dir():
        fail(f"no folder {runs}, run plots/run.sh first")
    doc.mkdir(parents=True, exist_ok=True)
    for draw in (load_step, loop_gain, psrr, mismatch, startup, model_step):
        draw(runs, doc)


if __name__ == "__main__":
    main()
