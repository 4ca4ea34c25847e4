#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  --  trim code search and trimmed output check
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CODES = range(16)
MID_CODE = 8

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VDDD = 1.2
TRIM_LOAD = 10e-3
CORNER_LOADS = (0.1e-3, 10e-3, 20e-3)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
    r"could not find include file|^\s*too (?:few|many) parameters for subcircuit",
    re.IGNORECASE | re.MULTILINE)


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def read_figure(text, name="vout_v"):
    """The one value printed as 'name = number' in a simulator log."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
    if not found:
        raise TrimError(f"the simulation printed no {name} line")
    if len(found) > 1:
        raise TrimError(f"the simulation printed {name} {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise TrimError(f"{name} = {found[0]!r} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise TrimError(f"{name} = {found[0]} is not finite")
    return value


def clip(code):
    return min(max(code, CODES[0]), CODES[-1])


def choose_code(vout, target, step, code=MID_CODE):
    """Code that moves vout (measured at code) onto target; a higher code raises the output."""
    if not step > 0:
        raise TrimError(f"the trim step must be positive, not {step}")
    return clip(code + math.floor((target - vout) / step + 0.5))


def next_code(code, vout, target, step, tolerance=0.6):
    """One code toward target where vout is off by more than tolerance steps, else None."""
    error = vout - target
    if abs(error) <= tolerance * step:
        return None
    moved = clip(code - 1 if error > 0 else code + 1)
    return None if moved == code else moved


def search(simulate, untrimmed, target, step, confirmations=3):
    """Choose from the untrimmed output at MID_CODE and confirm with simulate(code).

    Returns (code, vout) of the confirmed code nearest the target. Each code is
    simulated once and at most `confirmations` codes are confirmed."""
    known = {MID_CODE: untrimmed}
    code = choose_code(untrimmed, target, step)
    for _ in range(confirmations):
        if code not in known:
            known[code] = simulate(code)
        moved = next_code(code, known[code], target, step)
        if moved is None or moved in known:
            break
        code = moved
    best = min(known, key=lambda candidate: abs(known[candidate] - target))
    return best, known[best]


def trim_bits(code):
    if code not in CODES:
        raise TrimError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}


# ------------------------------------------------------------------------------
# Headers and decks
# ------------------------------------------------------------------------------

def header_temperature(text):
    found = re.findall(rf"(?im)^\s*\.temp\s+({NUMBER})\s*$", text)
    if not found:
        raise TrimError("the header holds no .temp line")
    return float(found[-1])


def trim_header(text, temp, vdd, vddd):
    """The header with its temperature and supplies replaced.

    The header's own lines are removed rather than overridden by later ones,
    because a parameter defined twice makes ngspice lose the bare-name value
    of another parameter."""
    supply = re.compile(r"(?i)(?:^|\s)(?:vdd|vddd)\s*=\s*(?:\{[^}]*\}|'[^']*'|[^\s{}']+)")
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.temp\b", line):
            continue
        match = re.match(r"(?i)(\s*\.param\b)(.*)", line)
        if match:
            rest = supply.sub("", match[2]).strip()
            if not rest:
                continue
            line = f"{match[1]} {rest}"
        lines.append(line)
    lines += [f".temp {temp:g}", f".param vdd={vdd:g} vddd={vddd:g}"]
    return "\n".join(lines) + "\n"


def deck_text(title, header, netlist, top, fixture, code, load):
    bits = " ".join(f"{name}={value}" for name, value in trim_bits(code).items())
    spares = " ".join(f"trim_spare{n}=0" for n in range(20))
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{fixture}"',
        f".param {bits} iload={load:g}",
        "* Spares close the deck because ngspice drops the bare-name value of one of the",
        "* last parameters for each one defined twice (the fixture may hold defaults).",
        f".param {spares}",
        ".end",
        ""])


def spice_init(folder):
    """A start-up file in the work folder, which hides the one in SPICE_USERINIT_DIR,
    so that one's lines (the kit's OSDI models) are copied ahead of the thread count."""
    sources = []
    if os.environ.get("SPICE_USERINIT_DIR"):
        sources.append(Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit"))
    if os.environ.get("PDK_ROOT"):
        sources.append(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    lines = []
    for source in sources:
        if source.is_file():
            lines = source.read_text().splitlines()
            break
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def check_log(text, temp):
    """Raise on any ngspice error, or on an analysis at another temperature."""
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors:
        raise TrimError(f"ngspice: {errors[0]}")
    temperatures = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}
    if not temperatures:
        raise TrimError("ngspice ran no analysis")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise TrimError(f"ngspice ran at {sorted(temperatures)} C, not {temp:g} C")


class Bench:
    def __init__(self, folder, netlist, top, fixture, ngspice="ngspice"):
        self.folder, self.netlist, self.top, self.fixture = folder, netlist, top, fixture
        self.command = ([shutil.which("stdbuf"), "-oL"] if shutil.which("stdbuf") else []) + [ngspice, "-b"]
        self.environment = dict(os.environ, PDK="ihp-sg13g2")

    def vout(self, name, header, temp, code, load):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        title = f"lirreg trim run {name}: code {code}, load {load:g} A"
        deck.write_text(deck_text(title, header, self.netlist, self.top, self.fixture, code, load))
        done = subprocess.run(self.command + [deck.name], cwd=self.folder, env=self.environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
        log.write_text(done.stdout)
        try:
            check_log(done.stdout, temp)
            if done.returncode != 0:
                raise TrimError(f"ngspice exited with code {done.returncode}")
            if "Transient op finished" in done.stdout:
                print(f"trim: {name} reached its operating point only through a transient", file=sys.stderr)
            value = read_figure(done.stdout)
        except TrimError as error:
            raise TrimError(f"{name}: {error} (see {log})") from None
        print(f"trim: {name} code {code} load {load:g} A gives {value:.6f} V", file=sys.stderr)
        return value


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def required_file(text, what):
    path = Path(text).resolve()
    if not path.is_file():
        raise TrimError(f"{what}: no such file: {text}")
    return path


def arguments(argv):
    parser = argparse.ArgumentParser(description="Trim code search for lirreg, run as a signoff command bench.")
    parser.add_argument("--top", default="spice/lirreg.spice", help="top-level subcircuit file")
    parser.add_argument("--fixture", default="benches/trim_fixture.sp", help="fixture that prints vout_v")
    parser.add_argument("--target-v", type=float, default=1.200, help="nominal output (V)")
    parser.add_argument("--aim-offset-mv", type=float, default=0.0, help="aim this far below the target (mV)")
    parser.add_argument("--step-mv", type=float, default=4.0, help="nominal output step per code (mV)")
    parser.add_argument("--confirmations", type=int, default=3, help="most runs to confirm a code")
    parser.add_argument("--ngspice", default="ngspice")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise TrimError(f"{', '.join(missing)} not set; this runs as a signoff command bench")
        header = required_file(os.environ["SIGNOFF_HEADER"], "SIGNOFF_HEADER")
        netlist = required_file(os.environ["SIGNOFF_NETLIST"], "SIGNOFF_NETLIST")
        top = required_file(options.top, "--top")
        fixture = required_file(options.fixture, "--fixture")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if options.confirmations < 1:
            raise TrimError("--confirmations must be 1 or more")

        # headers at the trim condition and the corner
        text = header.read_text()
        corner_temp = header_temperature(text)
        trim_copy = folder / "trim_header.spice"
        trim_copy.write_text(trim_header(text, TRIM_TEMP, TRIM_VDD, TRIM_VDDD))
        spice_init(folder)
        bench = Bench(folder, netlist, top, fixture, options.ngspice)

        # untrimmed output and code search
        target = options.target_v - options.aim_offset_mv * 1e-3
        step = options.step_mv * 1e-3
        untrimmed = bench.vout("untrimmed", trim_copy, TRIM_TEMP, MID_CODE, TRIM_LOAD)
        code, _ = search(lambda candidate: bench.vout(f"confirm_code{candidate:02d}", trim_copy, TRIM_TEMP,
                                                      candidate, TRIM_LOAD),
                         untrimmed, target, step, options.confirmations)

        # code held at the corner
        trimmed = [bench.vout(f"corner_{load * 1e3:g}mA", header, corner_temp, code, load) for load in CORNER_LOADS]
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"vout_untrimmed_v = {untrimmed:.6f}")
    print(f"code = {code}")
    for value in trimmed:
        print(f"vout_trimmed_v = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
