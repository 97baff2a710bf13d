"""Device characterisation and the resistor solve."""

import argparse
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from char import characterise, extract, solve
from char.units import UNITS
from sim.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
VT27 = extract.thermal_voltage(27.0)


def exponential(n, currents, scale=1e-15):
    return n * VT27 * np.log(np.asarray(currents) / scale)


# thermal voltage

def test_thermal_voltage():
    assert extract.thermal_voltage(27.0) == pytest.approx(25.865e-3, abs=2e-6)
    assert extract.thermal_voltage(-40.0) < extract.thermal_voltage(125.0)


# slope factor

@pytest.mark.parametrize("n", [1.3, 2.6])
def test_slope_factor_of_exponential(n):
    currents = np.logspace(-11, -5, 121)
    vgs = exponential(n, currents)
    assert extract.slope_factor(currents, vgs, 27.0) == pytest.approx(n, abs=0.02)
    assert extract.slope_factor_at(currents, vgs, 27.0, 1e-7) == pytest.approx(n, abs=0.02)


def test_slope_factor_ignores_drain_term_and_strong_inversion():
    # EKV diode: weak inversion with the drain term at V_DS = V_GS, square law above V_th
    n = 1.3
    vgs = np.linspace(0.02, 1.2, 600)
    pinch = (vgs - 0.45) / n
    currents = 0.5e-6 * np.log1p(np.exp(pinch / (2 * VT27))) ** 2 * (1 - np.exp(-vgs / VT27))
    assert extract.slope_factor(currents, vgs, 27.0) == pytest.approx(n, abs=0.02)
    assert extract.slope_factor_at(currents, vgs, 27.0, currents[-5]) > 3 * n


def test_slope_factor_needs_weak_inversion():
    currents = np.logspace(-9, -6, 31)
    vgs = np.linspace(0.01, 0.1, 31)
    with pytest.raises(ValueError):
        extract.slope_factor(currents, vgs, 27.0)


def test_slope_factor_rejects_falling_current():
    currents = np.logspace(-6, -9, 31)
    with pytest.raises(ValueError):
        extract.slope_factor(currents, exponential(1.3, currents), 27.0)


# threshold

@pytest.mark.parametrize("vth", [0.42, -0.1])
def test_threshold_of_square_law(vth):
    vgs = np.linspace(vth + 0.02, vth + 1.0, 200)
    currents = 50e-6 / 2 * (vgs - vth) ** 2
    assert extract.threshold_voltage(currents, vgs) == pytest.approx(vth, abs=1e-6)


def test_threshold_with_mobility_degradation_and_tail():
    vth = 0.42
    vgs = np.linspace(0.1, 1.8, 341)
    overdrive = np.clip(vgs - vth, 0, None)
    currents = 25e-6 * overdrive ** 2 / (1 + 0.8 * overdrive) + 1e-9 * np.exp((vgs - vth) / (1.3 * VT27))
    currents = np.minimum(currents, 25e-6 * overdrive ** 2 / (1 + 0.8 * overdrive) + 2e-8)
    currents = np.maximum(currents, 1e-15)
    found = extract.threshold_voltage(currents, vgs)
    assert found == pytest.approx(vth, abs=0.03)


def test_threshold_fails_before_the_peak():
    currents = np.logspace(-10, -7, 61)
    with pytest.raises(ValueError):
        extract.threshold_voltage(currents, exponential(1.3, currents))


def test_threshold_rejects_falling_gate_voltage():
    vgs = np.linspace(1.2, 0.5, 50)
    with pytest.raises(ValueError):
        extract.threshold_voltage(25e-6 * (vgs - 0.4) ** 2, vgs)


def test_above_floor():
    vgs = np.linspace(-0.5, 1.0, 31)
    currents = np.where(vgs > 0, 1e-6 * vgs ** 2, 1e-12)
    kept_vgs, kept = extract.above_floor(vgs, currents, 1e-9)
    assert kept_vgs[0] > 0 and np.all(kept > 1e-9)
    with pytest.raises(ValueError):
        extract.above_floor(vgs, np.full(31, 1e-12), 1e-9)
    dipping = currents.copy()
    dipping[25] = 1e-12
    with pytest.raises(ValueError):
        extract.above_floor(vgs, dipping, 1e-9)


# temperature fits

def test_temperature_slope_keeps_its_sign():
    temps = np.arange(-40, 126, 5)
    assert extract.temperature_fit(temps, 0.55 - 0.45e-3 * (temps - 27))[0] == pytest.approx(-0.45e-3, rel=1e-9)
    assert extract.temperature_fit(temps, 0.10 + 0.29e-3 * (temps - 27))[0] == pytest.approx(0.29e-3, rel=1e-9)


def test_temperature_curvature():
    temps = np.arange(-40, 126, 5)
    values = 0.55 - 0.45e-3 * (temps - 27) + 0.3e-6 * (temps - 27) ** 2
    slope, curvature = extract.temperature_fit(temps, values)
    assert curvature == pytest.approx(0.3e-6, rel=1e-6)
    assert slope == pytest.approx(-0.45e-3 + 0.3e-6 * 2 * (np.mean(temps) - 27), rel=1e-6)


def test_box_tc():
    temps = np.array([-40.0, 27.0, 125.0])
    assert extract.box_tc_ppm(temps, [0.5, 0.501, 0.49836], 0.5) == pytest.approx(32.0, rel=1e-9)
    assert extract.box_tc_ppm(temps[::-1], [0.49836, 0.501, 0.5], 0.5) == pytest.approx(32.0, rel=1e-9)
    with pytest.raises(ValueError):
        extract.box_tc_ppm(temps, [0.5, 0.5, 0.5], 0.0)


# interpolation and roots

def test_interpolate_log_is_exact_on_a_cubic():
    currents = np.logspace(-8, -5, 16)
    x = np.log(currents)
    values = 0.1 + 0.02 * x + 1e-4 * x ** 2 - 3e-6 * x ** 3
    at = 3.3e-7
    expected = 0.1 + 0.02 * math.log(at) + 1e-4 * math.log(at) ** 2 - 3e-6 * math.log(at) ** 3
    assert extract.interpolate_log(currents, values, at) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(ValueError):
        extract.interpolate_log(currents, values, 1e-4)


def test_find_root():
    assert extract.find_root(lambda x: x ** 3 - 2, 0.0, 3.0) == pytest.approx(2 ** (1 / 3), rel=1e-10)
    assert extract.find_root(lambda x: 2 - x ** 3, 0.0, 3.0) == pytest.approx(2 ** (1 / 3), rel=1e-10)
    with pytest.raises(ValueError):
        extract.find_root(lambda x: x * x + 1, -1.0, 1.0)
    with pytest.raises(ValueError):
        extract.find_root(lambda x: math.atan(x - 1), -1e6, 1e6, count=3)


# worst pick

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [{"corner": "tt", "tc": 34.4}, {"corner": "ff", "tc": 71.0}, {"corner": "ss", "tc": 44.9}][::order]
    assert extract.worst(rows, "tc")["corner"] == "ff"
    assert extract.worst(rows, "tc", largest=False)["corner"] == "tt"
    signed = [{"corner": "tt", "tc": 50.0}, {"corner": "ss", "tc": -80.0}][::order]
    assert extract.worst(signed, "tc")["corner"] == "ss"
    with pytest.raises(ValueError):
        extract.worst([], "tc")


# resistor segment

def test_segment_resistance():
    # one head of 345.83 / (w + 0.1558) plus 325 ohm/sq over (l + 0.247) / w, body TC about 30 C
    tt = solve.segment_resistance(50.0, 2.85, "tt", 27.0)
    assert tt == pytest.approx(5838.25, abs=0.05)
    head = 345.8312 / (2.849 + 0.1558)
    assert solve.segment_resistance(100.0, 2.85, "tt", 30.0) - solve.segment_resistance(50.0, 2.85, "tt", 30.0) \
        == pytest.approx(325 * 50 / 2.849, rel=1e-9)
    assert solve.segment_resistance(0.0, 2.85, "tt", 30.0) == pytest.approx(head + 325 * 0.247 / 2.849, rel=1e-9)
    assert solve.segment_resistance(50.0, 2.85, "ff", 27.0) < tt < solve.segment_resistance(50.0, 2.85, "ss", 27.0)
    assert solve.segment_resistance(50.0, 2.85, "tt", 125.0) > tt


# core operating point on a synthetic weak-inversion device

def synthetic_curve(n=1.3):
    # weak inversion with a threshold falling 1 mV/K, so V_GS at 1 uA falls 0.74 mV/K
    rows = []
    for temp in (-40.0, 27.0, 125.0):
        vt = extract.thermal_voltage(temp)
        for current in np.logspace(-8, -5.5, 26):
            vgs = 0.45 - 1e-3 * (temp - 27) + n * vt * math.log(current / 1e-7)
            rows.append({"temp_c": temp, "i_ua": current * 1e6, "vgs_v": vgs})
    return solve.UnitCurve(rows)


def test_operating_point_balances_kcl():
    n = 1.3
    curve = synthetic_curve(n)
    r1, r2 = 150e3, 900e3
    i_a, i8, node = solve.operating_point(curve, 27.0, r1, r2, 4)
    assert node == pytest.approx(curve.vgs(i_a, 27.0), abs=1e-6)
    assert i_a == pytest.approx(node / r2 + i8, rel=1e-6)
    # weak inversion: dV_GS = n V_T ln(K I_A / I_8)
    assert node - curve.vgs(i8 / 4, 27.0) == pytest.approx(n * VT27 * math.log(4 * i_a / i8), abs=2e-5)
    assert i8 * r1 == pytest.approx(n * VT27 * math.log(4 * i_a / i8), abs=2e-5)


def test_fixed_current_slopes():
    n = 1.3
    kq = extract.BOLTZMANN / extract.CHARGE
    slope5, delta_slope = solve.fixed_current_slopes(synthetic_curve(n), 1e-6, 0.4e-6, 4)
    assert slope5 == pytest.approx(-1e-3 + n * kq * math.log(10), rel=1e-4)
    assert delta_slope == pytest.approx(n * kq * math.log(10), rel=1e-4)


def test_design_cancels_the_slope():
    curve = synthetic_curve()
    args = argparse.Namespace(current=1e-6, vref=0.5, mirror=4, units=4, segment_length=50.0, segment_width=2.85)
    target = solve.design(curve, args)
    result = solve.sweep(curve, (target["r1"], target["r2"], target["r3"]), "tt", args)
    assert result["i_a"] == pytest.approx(1e-6, rel=1e-6)
    assert result["vref_27"] == pytest.approx(0.5, rel=1e-6)
    assert abs(result["slope"]) < 1e-9


def test_grid_must_be_monotonic():
    rows = [{"temp_c": 27.0, "i_ua": i, "vgs_v": v} for i, v in [(0.01, 0.3), (0.1, 0.35), (1, 0.34), (3, 0.5)]]
    with pytest.raises(extract.TableError):
        solve.UnitCurve(rows)


# reading simulator output and tables

def case_folder(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "out.txt")
    return tmp_path


def test_wrdata_good(tmp_path):
    scale, columns = characterise.load(case_folder(tmp_path, "char_wrdata_good.txt"), "out.txt", 2, 3)
    assert scale == [-40.0, -25.0, -10.0]
    assert columns[1][2] == pytest.approx(0.44)


@pytest.mark.parametrize("name", ["char_wrdata_text.txt", "char_wrdata_short.txt",
                                  "char_wrdata_column.txt", "char_wrdata_nan.txt"])
def test_wrdata_garbled(tmp_path, name):
    with pytest.raises(SimulationError):
        characterise.load(case_folder(tmp_path, name), "out.txt", 2, 3)


def test_wrdata_missing(tmp_path):
    with pytest.raises(SimulationError):
        characterise.load(tmp_path, "absent.txt", 2, 3)


def test_table_good():
    rows = extract.read_table(CASES / "char_table_good.csv", numeric=("temp_c", "r_ohm"))
    assert [row["r_ohm"] for row in rows] == [5838.25, 4997.87]


@pytest.mark.parametrize("name", ["char_table_text.csv", "char_table_short.csv", "char_table_nan.csv",
                                  "char_table_absent.csv"])
def test_table_garbled(name):
    with pytest.raises(extract.TableError):
        extract.read_table(CASES / name, numeric=("temp_c", "r_ohm"))


def test_grid_unit():
    with pytest.raises(extract.TableError):
        solve.grid_unit(CASES / "char_table_good.csv")


def test_table_missing_column():
    with pytest.raises(extract.TableError):
        extract.read_table(CASES / "char_table_good.csv", numeric=("vgs_v",))


# solve from the committed tables

SOLVE_INPUTS = ("nfet_lvt_unit_grid.csv", "nfet_lvt_diode.csv", "res_unit.csv")


def copied_tables(tmp_path, unit="built"):
    for name in SOLVE_INPUTS:
        shutil.copy(UNITS[unit].tables / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("unit", ["built", "first-cut"])
def test_solve_reproduces_its_table(tmp_path, unit):
    tables = copied_tables(tmp_path, unit)
    assert solve.main(["--unit", unit, "--tables", str(tables)]) == 0
    assert (tables / "solve.csv").read_text() == (UNITS[unit].tables / "solve.csv").read_text()


def test_built_solve_lies_near_the_centred_ratio(tmp_path):
    # the solve's R2/R1 for the 10/5 unit within 10 % of the centred 166/32, at every corner
    tables = copied_tables(tmp_path)
    solve.main(["--tables", str(tables)])
    rows = extract.read_table(tables / "solve.csv", numeric=("r1_units", "r2_units", "r3_units", "r2_r1"))
    solved = [row for row in rows if row["counts"] == "solve"]
    centred = [row for row in rows if row["counts"] == "centred"]
    assert sorted(row["corner"] for row in solved) == ["ff", "ss", "tt"]
    assert all((row["r1_units"], row["r2_units"], row["r3_units"]) == (32, 166, 22) for row in centred)
    for row in solved:
        assert row["r2_r1"] == pytest.approx(row["r2_units"] / row["r1_units"], abs=1e-3)
        assert abs(row["r2_r1"] / (166 / 32) - 1) < 0.10
        assert 18 <= row["r3_units"] <= 27


@pytest.mark.parametrize("case", ["char_grid_garbled.csv", "char_grid_one_corner.csv", None])
def test_solve_fails_on_a_bad_grid(tmp_path, case):
    tables = copied_tables(tmp_path)
    grid = tables / "nfet_lvt_unit_grid.csv"
    if case:
        shutil.copy(CASES / case, grid)
    else:
        grid.unlink()
    with pytest.raises(extract.TableError):
        solve.main(["--tables", str(tables)])
    assert not (tables / "solve.csv").exists()


def test_solve_fails_on_another_unit(tmp_path):
    tables = copied_tables(tmp_path)
    shutil.copy(UNITS["first-cut"].tables / "nfet_lvt_unit_grid.csv", tables / "nfet_lvt_unit_grid.csv")
    with pytest.raises(extract.TableError):
        solve.main(["--tables", str(tables)])


@pytest.mark.parametrize("unit", ["first-cut", None])
def test_solve_fails_without_its_segment(tmp_path, unit):
    tables = copied_tables(tmp_path)
    if unit:
        shutil.copy(UNITS[unit].tables / "res_unit.csv", tables / "res_unit.csv")
    else:
        (tables / "res_unit.csv").unlink()
    with pytest.raises(extract.TableError):
        solve.main(["--tables", str(tables)])


# one real run

@pytest.mark.ngspice
def test_ngspice_tt(tmp_path):
    core = [characterise.Device("n5_1", characterise.CORE_MODEL, 1, 5.0, 10.0, 1),
            characterise.Device("n5_4", characterise.CORE_MODEL, 1, 5.0, 10.0, 4)]
    unit = characterise.Device("unit", characterise.CORE_MODEL, 1, 5.0, 10.0)
    candidates = [characterise.Device("p1", "sky130_fd_pr__pfet_01v8_lvt", -1, 1.0, 2.0)]
    natives = [characterise.Device("nat", characterise.NATIVE_MODEL, 1, 5.0, 4.0)]
    built = UNITS["built"]
    data = characterise.simulate("tt", core, unit, candidates, natives, 1e-6,
                                 (built.segment_width, built.segment_length), tmp_path)

    single = characterise.core_row("tt", core[0], data, 1e-6)
    group = characterise.core_row("tt", core[1], data, 1e-6)
    vgs, slope, n, vth = float(single[5]), float(single[8]), float(single[10]), float(single[12])
    assert 0.45 < vgs < 0.65
    assert -0.7 < slope < -0.3
    assert 1.1 < n < 1.5
    assert 0.3 < vth < vgs
    assert float(group[5]) < vgs
    assert float(group[12]) == pytest.approx(vth, abs=2e-3)

    pfet = characterise.candidate_row("tt", candidates[0], data, 1e-6)
    assert 0.3 < float(pfet[6]) < float(pfet[7])
    native = characterise.candidate_row("tt", natives[0], data, 1e-6)
    assert -0.2 < float(native[6]) < 0.3

    assert data["res_27"] == pytest.approx(
        solve.segment_resistance(built.segment_length, built.segment_width, "tt", 27.0), rel=1e-4)
