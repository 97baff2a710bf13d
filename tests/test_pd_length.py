import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import batch  # noqa: E402
import pd_length  # noqa: E402

PULSE = {"wake_us": 5.5, "overshoot_mv": 2.5, "held_us": 1.25}
STATE = {"power_down_us": 1.0, **{figure: 0.5 for figure, *_ in pd_length.NODES}}
COMMAND = "PD_LENGTH_WORKERS=5 python3 bench/pd_length.py --section lengths_before 'Before the fix'"


def made_up_runs(changes=None):
    """A run for every point of the sweep, inside its limits, with changes[(bench, corner, at)] as its figures or fault."""
    runs = []
    for bench, corner, at in pd_length.cases():
        for point in batch.points(at):
            run = batch.Run(bench, corner, batch.case_folder(pd_length.FOLDER, bench, corner, at),
                            dict(PULSE if bench == "pd_pulse" else STATE), at=point)
            change = (changes or {}).get((bench, corner, point))
            if isinstance(change, str):
                run.fault, run.figures = change, {}
            elif change is not None:
                run.figures = {**run.figures, **change}
            runs.append(run)
    return runs


def row(lines, heading, first):
    start = next(number for number, line in enumerate(lines) if line.startswith(f"### {heading}"))
    return next(line for line in lines[start:] if line.startswith(f"| {first} |"))


def test_the_sweep_covers_every_case():
    assert [pd_length.length(width) for width in pd_length.WIDTHS] == [
        "1 ns", "2 ns", "5 ns", "10 ns", "50 ns", "300 ns", "1 µs", "3 µs", "10 µs", "30 µs", "100 µs"]
    assert list(pd_length.CORNERS)[:3] == ["tt", "slow", "fast"] and pd_length.STATE_CORNER in pd_length.CORNERS
    runs = made_up_runs()
    assert len(runs) == 2 + 11 * len(pd_length.CORNERS)
    assert len({(run.bench, run.corner, run.at) for run in runs}) == len(runs)


def test_known_tables():
    runs = made_up_runs({("pd_pulse", "slow", "t_width=3e-07"): {"overshoot_mv": 31.25},
                         ("pd_state", pd_length.STATE_CORNER, "t_width=0.003"): {"m_v": 1.625, "power_down_us": 3001.0}})
    lines, sheet = pd_length.section("lengths_before", "Before the fix", runs, COMMAND, "commit 1234abc")
    assert lines[0] == "<!-- section lengths_before -->" and lines[-1] == "<!-- end of section lengths_before -->"
    assert row(lines, "Overshoot", "slow") == "| slow | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 | **31.25** | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 |"
    assert row(lines, "Buffered pd held", "tt") == "| tt | " + " | ".join(["1.25 / 5.5"] * 11) + " |"
    assert row(lines, "Node voltages", "m (mirror gate)").endswith("| 0.500 | 1.625 |")
    assert row(lines, "Node voltages", "power-down, pdh high").endswith("| 1 µs | 3001 µs |")
    assert "The shortest pulse, 1 ns, asserted the buffer at every corner and crossing." in lines
    assert sheet.missed == {("pd_pulse", "slow", "t_width=3e-07")} and sheet.broken == set()


@pytest.mark.parametrize("ignored, expected", [(["1e-09", "2e-09"], "5 ns"), (["2e-09", "1e-09"], "5 ns"), (["1e-09"], "2 ns")])
def test_shortest_asserting_pulse_in_any_order(ignored, expected):
    runs = made_up_runs({("pd_pulse", "fast", f"t_width={width}"): {"held_us": 0.0} for width in ignored})
    lines, _ = pd_length.section("lengths_before", "Before the fix", runs, COMMAND, "commit 1234abc")
    assert f"The shortest pulse that asserted the buffer was longer than 1 ns at fast ({expected})." in lines


def test_a_run_without_figures_is_noted():
    runs = made_up_runs({("pd_pulse", "tt", "t_width=1e-05"): "ngspice: timestep too small",
                         ("pd_state", pd_length.STATE_CORNER, "t_width=1e-08"): {"nb_v": None}})
    lines, sheet = pd_length.section("lengths_before", "Before the fix", runs, COMMAND, "commit 1234abc")
    assert row(lines, "Overshoot", "tt").split(" | ")[9] == "failed (2)"
    assert row(lines, "Node voltages", "nb").split(" | ")[3].startswith("no figure (1)")
    assert len(sheet.broken) == 2
    assert any("timestep too small" in line for line in lines)


def test_a_garbled_document_fails_before_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(pd_length.brownout, "DOC", tmp_path / "brownout.md")
    (tmp_path / "brownout.md").write_text("not the generated document\n")
    monkeypatch.setattr(pd_length.batch, "run_all", lambda *args: pytest.fail("the sweep ran"))
    assert pd_length.main(["--section", "lengths_before", "Before the fix"]) == 2
