#!/usr/bin/env python3
"""V_REF against temperature at every trim code in one ngspice run, the best code, and the codes that two test rules pick."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = _load("model")

# Temperature grid at 1.8 V. A 5 C step misses 27 C, so V_REF at 27 C comes from a run of its own;
# the box coefficient at code 8 stays within 0.01 ppm/C of the tc bench's 1 C grid.
T_FIRST, T_LAST, T_STEP = -40.0, 125.0, 5.0
T_CENTRE = 27.0
VDD = 1.8

CODES = 16
START_CODE = 8

# Tilt per code, the mean step of the tilt from code 0 to code 15, and code 8's slope from 27 to 125 C
# less its tilt from -40 to 125 C, both on the tt curves of this bench (schematic, signoff sim
# liaison_ref.toml trim --corner tt --samples 0 --schematic, netlist of 62b116b).
TILT_STEP = 6.45
CURVATURE = 43.3

TIMEOUT = 1800

SWEEP_HEADER = ["temp-sweep", "v(vref)"]


class TrimError(Exception):
    pass


# Reading

def read_columns(path, least):
    """Temperature and V_REF from a wrdata file of at least least rows, read as the model bench reads one."""
    try:
        return model.read_table(path, SWEEP_HEADER, least)
    except model.ModelError as error:
        raise TrimError(str(error)) from None


def read_curve(sweep_path, centre_path, first=T_FIRST, last=T_LAST, step=T_STEP, centre=T_CENTRE):
    """One code's V_REF(T): the sweep on its grid, with the point at 27 C put in its place."""
    temperature, vref = read_columns(sweep_path, 2)
    count = round((last - first) / step) + 1
    expected = first + step * np.arange(count)
    if len(temperature) != count or np.max(np.abs(temperature - expected)) > step * 1e-6:
        raise TrimError(f"{sweep_path}: the sweep does not run from {first:g} to {last:g} C in steps of {step:g} C")

    at_centre, vref_centre = read_columns(centre_path, 1)
    if len(at_centre) != 1 or abs(at_centre[0] - centre) > 1e-6:
        raise TrimError(f"{centre_path}: expected one point at {centre:g} C, found {len(at_centre)} from {at_centre[0]:g} C")

    # a grid through 27 C already holds the point
    if np.any(np.abs(temperature - centre) < 1e-6):
        return temperature, vref
    index = int(np.searchsorted(temperature, centre))
    return np.insert(temperature, index, centre), np.insert(vref, index, vref_centre[0])


def sweep_name(code):
    return f"vref_{code}.txt"


def centre_name(code):
    return f"vref27_{code}.txt"


def read_curves(folder, codes=CODES):
    return [read_curve(Path(folder) / sweep_name(code), Path(folder) / centre_name(code)) for code in range(codes)]


# One code

def reading(temperature, vref, at):
    """V_REF at one temperature of the curve, which must hold that point."""
    found = np.flatnonzero(np.abs(np.asarray(temperature) - at) < 1e-6)
    if not len(found):
        raise TrimError(f"the curve has no point at {at:g} C, only {temperature[0]:g} to {temperature[-1]:g} C")
    return float(vref[found[0]])


def check_curve(temperature, vref):
    temperature = np.asarray(temperature)
    if len(temperature) != len(vref) or len(temperature) < 3:
        raise TrimError(f"a curve of {len(temperature)} temperatures and {len(vref)} values")
    if np.any(np.diff(temperature) <= 0):
        raise TrimError("the temperatures of a curve do not rise")
    if abs(temperature[0] - T_FIRST) > 1e-6 or abs(temperature[-1] - T_LAST) > 1e-6:
        raise TrimError(f"the curve runs from {temperature[0]:g} to {temperature[-1]:g} C, not from {T_FIRST:g} to {T_LAST:g} C")
    if not np.all(np.isfinite(vref)) or np.min(vref) <= 0:
        raise TrimError("a curve holds a V_REF that is not a positive number")


def box_tc(temperature, vref):
    """Box temperature coefficient in ppm/C about V_REF at 27 C, as bench/tc_box.inc gives it."""
    check_curve(temperature, vref)
    return float((np.max(vref) - np.min(vref)) / (reading(temperature, vref, T_CENTRE) * (T_LAST - T_FIRST)) * 1e6)


def tilt(temperature, vref):
    """Signed end-point coefficient from -40 to 125 C in ppm/C about V_REF at 27 C."""
    check_curve(temperature, vref)
    cold, hot = reading(temperature, vref, T_FIRST), reading(temperature, vref, T_LAST)
    return float((hot - cold) / (reading(temperature, vref, T_CENTRE) * (T_LAST - T_FIRST)) * 1e6)


# Test rules

def slope(low, high, t_low, t_high):
    """Signed coefficient in ppm/C between two readings, about their mean, as a tester has them."""
    if not (math.isfinite(low) and math.isfinite(high)) or low + high <= 0:
        raise TrimError(f"readings of {low!r} and {high!r} V give no coefficient")
    return (high - low) / ((high + low) / 2 * (t_high - t_low)) * 1e6


def pick(tilt_estimate, step=TILT_STEP, start=START_CODE, codes=CODES):
    """The code that moves an estimated tilt at the start code to zero, rounded half up and clamped."""
    if not math.isfinite(tilt_estimate):
        raise TrimError(f"no code from a tilt of {tilt_estimate!r}")
    return min(codes - 1, max(0, math.floor(start - tilt_estimate / step + 0.5)))


def rule_code(cold, hot, step=TILT_STEP):
    """Code from code 8's V_REF at -40 and 125 C."""
    return pick(slope(cold, hot, T_FIRST, T_LAST), step)


def rule27_code(centre, hot, step=TILT_STEP, curvature=CURVATURE):
    """Code from code 8's V_REF at 27 and 125 C, the slope corrected by the design's curvature."""
    return pick(slope(centre, hot, T_CENTRE, T_LAST) - curvature, step)


# The code table

def steps(values):
    return np.diff(np.asarray(values, dtype=float))


def monotonic(tilts, vrefs):
    """1 when every step of the tilt has one sign and every step of V_REF has one sign, else 0."""
    def one_sign(values):
        change = steps(values)
        return bool(np.all(change > 0) or np.all(change < 0))
    return int(one_sign(tilts) and one_sign(vrefs))


def figures(curves, step=TILT_STEP, curvature=CURVATURE):
    """Every printed figure from the curves of codes 0 to 15, in order."""
    if len(curves) != CODES:
        raise TrimError(f"{len(curves)} curves, expected one for each of the {CODES} codes")
    tcs = [box_tc(*curve) for curve in curves]
    tilts = [tilt(*curve) for curve in curves]
    vrefs = [reading(*curve, T_CENTRE) * 1e3 for curve in curves]

    found = {}
    for code in range(CODES):
        found[f"tc_ppm_code{code}"] = tcs[code]
    for code in range(CODES):
        found[f"tilt_ppm_code{code}"] = tilts[code]
    for code in range(CODES):
        found[f"vref_mv_code{code}"] = vrefs[code]

    best = int(np.argmin(tcs))
    found |= {"best_code": best, "tc_best_ppm": tcs[best]}

    start = curves[START_CODE]
    cold, centre, hot = (reading(*start, at) for at in (T_FIRST, T_CENTRE, T_LAST))
    rule = rule_code(cold, hot, step)
    found |= {"rule_code": rule, "tc_rule_ppm": tcs[rule]}
    rule27 = rule27_code(centre, hot, step, curvature)
    found |= {"rule27_code": rule27, "tc_rule27_ppm": tcs[rule27]}

    tilt_steps, vref_steps = steps(tilts), steps(vrefs)
    found |= {"tc_step_min_ppm": float(np.min(tilt_steps)), "tc_step_max_ppm": float(np.max(tilt_steps)),
              "vref_step_min_mv": float(np.min(vref_steps)), "vref_step_max_mv": float(np.max(vref_steps)),
              "monotonic": monotonic(tilts, vrefs)}
    return found


# Deck

def control():
    """Every code in turn, each reset so that its bits are evaluated afresh; a sample keeps its mismatch through it."""
    conducting = f".include {ROOT / 'bench' / 'conducting.inc'}"
    return "\n".join([
        "save vref vdd#branch",
        "set code = 0",
        f"repeat {CODES}",
        "  alterparam trim_code = $code",
        "  reset",
        f"  dc temp {T_FIRST:g} {T_LAST:g} {T_STEP:g}",
        "  let reference = v(vref)",
        "  let supply_current = -i(vdd)",
        f"  {conducting}",
        # a brace ends the variable's name, which would otherwise run on into .txt
        "  wrdata vref_{$code}.txt v(vref)",
        f"  dc temp {T_CENTRE:g} {T_CENTRE:g} 1",
        "  wrdata vref27_{$code}.txt v(vref)",
        "  let next = $code + 1",
        "  set code = \"$&next\"",
        "end",
    ])


def deck():
    """The macro at 1.8 V, placed ahead of the load as in the tc bench so that a sample draws the same mismatch."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    parts = ["* liaison_ref trim bench: V_REF against temperature at every trim code, 1.8 V",
             f".include {header}", f".include {netlist}", model.top_level(),
             "xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref",
             f".include {ROOT / 'bench' / 'conditions.inc'}",
             f".param vdd={VDD:g}", ".param supply_start={vdd}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control(), ".endc", ".end"]
    return "\n".join(parts) + "\n"


def simulate(folder, text, timeout=TIMEOUT):
    """One ngspice run in the run folder; an error line, a non-zero exit or a time-out fails."""
    path = folder / "trim.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TrimError(f"trim.sp: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if failed := [line.strip() for line in log.split("\n") if model.FAILURE.search(line)]:
        raise TrimError(f"trim.sp: {failed[0][:200]}")
    if done.returncode:
        raise TrimError(f"trim.sp: ngspice exited {done.returncode}")
    return log


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise TrimError(f"not run by signoff: {' '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        simulate(folder, deck())
        found = figures(read_curves(folder))
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
