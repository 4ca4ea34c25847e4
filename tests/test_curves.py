# ------------------------------------------------------------------------------
# test_curves.py  --  tests of the datasheet curve extraction
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_curves as curves  # noqa: E402
from plot_curves import CurveError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
DRAWN = ("lirreg_erroramp", "lirreg_buffer", "lirreg_adaptive")
STEP_SOURCE = "Vset     iset   0      PWL(0 0.2m 300u 0.2m 301u {ihigh} 400u {ihigh} 401u 0.2m)\n"

CONFIG = """
[[cell]]
name   = "lirreg_erroramp"
layout = "build/layout/{cell}.mag"

[[cell]]
name   = "lirreg_buffer"
layout = "build/layout/{cell}.mag"

[[cell]]
name   = "lirreg_adaptive"
layout = "build/layout/{cell}.mag"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 45
at     = { iload = ["100u", "20m"] }

[[spec]]
name   = "phase_margin_mid"
figure = "loop.pm_deg"
min    = 45
at     = { iload = ["1m"] }

[[spec]]
name    = "phase_margin_mismatch"
figure  = "loop.pm_deg"
min     = 45
samples = 2

[[spec]]
name   = "loop_gain_heavy"
figure = "loop.loop_gain_db"
min    = 30

[[spec]]
name    = "trimmed_output"
figure  = "trim.vout_trimmed_v"
min     = 1.185
max     = 1.215
samples = 2

[[spec]]
name    = "untrimmed_output"
figure  = "trim.vout_untrimmed_v"
samples = 2
"""

MARGINS = {"tt": (78.0, 58.0, 87.0), "slow_cold": (77.0, 55.0, 90.0), "fast_hot": (79.0, 62.0, 83.0)}
UNTRIMMED = {"tt": (1.183, 1.217), "slow_cold": (1.190, 1.205), "fast_hot": (1.195, 1.200)}


# ------------------------------------------------------------------------------
# Fixtures: a small sign-off output folder
# ------------------------------------------------------------------------------

def values_lines(margins=MARGINS, untrimmed=UNTRIMMED, corners=CORNERS):
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        low, mid, high = margins[corner]
        lines += [f"phase_margin,{corner} iload=100u,{low},deg,schematic",
                  f"phase_margin,{corner} iload=20m,{high},deg,schematic",
                  f"phase_margin_mid,{corner} iload=1m,{mid},deg,schematic",
                  f"phase_margin_mismatch,{corner} iload=1m sample 1,10.0,deg,schematic",
                  f"loop_gain_heavy,{corner} iload=20m,40.0,dB,schematic"]
        for sample, value in enumerate(untrimmed[corner], start=1):
            lines.append(f"untrimmed_output,{corner} sample {sample},{value},V,schematic")
            for load in range(3):
                lines.append(f"trimmed_output,{corner} sample {sample},{1.2 + 0.001 * load},V,schematic")
    return lines


def write_wrdata(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def step_rows():
    # 1.2 V, 10 mV down 1 us into the step, 15 mV up 1 us after it returns
    rows = []
    for index in range(0, 601):
        time = index * 1e-6
        volt = 1.2 if time <= 300e-6 else 1.19 if time <= 400e-6 else 1.205
        rows.append((time, volt))
    return rows


def make_run(folder, corners=CORNERS, kind="extracted"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(values_lines()) + "\n")
    netlists = folder / "netlists"
    netlists.mkdir()
    for cell in DRAWN:
        if kind == "extracted":
            (netlists / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n")
        else:
            (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n")
    for corner in corners:
        step = spec / "step" / corner
        write_wrdata(step / "step.dat", ["time", "v(vout)"], step_rows())
        (step / "run.sp").write_text("* run\n" + STEP_SOURCE)
        frequencies = [100 * 10 ** (index / 10) for index in range(51)]
        write_wrdata(spec / "psrr" / corner / "psrr.dat", ["frequency", "rejection"],
                     [(frequency, 60.0 - index) for index, frequency in enumerate(frequencies)])
    write_wrdata(spec / "wakeup" / "tt" / "wake.dat", ["time", "v(vout)", "v(pgood)", "v(ready)"],
                 [(0.0, 0.0, 0.0, 0.0), (100e-6, 1.2, 1.2, 0.0), (200e-6, 1.2, 1.2, 1.2)])
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "curves.toml"
    path.write_text(CONFIG)
    return curves.load_config(path, tmp_path)


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return curves.read_values(path)


# ------------------------------------------------------------------------------
# Numbers, where fields and values.csv
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("100u", 1e-4), ("20m", 0.02), ("10meg", 1e7), ("1.5", 1.5), ("2e-3", 0.002), ("5k", 5e3),
])
def test_spice_number(text, expected):
    assert curves.spice_number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1x", "1..2m"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(CurveError):
        curves.spice_number(text)


def test_parse_where():
    assert curves.parse_where("tt") == ("tt", {}, None)
    assert curves.parse_where("slow_cold iload=1m sample 3") == ("slow_cold", {"iload": "1m"}, 3)
    assert curves.parse_where("fast_hot rshort=25 sample 8") == ("fast_hot", {"rshort": "25"}, 8)


@pytest.mark.parametrize("text", ["", "iload=1m", "sample 3", "tt sample", "tt sample x", "tt iload"])
def test_parse_where_rejects_garbage(text):
    with pytest.raises(CurveError):
        curves.parse_where(text)


def test_read_values(tmp_path):
    values = values_file(tmp_path, ["row,where,value,unit,netlist",
                                    "phase_margin,tt iload=1m,58.3,deg,schematic"])
    assert values == [{"row": "phase_margin", "corner": "tt", "at": {"iload": "1m"}, "sample": None,
                       "value": 58.3, "unit": "deg", "line": 2}]


@pytest.mark.parametrize("lines, message", [
    (["row,where,value", "phase_margin,tt,58.3"], "header"),
    (["row,where,value,unit,netlist", "phase_margin,tt,58.3,deg"], "4 fields"),
    (["row,where,value,unit,netlist", "phase_margin,tt,fifty,deg,schematic"], "value"),
    (["row,where,value,unit,netlist", "phase_margin,tt iload,58.3,deg,schematic"], "iload"),
])
def test_read_values_rejects_garbage(tmp_path, lines, message):
    with pytest.raises(CurveError, match=message):
        values_file(tmp_path, lines)


def test_read_values_needs_the_file(tmp_path):
    with pytest.raises(CurveError, match="no such file"):
        curves.read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_rows_of_figure_follows_the_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "phase_margin"\nfigure = "loop.pm_deg"\n')
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "phase_margin_mid"\n'
                                        'figure = "loop.pm_deg"\n[[spec]]\nname = "gain"\nfigure = "loop.gain"\n')
    config = curves.load_config(tmp_path / "main.toml", tmp_path)
    assert sorted(curves.rows_of_figure(config, "loop.pm_deg")) == ["phase_margin", "phase_margin_mid"]


def test_rows_of_figure_needs_a_row(config):
    with pytest.raises(CurveError, match="no row"):
        curves.rows_of_figure(config, "loop.nothing")


def test_load_config_rejects_garbage(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(CurveError):
        curves.load_config(tmp_path / "bad.toml", tmp_path)
    with pytest.raises(CurveError, match="no such configuration"):
        curves.load_config(tmp_path / "none.toml", tmp_path)


def test_trim_window(config):
    assert curves.trim_window(curves.rows_of_figure(config, "trim.vout_trimmed_v")) == (1.185, 1.215)
    with pytest.raises(CurveError, match="window"):
        curves.trim_window({"a": {"min": 1.185, "max": 1.215}, "b": {"min": 1.18, "max": 1.215}})
    with pytest.raises(CurveError, match="window"):
        curves.trim_window({"a": {"min": 1.185}})


def test_netlist_kind(tmp_path, config):
    assert curves.netlist_kind(make_run(tmp_path / "extracted"), config) == "extracted core"
    assert curves.netlist_kind(make_run(tmp_path / "schematic", kind="schematic"), config) == "schematic"


def test_netlist_kind_rejects_a_mixed_or_missing_netlist(tmp_path, config):
    folder = make_run(tmp_path / "run")
    (folder / "netlists" / "lirreg_buffer.spice").rename(folder / "netlists" / "lirreg_buffer.schematic.spice")
    with pytest.raises(CurveError, match="partly extracted"):
        curves.netlist_kind(folder, config)
    (folder / "netlists" / "lirreg_buffer.schematic.spice").unlink()
    with pytest.raises(CurveError, match="lirreg_buffer"):
        curves.netlist_kind(folder, config)


# ------------------------------------------------------------------------------
# Phase margin against load
# ------------------------------------------------------------------------------

def test_phase_margin_curves(tmp_path, config):
    values = values_file(tmp_path, values_lines())
    result = curves.phase_margin_curves(values, curves.rows_of_figure(config, "loop.pm_deg"))
    assert result["tt"] == [(0.1, 78.0), (1.0, 58.0), (20.0, 87.0)]
    assert result["slow_cold"] == [(0.1, 77.0), (1.0, 55.0), (20.0, 90.0)]
    assert result["fast_hot"] == [(0.1, 79.0), (1.0, 62.0), (20.0, 83.0)]


def test_phase_margin_curves_sort_by_load_in_either_order(tmp_path, config):
    lines = values_lines()
    rows = curves.rows_of_figure(config, "loop.pm_deg")
    forward = curves.phase_margin_curves(values_file(tmp_path, lines), rows)
    backward = curves.phase_margin_curves(values_file(tmp_path, [lines[0]] + lines[:0:-1]), rows)
    assert forward == backward
    assert [load for load, _ in backward["tt"]] == [0.1, 1.0, 20.0]


def test_phase_margin_curves_need_every_corner(tmp_path, config):
    values = values_file(tmp_path, values_lines(corners=("tt", "fast_hot")))
    with pytest.raises(CurveError, match="slow_cold"):
        curves.phase_margin_curves(values, curves.rows_of_figure(config, "loop.pm_deg"))


def test_phase_margin_curves_need_the_same_loads(tmp_path, config):
    lines = [line for line in values_lines() if line != "phase_margin_mid,fast_hot iload=1m,62.0,deg,schematic"]
    with pytest.raises(CurveError, match="different loads"):
        curves.phase_margin_curves(values_file(tmp_path, lines), curves.rows_of_figure(config, "loop.pm_deg"))


def test_phase_margin_curves_need_the_whole_load_range(tmp_path, config):
    lines = [line for line in values_lines() if "iload=20m" not in line or "loop_gain" in line]
    with pytest.raises(CurveError, match="do not span"):
        curves.phase_margin_curves(values_file(tmp_path, lines), curves.rows_of_figure(config, "loop.pm_deg"))


def test_phase_margin_curves_reject_two_values_at_a_point(tmp_path, config):
    lines = values_lines() + ["phase_margin_mid,tt iload=20m,60.0,deg,schematic"]
    with pytest.raises(CurveError, match="two phase margins"):
        curves.phase_margin_curves(values_file(tmp_path, lines), curves.rows_of_figure(config, "loop.pm_deg"))


def test_phase_margin_curves_reject_an_empty_value(tmp_path, config):
    lines = [line.replace(",58.0,", ",,") for line in values_lines()]
    with pytest.raises(CurveError, match="no value"):
        curves.phase_margin_curves(values_file(tmp_path, lines), curves.rows_of_figure(config, "loop.pm_deg"))


def test_phase_margin_curves_leave_out_mismatch_samples(tmp_path, config):
    lines = [line.replace(",10.0,", ",,") for line in values_lines()]
    result = curves.phase_margin_curves(values_file(tmp_path, lines), curves.rows_of_figure(config, "loop.pm_deg"))
    assert 10.0 not in [margin for corner in CORNERS for _, margin in result[corner]]


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.dat"
    write_wrdata(path, ["time", "v(vout)", "v(pgood)"], [(0.0, 1.0, 0.0), (1e-6, 1.1, 1.2)])
    data = curves.read_wrdata(path, ["v(pgood)"])
    assert data["scale"] == "time"
    assert data["time"] == [0.0, 1e-6]
    assert data["v(pgood)"] == [0.0, 1.2]


@pytest.mark.parametrize("text, message", [
    ("time v(vout)\n0 1\n1e-6\n", "1 columns"),
    ("time v(vout)\n0 1\n1e-6 nan\n", "finite"),
    ("time v(vout)\n0 1\n1e-6 one\n", "not a number"),
    ("time v(vout)\n1e-6 1\n0 1\n", "backwards"),
    ("0 1\n1e-6 1\n", "name the vectors"),
    ("time v(vout)\n0 1\n", "fewer than two"),
    ("", "name the vectors"),
    ("frequency v(vout) v(vout)\n0 1 0\n1 1 0\n", "twice"),
    ("time v(out)\n0 1\n1e-6 1\n", r"no column v\(vout\)"),
])
def test_read_wrdata_rejects_garbage(tmp_path, text, message):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(CurveError, match=message):
        curves.read_wrdata(path, ["v(vout)"])


def test_read_wrdata_needs_the_file(tmp_path):
    with pytest.raises(CurveError, match="no such file"):
        curves.read_wrdata(tmp_path / "wave.dat", ["v(vout)"])


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

def test_step_edges():
    assert curves.step_edges(STEP_SOURCE) == pytest.approx((300e-6, 400e-6))
    later = "Vset iset 0 PWL(0 0.2m 100u 0.2m 101u 20m\n+ 250u 20m 251u 0.2m)\n"
    assert curves.step_edges(later) == pytest.approx((100e-6, 250e-6))


@pytest.mark.parametrize("text", [
    "Vother iset 0 PWL(0 0.2m 300u 0.2m 301u 20m)\n",
    "Vset iset 0 PWL(0 0.2m 300u 0.2m 301u 20m)\n",
    "Vset iset 0 PWL(0 0.2m 300u)\n",
])
def test_step_edges_reject_another_source(text):
    with pytest.raises(CurveError):
        curves.step_edges(text)


def test_step_segment():
    times, volts = zip(*step_rows())
    rise = curves.step_segment(list(times), list(volts), 300e-6)
    fall = curves.step_segment(list(times), list(volts), 400e-6)
    assert rise[0][0] == pytest.approx(-10.0) and rise[0][-1] == pytest.approx(100.0)
    assert rise[1][rise[0].index(pytest.approx(0.0))] == pytest.approx(0.0)
    assert rise[1][rise[0].index(pytest.approx(5.0))] == pytest.approx(-10.0)
    assert fall[1][fall[0].index(pytest.approx(-5.0))] == pytest.approx(0.0)
    assert fall[1][fall[0].index(pytest.approx(5.0))] == pytest.approx(15.0)


def test_step_segment_needs_the_window():
    times, volts = zip(*step_rows()[:480])
    with pytest.raises(CurveError, match="not covered"):
        curves.step_segment(list(times), list(volts), 400e-6)


def test_load_step_curves(tmp_path):
    result = curves.load_step_curves(make_run(tmp_path / "run"))
    assert sorted(result) == sorted(CORNERS)
    assert min(result["slow_cold"]["rise"][1]) == pytest.approx(-10.0)
    assert max(result["fast_hot"]["fall"][1]) == pytest.approx(15.0)


def test_load_step_curves_need_every_corner(tmp_path):
    with pytest.raises(CurveError, match="fast_hot"):
        curves.load_step_curves(make_run(tmp_path / "run", corners=("tt", "slow_cold")))


def test_load_step_curves_need_the_deck(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "step" / "tt" / "run.sp").unlink()
    with pytest.raises(CurveError, match="run.sp"):
        curves.load_step_curves(folder)


# ------------------------------------------------------------------------------
# Supply rejection and wake-up
# ------------------------------------------------------------------------------

def test_supply_rejection_curves(tmp_path):
    result = curves.supply_rejection_curves(make_run(tmp_path / "run"))
    frequencies, rejection = result["tt"]
    assert frequencies[0] == pytest.approx(100.0) and frequencies[-1] == pytest.approx(1e7)
    assert rejection[10] == pytest.approx(50.0) and frequencies[10] == pytest.approx(1e3)


def test_supply_rejection_curves_need_every_corner(tmp_path):
    with pytest.raises(CurveError, match="slow_cold"):
        curves.supply_rejection_curves(make_run(tmp_path / "run", corners=("tt", "fast_hot")))


def test_supply_rejection_curves_need_the_span(tmp_path):
    folder = make_run(tmp_path / "run")
    write_wrdata(folder / "spec" / "psrr" / "tt" / "psrr.dat", ["frequency", "rejection"],
                 [(100.0, 60.0), (1e6, 30.0)])
    with pytest.raises(CurveError, match="span"):
        curves.supply_rejection_curves(folder)


def test_supply_rejection_curves_need_frequency(tmp_path):
    folder = make_run(tmp_path / "run")
    write_wrdata(folder / "spec" / "psrr" / "tt" / "psrr.dat", ["time", "rejection"],
                 [(100.0, 60.0), (1e7, 30.0)])
    with pytest.raises(CurveError, match="not frequency"):
        curves.supply_rejection_curves(folder)


def test_wakeup_curves(tmp_path):
    result = curves.wakeup_curves(make_run(tmp_path / "run"))
    assert result["time_us"] == pytest.approx([0.0, 100.0, 200.0])
    assert result["pgood"] == [0.0, 1.2, 1.2]
    assert result["ready"] == [0.0, 0.0, 1.2]


def test_wakeup_curves_need_power_good_and_ready(tmp_path):
    folder = make_run(tmp_path / "run")
    write_wrdata(folder / "spec" / "wakeup" / "tt" / "wake.dat", ["time", "v(vout)"],
                 [(0.0, 0.0), (1e-4, 1.2)])
    with pytest.raises(CurveError, match=r"v\(pgood\)"):
        curves.wakeup_curves(folder)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_rows(config):
    return (curves.rows_of_figure(config, "trim.vout_untrimmed_v"),
            curves.rows_of_figure(config, "trim.vout_trimmed_v"))


def test_trim_strips(tmp_path, config):
    result = curves.trim_strips(values_file(tmp_path, values_lines()), *trim_rows(config))
    assert result["tt"]["untrimmed"] == [1.183, 1.217]
    assert result["fast_hot"]["untrimmed"] == [1.195, 1.200]
    assert result["slow_cold"]["trimmed"] == pytest.approx([1.2, 1.201, 1.202] * 2)


def test_trim_strips_keep_sample_order_in_either_file_order(tmp_path, config):
    lines = values_lines()
    forward = curves.trim_strips(values_file(tmp_path, lines), *trim_rows(config))
    backward = curves.trim_strips(values_file(tmp_path, [lines[0]] + lines[:0:-1]), *trim_rows(config))
    assert forward["tt"]["untrimmed"] == backward["tt"]["untrimmed"] == [1.183, 1.217]


def test_trim_strips_need_every_corner(tmp_path, config):
    values = values_file(tmp_path, values_lines(corners=("slow_cold", "fast_hot")))
    with pytest.raises(CurveError, match="tt"):
        curves.trim_strips(values, *trim_rows(config))


def test_trim_strips_need_both_sides_of_each_sample(tmp_path, config):
    lines = [line for line in values_lines() if line != "untrimmed_output,fast_hot sample 2,1.2,V,schematic"]
    with pytest.raises(CurveError, match="fast_hot"):
        curves.trim_strips(values_file(tmp_path, lines), *trim_rows(config))


def test_trim_strips_need_a_sample(tmp_path, config):
    lines = values_lines() + ["untrimmed_output,tt,1.2,V,schematic"]
    with pytest.raises(CurveError, match="without a sample"):
        curves.trim_strips(values_file(tmp_path, lines), *trim_rows(config))


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------

def run_command(tmp_path, folder, *extra):
    (tmp_path / "curves.toml").write_text(CONFIG)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_curves.py"),
                           "--config", str(tmp_path / "curves.toml"), "--signoff", str(folder),
                           "--run", "run T, test", "--out", str(tmp_path / "out"), *extra],
                          capture_output=True, text=True)


def test_command_writes_five_plots(tmp_path):
    done = run_command(tmp_path, make_run(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert names == ["curve_load_step.png", "curve_phase_margin.png", "curve_supply_rejection.png",
                     "curve_trim.png", "curve_wakeup.png"]


def test_command_takes_a_second_folder(tmp_path):
    folder = make_run(tmp_path / "run")
    other = make_run(tmp_path / "other")
    (folder / "spec" / "wakeup" / "tt" / "wake.dat").unlink()
    assert run_command(tmp_path, folder).returncode == 1
    done = run_command(tmp_path, folder, "--wakeup", str(other), "--wakeup-run", "sim W")
    assert done.returncode == 0, done.stderr


def test_command_fails_and_draws_nothing_on_a_missing_file(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "psrr" / "fast_hot" / "psrr.dat").unlink()
    done = run_command(tmp_path, folder)
    assert done.returncode == 1
    assert "plot_curves: no such file" in done.stderr and "fast_hot" in done.stderr
    assert not (tmp_path / "out").exists()


def test_command_needs_a_run_name_with_a_second_folder(tmp_path):
    folder = make_run(tmp_path / "run")
    done = run_command(tmp_path, folder, "--psrr", str(folder))
    assert done.returncode == 1
    assert "go together" in done.stderr
