#!/usr/bin/env python3
"""Plot V_REF against temperature, supply rejection and the wake-up at tt, slow and fast, and V_REF at three trim codes at tt, from signoff sim runs; writes PNGs to doc/."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import ngspice  # noqa: E402

CONFIG = "signoff/liaison_ref.toml"
CORNERS = ["tt", "slow", "fast"]
CELLS = ["liaison_ref_core", "liaison_ref_amp", "liaison_ref_startup", "liaison_ref_pd"]
FOLDER = ROOT / "build" / "plots"

# benches and their extra arguments; the temperature curves are all taken at 1.8 V, as the model's are
BENCHES = {"tc": ["--at", "vdd=1.8"], "psrr_curve": [], "wake": [], "model": [], "trim": []}

# the trim bench runs at tt alone, and three of its codes are drawn
BENCH_CORNERS = {"trim": ["tt"]}
TRIM_CODES = [0, 8, 15]

# each run's files, relative to its spec/BENCH/POINT folder
FILES = {"tc": ["tc.txt"], "psrr_curve": ["psrr_curve.txt"], "wake": ["wake.txt", "marks.txt"],
         "model": ["vref_transistors.txt", "vref_model.txt"], "trim": [f"vref_{code}.txt" for code in TRIM_CODES]}

SIZE, DPI = (8, 5), 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


class Run:
    def __init__(self, bench, corner):
        self.bench, self.corner = bench, corner
        self.folder = FOLDER / f"{bench}_{corner}"
        self.log = FOLDER / f"{bench}_{corner}.log"
        self.fault = ""
        self.files = {}
        self.schematic = set()

    def describe(self):
        return f"{self.bench} at {self.corner}"


def simulate(bench, corner):
    run = Run(bench, corner)
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                 "--out", str(run.folder.relative_to(ROOT)), *BENCHES[bench]]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = done.stdout + done.stderr
    FOLDER.mkdir(parents=True, exist_ok=True)
    run.log.write_text(output)
    if said := re.search(r"(?m)^Not a sign-off\. Schematic of (.*?); runs in", output):
        run.schematic = set(said[1].split(", "))

    # one point folder under spec/BENCH, holding every file the plot needs
    points = sorted((run.folder / "spec" / bench).glob("*")) if (run.folder / "spec" / bench).is_dir() else []
    tail = " | ".join(output.strip().splitlines()[-2:]) or "no output"
    if done.returncode or len(points) != 1:
        run.fault = f"signoff sim exited {done.returncode} with {len(points)} run folders ({tail})"
        return run
    missing = [name for name in FILES[bench] if not (points[0] / name).is_file()]
    if missing:
        run.fault = f"the run wrote no {', '.join(missing)} ({tail})"
        return run
    run.files = {name: points[0] / name for name in FILES[bench]}
    return run


def netlists(runs):
    """Which cells the runs simulated from their layouts, from what signoff sim reported."""
    said = [run for run in runs if not run.fault]
    if not said:
        return "no run"
    extracted = sorted(set(CELLS) - set.union(*(run.schematic for run in said)))
    names = [name.removeprefix("liaison_ref_").replace("amp", "amplifier") for name in extracted]
    return ("extracted " + " and ".join(names)) if names else "schematics"


def release_time(path):
    found = re.findall(r"(?m)^release (\S+)\s*$", Path(path).read_text())
    if len(found) != 1:
        raise ngspice.SimulationError(f"{path}: no single release time")
    return float(found[0])


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, axes, name):
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)
    print(f"doc/{name}")


def temperature_plot(runs):
    figure, axes = new_axes()
    for corner in CORNERS:
        transistors = runs[("tc", corner)]
        if not transistors.fault:
            temperature, vref = ngspice.read_columns(transistors.files["tc.txt"], 2)
            axes.plot(temperature, [1e3 * value for value in vref], color=COLOURS[corner], label=f"{corner}, transistors")
        model = runs[("model", corner)]
        if not model.fault:
            temperature, vref = ngspice.read_columns(model.files["vref_model.txt"], 2)
            axes.plot(temperature, [1e3 * value for value in vref], color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    missing = [corner for corner in CORNERS if runs[("model", corner)].fault]
    source = f"tc bench ({netlists([runs[('tc', corner)] for corner in CORNERS])}) and model bench"
    axes.set_title(f"V_REF at 1.8 V\n{source}" + (f"; no model run at {', '.join(missing)}" if missing else ""), fontsize=10)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("V_REF (mV)")
    save(figure, axes, "vref_temperature.png")


def rejection_plot(runs):
    figure, axes = new_axes()
    for corner in CORNERS:
        run = runs[("psrr_curve", corner)]
        if not run.fault:
            frequency, rejection = ngspice.read_columns(run.files["psrr_curve.txt"], 2)
            axes.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
    axes.set_title("Supply rejection of V_REF, each corner at its own supply and temperature\n"
                   f"psrr_curve bench ({netlists([runs[('psrr_curve', c)] for c in CORNERS])})", fontsize=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    save(figure, axes, "psrr_frequency.png")


def wake_plot(runs):
    figure, axes = new_axes()
    for corner in CORNERS:
        run = runs[("wake", corner)]
        if not run.fault:
            release = release_time(run.files["marks.txt"])
            time, vref, _ = ngspice.read_columns(run.files["wake.txt"], 3)
            axes.plot([1e6 * (value - release) for value in time], [1e3 * value for value in vref], color=COLOURS[corner], label=corner)
    axes.set_xlim(-2, 15)
    axes.set_title("Wake-up from pd release, each corner at its own supply and temperature\n"
                   f"wake bench ({netlists([runs[('wake', c)] for c in CORNERS])})", fontsize=10)
    axes.set_xlabel("time from pd release (µs)")
    axes.set_ylabel("V_REF (mV)")
    save(figure, axes, "wake.png")


def trim_plot(runs):
    figure, axes = new_axes()
    run = runs[("trim", "tt")]
    if not run.fault:
        for code, style in zip(TRIM_CODES, ["--", "-", ":"]):
            temperature, vref = ngspice.read_columns(run.files[f"vref_{code}.txt"], 2)
            axes.plot(temperature, [1e3 * value for value in vref], color=COLOURS["tt"], linestyle=style,
                      label=f"code {code} (trim[3:0] = {code:04b})")
    axes.set_title(f"V_REF at 1.8 V at three trim codes, tt\ntrim bench ({netlists([run])})", fontsize=10)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("V_REF (mV)")
    save(figure, axes, "vref_trim.png")


def main():
    cases = [(bench, corner) for bench in BENCHES for corner in BENCH_CORNERS.get(bench, CORNERS)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {(run.bench, run.corner): run for run in pool.map(lambda case: simulate(*case), cases)}
    for (bench, corner), run in runs.items():
        print(f"{run.describe()}: {'FAILED ' + run.fault if run.fault else 'ok'} (log {run.log.relative_to(ROOT)})")

    temperature_plot(runs)
    rejection_plot(runs)
    wake_plot(runs)
    trim_plot(runs)

    failed = [run for run in runs.values() if run.fault]
    for run in failed:
        print(f"plot_curves: the {run.describe()} run failed, so its curve is missing: {run.fault}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
