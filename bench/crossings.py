#!/usr/bin/env python3
"""Run the short benches at the crossings of bench/crossings.toml and write doc/crossings.md."""

import sys

import batch

CONFIG = "bench/crossings.toml"
FOLDER = "build/crossings"
DOC = batch.ROOT / "doc" / "crossings.md"

# the crossings are the corners that the configuration adds, the pd edges run at the sign-off corners
CROSSINGS = batch.corners(CONFIG)
PD_CORNERS = batch.corners("signoff/liaison_ref.limits.toml")

# (bench, figure, heading, unit, least, most); None where the specification sets no bound
SHORT = [
    ("op", "vref_mv", "V_REF", "mV", 460, 540),
    ("wake", "wake_us", "wake-up", "µs", None, 20),
    ("wake", "overshoot_mv", "wake overshoot", "mV", None, 25),
    ("ramp", "wake_us", "ramp wake-up", "µs", None, 20),
    ("ramp", "after_ramp_us", "after the ramp", "µs", None, None),
    ("ramp", "overshoot_mv", "ramp overshoot", "mV", None, 25),
    ("loop", "pm_deg", "phase margin", "°", 55, None),
    ("loop", "ugf_khz", "crossover", "kHz", None, None),
    ("psrr", "psrr_db", "PSRR", "dB", 36, None),
]
PD = [
    ("pd_slow", "wake_us", "1 ms edge wake-up", "µs", None, 20),
    ("pd_slow", "overshoot_mv", "1 ms edge overshoot", "mV", None, 25),
    ("pd_slow", "ipd_ua", "power-down current", "µA", None, 0.2),
    ("pd_pulse", "wake_us", "pulse wake-up", "µs", None, 20),
    ("pd_pulse", "overshoot_mv", "pulse overshoot", "mV", None, 25),
]

# the supervisor at every crossing and sign-off corner
UVLO = [
    ("uvlo", "release_v", "release", "V", None, 1.3),
    ("uvlo", "assert_v", "assert", "V", None, None),
    ("uvlo", "hysteresis_mv", "hysteresis", "mV", 50, None),
    ("uvlo", "response_us", "response", "µs", None, 0.2),
    ("uvlo", "hold_us", "hold", "µs", 1, None),
]
UVLO_CORNERS = {**PD_CORNERS, **CROSSINGS}

# The release is highest cold, and there mismatch samples must keep it under 1.3 V at three sigma. The
# bench sweeps vdd itself, so the cold corners at 1.98 V would repeat those at 1.4 V.
SAMPLES = 30
RELEASE_LIMIT = 1.3
SPREAD_CORNERS = [name for name, (_, _, vdd, temp) in UVLO_CORNERS.items() if temp == -40 and vdd == 1.4]

# The pulse of bench/pd_pulse.sp and a runt four times shorter. Each is set with --at, because the
# pulse row of the sign-off configuration sweeps the width when none is given.
PULSE = "t_width=2e-7"
RUNT = "t_width=5e-8"
PD_RUNT = [
    ("pd_pulse", "wake_us", "runt wake-up", "µs", None, 20),
    ("pd_pulse", "overshoot_mv", "runt overshoot", "mV", None, 25),
]


def cases():
    short = [(bench, corner) for corner in CROSSINGS for bench in dict.fromkeys(entry[0] for entry in SHORT)]
    pd = [(bench, corner, PULSE) if bench == "pd_pulse" else (bench, corner)
          for corner in PD_CORNERS for bench in dict.fromkeys(entry[0] for entry in PD)]
    runt = [("pd_pulse", corner, RUNT) for corner in PD_CORNERS]
    uvlo = [("uvlo", corner) for corner in UVLO_CORNERS]
    spread = [("uvlo", corner, "", SAMPLES) for corner in SPREAD_CORNERS]
    return short + pd + runt + uvlo + spread


def key(run):
    if run.sample_count:
        return (run.bench, run.corner, "samples")
    return (run.bench, run.corner, run.at) if run.at else (run.bench, run.corner)


def limit_text(least, most):
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    if least is not None:
        return f"≥ {least:g}"
    return f"≤ {most:g}" if most is not None else "none"


class Table:
    """Cells of the figure tables, with numbered notes for every run that gave no figure."""

    def __init__(self):
        self.notes = []
        self.missed = 0
        self.broken = 0

    def note(self, text):
        if text not in self.notes:
            self.notes.append(text)
        return self.notes.index(text) + 1

    def cell(self, run, figure, least, most):
        if run.fault:
            self.broken += 1
            return f"failed ({self.note(f'{run.bench} at {run.corner}: {run.fault} (run folder {run.folder})')})"
        if figure not in run.figures:
            self.broken += 1
            printed = batch.shown(run.figures)
            return f"no figure ({self.note(f'{run.bench} at {run.corner} printed no {figure}, only {printed} (run folder {run.folder})')})"
        value = run.figures[figure]
        if value is None:
            self.broken += 1
            return f"no value ({self.note(f'{run.bench} at {run.corner} printed {figure} with no number (run folder {run.folder})')})"
        text = f"{value:.5g}"
        if (least is not None and value < least) or (most is not None and value > most):
            self.missed += 1
            return f"**{text} miss**"
        return text

    def rows(self, runs, figures, corners, at=""):
        """A table of figures at each corner; at is one --at setting for every bench, or {bench: setting}."""
        lines = ["| Corner | " + " | ".join(f"{heading} ({unit})" for _, _, heading, unit, _, _ in figures) + " |",
                 "|---" * (len(figures) + 1) + "|"]
        for corner in corners:
            settings = [at.get(bench, "") if isinstance(at, dict) else at for bench, *_ in figures]
            cells = [self.cell(runs[(bench, corner, setting) if setting else (bench, corner)], figure, least, most)
                     for (bench, figure, _, _, least, most), setting in zip(figures, settings)]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        return lines


def spread_rows(table, runs):
    """The release's mean, sigma, least and greatest over the mismatch samples at each cold corner, and mean + 3 sigma."""
    lines = ["| Corner | Samples | Release, mean (V) | σ (mV) | Least (V) | Greatest (V) | Mean + 3σ (V) | Hysteresis, least (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in SPREAD_CORNERS:
        run = runs["uvlo", corner, "samples"]
        if run.fault or len(run.samples) != SAMPLES:
            text = run.fault or f"{len(run.samples)} samples, not {SAMPLES}"
            table.broken += 1
            lines.append(f"| {corner} | failed ({table.note(f'uvlo at {corner} with {SAMPLES} samples: {text} (run folder {run.folder})')}) |")
            continue
        try:
            mean, sigma, least, greatest = batch.statistics([sample["release_v"] for sample in run.samples])
            hysteresis = min(sample["hysteresis_mv"] for sample in run.samples)
        except (KeyError, ValueError) as error:
            table.broken += 1
            lines.append(f"| {corner} | no figure ({table.note(f'uvlo at {corner}: a sample lacks {error} (run folder {run.folder})')}) |")
            continue
        cells = [f"{mean:.4f}", f"{sigma * 1e3:.1f}", f"{least:.4f}"]
        for value in (greatest, mean + 3 * sigma):
            if value > RELEASE_LIMIT:
                table.missed += 1
                cells.append(f"**{value:.4f} miss**")
            else:
                cells.append(f"{value:.4f}")
        lines.append(f"| {corner} | {len(run.samples)} | " + " | ".join(cells) + f" | {hysteresis:.1f} |")
    return lines


def corner_rows(corners):
    lines = ["| Corner | Process | R and C | Supply (V) | Temperature (°C) |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {passives} | {vdd:g} | {temp:g} |" for name, (process, passives, vdd, temp) in corners.items()]
    return lines


def write(runs):
    table = Table()
    short = table.rows(runs, SHORT, CROSSINGS)
    pd = table.rows(runs, PD, PD_CORNERS, {"pd_pulse": PULSE})
    runt = table.rows(runs, PD_RUNT, PD_CORNERS, RUNT)
    uvlo = table.rows(runs, UVLO, UVLO_CORNERS)
    spread = spread_rows(table, runs)
    limits = ["| Figure | Bench | Limit |", "|---|---|---|"]
    limits += [f"| {heading} ({unit}) | {bench} | {limit_text(least, most)} |" for bench, _, heading, unit, least, most in SHORT + PD + PD_RUNT + UVLO]

    lines = [
        "<!-- Generated by bench/crossings.py (make crossings); edit the script, not this file. -->",
        "# Crossings",
        "",
        "The corners of the sign-off run are tt, slow and fast. Here we run the short benches once more at the",
        "crossings that the specification's ranges allow but that no sign-off corner holds, and the pd edge",
        f"benches at the sign-off corners. Every case was run by `signoff sim {CONFIG} BENCH --corner NAME",
        f"--samples 0` in a run folder of its own under {FOLDER}/, on {batch.revision()}.",
        batch.netlists(runs.values()),
        "",
        "## Corners",
        "",
        *corner_rows(CROSSINGS),
        "",
        "The pd edge benches run at tt, slow and fast:",
        "",
        *corner_rows(PD_CORNERS),
        "",
        "## Limits",
        "",
        "V_REF is judged against 460 to 540 mV, the band that the specification allows at every corner. The",
        "other figures are judged against the specification's rows for the same figure, and the overshoot",
        "against the 25 mV target. A figure outside its limit is marked as a miss. The pd_slow wake-up runs from",
        "the last fall of the buffered pd (pdh) through half the supply, and the pd_pulse figures from the",
        f"pulse's falling edge. The pd_pulse bench runs with --at {PULSE}, its own 0.2 µs pulse.",
        "",
        *limits,
        "",
        "## Short benches at the crossings",
        "",
        *short,
        "",
        "## pd edges",
        "",
        *pd,
        "",
        f"## A 0.05 µs runt on pd (pd_pulse with --at {RUNT})",
        "",
        *runt,
        "",
        "## The supply supervisor",
        "",
        "The uvlo bench at the sign-off corners and at every crossing. Its thresholds do not depend on the",
        "corner's supply, because the bench sweeps vdd itself.",
        "",
        *uvlo,
        "",
        "## The supervisor under mismatch",
        "",
        f"The uvlo bench with {SAMPLES} mismatch samples at each cold corner of the low supply (`--samples {SAMPLES}`), where",
        "the release is highest. σ is the samples' standard deviation, and the release must stay under",
        f"{RELEASE_LIMIT:g} V in the greatest sample and at the mean plus three σ.",
        "",
        *spread,
        "",
        "## Runs without a figure",
        "",
    ]
    if table.notes:
        lines += [f"{number}. {text}" for number, text in enumerate(table.notes, 1)]
    else:
        lines.append("Every run printed every figure.")
    lines += ["", f"Runs: {len(runs)}. Missing figures: {table.broken}. Figures outside their limits: {table.missed}.", ""]
    DOC.write_text("\n".join(lines))
    return table


def main():
    runs = {key(run): run for run in batch.run_all(CONFIG, cases(), FOLDER)}
    table = write(runs)
    print(f"{DOC.relative_to(batch.ROOT)}: {len(runs)} runs, {table.broken} figures missing, {table.missed} outside their limits")
    return 1 if table.broken or table.missed else 0


if __name__ == "__main__":
    sys.exit(main())
