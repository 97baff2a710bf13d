#!/usr/bin/env python3
"""Transient figures of the reference benches, read from the waveforms that the decks write."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FLAT_SPAN = 5e-6
FLAT_TOLERANCE = 0.2e-3
BAND = 2e-3
MAX_STEP = 50e-9
LIMIT = 20e-6
SWITCH_TIME = 2e-6

# Halves of a current window must agree within max(share * mean, floor)
ENABLED_SHARE, ENABLED_FLOOR = 0.01, 10e-9
POWER_DOWN_SHARE, POWER_DOWN_FLOOR = 0.05, 2e-9

VREF = "v(vref)"
SUPPLY = "i(vdd)"
SUPPLY_VOLTAGE = "v(vdd)"
BUFFERED_PD = "v(xref.xsplit.pdh)"
UNDERVOLTAGE = "v(xref.xsplit.uv)"

# core nodes: M5's gate and drain, R2's top, and R1's foot on the M8 units
NODE_A = "v(xref.xsplit.na)"
NODE_B = "v(xref.xsplit.nb)"
NODE_M8 = "v(xref.xsplit.xcore.n8)"


class MeasureError(Exception):
    pass


# Reading

def read_rows(path, lines, width):
    """Rows of width finite numbers from the lines below a wrdata header, numbered from line 2."""
    rows = []
    for number, line in enumerate(lines, 2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        rows.append(row)
    return rows


def read_wave(path, max_step=MAX_STEP):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().rstrip("\n").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}:1: expected a header starting with time, found {lines[0]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:1: repeated column name")

    rows = read_rows(path, lines[1:], len(names))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{number}: time does not increase")
    # Printed times carry nine digits, so allow a little over the deck's maximum step
    if np.any(steps > max_step * 1.01):
        number = int(np.argmax(steps > max_step * 1.01)) + 3
        raise MeasureError(f"{path}:{number}: gap of {steps[number - 3]:.4g} s, wider than {max_step:.4g} s (a missing sample)")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(wave, name, path=""):
    if name not in wave:
        raise MeasureError(f"{path}: no column {name}, only {' '.join(wave)}")
    return wave[name]


def read_marks(path, names):
    """Event times that a deck writes as lines of 'name seconds'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    marks = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] in marks:
            raise MeasureError(f"{path}:{number}: expected one 'name seconds' per name, found {line.strip()!r}")
        try:
            marks[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(marks[fields[0]]):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()!r}")
    if missing := [name for name in names if name not in marks]:
        raise MeasureError(f"{path}: no mark {', '.join(missing)}")
    return marks


# Windows

def window(time, value, start, stop):
    """The samples from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return times, values


def average(time, value, start, stop):
    times, values = window(time, value, start, stop)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def supply_current(time, branch, start, stop):
    """Current drawn from the supply: ngspice counts a source's delivered current as negative."""
    return -average(time, branch, start, stop)


def steady_current(time, branch, start, stop, share, floor):
    """The average supply current, once both halves of the window agree within max(share * mean, floor)."""
    middle = (start + stop) / 2
    first, second = supply_current(time, branch, start, middle), supply_current(time, branch, middle, stop)
    mean = (first + second) / 2
    if abs(second - first) > max(share * abs(mean), floor):
        raise MeasureError(f"current moves from {first * 1e6:.6g} to {second * 1e6:.6g} uA across the window {start:.6g} to {stop:.6g} s")
    return mean


# Flatness and settling

def flat_end(time, value, span=FLAT_SPAN, tolerance=FLAT_TOLERANCE):
    """The last span of a run, once it holds at least span and stays within tolerance peak to peak."""
    if time[-1] - time[0] < span:
        raise MeasureError(f"the run holds {(time[-1] - time[0]) * 1e6:.6g} us, less than the {span * 1e6:.6g} us to judge its end")
    times, values = window(time, value, time[-1] - span, time[-1])
    swing = float(values.max() - values.min())
    if swing > tolerance:
        raise MeasureError(f"the last {span * 1e6:.6g} us move {swing * 1e3:.4g} mV peak to peak, more than {tolerance * 1e3:.4g} mV")
    return times, values


def settled_value(time, value):
    """Mean of the flat last 5 us of a long run."""
    return average(time, value, *flat_end(time, value)[0][[0, -1]])


def entry_time(time, value, settled, start, band=BAND, may_hold=False):
    """Time at which the value last enters the band around settled and stays there, looking from start on.

    With may_hold, a value that is inside the band at start is allowed, and one that never leaves it enters at start.
    """
    times, values = window(time, value, start, time[-1])
    outside = np.abs(values - settled) > band
    if not outside[0] and not may_hold:
        raise MeasureError(f"the value is already within {band * 1e3:.4g} mV of {settled:.6g} V at {start:.6g} s, so there is nothing to settle")
    if outside[-1]:
        raise MeasureError(f"the value ends outside {band * 1e3:.4g} mV of {settled:.6g} V")
    if not outside.any():
        return float(start)
    last = int(np.flatnonzero(outside)[-1])
    edge = settled + math.copysign(band, values[last] - settled)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]))


def ends_settled(time, value, settled, event, limit=LIMIT):
    """Check that the run lasts twice the limit after event and ends flat, within the band of settled."""
    if time[-1] - event < 2 * limit:
        raise MeasureError(f"the run ends {(time[-1] - event) * 1e6:.6g} us after the event, less than twice the {limit * 1e6:.6g} us limit")
    times, values = flat_end(time, value)
    distance = float(np.abs(values - settled).max())
    if distance > BAND:
        raise MeasureError(f"the run ends {distance * 1e3:.4g} mV from the settled {settled:.6g} V, more than {BAND * 1e3:.4g} mV")


def settling_time(time, value, settled, event, limit=LIMIT, start=None, may_hold=False):
    """Seconds from event to the last entry into the band, at least 0; entry is sought from start (default: event)."""
    ends_settled(time, value, settled, event, limit)
    entry = entry_time(time, value, settled, event if start is None else start, may_hold=may_hold)
    return max(0.0, entry - event)


def overshoot(time, value, settled, event, limit=LIMIT):
    """Highest value from event to the end of the run, above settled; 0 when it never rises above."""
    ends_settled(time, value, settled, event, limit)
    values = window(time, value, event, time[-1])[1]
    return max(0.0, float(values.max()) - settled)


def inside_band(time, value, settled, moment, mark):
    """Check that the value is within the band of settled at the mark's moment, before an event disturbs it."""
    distance = abs(float(np.interp(moment, time, value)) - settled)
    if distance > BAND:
        raise MeasureError(f"the value is {distance * 1e3:.4g} mV from the settled {settled:.6g} V at {mark} ({moment:.6g} s), more than {BAND * 1e3:.4g} mV")


def last_fall(time, value, level):
    """Time at which value last falls through level, a number or one value a sample."""
    above = value - level > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(falls):
        raise MeasureError("the signal never falls through its threshold")
    if above[falls[-1] + 1:].any():
        raise MeasureError(f"the signal rises through its threshold again after its last fall at {time[falls[-1]]:.6g} s")
    index = int(falls[-1])
    difference = value[index:index + 2] - np.broadcast_to(level, value.shape)[index:index + 2]
    share = difference[0] / (difference[0] - difference[1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def crossing(time, value, level, start, rising):
    """First time from start on at which value crosses level (a number or one value a sample) upward or downward."""
    times, values = window(time, value - np.broadcast_to(level, value.shape), start, time[-1])
    above = values > 0
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if not len(edges):
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through its threshold after {start:.6g} s")
    index = int(edges[0])
    share = values[index] / (values[index] - values[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


def at_time(time, value, moment):
    return float(np.interp(moment, time, value))


# Command line

def _final(folder, args):
    wave = read_wave(folder / args.wave, args.max_step)
    return {"vref_mv": settled_value(wave["time"], column(wave, VREF, args.wave)) * 1e3}


def _settled(folder, args):
    wave = read_wave(folder / "settled.txt", args.max_step)
    return settled_value(wave["time"], column(wave, VREF, "settled.txt"))


def _wake(folder, args):
    settled = _settled(folder, args)
    release = read_marks(folder / "marks.txt", ["release"])["release"]
    wave = read_wave(folder / "wake.txt", args.max_step)
    time = wave["time"]
    vref = column(wave, VREF, "wake.txt")
    limit = args.limit_us * 1e-6
    return {
        "wake_us": settling_time(time, vref, settled, release, limit) * 1e6,
        "overshoot_mv": overshoot(time, vref, settled, release, limit) * 1e3,
    }


def _ramp(folder, args):
    settled = _settled(folder, args)
    marks = read_marks(folder / "marks.txt", ["ramp_start", "ramp_end"])
    wave = read_wave(folder / "ramp.txt", args.max_step)
    time, vref = wave["time"], column(wave, VREF, "ramp.txt")
    limit = args.limit_us * 1e-6
    return {
        "wake_us": settling_time(time, vref, settled, marks["ramp_start"], limit) * 1e6,
        "after_ramp_us": settling_time(time, vref, settled, marks["ramp_end"], limit, start=marks["ramp_start"]) * 1e6,
        "overshoot_mv": overshoot(time, vref, settled, marks["ramp_start"], limit) * 1e3,
    }


def _startup(folder, args):
    settled = _settled(folder, args)
    start = read_marks(folder / "marks.txt", ["ramp_start"])["ramp_start"]
    wave = read_wave(folder / "startup.txt", args.max_step)
    time, vref = wave["time"], column(wave, VREF, "startup.txt")
    return {
        "vref_mv": settled_value(time, vref) * 1e3,
        "overshoot_mv": overshoot(time, vref, settled, start, args.limit_us * 1e-6) * 1e3,
    }


def _supply(folder, args):
    marks = read_marks(folder / "marks.txt", ["enabled_start", "enabled_stop", "power_down_start", "power_down_stop"])
    wave = read_wave(folder / "supply.txt", args.max_step)
    time, vref, branch = wave["time"], column(wave, VREF, "supply.txt"), column(wave, SUPPLY, "supply.txt")

    # V_REF must have settled in the enabled window too, not only the current
    start, stop = marks["enabled_start"], marks["enabled_stop"]
    enabled_time, enabled_vref = window(time, vref, start, stop)
    flat_end(enabled_time, enabled_vref)
    idd = steady_current(time, branch, start, stop, ENABLED_SHARE, ENABLED_FLOOR)

    ipd = steady_current(time, branch, marks["power_down_start"], marks["power_down_stop"], POWER_DOWN_SHARE, POWER_DOWN_FLOOR)
    return {"idd_ua": idd * 1e6, "ipd_ua": ipd * 1e6}


def _pd_slow(folder, args):
    settled = _settled(folder, args)
    marks = read_marks(folder / "marks.txt", ["power_down_start", "power_down_stop", "fall_start"])
    wave = read_wave(folder / "pd_slow.txt", args.max_step)
    time, vref = wave["time"], column(wave, VREF, "pd_slow.txt")
    limit = args.limit_us * 1e-6

    # The Schmitt buffer trips hundreds of us into a 1 ms edge, so the wake-up runs from the last fall of its
    # output through half the supply
    buffered = column(wave, BUFFERED_PD, "pd_slow.txt")
    release = last_fall(time, buffered, column(wave, SUPPLY_VOLTAGE, "pd_slow.txt") / 2)
    if release < marks["fall_start"]:
        raise MeasureError(f"the buffered pd last falls at {release:.6g} s, before the falling edge at {marks['fall_start']:.6g} s")

    branch = column(wave, SUPPLY, "pd_slow.txt")
    ipd = steady_current(time, branch, marks["power_down_start"], marks["power_down_stop"], POWER_DOWN_SHARE, POWER_DOWN_FLOOR)
    return {
        "wake_us": settling_time(time, vref, settled, release, limit) * 1e6,
        "overshoot_mv": overshoot(time, vref, settled, marks["fall_start"], limit) * 1e3,
        "ipd_ua": ipd * 1e6,
    }


def held(time, value, level, start):
    """How long value stays above level from its first rise after start to its last fall; 0 when it never rises."""
    times, values = window(time, value - np.broadcast_to(level, value.shape), start, time[-1])
    if values[0] > 0:
        raise MeasureError(f"the signal is already above its threshold at {start:.6g} s")
    if not (values > 0).any():
        return 0.0
    return last_fall(times, values, 0.0) - crossing(times, values, 0.0, start, rising=True)


def _pd_pulse(folder, args):
    settled = _settled(folder, args)
    marks = read_marks(folder / "marks.txt", ["pulse_start", "pulse_end"])
    wave = read_wave(folder / "pd_pulse.txt", args.max_step)
    time, vref = wave["time"], column(wave, VREF, "pd_pulse.txt")
    limit = args.limit_us * 1e-6

    # held_us tells a pulse that the Schmitt buffer ignored (0) from one that it stretched into a whole power-down
    buffered, supply = column(wave, BUFFERED_PD, "pd_pulse.txt"), column(wave, SUPPLY_VOLTAGE, "pd_pulse.txt")

    # A pulse that never moves V_REF out of the band wakes in no time
    return {
        "wake_us": settling_time(time, vref, settled, marks["pulse_end"], limit, may_hold=True) * 1e6,
        "overshoot_mv": overshoot(time, vref, settled, marks["pulse_end"], limit) * 1e3,
        "held_us": held(time, buffered, supply / 2, marks["pulse_start"]) * 1e6,
    }


def _undisturbed(folder, args, name, marks, before):
    """Settled value, marks, time and V_REF of a run whose V_REF must still sit in the band at the mark named before."""
    settled = _settled(folder, args)
    found = read_marks(folder / "marks.txt", marks)
    wave = read_wave(folder / f"{name}.txt", args.max_step)
    time, vref = wave["time"], column(wave, VREF, f"{name}.txt")
    inside_band(time, vref, settled, found[before], before)
    return settled, found, time, vref


def _brownout(folder, args):
    settled, marks, time, vref = _undisturbed(folder, args, "brownout", ["dip_start", "supply_back"], "dip_start")
    limit = args.limit_us * 1e-6

    # The band is watched from the dip's start, so a V_REF that never leaves it recovers in no time
    return {
        "recovery_us": settling_time(time, vref, settled, marks["supply_back"], limit, start=marks["dip_start"], may_hold=True) * 1e6,
        "overshoot_mv": overshoot(time, vref, settled, marks["dip_start"], limit) * 1e3,
    }


def _brownout_pd(folder, args):
    settled, marks, time, vref = _undisturbed(folder, args, "brownout_pd", ["pd_assert", "release"], "pd_assert")
    limit = args.limit_us * 1e-6

    # The switches have cleared vref 2 us after pd rises. A V_REF a few uV below vss reads as 0, like an overshoot.
    held = window(time, vref, marks["pd_assert"] + SWITCH_TIME, marks["release"])[1]
    return {
        "pd_vref_mv": max(0.0, float(held.max())) * 1e3,
        "wake_us": settling_time(time, vref, settled, marks["release"], limit) * 1e6,
        "overshoot_mv": overshoot(time, vref, settled, marks["release"], limit) * 1e3,
    }


def _spread(folder, args):
    wave = read_wave(folder / "spread.txt", args.max_step)
    time = wave["time"]
    stop = time[-1]
    gate, upper, lower = (column(wave, name, "spread.txt") for name in (NODE_A, NODE_B, NODE_M8))
    return {
        "idd_ua": steady_current(time, column(wave, SUPPLY, "spread.txt"), stop - FLAT_SPAN, stop, ENABLED_SHARE, ENABLED_FLOOR) * 1e6,
        "vgs5_mv": settled_value(time, gate) * 1e3,
        "dvgs_mv": settled_value(time, upper - lower) * 1e3,
        "vref_mv": settled_value(time, column(wave, VREF, "spread.txt")) * 1e3,
    }


def _uvlo(folder, args):
    marks = read_marks(folder / "marks.txt", ["sweep_top", "fall_start", "step_fall", "step_rise"])
    sweep = read_wave(folder / "sweep.txt", args.max_step)
    time, supply = sweep["time"], column(sweep, SUPPLY_VOLTAGE, "sweep.txt")
    flag = column(sweep, UNDERVOLTAGE, "sweep.txt")

    # release on the way up: the last fall of uv through half the supply before the top of the sweep
    rising = time <= marks["sweep_top"]
    release = last_fall(time[rising], flag[rising], supply[rising] / 2)
    release_v = at_time(time, supply, release)

    # assert on the way down: the first rise of uv after the sweep turns
    if at_time(time, flag, marks["fall_start"]) > at_time(time, supply, marks["fall_start"]) / 2:
        raise MeasureError(f"uv is still high when the supply starts to fall at {marks['fall_start']:.6g} s")
    assert_v = at_time(time, supply, crossing(time, flag, supply / 2, marks["fall_start"], rising=True))
    if assert_v >= release_v:
        raise MeasureError(f"uv asserts at {assert_v:.4g} V, not below its release at {release_v:.4g} V")

    # steps: response from the supply falling through assert_v, hold from it rising through release_v
    step = read_wave(folder / "step.txt", args.max_step)
    time, supply = step["time"], column(step, SUPPLY_VOLTAGE, "step.txt")
    flag, buffered = column(step, UNDERVOLTAGE, "step.txt"), column(step, BUFFERED_PD, "step.txt")
    fall = crossing(time, supply, assert_v, marks["step_fall"], rising=False)
    asserted = crossing(time, flag, supply / 2, marks["step_fall"], rising=True)
    back = crossing(time, supply, release_v, marks["step_rise"], rising=True)
    released = last_fall(time, buffered, supply / 2)
    if released < back:
        raise MeasureError(f"the buffered pd falls at {released:.6g} s, before the supply is back through release at {back:.6g} s")
    return {
        "release_v": release_v,
        "assert_v": assert_v,
        "hysteresis_mv": (release_v - assert_v) * 1e3,
        "response_us": max(0.0, asserted - fall) * 1e6,
        "hold_us": (released - back) * 1e6,
    }


COMMANDS = {"final": _final, "wake": _wake, "ramp": _ramp, "startup": _startup, "supply": _supply,
            "pd_slow": _pd_slow, "pd_pulse": _pd_pulse, "brownout": _brownout, "brownout_pd": _brownout_pd,
            "spread": _spread, "uvlo": _uvlo}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the transient figures of a reference bench as 'name = value'.")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--wave", default="settled.txt", help="waveform of the final value (final only)")
    parser.add_argument("--limit-us", type=float, default=LIMIT * 1e6, help="settling limit; the run must last twice this after the event")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="widest gap between samples, in seconds")
    args = parser.parse_args(argv)
    name = f"measure.py {args.command}"
    if not args.dir:
        print(f"{name}: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[args.command](Path(args.dir), args)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
