import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "model.py"

CASES = Path(tempfile.mkdtemp(prefix="liaison_model_"))
subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_model_cases.py"), str(CASES)], check=True)
spec = importlib.util.spec_from_file_location("make_model_cases", ROOT / "tests" / "cases" / "make_model_cases.py")
made = importlib.util.module_from_spec(spec)
spec.loader.exec_module(made)

spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CORE = ["temp-sweep", bench.NODE_B, bench.NODE_M8]
SUPPLY = ["frequency", "supply_gain"]

# the design's counts, as the model holds them
N_R3 = 4 * 22
R1_UNITS = 32


def core():
    return bench.read_table(CASES / "core.txt", CORE)


# Reading

def test_reads_the_core_sweep():
    temperature, nb, n8 = core()
    bench.check_sweep(temperature, -40, 125, 1, "temperature")
    assert nb[67] == pytest.approx(made.VGS5[0], abs=1e-12)
    assert nb[67] - n8[67] == pytest.approx(made.DVGS[0], abs=1e-12)


def test_missing_point_fails():
    temperature = bench.read_table(CASES / "core_gap.txt", CORE)[0]
    with pytest.raises(bench.ModelError, match="does not run from -40 to 125"):
        bench.check_sweep(temperature, -40, 125, 1, "temperature")


def test_short_sweep_fails():
    with pytest.raises(bench.ModelError, match="does not run"):
        bench.check_sweep(np.arange(-40, 100, 1.0), -40, 125, 1, "temperature")


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.ModelError, match="no such file"):
        bench.read_table(tmp_path / "absent.txt", CORE)


@pytest.mark.parametrize("body, message", [
    ("", "expected the columns"),
    ("temp-sweep v(vref)\n-40 0.5\n-39 0.5\n", "expected the columns"),
    (" temp-sweep v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)\n-40 0.5 0.4\n-39 0.5\n", "fields"),
    (" temp-sweep v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)\n-40 0.5 0.4\n-39 0.5 0.4 0.3\n", "fields"),
    (" temp-sweep v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)\n-40 0.5 0.4\n-39 0.5 Error\n", "not a number"),
    (" temp-sweep v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)\n-40 0.5 0.4\n-39 nan 0.4\n", "finite"),
    (" temp-sweep v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)\n-40 0.5 0.4\n", "at least 2"),
    (" temp-sweep v(xref.xsplit.nb) v(xref.xsplit.xcore.n8)\n-39 0.5 0.4\n-40 0.5 0.4\n", "does not rise"),
])
def test_garbled_output_fails(tmp_path, body, message):
    path = tmp_path / "core.txt"
    path.write_text(body)
    with pytest.raises(bench.ModelError, match=message):
        bench.read_table(path, CORE)


# Fits

def test_fits_recover_both_polynomials():
    temperature, nb, n8 = core()
    assert bench.fit_polynomial(temperature, nb) == pytest.approx(made.VGS5, rel=1e-6, abs=1e-15)
    assert bench.fit_polynomial(temperature, nb - n8) == pytest.approx(made.DVGS, rel=1e-6, abs=1e-15)


def test_fit_is_centred_at_27_C():
    temperature = np.arange(-40, 126, 1.0)
    coefficients = bench.fit_polynomial(temperature, 0.5 - 1e-3 * temperature)
    assert coefficients[0] == pytest.approx(0.5 - 27e-3, abs=1e-12)
    assert coefficients[1] == pytest.approx(-1e-3, rel=1e-9)


def test_too_few_points_cannot_fit():
    with pytest.raises(bench.ModelError, match="cannot fit"):
        bench.fit_polynomial([0, 1, 2, 3], [0.5, 0.5, 0.5, 0.5])


def card(tau=made.TAU, centre=8):
    return bench.model_card(made.VGS5, made.DVGS, made.EFOLD_VGS5, made.EFOLD_DVGS, made.K_DD, made.POLE, made.PEAK,
                            tau, centre)


def test_card_holds_the_fits_and_no_unit_count():
    text = card()
    assert text.split("\n")[1] == ".model refmod liaison_ref_model"
    assert "+ vgs5_1=-0.00064\n" in text and "+ dvgs_3=7e-10\n" in text and "+ k_dd=0.00017\n" in text
    assert "+ trim_centre=8\n" in text and "+ vgs5_efold_0=0.051\n" in text and "+ dvgs_efold_1=-4e-05\n" in text
    for count in ("n_mirror", "r1_units", "r2_fixed", "r2_trim", "r3_units"):
        assert count not in text


# Trim

def test_counts_are_the_models_own():
    text = (ROOT / "model" / "liaison_ref.va").read_text()
    defaults = dict(re.findall(r"parameter real (\w+) = ([\d.]+) from", text))
    assert float(defaults["r1_units"]) == bench.R1_UNITS
    assert float(defaults["r2_fixed"]) == bench.R2_FIXED
    assert tuple(float(defaults[f"r2_trim{bit}"]) for bit in range(4)) == bench.TRIM_GROUPS


@pytest.mark.parametrize("code, segments", [(0, 150), (1, 152), (2, 154), (4, 158), (8, 166), (9, 168), (15, 180)])
def test_r2_segments(code, segments):
    assert bench.r2_segments(code) == segments


@pytest.mark.parametrize("code", [-1, 16, 8.0, "8", True, None])
def test_bad_code_fails(code):
    with pytest.raises(bench.ModelError, match="is not a whole number from 0 to 15"):
        bench.r2_segments(code)


def test_core_current_per_segment():
    assert bench.core_current(0.5, 0.4, 8) == pytest.approx(0.5 / 166 + 0.1 / 32, rel=1e-12)
    assert bench.core_current([0.45, 0.5], [0.35, 0.4], 0) == pytest.approx([0.45 / 150 + 0.1 / 32, 0.5 / 150 + 0.1 / 32], rel=1e-12)


def test_core_current_that_is_not_positive_fails():
    with pytest.raises(bench.ModelError, match="not positive"):
        bench.core_current([0.5, 0.0], [0.4, 0.1], 8)


def test_efold_fit_recovers_both_coefficients():
    temperature = np.tile(np.arange(-40, 126, 1.0), 2)
    level = np.concatenate([np.full(166, -0.03), np.full(166, 0.025)]) * (1 + 1e-3 * (temperature - 27))
    change = (0.051 + 1.5e-4 * (temperature - 27)) * level
    assert bench.fit_efold(temperature, level, change) == pytest.approx([0.051, 1.5e-4], rel=1e-9)
    assert bench.fit_efold(temperature, level, -change) == pytest.approx([-0.051, -1.5e-4], rel=1e-9)


def test_efold_fit_without_a_level_fails():
    temperature = np.arange(-40, 126, 1.0)
    with pytest.raises(bench.ModelError, match="moves by less than"):
        bench.fit_efold(temperature, np.zeros_like(temperature), np.zeros_like(temperature))


def test_efold_fit_on_unequal_lengths_fails():
    with pytest.raises(bench.ModelError, match="three or more points"):
        bench.fit_efold([0, 1, 2], [0.1, 0.1], [0.01, 0.01, 0.01])


def trim_curves(codes):
    temperature, nb, n8 = core()
    runs = {}
    for code in codes:
        _, nb_code, n8_code = bench.read_table(CASES / f"core_code{code}.txt", CORE)
        runs[code] = {"nb": nb_code, "n8": n8_code}
    return {"temperature": temperature, "nb": nb, "n8": n8, "codes": runs}


def test_slopes_from_the_slope_codes():
    vgs5, dvgs = bench.fit_slopes(trim_curves((4, 12)), 8)
    assert vgs5 == pytest.approx(made.EFOLD_VGS5, rel=1e-6)
    assert dvgs == pytest.approx(made.EFOLD_DVGS, rel=1e-6)


def test_slopes_against_the_wrong_centre_are_off():
    vgs5, _ = bench.fit_slopes(trim_curves((4, 12)), 9)
    assert abs(vgs5[0] / made.EFOLD_VGS5[0] - 1) > 0.05


def test_slopes_without_a_slope_code_fail():
    with pytest.raises(bench.ModelError, match="no temperature run at trim code 12"):
        bench.fit_slopes(trim_curves((4,)), 8)


def test_slopes_at_the_centre_code_fail():
    curves = trim_curves((4,))
    curves["codes"][8] = {"nb": curves["nb"], "n8": curves["n8"]}
    with pytest.raises(bench.ModelError, match="moves by less than"):
        bench.fit_slopes(curves, 8, codes=(4, 8))


def vref_runs(code0, code15):
    return {"codes": {0: {"vref": np.array(code0)}, 15: {"vref": np.array(code15)}}}


@pytest.mark.parametrize("model, error", [
    (vref_runs([0.5350, 0.5342, 0.5350], [0.4740, 0.4740, 0.4736]), 0.8e-3),
    (vref_runs([0.5350, 0.5346, 0.5350], [0.4740, 0.4740, 0.4731]), 0.9e-3),
    (vref_runs([0.5359, 0.5350, 0.5350], [0.4740, 0.4742, 0.4740]), 0.9e-3),
])
def test_trim_error_picks_the_worst(model, error):
    transistors = vref_runs([0.5350, 0.5350, 0.5350], [0.4740, 0.4740, 0.4740])
    assert bench.trim_error(transistors, model) == pytest.approx(error, abs=1e-12)
    assert bench.trim_error(model, transistors) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("drop", [0, 15])
def test_trim_error_without_a_code_fails(drop):
    transistors = vref_runs([0.535] * 3, [0.474] * 3)
    model = vref_runs([0.535] * 3, [0.474] * 3)
    del model["codes"][drop]
    with pytest.raises(bench.ModelError, match=f"no temperature run at trim code {drop}"):
        bench.trim_error(transistors, model)
    with pytest.raises(bench.ModelError, match=f"no temperature run at trim code {drop}"):
        bench.trim_error(model, transistors)


def test_trim_error_without_codes_fails():
    runs = vref_runs([0.535] * 3, [0.474] * 3)
    with pytest.raises(bench.ModelError, match="any"):
        bench.trim_error(runs, runs, codes=())


def test_conditions_code():
    assert bench.conditions_code() == 8
    assert bench.conditions_code(ROOT / "tests" / "cases" / "conditions_code5.inc") == 5


@pytest.mark.parametrize("name, message", [
    ("conditions_garbled.inc", "eight"),
    ("conditions_twice.inc", "'8', '4'"),
    ("conditions_none.inc", "none"),
    ("conditions_wide.inc", "not a whole number"),
    ("conditions_absent.inc", "no such file"),
])
def test_garbled_conditions_fail(name, message):
    with pytest.raises(bench.ModelError, match=message):
        bench.conditions_code(ROOT / "tests" / "cases" / name)


# Error over temperature, worst from either side and either place

@pytest.mark.parametrize("first, second, error, index", [
    ([0.5000, 0.5003, 0.4993], [0.5, 0.5, 0.5], 0.7e-3, 2),
    ([0.5, 0.5, 0.5], [0.5000, 0.5003, 0.4993], 0.7e-3, 2),
    ([0.5007, 0.4997, 0.5000], [0.5, 0.5, 0.5], 0.7e-3, 0),
    ([0.5, 0.5, 0.5], [0.5007, 0.4997, 0.5000], 0.7e-3, 0),
])
def test_largest_error_picks_the_worst(first, second, error, index):
    found, where = bench.largest_error(first, second)
    assert found == pytest.approx(error, abs=1e-12)
    assert where == index


def test_curves_on_different_grids_fail():
    with pytest.raises(bench.ModelError, match="one grid"):
        bench.largest_error([0.5, 0.5], [0.5, 0.5, 0.5])


# Line

def test_slope_at_1v8_and_its_sign():
    supply = np.round(np.arange(1.4, 1.98 + 0.005, 0.01), 10)
    curved = 0.5 + 2e-4 * (supply - 1.8) - 1e-3 * (supply - 1.8) ** 2
    assert bench.local_slope(supply, curved) == pytest.approx(2e-4, rel=1e-6)
    assert bench.local_slope(supply, 1.0 - curved) == pytest.approx(-2e-4, rel=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_line_change_is_the_span(sign):
    supply = np.arange(1.4, 1.985, 0.01)
    value = 0.5 + sign * 1e-3 * (supply - 1.4) / 0.58 + 0.2e-3 * np.exp(-((supply - 1.6) / 0.05) ** 2)
    span = value.max() - value.min()
    assert bench.line_change(value) == pytest.approx(span, abs=1e-15)
    assert span > 1e-3 if sign < 0 else span == pytest.approx(1e-3, abs=1e-5)


# Supply rejection

def test_pole_where_the_gain_is_3_dB_up():
    frequency, gain = bench.read_table(CASES / "supply.txt", SUPPLY)
    assert bench.supply_pole(frequency, gain) == pytest.approx(made.POLE, rel=0.01)


def test_first_peak_not_the_highest_gain():
    frequency, gain = bench.read_table(CASES / "supply.txt", SUPPLY)
    assert int(np.argmax(gain)) == len(gain) - 1
    assert bench.supply_peak(frequency, gain) == pytest.approx(made.PEAK, rel=1e-6)


def test_gain_that_never_stops_rising_fails():
    frequency, gain = bench.read_table(CASES / "supply_rising.txt", SUPPLY)
    with pytest.raises(bench.ModelError, match="never stops rising"):
        bench.supply_peak(frequency, gain)


def test_gain_that_never_rises_fails():
    frequency = 10 ** (np.arange(0, 121) / 20)
    with pytest.raises(bench.ModelError, match="never rises 3 dB"):
        bench.supply_pole(frequency, np.full_like(frequency, 1e-4))


def test_rejection_at_10_kHz():
    frequency, gain = bench.read_table(CASES / "supply.txt", SUPPLY)
    expected = -20 * math.log10(made.K_DD * math.sqrt(1 + (1e4 / made.POLE) ** 2))
    assert bench.rejection_db(bench.gain_at(frequency, gain, 1e4)) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(52.7, abs=0.1)


def test_rejection_outside_the_sweep_fails():
    frequency, gain = bench.read_table(CASES / "supply.txt", SUPPLY)
    with pytest.raises(bench.ModelError, match="outside the supply sweep"):
        bench.gain_at(frequency, gain, 2e6)


# Wake-up

def wake(name):
    return bench.wake_time(bench.measure.read_wave(CASES / "settled.txt"), bench.measure.read_wave(CASES / name))


def test_wake_time_and_time_constant():
    settled, time = wake("wake.txt")
    assert settled == pytest.approx(0.5, abs=1e-6)
    assert time == pytest.approx(made.TAU * math.log(0.5 / 2e-3), rel=0.005)
    assert bench.time_constant(time, settled) == pytest.approx(made.TAU, rel=0.005)


def test_slower_wake_takes_twice_as_long():
    assert wake("wake_slow.txt")[1] == pytest.approx(2 * wake("wake.txt")[1], rel=0.005)


def test_wake_that_never_settles_fails(tmp_path):
    text = (CASES / "wake.txt").read_text().split("\n")
    (tmp_path / "wake.txt").write_text("\n".join(text[:2100]) + "\n")
    with pytest.raises(bench.measure.MeasureError):
        bench.wake_time(bench.measure.read_wave(CASES / "settled.txt"), bench.measure.read_wave(tmp_path / "wake.txt"))


def test_no_time_constant_without_a_wake():
    with pytest.raises(bench.ModelError, match="no time constant"):
        bench.time_constant(0.0, 0.5)


# Figures

def curves(vref, line, gain, wake_time, trimmed=(0.535, 0.474)):
    frequency = 10 ** (np.arange(0, 121) / 20)
    return {"vref": np.array(vref), "line": np.array(line), "frequency": frequency,
            "gain": np.full_like(frequency, gain), "wake": wake_time,
            "codes": {code: {"vref": np.full(3, value)} for code, value in zip((0, 15), trimmed)}}


def test_figures_of_the_model_against_the_transistors():
    transistors = curves([0.5, 0.5, 0.5], [0.4990, 0.5000], 1e-3, 5e-6)
    model = curves([0.5002, 0.4991, 0.5], [0.4995, 0.5000], 2e-3, 6e-6, (0.5353, 0.4733))
    figures = bench.compare(transistors, model)
    assert figures["err_mv"] == pytest.approx(0.9)
    assert figures["trim_err_mv"] == pytest.approx(0.7)
    assert figures["line_transistors_mv"] == pytest.approx(1.0)
    assert figures["line_model_mv"] == pytest.approx(0.5)
    assert figures["line_diff_mv"] == pytest.approx(0.5)
    assert figures["psrr_transistors_db"] == pytest.approx(60.0)
    assert figures["psrr_model_db"] == pytest.approx(60.0 - 20 * math.log10(2))
    assert figures["psrr_diff_db"] == pytest.approx(20 * math.log10(2))
    assert figures["wake_transistors_us"] == pytest.approx(5.0)
    assert figures["wake_diff_pct"] == pytest.approx(20.0)
    assert bench.compare(model, transistors)["wake_diff_pct"] == pytest.approx(100 / 6)


def test_outside_signoff_it_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert " = " not in done.stdout + done.stderr
    assert "SIGNOFF_DIR" in done.stderr


# The Verilog-A model in ngspice

OPENVAF = Path("/usr/local/bin/openvaf")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "liaison_ref.osdi"
    done = subprocess.run([str(OPENVAF), str(ROOT / "model" / "liaison_ref.va"), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def run_model(osdi, folder, source, analysis, prints, code=8, model_card=None):
    trim = [f"etrim{bit} trim{bit} 0 vdd 0 {code >> bit & 1}" for bit in range(4)]
    deck = "\n".join([
        "* liaison_ref model test", model_card or card(2e-6), source, "rpd pd_drive pd 2k", *trim,
        f"nmodel vdd 0 pd vref trim3 trim2 trim1 trim0 {bench.MODEL_NAME}", "cload vref 0 5p",
        ".control", f"pre_osdi {osdi}", "set numdgt=12", analysis, f"print {prints}", ".endc", ".end", ""])
    (folder / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not bench.FAILURE.search(log), log
    values = {}
    for line in log.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals and name.strip().replace("(", "").replace(")", "").replace("_", "").isalnum():
            values[name.strip()] = float(value.split()[0])
    return values, log


def expected_vref(celsius, code=8):
    vgs5, dvgs = made.trimmed(np.float64(celsius), code)
    return N_R3 * (vgs5 / made.r2_units(code) + dvgs / R1_UNITS)


def test_trim_moves_the_expected_vref():
    assert expected_vref(27, 0) - expected_vref(27, 8) > 20e-3
    assert expected_vref(27, 15) - expected_vref(27, 8) < -15e-3


@pytest.mark.ngspice
@pytest.mark.parametrize("celsius, code", [(-40, 8), (27, 8), (125, 8), (-40, 0), (125, 0), (-40, 15), (125, 15),
                                           (27, 1), (27, 2), (27, 4)])
def test_model_follows_the_core_equation(osdi, tmp_path, celsius, code):
    values, _ = run_model(osdi, tmp_path, "vdd vdd 0 dc 1.8\nvpd pd_drive 0 0", f"set temp={celsius}\nop", "v(vref)", code)
    assert values["v(vref)"] == pytest.approx(expected_vref(celsius, code), abs=1e-6)


@pytest.mark.ngspice
def test_model_supply_slope_and_power_down(osdi, tmp_path):
    values, _ = run_model(osdi, tmp_path, "vdd vdd 0 dc 1.4\nvpd pd_drive 0 0", "op", "v(vref)")
    assert values["v(vref)"] - expected_vref(27) == pytest.approx(-0.4 * made.K_DD, rel=1e-4)
    values, _ = run_model(osdi, tmp_path, "vdd vdd 0 dc 1.8\nvpd pd_drive 0 1.8", "op", "v(vref)")
    assert abs(values["v(vref)"]) < 1e-6


@pytest.mark.ngspice
def test_model_supply_gain_rises_from_its_pole(osdi, tmp_path):
    values, _ = run_model(osdi, tmp_path, "vdd vdd 0 dc 1.8 ac 1\nvpd pd_drive 0 0",
                          f"ac lin 3 1 {made.POLE:g}\nlet gain = mag(v(vref))\nlet low = gain[0]\nlet high = gain[2]", "low high")
    assert values["low"] == pytest.approx(made.K_DD, rel=1e-4)
    assert values["high"] / values["low"] == pytest.approx(math.sqrt(2), rel=0.01)


@pytest.mark.ngspice
def test_model_wakes_with_its_time_constant(osdi, tmp_path):
    values, _ = run_model(osdi, tmp_path, "vdd vdd 0 dc 1.8\nvpd pd_drive 0 pwl(0 1.8 10u 1.8 10.001u 0)",
                          "tran 10n 30u 0 10n\nmeas tran crossing when v(vref)=0.3 rise=1", "crossing")
    final = expected_vref(27)
    assert values["crossing"] - 10e-6 == pytest.approx(2e-6 * math.log(final / (final - 0.3)), rel=0.01)


@pytest.mark.ngspice
def test_failed_simulation_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.ModelError, match="broken.sp"):
        bench.simulate(tmp_path, "broken", deck)
    assert (tmp_path / "broken.log").is_file()


# the committed cards: every fitted parameter, and a trim that moves V_REF the right way

@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_card_runs_in_the_model(osdi, tmp_path, corner):
    text = (ROOT / "model" / f"liaison_ref_{corner}.spice").read_text()
    for name in ("trim_centre", "vgs5_efold_0", "vgs5_efold_1", "dvgs_efold_0", "dvgs_efold_1", "tau_wake"):
        assert f"+ {name}=" in text
    vref = {}
    for code in (0, 8, 15):
        values, _ = run_model(osdi, tmp_path, "vdd vdd 0 dc 1.8\nvpd pd_drive 0 0", "op", "v(vref)", code, text)
        vref[code] = values["v(vref)"]
    assert 0.46 < vref[8] < 0.54
    assert vref[0] - vref[8] > 0.02 and vref[8] - vref[15] > 0.015

