#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_curves.py  --  datasheet typical curves from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import bisect
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import EngFormatter, FixedLocator, NullLocator

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SIZE = (8.0, 5.0)
DPI = 100

PM_FIGURE = "loop.pm_deg"
UNTRIMMED_FIGURE = "trim.vout_untrimmed_v"
TRIMMED_FIGURE = "trim.vout_trimmed_v"

LOAD_RANGE_MA = (0.1, 20.0)
PSRR_RANGE_HZ = (100.0, 10e6)
STEP_BEFORE_US = 10.0
STEP_AFTER_US = 100.0
WAKE_CORNER = "tt"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration and sign-off output
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?",
                         text.strip().lower())
    if not match:
        raise CurveError(f"not a number: {text!r}")
    return float(f"{float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0):.12g}")


def load_config(path, root):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no such configuration: {path}")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    specs = list(config.get("spec", []))
    cells = list(config.get("cell", []))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(Path(root) / include, root)
        specs += inner["spec"]
        cells += inner["cell"]
    return {"spec": specs, "cell": cells}


def rows_of_figure(config, figure):
    rows = {spec["name"]: spec for spec in config["spec"] if spec.get("figure") == figure}
    if not rows:
        raise CurveError(f"no row of the configuration has the figure {figure}")
    return rows


def parse_where(text):
    words = text.split()
    if not words or "=" in words[0] or words[0] == "sample":
        raise CurveError(f"where {text!r} does not start with a corner")
    corner, at, sample = words[0], {}, None
    position = 1
    while position < len(words):
        word = words[position]
        if word == "sample":
            if position + 1 >= len(words) or not words[position + 1].isdigit():
                raise CurveError(f"where {text!r}: sample without a number")
            sample = int(words[position + 1])
            position += 2
        elif re.fullmatch(r"\w+=\S+", word):
            name, value = word.split("=", 1)
            at[name] = value
            position += 1
        else:
            raise CurveError(f"where {text!r}: cannot read {word!r}")
    return corner, at, sample


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no such file: {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CurveError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise CurveError(f"{path} line {number}: {len(fields)} fields, not 5")
        try:
            value = float(fields[2]) if fields[2] else math.nan
        except ValueError:
            raise CurveError(f"{path} line {number}: value {fields[2]!r}") from None
        corner, at, sample = parse_where(fields[1])
        values.append({"row": fields[0], "corner": corner, "at": at, "sample": sample,
                       "value": value, "unit": fields[3], "line": number})
    return values


def values_of_rows(values, rows, keep=lambda value: True):
    found = [value for value in values if value["row"] in rows and keep(value)]
    for value in found:
        if not math.isfinite(value["value"]):
            raise CurveError(f"values.csv line {value['line']}: row {value['row']} has no value")
    return found


def require_corners(present, what):
    missing = [corner for corner in CORNERS if corner not in present]
    if missing:
        raise CurveError(f"{what}: no data at {', '.join(missing)}")


def netlist_kind(folder, config):
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    if not drawn:
        raise CurveError("the configuration names no drawn block")
    kinds = set()
    for cell in drawn:
        extracted = Path(folder) / "netlists" / f"{cell}.spice"
        schematic = Path(folder) / "netlists" / f"{cell}.schematic.spice"
        if extracted.is_file() and not schematic.is_file():
            with open(extracted) as handle:
                first = handle.readline()
            if "extracted" not in first:
                raise CurveError(f"{extracted} does not say it was extracted")
            kinds.add("extracted core")
        elif schematic.is_file() and not extracted.is_file():
            kinds.add("schematic")
        else:
            raise CurveError(f"{folder}/netlists: cannot tell how {cell} was simulated")
    if len(kinds) != 1:
        raise CurveError(f"{folder}/netlists: the drawn blocks are partly extracted")
    return kinds.pop()


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no such file: {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = lines[0].split() if lines else []
    if len(header) < 2 or re.match(r"[-+]?[\d.]", header[0]):
        raise CurveError(f"{path}: the first line does not name the vectors")
    if len(set(header)) != len(header):
        raise CurveError(f"{path}: a vector appears twice in the header (complex data)")
    for column in columns:
        if column not in header:
            raise CurveError(f"{path}: no column {column}")

    # data lines
    table = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise CurveError(f"{path} line {number}: {len(words)} columns, the header has {len(header)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise CurveError(f"{path} line {number}: not a finite number")
        scale = table[header[0]]
        if scale and numbers[0] < scale[-1]:
            raise CurveError(f"{path} line {number}: {header[0]} goes backwards")
        for name, value in zip(header, numbers):
            table[name].append(value)
    if len(table[header[0]]) < 2:
        raise CurveError(f"{path}: fewer than two points")
    return {"scale": header[0], **{name: table[name] for name in [header[0], *columns]}}


def require_span(points, low, high, path, unit):
    if points[0] > low or points[-1] < high:
        raise CurveError(f"{path}: data span {points[0]:g} to {points[-1]:g} {unit}, "
                         f"not {low:g} to {high:g}")


def bench_file(folder, bench, where, name):
    return Path(folder) / "spec" / bench / where / name


# ------------------------------------------------------------------------------
# Extraction, one function a plot
# ------------------------------------------------------------------------------

def phase_margin_curves(values, rows):
    points = {}
    for value in values_of_rows(values, rows, lambda value: value["sample"] is None):
        if set(value["at"]) != {"iload"}:
            raise CurveError(f"values.csv line {value['line']}: phase margin at {value['at']}, "
                             "not at a load alone")
        load_ma = float(f"{spice_number(value['at']['iload']) * 1e3:.12g}")
        key = (value["corner"], load_ma)
        if key in points and points[key] != value["value"]:
            raise CurveError(f"two phase margins at {value['corner']}, {load_ma:g} mA")
        points[key] = value["value"]

    curves = {}
    for (corner, load_ma), margin in points.items():
        curves.setdefault(corner, []).append((load_ma, margin))
    require_corners(curves, "phase margin")
    loads = {corner: sorted(load for load, _ in curves[corner]) for corner in CORNERS}
    if len({tuple(loads[corner]) for corner in CORNERS}) != 1:
        raise CurveError("phase margin: the corners have different loads "
                         + "; ".join(f"{corner} {loads[corner]}" for corner in CORNERS))
    span = loads["tt"]
    if len(span) < 2 or span[0] > LOAD_RANGE_MA[0] * 1.001 or span[-1] < LOAD_RANGE_MA[1] * 0.999:
        raise CurveError(f"phase margin: loads {span} mA do not span 0.1 to 20 mA")
    return {corner: sorted(curves[corner]) for corner in CORNERS}


# The edges are read from the run's own deck, so the panels follow any change
# of the load timing in benches/step.sp. Each edge starts at the last PWL
# point before the level changes.
def step_edges(deck_text):
    match = re.search(r"^Vset\s+\S+\s+\S+\s+PWL\s*\((.*?)\)", deck_text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise CurveError("run.sp has no Vset PWL source")
    words = match.group(1).replace("\n+", " ").split()
    if len(words) % 2:
        raise CurveError("Vset PWL has an odd number of values")
    points = [(spice_number(words[index]), words[index + 1]) for index in range(0, len(words), 2)]
    edges = [points[index - 1][0] for index in range(1, len(points))
             if points[index][1] != points[index - 1][1]]
    if len(edges) != 2:
        raise CurveError(f"Vset PWL has {len(edges)} edges, not a step up and back")
    return tuple(edges)


def value_at(times, values, at):
    index = bisect.bisect_right(times, at) - 1
    if index < 0:
        raise CurveError(f"no point at or before {at:g} s")
    return values[index]


def step_segment(times, volts, start, before=STEP_BEFORE_US * 1e-6, after=STEP_AFTER_US * 1e-6):
    if times[0] > start - before or times[-1] < start + after:
        raise CurveError(f"the step at {start * 1e6:g} us is not covered from "
                         f"{(start - before) * 1e6:g} to {(start + after) * 1e6:g} us")
    base = value_at(times, volts, start)
    low = bisect.bisect_left(times, start - before)
    high = bisect.bisect_right(times, start + after)
    return ([(time - start) * 1e6 for time in times[low:high]],
            [(volt - base) * 1e3 for volt in volts[low:high]])


def load_step_curves(folder):
    curves = {}
    for corner in CORNERS:
        deck = bench_file(folder, "step", corner, "run.sp")
        if not deck.is_file():
            raise CurveError(f"no such file: {deck}")
        rise, fall = step_edges(deck.read_text())
        data = read_wrdata(bench_file(folder, "step", corner, "step.dat"), ["v(vout)"])
        if data["scale"] != "time":
            raise CurveError(f"step.dat at {corner}: scale is {data['scale']}, not time")
        curves[corner] = {"rise": step_segment(data["time"], data["v(vout)"], rise),
                          "fall": step_segment(data["time"], data["v(vout)"], fall)}
    return curves


def supply_rejection_curves(folder):
    curves = {}
    for corner in CORNERS:
        path = bench_file(folder, "psrr", corner, "psrr.dat")
        data = read_wrdata(path, ["rejection"])
        if data["scale"] != "frequency":
            raise CurveError(f"{path}: scale is {data['scale']}, not frequency")
        require_span(data["frequency"], PSRR_RANGE_HZ[0] * 1.001, PSRR_RANGE_HZ[1] * 0.999, path, "Hz")
        curves[corner] = (data["frequency"], data["rejection"])
    return curves


def wakeup_curves(folder):
    path = bench_file(folder, "wakeup", WAKE_CORNER, "wake.dat")
    data = read_wrdata(path, ["v(vout)", "v(pgood)", "v(ready)"])
    if data["scale"] != "time":
        raise CurveError(f"{path}: scale is {data['scale']}, not time")
    return {"time_us": [time * 1e6 for time in data["time"]],
            "vout": data["v(vout)"], "pgood": data["v(pgood)"], "ready": data["v(ready)"]}


def trim_strips(values, untrimmed_rows, trimmed_rows):
    strips = {}
    for kind, rows in (("untrimmed", untrimmed_rows), ("trimmed", trimmed_rows)):
        for value in values_of_rows(values, rows):
            if value["sample"] is None:
                raise CurveError(f"values.csv line {value['line']}: {value['row']} without a sample")
            strip = strips.setdefault(value["corner"], {"untrimmed": {}, "trimmed": {}})
            strip[kind].setdefault(value["sample"], []).append(value["value"])
    require_corners(strips, "trim")
    for corner in CORNERS:
        untrimmed, trimmed = strips[corner]["untrimmed"], strips[corner]["trimmed"]
        if not untrimmed or set(untrimmed) != set(trimmed):
            raise CurveError(f"trim at {corner}: samples before trim {sorted(untrimmed)} "
                             f"and after {sorted(trimmed)} differ")
    return {corner: {kind: [value for sample in sorted(strips[corner][kind])
                            for value in strips[corner][kind][sample]]
                     for kind in ("untrimmed", "trimmed")}
            for corner in CORNERS}


def trim_window(trimmed_rows):
    windows = {(spec.get("min"), spec.get("max")) for spec in trimmed_rows.values()}
    if len(windows) != 1 or None in next(iter(windows)):
        raise CurveError(f"the rows {sorted(trimmed_rows)} give no single window")
    return next(iter(windows))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, caption, target):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def plot_phase_margin(curves, caption, target):
    figure, axis = new_figure()
    for corner in CORNERS:
        loads, margins = zip(*curves[corner])
        axis.plot(loads, margins, marker="o", color=COLOURS[corner], label=corner)
    axis.set_xscale("log")
    axis.set_xlim(0.08, 25)
    axis.xaxis.set_major_locator(FixedLocator([0.1, 0.2, 0.5, 1, 2, 5, 10, 20]))
    axis.xaxis.set_major_formatter("{x:g}")
    axis.xaxis.set_minor_locator(NullLocator())
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Loop phase margin against load")
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend()
    finish(figure, caption, target)


def plot_load_step(curves, caption, target):
    figure, (rise, fall) = new_figure(1, 2, sharey=True)
    for corner in CORNERS:
        for axis, edge in ((rise, "rise"), (fall, "fall")):
            times, millivolts = curves[corner][edge]
            axis.plot(times, millivolts, color=COLOURS[corner], linewidth=1.0, label=corner)
    rise.set_title("0.2 to 20 mA in 1 us")
    fall.set_title("20 to 0.2 mA in 1 us")
    rise.set_ylabel("VOUT change from before the step (mV)")
    for axis in (rise, fall):
        axis.set_xlabel("time after the step starts (us)")
        axis.set_xlim(-STEP_BEFORE_US, STEP_AFTER_US)
        axis.grid(True, linewidth=0.4)
    rise.legend()
    finish(figure, caption, target)


def plot_supply_rejection(curves, caption, target):
    figure, axis = new_figure()
    for corner in CORNERS:
        frequencies, rejection = curves[corner]
        axis.plot(frequencies, rejection, color=COLOURS[corner], label=corner)
    axis.set_xscale("log")
    axis.set_xlim(*PSRR_RANGE_HZ)
    axis.xaxis.set_major_formatter(EngFormatter(sep=""))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection, VIN to VOUT, 20 mA")
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend()
    finish(figure, caption, target)


def plot_wakeup(curves, caption, target):
    figure, (output, logic) = new_figure(2, 1, sharex=True, height_ratios=(2, 1))
    output.plot(curves["time_us"], curves["vout"], color="tab:blue")
    output.set_ylabel("VOUT (V)")
    output.set_title(f"Wake-up into 10 mA, {WAKE_CORNER}, enable at 20 us")
    logic.plot(curves["time_us"], curves["pgood"], color="tab:green", label="PGOOD")
    logic.plot(curves["time_us"], curves["ready"], color="tab:orange", linestyle="--", label="ready")
    logic.set_ylabel("logic (V)")
    logic.set_xlabel("time (us)")
    logic.legend(loc="center right")
    for axis in (output, logic):
        axis.grid(True, linewidth=0.4)
    finish(figure, caption, target)


def plot_trim(strips, window, caption, target):
    figure, axis = new_figure()
    low, high = window
    axis.axhspan(low, high, color="0.92", zorder=0)
    for limit in window:
        axis.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    kinds = (("untrimmed", -0.18, "x", "before trim, 27 C, 3.3 V, 10 mA"),
             ("trimmed", 0.18, "o", "after trim, at the corner, 0.1, 10 and 20 mA"))
    for position, corner in enumerate(CORNERS):
        for kind, offset, marker, label in kinds:
            points = strips[corner][kind]
            spread = [offset + 0.12 * ((index * 0.618) % 1.0 - 0.5) for index in range(len(points))]
            axis.scatter([position + jitter for jitter in spread], points, s=12, marker=marker,
                         color="0.35" if kind == "untrimmed" else "tab:blue", linewidths=0.8,
                         label=label if position == 0 else None)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"Output before and after trim, window {low:g} to {high:g} V")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, axis="y", linewidth=0.4)
    finish(figure, caption, target)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="typical curves for the datasheet")
    parser.add_argument("--config", default="signoff/lirreg.toml")
    parser.add_argument("--signoff", required=True, help="output folder of signoff run")
    parser.add_argument("--run", required=True, help="name of that run, for the captions")
    parser.add_argument("--psrr", help="folder holding spec/psrr, by default --signoff")
    parser.add_argument("--psrr-run", help="name of that run")
    parser.add_argument("--wakeup", help="folder holding spec/wakeup, by default --signoff")
    parser.add_argument("--wakeup-run", help="name of that run")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)

    # folders and captions
    sources = {"signoff": (options.signoff, options.run)}
    for bench in ("psrr", "wakeup"):
        folder, name = getattr(options, bench), getattr(options, f"{bench}_run")
        if bool(folder) != bool(name):
            raise CurveError(f"--{bench} and --{bench}-run go together")
        sources[bench] = (folder, name) if folder else sources["signoff"]
    for folder, name in sources.values():
        if not Path(folder).is_dir():
            raise CurveError(f"no such folder: {folder}")
        if not name.strip():
            raise CurveError("a run name is empty")
    config = load_config(options.config, ROOT)
    captions = {bench: f"{name}, {netlist_kind(folder, config)}"
                for bench, (folder, name) in sources.items()}
    folder = sources["signoff"][0]
    values = read_values(Path(folder) / "spec" / "values.csv")
    trimmed_rows = rows_of_figure(config, TRIMMED_FIGURE)

    # extract every curve before writing any file
    margins = phase_margin_curves(values, rows_of_figure(config, PM_FIGURE))
    steps = load_step_curves(folder)
    rejection = supply_rejection_curves(sources["psrr"][0])
    wakeup = wakeup_curves(sources["wakeup"][0])
    strips = trim_strips(values, rows_of_figure(config, UNTRIMMED_FIGURE), trimmed_rows)
    window = trim_window(trimmed_rows)

    # plots
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_phase_margin(margins, captions["signoff"], out / "curve_phase_margin.png")
    plot_load_step(steps, captions["signoff"], out / "curve_load_step.png")
    plot_supply_rejection(rejection, captions["psrr"], out / "curve_supply_rejection.png")
    plot_wakeup(wakeup, captions["wakeup"], out / "curve_wakeup.png")
    plot_trim(strips, window, captions["signoff"], out / "curve_trim.png")
    for name in ("phase_margin", "load_step", "supply_rejection", "wakeup", "trim"):
        print(f"wrote {out / f'curve_{name}.png'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        sys.exit(1)
