import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "trim.py"

spec = importlib.util.spec_from_file_location("trim_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# the written sweep is V = 0.5 V + 0.2 uV/C2 (T - 60 C)^2, so 0.502 V at -40 C, 0.5 V at 60 C,
# 0.500845 V at 125 C and 0.5002178 V at 27 C
SWEEP_V27 = 0.5002178
SWEEP_BOX = 24.231869
SWEEP_TILT = -13.993904

# The written code tables give V_REF at -40, 27, 60 and 125 C from a tilt t (ppm/C) and V_REF at 27 C.
# In ppm of V_REF at 27 C the four readings are -67 t + 2000, 0, 33 t - 1000 and 98 t + 2000, so the
# tilt is t, the box is (largest - least) / 165, and the slope from 27 to 125 C is t + 2000 / 98.
GOOD_TILTS = [-61, -55, -49, -43, -37, -31, -24, -19, -13, -7, -1, 5, 11, 17, 23, 29]
GOOD_VREFS = [534, 529.5, 525, 520.5, 516, 512, 508, 504, 500, 496, 492, 488.5, 485, 481.5, 478, 474.5]
SHAPE_CURVATURE = 2000 / 98
STEP = 6


def table(name):
    """A written code table: a header of temperatures, then one row of V_REF readings for each code."""
    lines = (CASES / name).read_text().split("\n")
    temperature = np.array([float(field) for field in lines[0].split()[1:]])
    rows = [line.split() for line in lines[1:] if line.strip()]
    assert [int(row[0]) for row in rows] == list(range(len(rows)))
    return [(temperature, np.array([float(field) for field in row[1:]])) for row in rows]


def lay_out(folder, codes=range(16)):
    """A run folder as the deck leaves it, every code with the written sweep."""
    for code in codes:
        shutil.copy(CASES / "trim_sweep_good.txt", folder / bench.sweep_name(code))
        shutil.copy(CASES / "trim_centre_good.txt", folder / bench.centre_name(code))


# Reading

def test_reads_a_curve_with_27_c_in_place():
    temperature, vref = bench.read_curve(CASES / "trim_sweep_good.txt", CASES / "trim_centre_good.txt")
    assert len(temperature) == 35
    assert list(temperature[13:16]) == [25, 27, 30]
    assert vref[0] == pytest.approx(0.502, abs=1e-12)
    assert vref[14] == pytest.approx(SWEEP_V27, abs=1e-12)
    assert vref[-1] == pytest.approx(0.500845, abs=1e-12)


def test_a_grid_through_27_c_is_kept(tmp_path):
    temperature = np.arange(-40, 126, 1.0)
    path = tmp_path / "sweep.txt"
    path.write_text(" temp-sweep v(vref)\n" + "".join(f"{t:g} {0.5 + 1e-6 * t:.9f}\n" for t in temperature))
    read, vref = bench.read_curve(path, CASES / "trim_centre_good.txt", step=1)
    assert np.array_equal(read, temperature)
    assert bench.reading(read, vref, 27) == pytest.approx(0.500027, abs=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.TrimError, match="no such file"):
        bench.read_curve(tmp_path / "vref_8.txt", CASES / "trim_centre_good.txt")
    with pytest.raises(bench.TrimError, match="no such file"):
        bench.read_curve(CASES / "trim_sweep_good.txt", tmp_path / "vref27_8.txt")


def test_missing_code_fails(tmp_path):
    lay_out(tmp_path)
    (tmp_path / "vref_7.txt").unlink()
    with pytest.raises(bench.TrimError, match="vref_7.txt: no such file"):
        bench.read_curves(tmp_path)


def test_reads_every_code(tmp_path):
    lay_out(tmp_path)
    curves = bench.read_curves(tmp_path)
    assert len(curves) == 16
    assert bench.box_tc(*curves[15]) == pytest.approx(SWEEP_BOX, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("trim_sweep_text.txt", "not a number"),
    ("trim_sweep_nan.txt", "not a finite number"),
    ("trim_sweep_short_row.txt", "1 fields, expected 2"),
])
def test_garbled_sweep_fails(case, message):
    with pytest.raises(bench.TrimError, match=message):
        bench.read_curve(CASES / case, CASES / "trim_centre_good.txt")


@pytest.mark.parametrize("case", ["trim_sweep_to_120.txt", "trim_sweep_from_minus35.txt", "trim_sweep_gap.txt"])
def test_sweep_off_the_grid_fails(case):
    with pytest.raises(bench.TrimError, match="does not run from -40 to 125 C in steps of 5 C"):
        bench.read_curve(CASES / case, CASES / "trim_centre_good.txt")


def test_centre_point_off_27_c_fails():
    with pytest.raises(bench.TrimError, match="expected one point at 27 C"):
        bench.read_curve(CASES / "trim_sweep_good.txt", CASES / "trim_centre_25.txt")


@pytest.mark.parametrize("body", ["", "temp-sweep v(vref) v(vdd)\n-40 0.5 1.8\n", "time v(vref)\n-40 0.5\n"])
def test_wrong_header_fails(tmp_path, body):
    path = tmp_path / "vref_0.txt"
    path.write_text(body)
    with pytest.raises(bench.TrimError, match="expected the columns temp-sweep v\\(vref\\)"):
        bench.read_curve(path, CASES / "trim_centre_good.txt")


# One code

def test_box_and_tilt_of_the_written_sweep():
    curve = bench.read_curve(CASES / "trim_sweep_good.txt", CASES / "trim_centre_good.txt")
    assert bench.box_tc(*curve) == pytest.approx(SWEEP_BOX, rel=1e-6)
    assert bench.tilt(*curve) == pytest.approx(SWEEP_TILT, rel=1e-6)


def test_box_takes_an_inner_least():
    # the written table's code 10: readings of 2067, 0, -1033 and 1902 ppm, so the least is at 60 C
    temperature, vref = table("trim_table_good.txt")[10]
    assert bench.box_tc(temperature, vref) == pytest.approx(3100 / 165, rel=1e-6)
    assert bench.box_tc(temperature[[0, 1, 3]], vref[[0, 1, 3]]) == pytest.approx(2067 / 165, rel=1e-6)


@pytest.mark.parametrize("keep, message", [
    ([1, 2, 3], "from 27 to 125 C, not from -40"),
    ([0, 1, 2], "from -40 to 60 C, not from -40 to 125"),
    ([0, 2, 3], "no point at 27 C"),
])
def test_curve_not_through_the_three_temperatures_fails(keep, message):
    temperature, vref = table("trim_table_good.txt")[8]
    with pytest.raises(bench.TrimError, match=message):
        bench.box_tc(temperature[keep], vref[keep])
    with pytest.raises(bench.TrimError, match=message):
        bench.tilt(temperature[keep], vref[keep])


def test_falling_temperatures_fail():
    temperature, vref = table("trim_table_good.txt")[8]
    with pytest.raises(bench.TrimError, match="do not rise"):
        bench.box_tc(temperature[[0, 2, 1, 3]], vref[[0, 2, 1, 3]])


# Test rules

def test_slope_about_the_mean_of_the_readings():
    assert bench.slope(0.5, 0.5033, -40, 125) == pytest.approx(39.868434, rel=1e-6)
    assert bench.slope(0.5033, 0.5, -40, 125) == pytest.approx(-39.868434, rel=1e-6)
    assert bench.slope(0.5, 0.5033, 27, 125) == pytest.approx(39.868434 * 165 / 98, rel=1e-6)


@pytest.mark.parametrize("estimate, step, code", [
    (0, 6, 8),
    (-13, 6, 10),
    (13, 6, 6),
    (-13, 3, 12),
    (-3, 6, 9),    # 8.5 rounds up, as a tester rounds
    (3, 6, 8),     # 7.5 rounds up
    (-60, 6, 15),  # 18 clamped
    (64, 6, 0),    # -2.7 clamped
    (-1000, 6.45, 15),
    (1000, 6.45, 0),
])
def test_pick(estimate, step, code):
    assert bench.pick(estimate, step) == code


def test_rule_from_two_readings():
    # code 8 of the good table: 2871 ppm above V_REF at 27 C at -40 C, 726 ppm at 125 C
    cold, hot = 0.5014355, 0.500363
    assert bench.rule_code(cold, hot, 6) == 10
    assert bench.rule_code(cold, hot, 4) == 11
    assert bench.rule_code(hot, cold, 6) == 6


def test_rule27_needs_the_curvature():
    centre, hot = 0.5, 0.500363
    assert bench.rule27_code(centre, hot, 6, SHAPE_CURVATURE) == 10
    assert bench.rule27_code(centre, hot, 6, 0) == 7


@pytest.mark.parametrize("readings", [(0.5, float("nan")), (float("inf"), 0.5), (0.0, 0.0)])
def test_rule_without_readings_fails(readings):
    with pytest.raises(bench.TrimError, match="no coefficient"):
        bench.rule_code(*readings)


# The code table

def test_known_code_table():
    found = bench.figures(table("trim_table_good.txt"), STEP, SHAPE_CURVATURE)
    assert list(found)[:48] == ([f"tc_ppm_code{code}" for code in range(16)] + [f"tilt_ppm_code{code}" for code in range(16)]
                                + [f"vref_mv_code{code}" for code in range(16)])
    for code, tilt in enumerate(GOOD_TILTS):
        assert found[f"tilt_ppm_code{code}"] == pytest.approx(tilt, abs=1e-6)
        assert found[f"vref_mv_code{code}"] == pytest.approx(GOOD_VREFS[code], abs=1e-9)
    assert found["tc_ppm_code0"] == pytest.approx(10065 / 165, rel=1e-6)
    assert found["tc_ppm_code7"] == pytest.approx(4900 / 165, rel=1e-6)
    assert found["tc_ppm_code11"] == pytest.approx(3325 / 165, rel=1e-6)
    assert found["tc_ppm_code15"] == pytest.approx(4885 / 165, rel=1e-6)
    assert found["best_code"] == 10
    assert found["tc_best_ppm"] == pytest.approx(3100 / 165, rel=1e-6)
    assert found["rule_code"] == 10
    assert found["tc_rule_ppm"] == pytest.approx(3100 / 165, rel=1e-6)
    assert found["rule27_code"] == 10
    assert found["tc_rule27_ppm"] == pytest.approx(3100 / 165, rel=1e-6)
    assert found["tc_step_min_ppm"] == pytest.approx(5, abs=1e-6)
    assert found["tc_step_max_ppm"] == pytest.approx(7, abs=1e-6)
    assert found["vref_step_min_mv"] == pytest.approx(-4.5, abs=1e-9)
    assert found["vref_step_max_mv"] == pytest.approx(-3.5, abs=1e-9)
    assert found["monotonic"] == 1


def test_rules_part_from_the_best_code():
    curves = table("trim_table_good.txt")
    found = bench.figures(curves, 4, 0)
    assert (found["best_code"], found["rule_code"], found["rule27_code"]) == (10, 11, 6)
    assert found["tc_rule_ppm"] == pytest.approx(3325 / 165, rel=1e-6)
    # code 6, t = -24: readings of 3608, 0, -1792 and -352 ppm
    assert found["tc_rule27_ppm"] == pytest.approx(5400 / 165, rel=1e-6)


def test_best_code_first_and_rule_clamped_low():
    found = bench.figures(table("trim_table_best_first.txt"), STEP, SHAPE_CURVATURE)
    assert found["best_code"] == 0
    assert found["tc_best_ppm"] == pytest.approx(4040 / 165, rel=1e-6)
    assert found["rule_code"] == 0
    assert found["rule27_code"] == 0
    assert found["monotonic"] == 1


def test_best_code_last_and_rule_clamped_high():
    found = bench.figures(table("trim_table_best_last.txt"), STEP, SHAPE_CURVATURE)
    assert found["best_code"] == 15
    assert found["tc_best_ppm"] == pytest.approx(4600 / 165, rel=1e-6)
    assert found["tc_ppm_code14"] == pytest.approx(5200 / 165, rel=1e-6)
    assert found["rule_code"] == 15
    assert found["tc_rule_ppm"] == pytest.approx(4600 / 165, rel=1e-6)
    assert found["rule27_code"] == 15


def test_tilt_kink_is_not_monotonic():
    found = bench.figures(table("trim_table_tilt_kink.txt"), STEP, SHAPE_CURVATURE)
    assert found["monotonic"] == 0
    assert found["tc_step_min_ppm"] == pytest.approx(-1, abs=1e-6)
    assert found["tc_step_max_ppm"] == pytest.approx(13, abs=1e-6)


def test_vref_kink_is_not_monotonic():
    found = bench.figures(table("trim_table_vref_kink.txt"), STEP, SHAPE_CURVATURE)
    assert found["monotonic"] == 0
    assert found["vref_step_max_mv"] == pytest.approx(0.5, abs=1e-9)
    assert found["vref_step_min_mv"] == pytest.approx(-7.5, abs=1e-9)
    assert found["tc_step_min_ppm"] == pytest.approx(5, abs=1e-6)


@pytest.mark.parametrize("tilts, vrefs, expected", [
    ([1, 2, 3], [3, 2, 1], 1),
    ([3, 2, 1], [1, 2, 3], 1),
    ([1, 2, 2], [3, 2, 1], 0),
    ([1, 2, 3], [3, 3, 1], 0),
    ([1, 3, 2], [3, 2, 1], 0),
])
def test_monotonic(tilts, vrefs, expected):
    assert bench.monotonic(tilts, vrefs) == expected


def test_missing_code_in_the_table_fails():
    with pytest.raises(bench.TrimError, match="15 curves, expected one for each of the 16 codes"):
        bench.figures(table("trim_table_good.txt")[:15], STEP, SHAPE_CURVATURE)


# The script

def test_outside_signoff_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=tmp_path, env=env)
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr
    assert not done.stdout


def test_deck_sweeps_every_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    deck = bench.deck()
    assert deck.startswith("* ")
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert ".include liaison_ref_core.spice" not in deck
    # the macro ahead of the load, and the supply set after the conditions
    assert deck.index("xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref") < deck.index("conditions.inc")
    assert deck.index("conditions.inc") < deck.index(".param vdd=1.8") < deck.index(".param supply_start={vdd}")
    assert "repeat 16" in deck and "alterparam trim_code = $code" in deck and "reset" in deck
    assert "dc temp -40 125 5" in deck and "dc temp 27 27 1" in deck
    assert "conducting.inc" in deck


@pytest.mark.ngspice
def test_simulation_error_fails(tmp_path):
    deck = "* stand-in that fails as the conduction check does\nr1 a 0 1k\n.control\nop\necho \"Error: core not conducting\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(bench.TrimError, match="Error: core not conducting"):
        bench.simulate(tmp_path, deck)
    assert (tmp_path / "trim.log").is_file()


@pytest.mark.ngspice
def test_loop_writes_every_code(tmp_path):
    # the deck's own control lines on a divider whose top is trim_code kohm, so each code's files are told apart
    deck = "\n".join(["* divider stand-in", ".param trim_code=8", "vdd vdd 0 1.8", "xref vdd vref divider",
                      ".subckt divider top out", "rtop top out {1k + 1k*trim_code}", "rbottom out 0 10k", ".ends",
                      ".csparam idd_min=0 idd_max=1 vref_min=0",
                      ".control", "set wr_singlescale", "set wr_vecnames", bench.control(), ".endc", ".end", ""])
    bench.simulate(tmp_path, deck)
    curves = bench.read_curves(tmp_path)
    for code in (0, 8, 15):
        assert bench.reading(*curves[code], 27) == pytest.approx(1.8 * 10 / (11 + code), rel=1e-7)
        assert bench.reading(*curves[code], 125) == pytest.approx(1.8 * 10 / (11 + code), rel=1e-7)
