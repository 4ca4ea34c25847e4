#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_wake.py  --  wake-up waveform from a wrdata file to PNG
# ------------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"plot_wake: {path} has no data or a ragged line")
    return names, rows


def main(source, target):
    names, rows = read(source)
    if "v(vout)" not in names:
        raise SystemExit(f"plot_wake: {source} has no v(vout)")
    column = names.index("v(vout)")
    times = [row[0] * 1e6 for row in rows]
    volts = [row[column] for row in rows]

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times, volts, linewidth=1.2)
    axis.set_xlabel("time (us), enable at 20 us")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("lirreg wake-up, 10 mA, tt (schematic)")
    axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_wake.py WAKE_DAT PNG")
    main(sys.argv[1], sys.argv[2])
