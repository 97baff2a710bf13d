#!/usr/bin/env python3
"""Written supply, uv and buffered pd waveforms for the supervisor measurement tests, in ngspice's wrdata layout."""

import sys
from pathlib import Path

import numpy as np

STEP = 50e-9
HEADER = ("time", "v(vdd)", "v(xref.xsplit.uv)", "v(xref.xsplit.pdh)")

# a supervisor that releases at 1.2 V, asserts at 1.1 V, responds in 0.15 us and holds 1.4 us
RELEASE, ASSERT, RESPONSE, HOLD = 1.2, 1.1, 0.15e-6, 1.4e-6
VDD, FLOOR = 1.8, 0.5
SWEEP_RATE, STEP_RATE = 1e4, 1.2e6
SWEEP_TOP = VDD / SWEEP_RATE
FALL_START = SWEEP_TOP + 20e-6
STEP_FALL = 60e-6
STEP_RISE = STEP_FALL + (VDD - FLOOR) / STEP_RATE + 5e-6


def write(path, columns, names):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<20s}" for name in names)]
    lines += [" " + " ".join(f"{x: .10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def grid(stop):
    return np.round(np.arange(0, stop + STEP / 2, STEP), 12)


def sweep(release=RELEASE, assert_at=ASSERT, stuck=False):
    time = grid(FALL_START + (VDD - FLOOR) / SWEEP_RATE + 5e-6)
    supply = np.where(time < SWEEP_TOP, time * SWEEP_RATE, VDD)
    supply = np.where(time > FALL_START, np.maximum(VDD - (time - FALL_START) * SWEEP_RATE, FLOOR), supply)
    up = time < SWEEP_TOP
    flag = np.where(up & (supply < release), supply, 0.0)
    flag = np.where(~up & (time > FALL_START) & (supply < assert_at), supply, flag)
    if stuck:
        flag = supply.copy()
    return time, supply, flag


def step(response=RESPONSE, hold=HOLD, early=False):
    time = grid(STEP_RISE + (VDD - FLOOR) / STEP_RATE + 30e-6)
    supply = np.full_like(time, VDD)
    falling = (time > STEP_FALL) & (time < STEP_RISE)
    supply = np.where(falling, np.maximum(VDD - (time - STEP_FALL) * STEP_RATE, FLOOR), supply)
    rising = time >= STEP_RISE
    supply = np.where(rising, np.minimum(FLOOR + (time - STEP_RISE) * STEP_RATE, VDD), supply)
    crossed_down = STEP_FALL + (VDD - ASSERT) / STEP_RATE
    crossed_up = STEP_RISE + (RELEASE - FLOOR) / STEP_RATE
    flag = np.where((time > crossed_down + response) & (time < crossed_up), supply, 0.0)
    released = crossed_up - 0.5e-6 if early else crossed_up + hold
    buffered = np.where((time > crossed_down + response) & (time < released), supply, 0.0)
    return time, supply, flag, buffered


def marks(path):
    path.write_text(f"sweep_top {SWEEP_TOP:.9g}\nfall_start {FALL_START:.9g}\nstep_fall {STEP_FALL:.9g}\nstep_rise {STEP_RISE:.9g}\n")


def write_all(folder):
    """Each case is a folder of sweep.txt, step.txt and marks.txt."""
    folder = Path(folder)
    cases = {
        "good": (sweep(), step()),
        "slow_response": (sweep(), step(response=0.3e-6, hold=0.7e-6)),
        "never_released": (sweep(stuck=True), step()),
        "asserts_above_release": (sweep(release=1.0, assert_at=1.1), step()),
        "released_early": (sweep(), step(early=True)),
    }
    for name, (swept, stepped) in cases.items():
        case = folder / name
        case.mkdir(parents=True, exist_ok=True)
        write(case / "sweep.txt", swept, HEADER[:3])
        write(case / "step.txt", stepped, HEADER)
        marks(case / "marks.txt")

    # a sample missing in the middle of the step run
    gap = folder / "missing_sample"
    gap.mkdir(parents=True, exist_ok=True)
    write(gap / "sweep.txt", sweep(), HEADER[:3])
    columns = step()
    keep = np.ones(len(columns[0]), bool)
    keep[len(keep) // 2] = False
    write(gap / "step.txt", [column[keep] for column in columns], HEADER)
    marks(gap / "marks.txt")


if __name__ == "__main__":
    write_all(sys.argv[1])
