import importlib.util
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# the written waveforms are made afresh for each session by their generator
CASES = Path(tempfile.mkdtemp(prefix="liaison_waves_"))
subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_waves.py"), str(CASES)], check=True)
SCRIPT = ROOT / "bench" / "measure.py"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

LN_250 = math.log(0.5 / 2e-3)


def wave(name):
    data = measure.read_wave(CASES / name)
    return data["time"], data["v(vref)"]


def settled():
    return measure.settled_value(*wave("wave_settled.txt"))


def run_cli(folder, *args):
    result = subprocess.run([sys.executable, str(SCRIPT), *args, "--dir", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        found[name] = float(value)
    return found


def lay_out(folder, **files):
    for target, case in files.items():
        shutil.copy(CASES / case, folder / f"{target}.txt")


# Reading

def test_reads_columns_by_name():
    data = measure.read_wave(CASES / "wave_supply.txt")
    assert list(data) == ["time", "v(vref)", "i(vdd)"]
    assert data["time"][1] == pytest.approx(50e-9)
    assert data["i(vdd)"][0] == pytest.approx(-8e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wave(tmp_path / "absent.txt")


def test_garbled_row_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wave(CASES / "wave_garbled.txt")


def test_missing_sample_fails():
    with pytest.raises(measure.MeasureError, match="missing sample"):
        measure.read_wave(CASES / "wave_gap.txt")


def test_wider_step_can_be_allowed():
    assert len(measure.read_wave(CASES / "wave_gap.txt", max_step=100e-9)["time"]) == 900


@pytest.mark.parametrize("body, message", [
    ("time v(vref)\n0 0.1\n1e-8 0.2 0.3\n", "fields"),
    ("time v(vref)\n0 0.1\n1e-8\n", "fields"),
    ("time v(vref)\n0 0.1\n1e-8 nan\n", "finite"),
    ("time v(vref)\n0 0.1\n2e-8 0.2\n1e-8 0.3\n", "does not increase"),
    ("time v(vref)\n0 0.1\n0 0.2\n", "does not increase"),
    ("time v(vref)\n0 0.1\n\n1e-8 0.2\n", "fields"),
    ("v(vref) time\n0 0.1\n1e-8 0.2\n", "header"),
    ("time v(vref)\n0 0.1\n", "fewer than two"),
])
def test_bad_files_fail(tmp_path, body, message):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wave(path)


def test_marks(tmp_path):
    path = tmp_path / "marks.txt"
    path.write_text("release 0.0001\nramp_end 1E-05\n")
    assert measure.read_marks(path, ["release"]) == {"release": 1e-4, "ramp_end": 1e-5}
    with pytest.raises(measure.MeasureError, match="no mark ramp_start"):
        measure.read_marks(path, ["ramp_start"])
    path.write_text("release 0.0001\nrelease 0.0002\n")
    with pytest.raises(measure.MeasureError, match="one 'name seconds'"):
        measure.read_marks(path, ["release"])


# Flatness and the settled value

def test_settled_value_is_the_mean_of_the_end():
    assert settled() == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("slope", [+1, -1])
def test_drift_at_the_end_is_not_flat(slope):
    time = np.arange(0, 20e-6, 50e-9)
    value = 0.5 + slope * 0.3e-3 * time / 5e-6
    with pytest.raises(measure.MeasureError, match="peak to peak"):
        measure.flat_end(time, value)


def test_flat_within_tolerance():
    time = np.arange(0, 20e-6, 50e-9)
    value = 0.5 + 0.09e-3 * np.sin(2 * np.pi * time / 1e-6)
    measure.flat_end(time, value)


def test_short_run_cannot_be_judged_flat():
    time = np.arange(0, 4e-6, 50e-9)
    with pytest.raises(measure.MeasureError, match="less than"):
        measure.settled_value(time, np.full_like(time, 0.5))


# Settling

def test_exponential_from_the_release():
    time, vref = wave("wave_exponential.txt")
    delay = measure.settling_time(time, vref, settled(), event=10e-6)
    assert delay == pytest.approx(1e-6 * LN_250, rel=0.02)


def test_plateau_then_rise():
    time, vref = wave("wave_plateau.txt")
    delay = measure.settling_time(time, vref, settled(), event=0)
    assert delay == pytest.approx(35e-6 + 1e-6 * math.log(0.425 / 2e-3), rel=0.02)


def test_run_ending_on_the_plateau_gives_nothing():
    time, vref = wave("wave_plateau_short.txt")
    with pytest.raises(measure.MeasureError, match="from the settled"):
        measure.settling_time(time, vref, settled(), event=0)


def test_late_settle():
    time, vref = wave("wave_late.txt")
    delay = measure.settling_time(time, vref, settled(), event=0)
    assert delay == pytest.approx(2.5e-6 * LN_250, rel=0.02)


@pytest.mark.parametrize("case", ["wave_ringing.txt", "wave_ringing_mirrored.txt"])
def test_ringing_counts_the_last_entry(case):
    time, vref = wave(case)
    delay = measure.settling_time(time, vref, settled(), event=0)
    assert delay == pytest.approx(15e-6 + 1.5e-6 * math.sqrt(math.log(2)), rel=0.01)


@pytest.mark.parametrize("first, second", [(3e-3, 6e-3), (6e-3, 3e-3)])
def test_unequal_excursions_in_either_order(first, second):
    time = np.arange(0, 50e-6, 50e-9)
    bumps = first * np.exp(-((time - 8e-6) / 1e-6) ** 2) + second * np.exp(-((time - 16e-6) / 1e-6) ** 2)
    vref = 0.5 - 0.1 * np.exp(-time / 0.5e-6) + bumps
    delay = measure.settling_time(time, vref, 0.5, event=0)
    expected = 16e-6 + 1e-6 * math.sqrt(math.log(second / 2e-3))
    assert delay == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sign", [+1, -1])
def test_entry_is_interpolated_between_samples(sign):
    time = np.arange(0, 21e-6, 1e-6)
    vref = 0.5 + sign * np.maximum(0.01 * (1 - time / 1e-6), 0)
    delay = measure.settling_time(time, vref, 0.5, event=0, limit=5e-6)
    assert delay == pytest.approx(0.8e-6, rel=1e-6)


def test_run_shorter_than_twice_the_limit_gives_nothing():
    time, vref = wave("wave_exponential.txt")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.settling_time(time, vref, settled(), event=10e-6, limit=30e-6)


def test_inside_the_band_at_the_event_gives_nothing():
    time = np.arange(0, 50e-6, 50e-9)
    with pytest.raises(measure.MeasureError, match="nothing to settle"):
        measure.settling_time(time, np.full_like(time, 0.5), 0.5, event=0)


def test_settling_before_a_later_event_is_zero():
    time, vref = wave("wave_late.txt")
    assert measure.settling_time(time, vref, settled(), event=20e-6, limit=10e-6, start=0) == 0
    delay = measure.settling_time(time, vref, settled(), event=10e-6, limit=10e-6, start=0)
    assert delay == pytest.approx(2.5e-6 * LN_250 - 10e-6, rel=0.02)


# Overshoot

def test_overshoot_is_the_peak_above_the_settled_run():
    time, vref = wave("wave_overshoot.txt")
    assert measure.overshoot(time, vref, settled(), event=10e-6) * 1e3 == pytest.approx(30, abs=0.01)
    high = measure.settled_value(*wave("wave_settled_high.txt"))
    assert measure.overshoot(time, vref, high, event=10e-6) * 1e3 == pytest.approx(28.5, abs=0.01)


def test_no_overshoot_is_zero():
    time, vref = wave("wave_exponential.txt")
    assert measure.overshoot(time, vref, settled(), event=10e-6) * 1e3 == pytest.approx(0, abs=1e-3)
    high = measure.settled_value(*wave("wave_settled_high.txt"))
    assert measure.overshoot(time, vref, high, event=10e-6) == 0


def test_overshoot_counts_from_the_event():
    time, vref = wave("wave_early_peak.txt")
    assert measure.overshoot(time, vref, settled(), event=0) * 1e3 == pytest.approx(20, abs=0.01)
    assert measure.overshoot(time, vref, settled(), event=10e-6, limit=10e-6) * 1e3 == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("case, message", [("wave_plateau_short.txt", "from the settled"), ("wave_late.txt", "twice")])
def test_overshoot_of_an_unsettled_or_short_run_gives_nothing(case, message):
    time, vref = wave(case)
    event = 0 if case == "wave_plateau_short.txt" else 10e-6
    with pytest.raises(measure.MeasureError, match=message):
        measure.overshoot(time, vref, settled(), event=event)


def test_held_value_settles_at_the_event():
    time, vref = wave("wave_pd_pulse_held.txt")
    assert measure.settling_time(time, vref, settled(), event=200.2e-6, may_hold=True) == 0
    with pytest.raises(measure.MeasureError, match="nothing to settle"):
        measure.settling_time(time, vref, settled(), event=200.2e-6)


def test_last_fall_skips_a_glitch():
    data = measure.read_wave(CASES / "wave_pd_slow.txt")
    release = measure.last_fall(data["time"], data["v(xref.xsplit.pdh)"], data["v(vdd)"] / 2)
    assert release == pytest.approx(130e-6, abs=1e-9)


@pytest.mark.parametrize("levels, message", [([1.8, 1.8, 1.8], "never falls"), ([1.8, 0, 1.8], "rises"), ([0, 0, 0], "never falls")])
def test_last_fall_needs_a_final_fall(levels, message):
    time = np.array([0, 1e-6, 2e-6])
    with pytest.raises(measure.MeasureError, match=message):
        measure.last_fall(time, np.array(levels, float), 0.9)


# Currents

def test_average_is_a_trapezoid():
    time = np.array([0, 1e-6, 3e-6, 4e-6])
    value = np.array([0, 2, 2, 0])
    assert measure.average(time, value, 0, 4e-6) == pytest.approx(1.5)
    assert measure.average(time, value, 0.5e-6, 1e-6) == pytest.approx(1.5)


@pytest.mark.parametrize("branch, drawn", [(-8e-6, 8e-6), (3e-6, -3e-6)])
def test_supply_current_sign(branch, drawn):
    time = np.arange(0, 10e-6, 50e-9)
    assert measure.supply_current(time, np.full_like(time, branch), 2e-6, 8e-6) == pytest.approx(drawn)


def test_window_outside_the_run_fails():
    time = np.arange(0, 10e-6, 50e-9)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.average(time, time, 5e-6, 20e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_moving_current_is_not_steady(sign):
    time = np.arange(0, 20e-6, 50e-9)
    branch = -(8e-6 + sign * 0.5e-6 * time / time[-1])
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.steady_current(time, branch, 0, time[-1], 0.01, 10e-9)


# Command line

def test_cli_final(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt")
    code, out, _ = run_cli(tmp_path, "final")
    assert code == 0
    assert figures(out) == {"vref_mv": pytest.approx(500, abs=1e-3)}


def test_cli_final_of_another_file(tmp_path):
    lay_out(tmp_path, startup="wave_settled.txt")
    code, out, _ = run_cli(tmp_path, "final", "--wave", "startup.txt")
    assert code == 0 and figures(out) == {"vref_mv": pytest.approx(500, abs=1e-3)}


def test_cli_wake(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", wake="wave_exponential.txt")
    (tmp_path / "marks.txt").write_text("release 1e-05\n")
    code, out, _ = run_cli(tmp_path, "wake")
    assert code == 0
    assert figures(out) == {"wake_us": pytest.approx(LN_250, rel=0.02), "overshoot_mv": pytest.approx(0, abs=1e-3)}


def test_cli_wake_overshoot(tmp_path):
    lay_out(tmp_path, settled="wave_settled_high.txt", wake="wave_overshoot.txt")
    (tmp_path / "marks.txt").write_text("release 1e-05\n")
    code, out, _ = run_cli(tmp_path, "wake")
    assert code == 0
    # the wave ends 1.5 mV below the settled run, so the band is left while the peak is above 3.5 mV
    assert figures(out) == {"wake_us": pytest.approx(4 + math.sqrt(math.log(30 / 3.5)), rel=0.01),
                            "overshoot_mv": pytest.approx(28.5, abs=0.01)}


def test_cli_ramp(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", ramp="wave_plateau.txt")
    (tmp_path / "marks.txt").write_text("ramp_start 0\nramp_end 1e-05\n")
    code, out, _ = run_cli(tmp_path, "ramp")
    expected = 35 + math.log(0.425 / 2e-3)
    assert code == 0
    assert figures(out) == {"wake_us": pytest.approx(expected, rel=0.02), "after_ramp_us": pytest.approx(expected - 10, rel=0.02),
                            "overshoot_mv": pytest.approx(0, abs=1e-3)}


def test_cli_ramp_peak_before_the_ramp_ends(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", ramp="wave_early_peak.txt")
    (tmp_path / "marks.txt").write_text("ramp_start 0\nramp_end 1e-05\n")
    code, out, _ = run_cli(tmp_path, "ramp")
    assert code == 0
    assert figures(out) == {"wake_us": pytest.approx(6 + 0.5 * math.sqrt(math.log(10)), rel=0.01),
                            "after_ramp_us": 0, "overshoot_mv": pytest.approx(20, abs=0.01)}


def test_cli_ramp_settled_before_the_ramp_ends(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", ramp="wave_exponential.txt")
    (tmp_path / "marks.txt").write_text("ramp_start 0\nramp_end 1e-05\n")
    code, out, _ = run_cli(tmp_path, "ramp")
    assert code == 0
    assert figures(out) == {"wake_us": pytest.approx(10 + LN_250, rel=0.02), "after_ramp_us": pytest.approx(LN_250, rel=0.02),
                            "overshoot_mv": pytest.approx(0, abs=1e-3)}

    (tmp_path / "marks.txt").write_text("ramp_start 0\nramp_end 2e-05\n")
    code, out, _ = run_cli(tmp_path, "ramp", "--limit-us", "15")
    assert code == 0 and figures(out)["after_ramp_us"] == 0


def test_cli_startup(tmp_path):
    lay_out(tmp_path, settled="wave_settled_high.txt", startup="wave_startup.txt")
    (tmp_path / "marks.txt").write_text("ramp_start 0\nramp_end 0.0001\n")
    code, out, _ = run_cli(tmp_path, "startup")
    assert code == 0
    assert figures(out) == {"vref_mv": pytest.approx(500, abs=1e-3), "overshoot_mv": pytest.approx(10.5, abs=0.01)}


def test_cli_startup_away_from_the_settled_run(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", startup="wave_plateau_short.txt")
    (tmp_path / "marks.txt").write_text("ramp_start 0\n")
    code, out, err = run_cli(tmp_path, "startup")
    assert code != 0 and out == "" and "from the settled" in err


def test_cli_pd_slow(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", pd_slow="wave_pd_slow.txt", marks="wave_pd_slow_marks.txt")
    code, out, _ = run_cli(tmp_path, "pd_slow")
    assert code == 0
    assert figures(out) == {"wake_us": pytest.approx(LN_250, rel=0.02), "overshoot_mv": pytest.approx(0, abs=1e-3),
                            "ipd_ua": pytest.approx(0.05, rel=0.01)}


def test_cli_pd_slow_release_before_the_edge(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", pd_slow="wave_pd_slow.txt")
    (tmp_path / "marks.txt").write_text("power_down_start 8e-05\npower_down_stop 0.0001\nfall_start 0.00014\n")
    code, out, err = run_cli(tmp_path, "pd_slow")
    assert code != 0 and out == "" and "before the falling edge" in err


PULSE_MARKS = "pulse_start 0.0002\npulse_end 0.0002002\n"


def test_cli_pd_pulse(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", pd_pulse="wave_pd_pulse.txt")
    (tmp_path / "marks.txt").write_text(PULSE_MARKS)
    code, out, _ = run_cli(tmp_path, "pd_pulse")
    assert code == 0
    assert figures(out) == {"wake_us": pytest.approx(9.8 + math.sqrt(math.log(15 / 2)), rel=0.01),
                            "overshoot_mv": pytest.approx(14.97, abs=0.01), "held_us": pytest.approx(1.5, abs=1e-3)}


def test_cli_pd_pulse_left_alone(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", pd_pulse="wave_pd_pulse_held.txt")
    (tmp_path / "marks.txt").write_text(PULSE_MARKS)
    code, out, _ = run_cli(tmp_path, "pd_pulse")
    assert code == 0
    assert figures(out) == {"wake_us": 0, "overshoot_mv": pytest.approx(0, abs=1e-3), "held_us": 0}


def test_held_known_answer_and_start():
    data = measure.read_wave(CASES / "wave_pd_pulse.txt")
    time, buffered, half = data["time"], data["v(xref.xsplit.pdh)"], data["v(vdd)"] / 2
    assert measure.held(time, buffered, half, 200e-6) == pytest.approx(1.5e-6, abs=1e-9)
    # the ramp's own assertion ends before the pulse, and from inside it the signal is already high
    with pytest.raises(measure.MeasureError, match="already above"):
        measure.held(time, buffered, half, 5e-6)


def test_held_never_falling_fails():
    data = measure.read_wave(CASES / "wave_pd_pulse_stuck.txt")
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.held(data["time"], data["v(xref.xsplit.pdh)"], data["v(vdd)"] / 2, 200e-6)


def test_cli_pd_pulse_without_the_buffer_fails(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", pd_pulse="wave_pd_pulse.txt")
    text = (tmp_path / "pd_pulse.txt").read_text().replace("v(xref.xsplit.pdh)", "v(xref.xsplit.pde)")
    (tmp_path / "pd_pulse.txt").write_text(text)
    (tmp_path / "marks.txt").write_text(PULSE_MARKS)
    code, out, err = run_cli(tmp_path, "pd_pulse")
    assert code != 0 and out == "" and "no column v(xref.xsplit.pdh)" in err


def test_cli_spread(tmp_path):
    lay_out(tmp_path, spread="wave_spread.txt")
    code, out, _ = run_cli(tmp_path, "spread")
    assert code == 0
    assert figures(out) == {"idd_ua": pytest.approx(12.33, abs=1e-4), "vgs5_mv": pytest.approx(550.5, abs=1e-3),
                            "dvgs_mv": pytest.approx(132.3, abs=1e-3), "vref_mv": pytest.approx(499.2, abs=1e-3)}


def test_cli_spread_without_the_m8_node(tmp_path):
    lay_out(tmp_path, spread="wave_supply.txt")
    code, out, err = run_cli(tmp_path, "spread")
    assert code != 0 and out == "" and "no column" in err


def test_cli_supply(tmp_path):
    lay_out(tmp_path, supply="wave_supply.txt", marks="wave_supply_marks.txt")
    code, out, _ = run_cli(tmp_path, "supply")
    assert code == 0
    assert figures(out) == {"idd_ua": pytest.approx(8, rel=1e-6), "ipd_ua": pytest.approx(0.05, rel=0.01)}


def test_cli_supply_unsettled_power_down_window(tmp_path):
    lay_out(tmp_path, supply="wave_supply.txt")
    (tmp_path / "marks.txt").write_text("enabled_start 4e-05\nenabled_stop 6e-05\npower_down_start 6.2e-05\npower_down_stop 7e-05\n")
    code, out, err = run_cli(tmp_path, "supply")
    assert code != 0 and out == "" and "moves" in err


def test_cli_supply_enabled_window_before_vref_settles(tmp_path):
    lay_out(tmp_path, supply="wave_supply.txt")
    (tmp_path / "marks.txt").write_text("enabled_start 0\nenabled_stop 6e-06\npower_down_start 9e-05\npower_down_stop 0.0001\n")
    code, out, err = run_cli(tmp_path, "supply")
    assert code != 0 and out == "" and "peak to peak" in err


@pytest.mark.parametrize("files, command", [
    ({"settled": "wave_settled.txt", "wake": "wave_gap.txt"}, "wake"),
    ({"settled": "wave_settled.txt", "wake": "wave_garbled.txt"}, "wake"),
    ({"settled": "wave_settled.txt", "wake": "wave_plateau_short.txt"}, "wake"),
    ({"settled": "wave_plateau_short.txt", "wake": "wave_exponential.txt"}, "wake"),
    ({"settled": "wave_settled.txt"}, "wake"),
    ({"wake": "wave_exponential.txt"}, "wake"),
    ({"settled": "wave_gap.txt"}, "final"),
    ({"settled": "wave_settled.txt", "ramp": "wave_late.txt"}, "ramp"),
    ({"marks": "wave_supply_marks.txt"}, "supply"),
    ({"settled": "wave_settled.txt", "wake": "wave_overshoot_gap.txt"}, "wake"),
    ({"settled": "wave_garbled.txt", "wake": "wave_overshoot.txt"}, "wake"),
    ({"wake": "wave_overshoot.txt"}, "wake"),
    ({"settled": "wave_settled.txt", "ramp": "wave_overshoot_gap.txt"}, "ramp"),
    ({"settled": "wave_garbled.txt", "ramp": "wave_early_peak.txt"}, "ramp"),
    ({"ramp": "wave_early_peak.txt"}, "ramp"),
    ({"settled": "wave_settled.txt", "startup": "wave_overshoot_gap.txt"}, "startup"),
    ({"settled": "wave_garbled.txt", "startup": "wave_startup.txt"}, "startup"),
    ({"settled": "wave_gap.txt", "startup": "wave_startup.txt"}, "startup"),
    ({"startup": "wave_startup.txt"}, "startup"),
    ({"settled": "wave_settled.txt"}, "startup"),
    ({"settled": "wave_settled.txt", "pd_pulse": "wave_overshoot_gap.txt"}, "pd_pulse"),
    ({"settled": "wave_garbled.txt", "pd_pulse": "wave_pd_pulse.txt"}, "pd_pulse"),
    ({"pd_pulse": "wave_pd_pulse.txt"}, "pd_pulse"),
    ({"settled": "wave_garbled.txt", "pd_slow": "wave_pd_slow.txt"}, "pd_slow"),
    ({"pd_slow": "wave_pd_slow.txt"}, "pd_slow"),
    ({"settled": "wave_settled.txt", "pd_slow": "wave_overshoot.txt"}, "pd_slow"),
    ({"spread": "wave_gap.txt"}, "spread"),
    ({}, "spread"),
])
def test_cli_failures_print_no_figure(tmp_path, files, command):
    lay_out(tmp_path, **files)
    if command == "pd_slow":
        shutil.copy(CASES / "wave_pd_slow_marks.txt", tmp_path / "marks.txt")
    elif command != "supply":
        (tmp_path / "marks.txt").write_text("release 1e-05\nramp_start 0\nramp_end 1e-05\npulse_start 0.0002\npulse_end 0.0002002\n")
    code, out, err = run_cli(tmp_path, command)
    assert code != 0
    assert out == ""
    assert err.startswith(f"measure.py {command}: ")


def test_cli_without_marks_fails(tmp_path):
    lay_out(tmp_path, settled="wave_settled.txt", wake="wave_exponential.txt")
    code, out, _ = run_cli(tmp_path, "wake")
    assert code != 0 and out == ""


def test_cli_without_a_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "final"], capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and result.stdout == ""


# Supply dips

DIP_MARKS = "dip_start 2e-05\nsupply_back 4.2e-05\n"
PD_MARKS = "pd_assert 1.5e-05\ndip_start 2e-05\nsupply_back 4.2e-05\nrelease 5.2e-05\n"


def dip_cli(folder, command, wave, marks):
    lay_out(folder, settled="wave_settled.txt", **{command: wave})
    (folder / "marks.txt").write_text(marks)
    return run_cli(folder, command)


def test_cli_brownout(tmp_path):
    code, out, _ = dip_cli(tmp_path, "brownout", "wave_brownout.txt", DIP_MARKS)
    assert code == 0
    assert figures(out) == {"recovery_us": pytest.approx(1 + 2 * math.log(150), rel=0.01),
                            "overshoot_mv": pytest.approx(300, abs=0.01)}


@pytest.mark.parametrize("case, recovery", [
    ("wave_brownout_held.txt", 0),
    ("wave_brownout_early.txt", 0),
    ("wave_brownout_low.txt", math.log(25)),
])
def test_cli_brownout_without_overshoot(tmp_path, case, recovery):
    code, out, _ = dip_cli(tmp_path, "brownout", case, DIP_MARKS)
    assert code == 0
    found = figures(out)
    assert found["recovery_us"] == pytest.approx(recovery, rel=0.01, abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("case, recovery", [
    ("wave_brownout_peaks.txt", 4 + math.sqrt(math.log(5))),
    ("wave_brownout_peaks_mirrored.txt", 4 + math.sqrt(math.log(15))),
])
def test_cli_brownout_counts_a_peak_in_the_hold(tmp_path, case, recovery):
    code, out, _ = dip_cli(tmp_path, "brownout", case, DIP_MARKS)
    assert code == 0
    assert figures(out) == {"recovery_us": pytest.approx(recovery, rel=0.01), "overshoot_mv": pytest.approx(30, abs=0.01)}


@pytest.mark.parametrize("case, marks, message", [
    ("wave_brownout_stuck.txt", DIP_MARKS, "from the settled"),
    ("wave_brownout_gap.txt", DIP_MARKS, "missing sample"),
    ("wave_brownout.txt", "dip_start 2e-05\n", "no mark supply_back"),
    ("wave_brownout.txt", "dip_start 2.1e-05\nsupply_back 4.2e-05\n", "at dip_start"),
    ("wave_brownout.txt", "dip_start 2e-05\nsupply_back 7e-05\n", "twice"),
])
def test_cli_brownout_failures(tmp_path, case, marks, message):
    code, out, err = dip_cli(tmp_path, "brownout", case, marks)
    assert code != 0 and out == "" and message in err


def test_cli_brownout_pd(tmp_path):
    code, out, _ = dip_cli(tmp_path, "brownout_pd", "wave_brownout_pd.txt", PD_MARKS)
    assert code == 0
    assert figures(out) == {"pd_vref_mv": pytest.approx(4, abs=0.01),
                            "wake_us": pytest.approx(12 + math.sqrt(math.log(7.5)), rel=0.01),
                            "overshoot_mv": pytest.approx(15, abs=0.01)}


@pytest.mark.parametrize("case, held", [("wave_brownout_pd_leak.txt", 25), ("wave_brownout_pd_below.txt", 0)])
def test_cli_brownout_pd_level_in_power_down(tmp_path, case, held):
    code, out, _ = dip_cli(tmp_path, "brownout_pd", case, PD_MARKS)
    assert code == 0
    assert figures(out)["pd_vref_mv"] == pytest.approx(held, abs=0.01)


@pytest.mark.parametrize("case, marks, message", [
    ("wave_brownout_pd_asleep.txt", PD_MARKS, "from the settled"),
    ("wave_brownout_pd_gap.txt", PD_MARKS, "missing sample"),
    ("wave_brownout_pd.txt", "pd_assert 1.5e-05\n", "no mark release"),
    ("wave_brownout_pd.txt", "pd_assert 1.6e-05\nrelease 5.2e-05\n", "at pd_assert"),
])
def test_cli_brownout_pd_failures(tmp_path, case, marks, message):
    code, out, err = dip_cli(tmp_path, "brownout_pd", case, marks)
    assert code != 0 and out == "" and message in err
