#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model_records.py  --  model record plots to PNG
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
PSRR_LOADS = {"20m": "-", "1m": "--"}
SIZE = (7.0, 4.2)
DPI = 100


def read_columns(path, least=2):
    """Header names and columns of a wrdata or tab-separated file."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < least + 1:
        raise SystemExit(f"plot_model_records: {path} has fewer than {least} data lines")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise SystemExit(f"plot_model_records: {path} has a ragged line")
    return names, [list(column) for column in zip(*rows)] or [[] for _ in names]


def finish(figure, axis, caption, target):
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=6.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def phase_margin(folder, caption, target):
    # a corner whose every run failed has no line here
    names, columns = read_columns(folder / "plot_margin.tsv", least=0)
    if names != ["corner", "load_ma", "pm_deg"]:
        raise SystemExit(f"plot_model_records: plot_margin.tsv has the columns {names}")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        points = sorted((float(load), float(margin))
                        for name, load, margin in zip(*columns) if name == corner)
        if not points:
            axis.plot([], [], color=COLOURS[corner], label=f"{corner}: no result")
            continue
        loads, margins = zip(*points)
        axis.plot(loads, margins, "o-", color=COLOURS[corner], markersize=4, label=corner)
    axis.set_xscale("log")
    axis.set_xlabel("load (mA), resistive")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("lirreg model, loop phase margin at the VOUT pin")
    finish(figure, axis, caption, target)


def supply_rejection(folder, caption, target):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for load, style in PSRR_LOADS.items():
            path = folder / f"plot_{corner}_psrr_{load}.dat"
            label = f"{corner}, {load[:-1]} mA"
            if not path.is_file():
                axis.plot([], [], style, color=COLOURS[corner], label=f"{label}: no result")
                continue
            names, columns = read_columns(path)
            if names != ["frequency", "rejection"]:
                raise SystemExit(f"plot_model_records: {path} has the columns {names}")
            axis.plot([float(value) for value in columns[0]], [float(value) for value in columns[1]],
                      style, color=COLOURS[corner], label=label)
    axis.set_xscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("lirreg model, supply rejection VIN to VOUT")
    finish(figure, axis, caption, target)


def step_train(folder, caption, target):
    figure, (output, load) = plt.subplots(2, 1, figsize=(7.0, 5.2), dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": (3, 1)})
    for corner in CORNERS:
        path = folder / f"plot_{corner}_train.dat"
        if not path.is_file():
            output.plot([], [], color=COLOURS[corner], label=f"{corner}: no result")
            continue
        names, columns = read_columns(path)
        if names != ["time", "v(vout)", "v(iset)"]:
            raise SystemExit(f"plot_model_records: {path} has the columns {names}")
        times = [float(value) * 1e6 for value in columns[0]]
        output.plot(times, [float(value) for value in columns[1]], color=COLOURS[corner],
                    linewidth=0.9, label=corner)
        load.plot(times, [float(value) * 1e3 for value in columns[2]], color="gray", linewidth=0.9)
    output.set_ylabel("VOUT (V)")
    output.set_title("lirreg model, load-step train, 1 us edges")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    load.grid(True, linewidth=0.4)
    finish(figure, output, caption, target)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: plot_model_records.py FOLDER DOC_FOLDER CAPTION")
    folder, doc, caption = Path(arguments[0]), Path(arguments[1]), arguments[2]
    phase_margin(folder, caption, doc / "model_phase_margin.png")
    supply_rejection(folder, caption, doc / "model_supply_rejection.png")
    step_train(folder, caption, doc / "model_step_train.png")


if __name__ == "__main__":
    main(sys.argv[1:])
