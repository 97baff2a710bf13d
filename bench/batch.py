"""Bench runs through signoff sim, a few at a time, each in a run folder of its own."""

import dataclasses
import itertools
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
    at: str = ""  # deck parameters set with --at, such as "t_width=5e-8" or "dip=0.6 dip_hold=2e-05", or ""
    sample_count: int = 0  # mismatch samples asked for, 0 for a nominal run
    samples: list = dataclasses.field(default_factory=list)  # the post script's figures of each sample that ran


def corners(config):
    """{name: (process, R and C, vdd, temp)} of the corners that one configuration file itself defines, in order."""
    with open(ROOT / config, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    if not entries:
        raise ValueError(f"{config} defines no corner")
    return {entry["name"]: (entry["process"], entry.get("res", "nominal"), entry["vdd"], entry["temp"]) for entry in entries}


def settings(at):
    """[(name, [value, ...])] of a case's settings: words NAME=VALUE, or NAME=V1,V2,... to sweep, one word a name."""
    found = []
    for word in at.split():
        name, equals, values = word.partition("=")
        if not (name and equals and all(values.split(","))):
            raise ValueError(f"a setting reads NAME=VALUE or NAME=V1,V2,..., not {word!r}")
        found.append((name, values.split(",")))
    if len({name for name, _ in found}) != len(found):
        raise ValueError(f"a name is set twice in {at!r}")
    return found


def points(at):
    """The setting of every run that a case makes: each combination of its values, as 'NAME=VALUE ...'."""
    found = settings(at)
    combinations = itertools.product(*(values for _, values in found))
    return [" ".join(f"{name}={value}" for (name, _), value in zip(found, values)) for values in combinations]


def command(config, bench, corner, folder, at="", samples=0):
    # signoff sim empties and locks its --out folder, so every case gets a folder of its own
    arguments = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", "1", "--out", folder]
    return arguments + [part for word in at.split() for part in ("--at", word)]


def read_samples(folder, bench, corner, count):
    """The figures that a bench's post script printed in each of count mismatch samples, as a list of dicts."""
    found = []
    for number in range(1, count + 1):
        path = ROOT / folder / "spec" / bench / f"{corner}_sample_{number}" / "post.log"
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        figures = {}
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if not match:
                raise ValueError(f"{path}: not a 'name = number' line: {line.strip()!r}")
            value = float(match[2])
            if not math.isfinite(value):
                raise ValueError(f"{path}: not a finite number: {line.strip()!r}")
            figures[match[1]] = value
        if not figures:
            raise ValueError(f"{path}: no figure")
        found.append(figures)
    return found


def statistics(values):
    """Mean, sample standard deviation, least and greatest of at least two values."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} values, too few for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def same_setting(printed, at):
    """Whether signoff's printed ' name=value' words name exactly the point at, numbers compared as numbers."""
    wanted = {name.lower(): value for name, (value,) in settings(at)}
    found = dict(word.split("=", 1) for word in printed.split())
    if found.keys() != wanted.keys():
        return False
    for name, value in wanted.items():
        try:
            if not math.isclose(float(found[name]), float(value), rel_tol=1e-9, abs_tol=1e-30):
                return False
        except ValueError:
            if found[name] != value:
                return False
    return True


def parse(bench, corner, folder, output, at=""):
    """The run's figures from signoff sim's line 'BENCH CORNER[ NAME=VALUE ...]: name=value, ...', or its fault."""
    run = Run(bench, corner, folder, at=at)
    for line in output.splitlines():
        if line.startswith("Not a sign-off. "):
            run.netlists = line.removeprefix("Not a sign-off. ").split("; runs in")[0].strip()

    # signoff prints the settings sorted by name, in its own number format (5e-08 for 5e-8, 0.0 for 0)
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}((?: [\w.+-]+=[^:\s]+)*): (.*)")
    lines = [match[2].strip() for match in map(pattern.fullmatch, output.splitlines()) if match and same_setting(match[1], at)]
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


def simulate(config, bench, corner, folder, at="", samples=0):
    """The runs of one signoff sim call, one for each point of its settings, each run on one core.

    With samples, the call runs the nominal case and that many mismatch samples one after another, and the
    run keeps each sample's figures; a setting that sweeps cannot be combined with samples.
    """
    if samples and len(points(at)) > 1:
        raise ValueError("mismatch samples are run at one point of the settings only")
    arguments = command(config, bench, corner, folder, at, samples)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    wanted = points(at)
    timeout = TIMEOUT * len(wanted) * (1 + samples)
    try:
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        runs = [Run(bench, corner, folder, fault=f"signoff sim ran over {timeout} s", at=point) for point in wanted]
    else:
        runs = [parse(bench, corner, folder, result.stdout + result.stderr, point) for point in wanted]
    if samples:
        runs[0].sample_count = samples
        if not runs[0].fault:
            try:
                runs[0].samples = read_samples(folder, bench, corner, samples)
            except ValueError as error:
                runs[0].fault, runs[0].figures = str(error), {}
    return runs


def case_folder(base, bench, corner, at, samples=0):
    """base/BENCH.CORNER, then .NAME_VALUE for each setting, or .NAME for one that sweeps, and .samplesN with samples."""
    return (f"{base}/{bench}.{corner}" + "".join(f".{name}" if len(values) > 1 else f".{name}_{values[0]}" for name, values in settings(at))
            + (f".samples{samples}" if samples else ""))


def run_all(config, cases, base, workers=WORKERS):
    """Run each (bench, corner), (bench, corner, at) or (bench, corner, at, samples) of cases in a folder of its own
    under base, workers calls at a time.

    The runs come back in the order of the cases, and a case whose settings sweep gives one run for each point.
    """
    cases = [(case[0], case[1], case[2] if len(case) > 2 else "", case[3] if len(case) > 3 else 0) for case in cases]
    folders = [case_folder(base, *case) for case in cases]
    if len(set(folders)) != len(folders):
        raise ValueError("two cases share a run folder")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, config, bench, corner, folder, **({"at": at} if at else {}), **({"samples": samples} if samples else {}))
                   for (bench, corner, at, samples), folder in zip(cases, folders)]
        runs = []
        for future in futures:
            for run in future.result():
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
