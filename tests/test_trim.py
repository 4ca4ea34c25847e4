# ------------------------------------------------------------------------------
# test_trim.py  --  tests of the trim code search
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402

TARGET = 1.197
STEP = 0.004


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vout, code, expected", [
    (1.180846, 8, 12),
    (1.213000, 8, 4),
    (1.197000, 8, 8),
    (1.190000, 5, 7),
    (1.198900, 8, 8),
    (1.195100, 8, 8),
])
def test_choose_code(vout, code, expected):
    assert trim.choose_code(vout, TARGET, STEP, code) == expected


def test_choose_code_uses_the_step():
    assert trim.choose_code(1.189, TARGET, STEP) == 10
    assert trim.choose_code(1.189, TARGET, STEP / 2) == 12


def test_choose_code_clips_both_ends():
    assert trim.choose_code(1.050, TARGET, STEP) == 15
    assert trim.choose_code(1.350, TARGET, STEP) == 0


def test_choose_code_rejects_a_bad_step():
    with pytest.raises(trim.TrimError, match="step must be positive"):
        trim.choose_code(1.19, TARGET, 0.0)


@pytest.mark.parametrize("code, vout, expected", [
    (12, TARGET + 0.0020, None),
    (12, TARGET - 0.0020, None),
    (12, TARGET + 0.0023, None),
    (12, TARGET + 0.0025, 11),
    (12, TARGET - 0.0028, 13),
    (15, TARGET - 0.0100, None),
    (0, TARGET + 0.0100, None),
    (15, TARGET + 0.0100, 14),
    (0, TARGET - 0.0100, 1),
])
def test_next_code(code, vout, expected):
    assert trim.next_code(code, vout, TARGET, STEP) == expected


class Regulator:
    """Output at each code, counting the runs."""

    def __init__(self, table):
        self.table, self.runs = table, []

    def __call__(self, code):
        self.runs.append(code)
        return self.table(code)


def test_search_accepts_the_first_confirmation():
    regulator = Regulator(lambda code: 1.180846 + STEP * (code - 8))
    code, vout = trim.search(regulator, 1.180846, TARGET, STEP)
    assert (code, regulator.runs) == (12, [12])
    assert vout == pytest.approx(1.196846)


def test_search_moves_one_code_on_a_large_step():
    regulator = Regulator(lambda code: 1.181 + 0.006 * (code - 8))
    code, vout = trim.search(regulator, 1.181, TARGET, STEP)
    assert (code, regulator.runs) == (11, [12, 11])
    assert vout == pytest.approx(1.199)


def test_search_stops_after_three_confirmations():
    regulator = Regulator(lambda code: 1.181 + 0.001 * (code - 8))
    code, vout = trim.search(regulator, 1.181, TARGET, STEP)
    assert (code, regulator.runs) == (14, [12, 13, 14])
    assert vout == pytest.approx(1.187)


def test_search_without_a_confirmation_run_at_mid_code():
    regulator = Regulator(lambda code: pytest.fail("no run expected"))
    assert trim.search(regulator, TARGET + 0.001, TARGET, STEP) == (8, TARGET + 0.001)


def test_search_keeps_the_nearer_code_either_way():
    high_first = Regulator({12: TARGET + 0.70 * STEP, 11: TARGET - 0.65 * STEP}.get)
    assert trim.search(high_first, 1.181, TARGET, STEP)[0] == 11
    assert high_first.runs == [12, 11]
    near_first = Regulator({12: TARGET + 0.65 * STEP, 11: TARGET - 0.70 * STEP}.get)
    assert trim.search(near_first, 1.181, TARGET, STEP)[0] == 12
    assert near_first.runs == [12, 11]


def test_search_at_the_end_of_the_range():
    regulator = Regulator(lambda code: 1.100 + 0.002 * code)
    code, vout = trim.search(regulator, 1.116, TARGET, STEP)
    assert (code, regulator.runs) == (15, [15])
    assert vout == pytest.approx(1.130)


def test_search_passes_simulation_errors_on():
    def broken(code):
        raise trim.TrimError("ngspice: timestep too small")
    with pytest.raises(trim.TrimError, match="timestep too small"):
        trim.search(broken, 1.181, TARGET, STEP)


def test_trim_bits():
    assert trim.trim_bits(12) == {"trim0": 0, "trim1": 0, "trim2": 1, "trim3": 1}
    assert trim.trim_bits(1) == {"trim0": 1, "trim1": 0, "trim2": 0, "trim3": 0}
    with pytest.raises(trim.TrimError, match="outside 0..15"):
        trim.trim_bits(16)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_read_figure():
    log = "Circuit: * trim\nDoing analysis at TEMP = 27.000000\nvout_v = 1.196846e+00\nNote: done\n"
    assert trim.read_figure(log) == pytest.approx(1.196846)


@pytest.mark.parametrize("log, message", [
    ("Circuit: * trim\nv(vout) = 1.196846e+00\n", "printed no vout_v line"),
    ("vout_v = nan\n", "is not a number"),
    ("vout_v = inf\n", "is not a number"),
    ("vout_v = failed\n", "is not a number"),
    ("vout_v =\n", "is not a number"),
    ("vout_v = 1.2e+00\nvout_v = 1.3e+00\n", "printed vout_v 2 times"),
    ("vout_v = 1e999\n", "is not finite"),
])
def test_read_figure_garbled(log, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.read_figure(log)


def test_check_log():
    trim.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 27.0)
    with pytest.raises(trim.TrimError, match="unknown subckt"):
        trim.check_log("Doing analysis at TEMP = 27.000000\nError: unknown subckt: x1 lirreg\n", 27.0)
    with pytest.raises(trim.TrimError, match="ran no analysis"):
        trim.check_log("Circuit: * trim\n", 27.0)
    with pytest.raises(trim.TrimError, match=r"ran at \[27.0\] C, not -40 C"):
        trim.check_log("Doing analysis at TEMP = 27.000000\n", -40.0)


HEADER = """* nokit corner
.lib /models/nokit.lib mos_ss
.option seed=3 reltol=1e-4
.temp -40
.param vdd=2.7
.param vddd=1.08
.param other=5 vdd = {2.7} avdd=1
"""


def test_trim_header():
    assert trim.trim_header(HEADER, 27, 3.3, 1.2) == """* nokit corner
.lib /models/nokit.lib mos_ss
.option seed=3 reltol=1e-4
.param other=5 avdd=1
.temp 27
.param vdd=3.3 vddd=1.2
"""


def test_header_temperature():
    assert trim.header_temperature(HEADER) == -40.0
    with pytest.raises(trim.TrimError, match="no .temp line"):
        trim.header_temperature(".param vdd=2.7\n")


# ------------------------------------------------------------------------------
# Whole routine on a stand-in regulator
# ------------------------------------------------------------------------------

def standin_vout(temp, vin, vddd, code, load):
    """Closed form of the network in tests/cases/trim_cells.spice."""
    top = 1 / (1.43 * (1 + 1e-3 * (temp - 27)))
    bottom = 1 / 0.83285
    switches = [1 / 150, 1 / 75, 1 / 37.5, 1 / 18.75]
    driven = sum(((code >> bit) & 1) * conductance for bit, conductance in enumerate(switches))
    return (vin * top + vddd * driven - load) / (top + bottom + sum(switches))


def run_routine(tmp_path, *options, netlist=CASES / "trim_cells.spice", header=None, environment=None):
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set ng_nomodcheck\n")
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("* nokit corner\n.option seed=1\n.temp -40\n.param vdd=2.7\n.param vddd=1.08\n")
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(init), SIGNOFF_HEADER=str(header),
                    SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                    SIGNOFF_CORNER="slow_cold", SIGNOFF_VDD="2.7", SIGNOFF_TEMP="-40", SIGNOFF_SEED="1",
                    SIGNOFF_VDDD="1.08")
    settings.update(environment or {})
    settings = {name: value for name, value in settings.items() if value is not None}
    command = [sys.executable, "scripts/trim.py", "--top", "tests/cases/trim_top.spice",
               "--fixture", "tests/cases/trim_fixture.sp", *options]
    return subprocess.run(command, cwd=ROOT, env=settings, capture_output=True, text=True)


def figures(stdout):
    lines = stdout.splitlines()
    assert lines, "no figures printed"
    found = []
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        found.append((match[1], float(match[2])))
    return found


def test_routine_on_standin(tmp_path):
    done = run_routine(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [name for name, _ in found] == ["vout_untrimmed_v", "code"] + ["vout_trimmed_v"] * 3
    assert found[0][1] == pytest.approx(standin_vout(27, 3.3, 1.2, 8, 10e-3), abs=2e-6)
    assert found[1][1] == 13   # 1.20085 V, nearest to the 1.2 V aim
    for (_, value), load in zip(found[2:], (0.1e-3, 10e-3, 20e-3)):
        assert value == pytest.approx(standin_vout(-40, 2.7, 1.08, 13, load), abs=2e-6)

    run = tmp_path / "run"
    assert sorted(path.name for path in run.glob("*.sp")) == [
        "confirm_code13.sp", "corner_0.1mA.sp", "corner_10mA.sp", "corner_20mA.sp", "untrimmed.sp"]
    assert (run / ".spiceinit").read_text().splitlines() == ["set ng_nomodcheck", "set num_threads=1"]
    assert str(tmp_path / "header.spice") in (run / "corner_10mA.sp").read_text()


def test_routine_moves_the_code(tmp_path):
    done = run_routine(tmp_path, "--step-mv", "2")
    assert done.returncode == 0, done.stderr
    found = dict(figures(done.stdout)[:2])
    assert found["code"] == 13
    names = sorted(path.name for path in (tmp_path / "run").glob("confirm_*.sp"))
    assert names == ["confirm_code13.sp", "confirm_code14.sp", "confirm_code15.sp"]


def test_routine_aim_offset(tmp_path):
    done = run_routine(tmp_path, "--aim-offset-mv", "-5")
    assert done.returncode == 0, done.stderr
    assert dict(figures(done.stdout)[:2])["code"] == 14


def test_routine_needs_its_environment(tmp_path):
    done = run_routine(tmp_path, environment={"SIGNOFF_HEADER": None})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER not set" in done.stderr


def test_routine_missing_header_file(tmp_path):
    done = run_routine(tmp_path, header=tmp_path / "absent.spice")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER: no such file" in done.stderr


def test_routine_fails_when_ngspice_fails(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text("* no cells\n")
    done = run_routine(tmp_path, netlist=empty)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "trim: untrimmed: ngspice: Error: unknown subckt" in done.stderr, done.stderr


def test_routine_fails_without_vout_line(tmp_path):
    done = run_routine(tmp_path, "--fixture", "tests/cases/trim_fixture_silent.sp")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "untrimmed: the simulation printed no vout_v line" in done.stderr


def test_routine_header_without_temperature(tmp_path):
    header = tmp_path / "bare.spice"
    header.write_text("* nokit corner\n.param vdd=2.7\n.param vddd=1.08\n")
    done = run_routine(tmp_path, header=header)
    assert done.returncode != 0
    assert "no .temp line" in done.stderr


def test_standin_step_is_four_millivolts():
    steps = [standin_vout(27, 3.3, 1.2, code + 1, 10e-3) - standin_vout(27, 3.3, 1.2, code, 10e-3)
             for code in range(15)]
    assert all(math.isclose(step, 0.004, rel_tol=1e-5) for step in steps)
