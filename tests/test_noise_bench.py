import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "bench"

FIGURE = re.compile(r"^(\w+) = (\S+)$")
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def simulate(case, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / case)], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, (line.strip() for line in log.splitlines())) if match}
    return result.returncode, log, figures


def parameters(case):
    line = next(line for line in (CASES / case).read_text().splitlines() if line.startswith(".param "))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


# output noise of a resistor through one pole, written out by hand

def test_noise_of_one_pole(tmp_path):
    p = parameters("noise_rc.sp")
    resistance = p["rn"] * p["ra"] / (p["rn"] + p["ra"])
    pole = 1 / (2 * math.pi * resistance * p["cn"])
    white = 4 * BOLTZMANN * KELVIN * resistance

    def density(f):
        return math.sqrt(white / (1 + (f / pole) ** 2))

    total = math.sqrt(white * pole * (math.atan(1e5 / pole) - math.atan(10 / pole)))
    code, log, figures = simulate("noise_rc.sp", tmp_path)
    assert code == 0, log
    assert figures["noise_uv"] == pytest.approx(total * 1e6, rel=0.01)
    assert figures["noise_10hz_nv"] == pytest.approx(density(10) * 1e9, rel=0.01)
    assert figures["noise_1khz_nv"] == pytest.approx(density(1e3) * 1e9, rel=0.01)
    assert figures["noise_100khz_nv"] == pytest.approx(density(1e5) * 1e9, rel=0.01)


def test_a_silent_output_prints_no_noise(tmp_path):
    code, log, figures = simulate("noise_silent.sp", tmp_path)
    assert code != 0
    assert "Error: no output noise" in log
    assert not {"noise_uv", "noise_10hz_nv", "noise_1khz_nv", "noise_100khz_nv"} & set(figures)


# supply rejection curve of a capacitive coupling

def rejection_db(p, f):
    s = 2j * np.pi * f
    into = 1 / p["ra"] + s * p["ca"]
    return -20 * np.log10(np.abs(into / (into + 1 / p["rb"])))


def test_rejection_points_and_curve(tmp_path):
    p = parameters("psrr_curve_rc.sp")
    code, log, figures = simulate("psrr_curve_rc.sp", tmp_path)
    assert code == 0, log
    for name, frequency in [("psrr_1khz_db", 1e3), ("psrr_100khz_db", 1e5), ("psrr_1mhz_db", 1e6), ("psrr_10mhz_db", 1e7)]:
        assert figures[name] == pytest.approx(rejection_db(p, frequency), abs=0.01)

    rows = (tmp_path / "psrr_curve.txt").read_text().split("\n")
    assert rows[0].split() == ["frequency", "rejection_db"]
    curve = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    assert curve.shape == (141, 2)
    assert curve[0, 0] == pytest.approx(1) and curve[-1, 0] == pytest.approx(1e7)
    assert curve[:, 1] == pytest.approx(rejection_db(p, curve[:, 0]), abs=0.01)


def test_no_reference_node_prints_no_rejection(tmp_path):
    code, log, figures = simulate("psrr_curve_no_vref.sp", tmp_path)
    assert code != 0
    assert "Error: no supply rejection" in log
    assert not any(name.startswith("psrr_") for name in figures)
    assert not (tmp_path / "psrr_curve.txt").exists()


# every deck takes the shared conditions, and none holds a .if, which loses the kit's parameters

@pytest.mark.parametrize("deck", sorted(path.name for path in BENCH.glob("*.sp")))
def test_decks_use_the_conditions(deck):
    text = (BENCH / deck).read_text()
    assert re.search(r"(?m)^\.include conditions\.inc$", text)
    assert not re.search(r"(?im)^\.(if|elseif|else|endif)\b", text)
    assert not re.search(r"(?im)^(xcap|xgate|rpd|vpd)\s", text)


def test_conditions_hold_no_if_and_no_vdd():
    text = (BENCH / "conditions.inc").read_text()
    assert not re.search(r"(?im)^\.(if|elseif|else|endif)\b", text)
    assert not re.search(r"(?im)^\.param\s.*\bvdd\s*=", text)
