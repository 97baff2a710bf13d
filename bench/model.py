#!/usr/bin/env python3
"""Fit the Verilog-A model of liaison_ref to the transistors at one corner, then run both under the same conditions."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("measure", ROOT / "bench" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

# temperature sweep at the model's centre supply
T_FIRST, T_LAST, T_STEP = -40.0, 125.0, 1.0
T_CENTRE = 27.0
VDD_CENTRE = 1.8
DEGREE = 3

# line sweep, and the span around 1.8 V whose slope is k_dd
LINE_FIRST, LINE_LAST, LINE_STEP = 1.4, 1.98, 0.01
SLOPE_SPAN = 0.1

# supply sweep: the pole is where the gain has risen 3 dB above its 1 Hz value
AC_FIRST, AC_LAST, AC_POINTS = 1.0, 1e6, 20
PSRR_FREQUENCY = 1e4

# wake runs, as the wake bench: release at 100 us, 60 us after it
RELEASE = 100e-6
SETTLED_STOP, WAKE_STOP = 300e-6, 160e-6

# Trim codes besides the conditions' own. Codes 4 and 12 (158 and 174 segments of R2) lie on
# either side of code 8 (166), so the slopes per e-fold of current are taken across the code
# that the card is fitted at. Codes 0 and 15 (150 and 180) lie beyond that span and are left
# out of the fit, so their check extrapolates.
SLOPE_CODES = (4, 12)
CHECK_CODES = (0, 15)

# the model's own counts (model/liaison_ref.va), bit 0 first in TRIM_GROUPS
R1_UNITS = 32
R2_FIXED = 150
TRIM_GROUPS = (2, 4, 8, 16)

# A slope code must move the current level by more than this at every temperature.
LEAST_LEVEL = 1e-3

# OSDI instance and model name; the module name is the model type
MODEL_TYPE = "liaison_ref_model"
MODEL_NAME = "refmod"

# Core nodes as in the schematic. signoff keeps these names when the core is extracted.
NODE_B = "v(xref.xsplit.nb)"
NODE_M8 = "v(xref.xsplit.xcore.n8)"

# The default relative tolerance of 1e-3 leaves about 0.5 mV of noise on V_REF, as much as
# the error that is judged, so every deck converges a hundred times tighter. At that tolerance
# a DC sweep point can need more than the default 50 Newton steps (itl2), and a point that runs
# out falls back to gmin stepping and the transient operating point, so itl2 is raised to 500.
# On the extracted core at fast the line sweep reads the same to the last digit either way.
OPTIONS = ".options reltol=1e-5 vntol=1e-9 abstol=1e-15 itl2=500"

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|unknown model type|"
                     r"could not find a valid modelname|unknown parameter|unable to open", re.I)


class ModelError(Exception):
    pass


# supply, pd drive and load shared with the other benches, set by the parameters of each deck
CONDITIONS = ROOT / "bench" / "conditions.inc"
T_RISE = 10e-6


# Reading

def read_table(path, names, least=2):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) whose header is exactly names; the first rises."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise ModelError(f"{path}:1: expected the columns {' '.join(names)}, found {lines[0].strip() if lines else 'nothing'!r}")
    try:
        rows = measure.read_rows(path, lines[1:], len(names))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if len(rows) < least:
        raise ModelError(f"{path}: {len(rows)} rows, expected at least {least}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the first column does not rise")
    return [data[:, column] for column in range(len(names))]


def check_sweep(values, first, last, step, what):
    """A sweep must run from first to last on its own grid, every point present."""
    count = round((last - first) / step) + 1
    expected = first + step * np.arange(count)
    if len(values) != count or np.max(np.abs(values - expected)) > step * 1e-6:
        raise ModelError(f"the {what} sweep does not run from {first:g} to {last:g} in steps of {step:g}")


# Fits and figures

def fit_polynomial(temperature, value, degree=DEGREE, centre=T_CENTRE):
    """Coefficients c0, c1, ... of value = sum c_k (T - centre)^k, by least squares."""
    if len(temperature) <= degree + 1:
        raise ModelError(f"{len(temperature)} points cannot fit a polynomial of degree {degree}")
    return list(np.polynomial.polynomial.polyfit(np.asarray(temperature) - centre, value, degree))


def largest_error(first, second):
    """The largest |first - second| between two curves on one grid, and where it lies."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or not first.size:
        raise ModelError("the two curves do not share one grid")
    index = int(np.argmax(np.abs(first - second)))
    return float(abs(first[index] - second[index])), index


def local_slope(supply, value, centre=VDD_CENTRE, span=SLOPE_SPAN):
    """Least-squares slope of value against supply over centre +- span."""
    inside = np.abs(np.asarray(supply) - centre) <= span + 1e-9
    if inside.sum() < 3:
        raise ModelError(f"fewer than three points within {span:g} V of {centre:g} V")
    return float(np.polyfit(np.asarray(supply)[inside], np.asarray(value)[inside], 1)[0])


def line_change(value):
    """V_REF span over the line sweep, as the line bench gives it."""
    return float(np.max(value) - np.min(value))


def gain_at(frequency, gain, at):
    """Supply gain at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the supply sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(gain))))


def supply_pole(frequency, gain):
    """The lowest frequency at which the supply gain has risen 3 dB above its value at the first point."""
    level = gain[0] * math.sqrt(2)
    above = np.flatnonzero(gain >= level)
    if not len(above):
        raise ModelError("the supply gain never rises 3 dB above its low-frequency value")
    index = int(above[0])
    share = (math.log(level) - math.log(gain[index - 1])) / (math.log(gain[index]) - math.log(gain[index - 1]))
    return float(math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))))


def supply_peak(frequency, gain):
    """Frequency of the first peak of the supply gain, where the loop no longer lifts it; it must lie inside the sweep.

    Higher up the gain can rise again through direct coupling to V_REF, which the model leaves out.
    """
    falls = np.flatnonzero(np.diff(gain) < 0)
    if not len(falls):
        raise ModelError(f"the supply gain never stops rising up to {frequency[-1]:g} Hz")
    return float(frequency[falls[0]])


def rejection_db(gain):
    return -20 * math.log10(gain)


def wake_time(settled_wave, wake_wave):
    """Wake time as the wake bench measures it, from measure.py's settled value and settling time."""
    settled = measure.settled_value(settled_wave["time"], measure.column(settled_wave, measure.VREF))
    time, vref = wake_wave["time"], measure.column(wake_wave, measure.VREF)
    return settled, measure.settling_time(time, vref, settled, RELEASE)


def time_constant(wake, settled, band=measure.BAND):
    """First-order time constant that enters the band around settled, from 0 V, after wake seconds."""
    if wake <= 0 or abs(settled) <= band:
        raise ModelError(f"no time constant from a wake of {wake:.6g} s to {settled:.6g} V")
    return wake / math.log(abs(settled) / band)


# Trim

def conditions_code(path=CONDITIONS):
    """The trim code that the shared conditions set by default, the code of every run that sets none."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\S+)\s*$", path.read_text(), re.M | re.I)
    if len(found) != 1 or not found[0].isdigit():
        raise ModelError(f"{path}: expected one line .param trim_code=N, found {found or 'none'}")
    code = int(found[0])
    r2_segments(code)
    return code


def r2_segments(code):
    """R2 in segments at a trim code: the fixed part and every group whose bit is high."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** len(TRIM_GROUPS):
        raise ModelError(f"trim code {code!r} is not a whole number from 0 to {2 ** len(TRIM_GROUPS) - 1}")
    return R2_FIXED + sum(units for bit, units in enumerate(TRIM_GROUPS) if code >> bit & 1)


def core_current(nb, n8, code):
    """Core current times one segment, V_GS5/R2 + dV_GS/R1, from the core's nodes at a trim code."""
    nb, n8 = np.asarray(nb, dtype=float), np.asarray(n8, dtype=float)
    current = nb / r2_segments(code) + (nb - n8) / R1_UNITS
    if np.any(current <= 0):
        raise ModelError(f"the core current at trim code {code} is not positive")
    return current


def fit_efold(temperature, level, change, centre=T_CENTRE):
    """Coefficients s0, s1 of change = (s0 + s1 (T - centre)) level, by least squares."""
    temperature, level, change = (np.asarray(values, dtype=float) for values in (temperature, level, change))
    if not temperature.shape == level.shape == change.shape or temperature.size < 3:
        raise ModelError("the slope fit needs three or more points of temperature, level and change")
    if np.min(np.abs(level)) < LEAST_LEVEL:
        raise ModelError(f"the current level moves by less than {LEAST_LEVEL:g} somewhere, too little for a slope")
    columns = np.column_stack([level, level * (temperature - centre)])
    return list(np.linalg.lstsq(columns, change, rcond=None)[0])


def fit_slopes(curves, centre, codes=SLOPE_CODES):
    """Slopes of V_GS5 and dV_GS per e-fold of the core current, from the runs at codes against the centre code."""
    missing = [code for code in codes if code not in curves["codes"]]
    if not codes or missing:
        raise ModelError(f"no temperature run at trim code {' '.join(map(str, missing)) or 'any'} for the slopes")
    current = core_current(curves["nb"], curves["n8"], centre)
    levels, changes_vgs5, changes_dvgs = [], [], []
    for code in codes:
        run = curves["codes"][code]
        levels.append(np.log(core_current(run["nb"], run["n8"], code) / current))
        changes_vgs5.append(run["nb"] - curves["nb"])
        changes_dvgs.append((run["nb"] - run["n8"]) - (curves["nb"] - curves["n8"]))
    temperature, level = np.tile(curves["temperature"], len(codes)), np.concatenate(levels)
    return (fit_efold(temperature, level, np.concatenate(changes_vgs5)),
            fit_efold(temperature, level, np.concatenate(changes_dvgs)))


def trim_error(transistors, model, codes=CHECK_CODES):
    """The largest |model - transistors| in V_REF over the temperature runs at the checked codes."""
    missing = [code for code in codes if code not in transistors["codes"] or code not in model["codes"]]
    if not codes or missing:
        raise ModelError(f"no temperature run at trim code {' '.join(map(str, missing)) or 'any'}")
    return max(largest_error(model["codes"][code]["vref"], transistors["codes"][code]["vref"])[0] for code in codes)


def model_card(vgs5, dvgs, efold_vgs5, efold_dvgs, k_dd, f_pole, f_cross, tau_wake, trim_centre):
    """The .model line: fitted parameters only, so the unit counts stay the model's own."""
    values = [("trim_centre", trim_centre), ("t_centre", T_CENTRE), ("vdd_centre", VDD_CENTRE)]
    values += [(f"vgs5_{power}", value) for power, value in enumerate(vgs5)]
    values += [(f"dvgs_{power}", value) for power, value in enumerate(dvgs)]
    values += [(f"vgs5_efold_{power}", value) for power, value in enumerate(efold_vgs5)]
    values += [(f"dvgs_efold_{power}", value) for power, value in enumerate(efold_dvgs)]
    values += [("k_dd", k_dd), ("f_pole", f_pole), ("f_cross", f_cross), ("tau_wake", tau_wake)]
    lines = [f"* liaison_ref model card, fitted by bench/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}",
             f".model {MODEL_NAME} {MODEL_TYPE}"]
    lines += [f"+ {name}={value:.10g}" for name, value in values]
    return "\n".join(lines) + "\n"


# Decks

def top_level():
    """netlist/liaison_ref.spice without its leaf includes, since the leaves come from $SIGNOFF_NETLIST."""
    text = (ROOT / "netlist" / "liaison_ref.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def model_macro():
    """The model in the macro's place, with the macro's ports."""
    return "\n".join([".include liaison_ref_card.spice", ".subckt liaison_ref vdd vss pd vref trim3 trim2 trim1 trim0",
                      f"nmodel vdd vss pd vref trim3 trim2 trim1 trim0 {MODEL_NAME}", ".ends liaison_ref"])


def deck(title, parameters, control, transistors=True):
    """A deck of the macro or of the model, under the shared conditions and then the deck's own parameters."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    parts = [f"* liaison_ref model bench: {title}", f".include {header}"]
    parts += [f".include {netlist}", top_level()] if transistors else [model_macro()]
    parts += [OPTIONS, f".include {CONDITIONS}", *(f".param {name}={value}" for name, value in parameters.items()),
              "xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def simulate(folder, name, text):
    """Run one deck in the run folder; any error line or a non-zero exit fails."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if failed := [line.strip() for line in log.split("\n") if FAILURE.search(line)]:
        raise ModelError(f"{name}.sp: {failed[0][:200]}")
    if done.returncode:
        raise ModelError(f"{name}.sp: ngspice exited {done.returncode}")
    return log


CONDUCTING = f".include {ROOT / 'bench' / 'conducting.inc'}"


def temperature_control(output, transistors, core="core.txt"):
    nodes = f" {NODE_B} {NODE_M8}" if transistors else ""
    lines = [f"save vref vdd#branch{nodes.replace('v(', '').replace(')', '')}",
             f"dc temp {T_FIRST:g} {T_LAST:g} {T_STEP:g}"]
    if transistors:
        lines += ["let reference = v(vref)", "let supply_current = -i(vdd)", CONDUCTING,
                  f"wrdata {core} {NODE_B} {NODE_M8}"]
    lines.append(f"wrdata {output} v(vref)")
    return "\n".join(lines)


def line_control(output, transistors):
    lines = ["save vref vdd#branch", f"dc vdd {LINE_FIRST:g} {LINE_LAST:g} {LINE_STEP:g}"]
    if transistors:
        lines += ["let reference = v(vref)", "let supply_current = -i(vdd)", CONDUCTING]
    lines.append(f"wrdata {output} v(vref)")
    return "\n".join(lines)


def supply_control(output, transistors):
    lines = ["save vref vdd vdd#branch", "op"]
    if transistors:
        lines += ["let reference = v(vref)", "let supply_current = -i(vdd)", CONDUCTING]
    lines += [f"ac dec {AC_POINTS} {AC_FIRST:g} {AC_LAST:g}", "let supply_gain = mag(v(vref) / v(vdd))",
              f"wrdata {output} supply_gain"]
    return "\n".join(lines)


def wake_control(tag, transistors, supply):
    """The wake bench's two runs: settled with pd low throughout, then released at 100 us."""
    check = "\n".join([
        "meas tran {run}_idd avg i(vdd) from={start} to={stop}",
        "meas tran {run}_vref min v(vref) from={start} to={stop}",
        "let {run}_core = -{run}_idd",
        "if {run}_core lt idd_min or {run}_core gt idd_max or {run}_vref le vref_min",
        "  echo \"Error: core not conducting at the end of the {run} run\"",
        "  quit 1",
        "end",
    ])
    lines = ["save vref vdd#branch", f"tran 50n {SETTLED_STOP * 1e6:g}u 0 50n"]
    if transistors:
        lines.append(check.format(run="settled", start=f"{SETTLED_STOP * 1e6 - 5:g}u", stop=f"{SETTLED_STOP * 1e6:g}u"))
    lines += [f"wrdata settled_{tag}.txt v(vref)", f"alterparam pd_high={supply:g}", "reset",
              f"tran 50n {WAKE_STOP * 1e6:g}u 0 50n"]
    if transistors:
        lines.append(check.format(run="wake", start=f"{WAKE_STOP * 1e6 - 5:g}u", stop=f"{WAKE_STOP * 1e6:g}u"))
    lines.append(f"wrdata wake_{tag}.txt v(vref)")
    return "\n".join(lines)


def read_temperature(folder, output, core=None):
    """V_REF of a temperature run, and the core's nodes if core names their file."""
    run = {}
    temperature, run["vref"] = read_table(folder / output, ["temp-sweep", "v(vref)"])
    check_sweep(temperature, T_FIRST, T_LAST, T_STEP, "temperature")
    if core:
        temperature, run["nb"], run["n8"] = read_table(folder / core, ["temp-sweep", NODE_B, NODE_M8])
        check_sweep(temperature, T_FIRST, T_LAST, T_STEP, "temperature")
    return temperature, run


def run_all(folder, transistors, card=None):
    """The four runs on the transistors or on the model at the conditions' code, then the temperature
    runs at the other codes; returns their curves."""
    tag = "transistors" if transistors else "model"
    if card is not None:
        (folder / "liaison_ref_card.spice").write_text(card)
    supply = float(os.environ["SIGNOFF_VDD"])
    # DC and AC runs start their fallback transient at the full supply, as conditions.inc explains
    centre = {"vdd": f"{VDD_CENTRE:g}", "supply_start": "{vdd}"}
    # pd follows the supply ramp 1 ns behind it in the wake run, and is released at 100 us
    wake = {"t_rise": f"{T_RISE:g}", "pd_assert": "1n", "pd_assert_edge": f"{T_RISE - 1e-9:g}",
            "pd_release": f"{RELEASE:g}", "pd_release_edge": "1n"}
    simulate(folder, f"temperature_{tag}", deck("V_REF against temperature at 1.8 V", centre,
                                                 temperature_control(f"vref_{tag}.txt", transistors), transistors))
    simulate(folder, f"line_{tag}", deck("V_REF against the supply", {"supply_start": "{vdd}"},
                                          line_control(f"line_{tag}.txt", transistors), transistors))
    simulate(folder, f"supply_{tag}", deck("supply gain at 1.8 V", centre | {"vdd_ac": "1"},
                                            supply_control(f"supply_{tag}.txt", transistors), transistors))
    simulate(folder, f"wake_{tag}", deck("wake-up from power-down", wake,
                                          wake_control(tag, transistors, supply), transistors))
    codes = SLOPE_CODES + CHECK_CODES if transistors else CHECK_CODES
    for code in codes:
        simulate(folder, f"temperature_{tag}_code{code}",
                 deck(f"V_REF against temperature at 1.8 V, trim code {code}", centre | {"trim_code": str(code)},
                      temperature_control(f"vref_{tag}_code{code}.txt", transistors, f"core_code{code}.txt"), transistors))

    curves = {}
    curves["temperature"], run = read_temperature(folder, f"vref_{tag}.txt", "core.txt" if transistors else None)
    curves |= run
    curves["codes"] = {code: read_temperature(folder, f"vref_{tag}_code{code}.txt",
                                              f"core_code{code}.txt" if transistors else None)[1] for code in codes}
    curves["supply"], curves["line"] = read_table(folder / f"line_{tag}.txt", ["v-sweep", "v(vref)"])
    check_sweep(curves["supply"], LINE_FIRST, LINE_LAST, LINE_STEP, "line")
    curves["frequency"], curves["gain"] = read_table(folder / f"supply_{tag}.txt", ["frequency", "supply_gain"])
    if abs(curves["frequency"][0] / AC_FIRST - 1) > 1e-9 or abs(curves["frequency"][-1] / AC_LAST - 1) > 1e-9:
        raise ModelError(f"the supply sweep does not run from {AC_FIRST:g} to {AC_LAST:g} Hz")
    if np.any(curves["gain"] <= 0):
        raise ModelError("the supply gain is zero at some frequency")
    settled = measure.read_wave(folder / f"settled_{tag}.txt")
    wake = measure.read_wave(folder / f"wake_{tag}.txt")
    curves["settled"], curves["wake"] = wake_time(settled, wake)
    return curves


def fit(curves):
    """Model card parameters from the transistor runs. V_REF(T) itself is never fitted."""
    temperature = curves["temperature"]
    vgs5 = fit_polynomial(temperature, curves["nb"])
    dvgs = fit_polynomial(temperature, curves["nb"] - curves["n8"])

    centre = conditions_code()
    efold_vgs5, efold_dvgs = fit_slopes(curves, centre)

    k_dd = local_slope(curves["supply"], curves["line"])
    f_pole = supply_pole(curves["frequency"], curves["gain"])
    f_cross = supply_peak(curves["frequency"], curves["gain"])
    tau_wake = time_constant(curves["wake"], curves["settled"])
    return model_card(vgs5, dvgs, efold_vgs5, efold_dvgs, k_dd, f_pole, f_cross, tau_wake, centre)


def compare(transistors, model):
    """Figures of the model against the transistors, in the units of their rows."""
    error, _ = largest_error(model["vref"], transistors["vref"])
    line = [line_change(curves["line"]) * 1e3 for curves in (transistors, model)]
    psrr = [rejection_db(gain_at(curves["frequency"], curves["gain"], PSRR_FREQUENCY)) for curves in (transistors, model)]
    wake = [curves["wake"] * 1e6 for curves in (transistors, model)]
    return {
        "err_mv": error * 1e3,
        "line_transistors_mv": line[0], "line_model_mv": line[1], "line_diff_mv": abs(line[1] - line[0]),
        "psrr_transistors_db": psrr[0], "psrr_model_db": psrr[1], "psrr_diff_db": abs(psrr[1] - psrr[0]),
        "wake_transistors_us": wake[0], "wake_model_us": wake[1], "wake_diff_pct": abs(wake[1] - wake[0]) / wake[0] * 100,
        "trim_err_mv": trim_error(transistors, model) * 1e3,
    }


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not run by signoff: {' '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        transistors = run_all(folder, True)
        model = run_all(folder, False, fit(transistors))
        figures = compare(transistors, model)
    except (ModelError, measure.MeasureError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
