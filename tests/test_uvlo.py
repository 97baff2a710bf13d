import importlib.util
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "measure.py"

CASES = Path(tempfile.mkdtemp(prefix="liaison_uvlo_"))
subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_uvlo_waves.py"), str(CASES)], check=True)


def run(case, folder=None):
    result = subprocess.run([sys.executable, str(SCRIPT), "uvlo", "--dir", str(folder or CASES / case)],
                            capture_output=True, text=True, cwd=ROOT)
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        found[name] = float(value)
    return result.returncode, found, result.stderr


def test_known_thresholds_response_and_hold():
    code, found, error = run("good")
    assert code == 0, error
    assert found["release_v"] == pytest.approx(1.2, abs=2e-3)
    assert found["assert_v"] == pytest.approx(1.1, abs=2e-3)
    assert found["hysteresis_mv"] == pytest.approx(100, abs=3)
    assert found["response_us"] == pytest.approx(0.15, abs=0.03)
    assert found["hold_us"] == pytest.approx(1.4, abs=0.03)


def test_response_and_hold_are_not_swapped():
    code, found, error = run("slow_response")
    assert code == 0, error
    assert found["response_us"] == pytest.approx(0.3, abs=0.03)
    assert found["hold_us"] == pytest.approx(0.7, abs=0.03)


@pytest.mark.parametrize("case, message", [
    ("never_released", "never falls"),
    ("asserts_above_release", "not below its release"),
    ("released_early", "before the supply is back"),
    ("missing_sample", "missing sample"),
])
def test_bad_runs_give_no_figure(case, message):
    code, found, error = run(case)
    assert code == 1 and not found
    assert message in error


def test_missing_marks_fail(tmp_path):
    for name in ("sweep.txt", "step.txt"):
        shutil.copy(CASES / "good" / name, tmp_path / name)
    (tmp_path / "marks.txt").write_text("sweep_top 1.8e-4\nfall_start 2e-4\n")
    code, found, error = run(None, tmp_path)
    assert code == 1 and not found
    assert "no mark step_fall, step_rise" in error


def test_missing_pd_column_fails(tmp_path):
    shutil.copy(CASES / "good" / "sweep.txt", tmp_path / "sweep.txt")
    shutil.copy(CASES / "good" / "sweep.txt", tmp_path / "step.txt")
    shutil.copy(CASES / "good" / "marks.txt", tmp_path / "marks.txt")
    code, found, error = run(None, tmp_path)
    assert code == 1 and not found
    assert "no column v(xref.xsplit.pdh)" in error
