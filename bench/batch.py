"""Bench runs through signoff sim, a few at a time, each in a run folder of its own."""

import dataclasses
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 3
TIMEOUT = 1800


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    folder: str
    figures: dict = dataclasses.field(default_factory=dict)  # name: value, or None where signoff saw no number
    fault: str = ""  # why the run gave no figures, or ""
    netlists: str = ""  # what signoff sim says it simulated, such as "Schematic of liaison_ref_amp"
    at: str = ""  # a deck parameter set with --at, such as "t_width=5e-8", or ""


def corners(config):
    """{name: (process, R and C, vdd, temp)} of the corners that one configuration file itself defines, in order."""
    with open(ROOT / config, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    if not entries:
        raise ValueError(f"{config} defines no corner")
    return {entry["name"]: (entry["process"], entry.get("res", "nominal"), entry["vdd"], entry["temp"]) for entry in entries}


def command(config, bench, corner, folder, at=""):
    # signoff sim empties and locks its --out folder, so every run gets a folder of its own
    arguments = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    return arguments + (["--at", at] if at else [])


def parse(bench, corner, folder, output, at=""):
    """The run's figures from signoff sim's line 'BENCH CORNER[ NAME=VALUE]: name=value, ...', or its fault."""
    run = Run(bench, corner, folder, at=at)
    for line in output.splitlines():
        if line.startswith("Not a sign-off. "):
            run.netlists = line.removeprefix("Not a sign-off. ").split("; runs in")[0].strip()

    # signoff prints the --at value in its own number format (5e-08 for 5e-8), so only its name is matched
    setting = rf" {re.escape(at.split('=')[0])}=[^:\s]+" if at else ""
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}{setting}: (.*)")
    lines = [match[1].strip() for match in map(pattern.fullmatch, output.splitlines()) if match]
    if len(lines) != 1:
        tail = " | ".join(line.strip() for line in output.strip().splitlines()[-3:]) or "no output"
        run.fault = f"signoff sim printed {len(lines)} result lines for {bench} at {corner} ({tail})"
        return run

    words = lines[0].split(", ")
    pairs = [re.fullmatch(r"(\w+)=(\S+)", word) for word in words]
    if not all(pairs):
        run.fault = lines[0]
        return run
    for pair in pairs:
        name, value = pair[1], pair[2]
        if value == "none":
            run.figures[name] = None
            continue
        try:
            number = float(value)
        except ValueError:
            run.fault = f"{name} reads {value!r}, not one number"
            run.figures = {}
            return run
        run.figures[name] = number if math.isfinite(number) else None
    return run


def simulate(config, bench, corner, folder, at=""):
    arguments = command(config, bench, corner, folder, at)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        return Run(bench, corner, folder, fault=f"signoff sim ran over {TIMEOUT} s", at=at)
    return parse(bench, corner, folder, result.stdout + result.stderr, at)


def run_all(config, cases, base):
    """Run each (bench, corner) or (bench, corner, at) of cases under base/BENCH.CORNER[.AT], WORKERS at a time, in order."""
    cases = [(case[0], case[1], case[2] if len(case) > 2 else "") for case in cases]
    folders = [f"{base}/{bench}.{corner}" + (f".{at.replace('=', '_')}" if at else "") for bench, corner, at in cases]
    if len(set(folders)) != len(folders):
        raise ValueError("two cases share a run folder")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, config, bench, corner, folder, *([at] if at else []))
                   for (bench, corner, at), folder in zip(cases, folders)]
        runs = []
        for future in futures:
            run = future.result()
            runs.append(run)
            print(f"{run.bench} {run.corner}{' ' + run.at if run.at else ''}: " + (f"FAILED {run.fault}" if run.fault else shown(run.figures)), flush=True)
    return runs


def shown(figures):
    return ", ".join(f"{name}={'none' if value is None else f'{value:.5g}'}" for name, value in figures.items()) or "no figure"


def netlists(runs):
    """One sentence on the netlists that the runs simulated."""
    said = sorted({run.netlists for run in runs if run.netlists})
    if not said:
        return "signoff sim did not say which netlists it simulated."
    return ("signoff sim reported " + " and ".join(f"'{text}'" for text in said)
            + "; a listed cell that it does not name as a schematic is simulated from its extracted layout.")


def revision():
    """The commit that was run, and whether the tree held changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git is not available)"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")
