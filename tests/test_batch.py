import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import batch  # noqa: E402
import crossings  # noqa: E402
import spread  # noqa: E402

FOLDER = "build/test/op.tt"


# signoff sim's result line

def test_figures_of_a_run():
    output = "op tt: idd_end=-1.2329e-05, vref_mv=499.18\nrow vref, met on the schematic: 499.18 mV\n"
    run = batch.parse("op", "tt", FOLDER, output)
    assert run.fault == ""
    assert run.figures == {"idd_end": pytest.approx(-1.2329e-05), "vref_mv": pytest.approx(499.18)}


def test_netlists_that_signoff_simulated():
    output = ("spread tt: vref_mv=502.36\n"
              "Not a sign-off. Schematic of liaison_ref_amp, liaison_ref_startup; runs in build/spread/spread.tt/spec\n")
    run = batch.parse("spread", "tt", FOLDER, output)
    assert run.netlists == "Schematic of liaison_ref_amp, liaison_ref_startup"
    assert "'Schematic of liaison_ref_amp, liaison_ref_startup'" in batch.netlists([run, run])
    assert "did not say" in batch.netlists([batch.parse("spread", "tt", FOLDER, "spread tt: vref_mv=502.36\n")])


def test_a_figure_with_no_number_is_kept_as_none():
    run = batch.parse("loop", "slow", FOLDER, "loop slow: pm_deg=none, ugf_khz=98.1\n")
    assert run.fault == "" and run.figures == {"pm_deg": None, "ugf_khz": pytest.approx(98.1)}


@pytest.mark.parametrize("output, words", [
    ("wake tt: the post of bench wake exited with 1: measure.py wake: the last 5 us move 284.3 mV peak to peak\n", "exited with 1"),
    ("wake tt: no line 'name = number' was printed\n", "no line"),
    ("SIGNOFF ERROR: there is no corner sf_cold\n", "0 result lines"),
    ("", "no output"),
    ("wake tt: wake_us=7.5\nwake tt: wake_us=7.6\n", "2 result lines"),
    ("wake tt: wake_us=7.5..7.6(sigma 0.07)\n", "7.5..7.6"),
    ("wake tt: wake_us=7.5..7.6\n", "not one number"),
    ("wake fast: wake_us=7.5\n", "0 result lines"),
])
def test_a_run_without_figures_is_a_fault(output, words):
    run = batch.parse("wake", "tt", FOLDER, output)
    assert words in run.fault
    assert run.figures == {}


def test_a_run_with_a_deck_setting():
    output = ("pd_pulse tt: wake_us=6.1\n"
              "pd_pulse tt t_width=5e-08: wake_us=6.46, overshoot_mv=21.6\n")
    run = batch.parse("pd_pulse", "tt", FOLDER, output, "t_width=5e-8")
    assert run.fault == "" and run.at == "t_width=5e-8"
    assert run.figures == {"wake_us": pytest.approx(6.46), "overshoot_mv": pytest.approx(21.6)}
    assert batch.parse("pd_pulse", "tt", FOLDER, output).figures == {"wake_us": pytest.approx(6.1)}
    assert "0 result lines" in batch.parse("pd_pulse", "tt", FOLDER, "pd_pulse tt: wake_us=6.1\n", "t_width=5e-8").fault
    arguments = batch.command("bench/crossings.toml", "pd_pulse", "tt", FOLDER, "t_width=5e-8")
    assert arguments[-2:] == ["--at", "t_width=5e-8"]
    assert "--at" not in batch.command("bench/crossings.toml", "pd_pulse", "tt", FOLDER)


def test_each_run_has_a_folder_of_its_own():
    arguments = batch.command("bench/crossings.toml", "wake", "sf_low_cold", "build/crossings/wake.sf_low_cold")
    assert arguments[arguments.index("--out") + 1] == "build/crossings/wake.sf_low_cold"
    assert arguments[arguments.index("-j") + 1] == "1"
    assert arguments[arguments.index("--samples") + 1] == "0"
    with pytest.raises(ValueError, match="share"):
        batch.run_all("bench/crossings.toml", [("op", "tt"), ("op", "tt")], "build/test")


def test_at_most_three_runs_at_once(monkeypatch):
    lock, running, most, folders = threading.Lock(), [0], [0], []

    def simulate(config, bench, corner, folder):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            folders.append(folder)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return [batch.Run(bench, corner, folder, {"vref_mv": 500.0})]

    monkeypatch.setattr(batch, "simulate", simulate)
    cases = [(bench, corner) for bench in ("op", "wake") for corner in ("tt", "slow", "fast", "sf_low_cold")]
    runs = batch.run_all("bench/crossings.toml", cases, "build/test")
    assert most[0] == 3
    assert [(run.bench, run.corner) for run in runs] == cases
    assert len(set(folders)) == len(cases)


def test_corners_of_the_configurations():
    assert len(crossings.CROSSINGS) == 21
    assert crossings.CROSSINGS["sf_low_cold_1v98"] == ("sf", "low", 1.98, -40)
    assert crossings.CROSSINGS["ff_high_cold"] == ("ff", "high", 1.4, -40)
    assert crossings.CROSSINGS["ff_low_cold"] == ("ff", "low", 1.4, -40)
    assert crossings.CROSSINGS["sf_high_hot"] == ("sf", "high", 1.4, 125)
    assert crossings.CROSSINGS["ss_low_cold"] == ("ss", "low", 1.4, -40)
    assert crossings.CROSSINGS["ff_low_hot"] == ("ff", "low", 1.4, 125)
    assert list(crossings.PD_CORNERS) == ["tt", "slow", "fast"]
    assert list(spread.CASES) == ["tt", "tt_low", "tt_high", "ss_nominal", "ff_nominal", "sf_nominal", "fs_nominal"]
    assert len(crossings.cases()) == 21 * 5 + 3 * 2 + 3 + 24 + 8
    assert ("uvlo", "ff_high_cold", "", 30) in crossings.cases() and len(crossings.SPREAD_CORNERS) == 8
    assert ("uvlo", "ss_high_hot") in crossings.cases() and ("uvlo", "tt") in crossings.cases()
    assert ("pd_pulse", "slow", "t_width=5e-8") in crossings.cases()
    assert ("pd_pulse", "slow", "t_width=2e-7") in crossings.cases() and ("pd_pulse", "slow") not in crossings.cases()


# doc/crossings.md

UVLO_FIGURES = {"release_v": 1.1, "assert_v": 1.0, "hysteresis_mv": 80.0, "response_us": 0.1, "hold_us": 1.4}


def crossing_runs():
    """A run for every case, each printing its figures inside their limits; samples spread the release by 1 mV steps."""
    runs = {}
    for bench, corner, *rest in crossings.cases():
        figures = {figure: 1.0 for name, figure, *_ in crossings.SHORT + crossings.PD if name == bench}
        figures |= {"vref_mv": 500.0, "pm_deg": 60.0, "psrr_db": 50.0, "ipd_ua": 0.01}
        if bench == "uvlo":
            figures = dict(UVLO_FIGURES)
        samples = [{**UVLO_FIGURES, "release_v": 1.1 + 0.001 * number} for number in range(rest[1])] if len(rest) > 1 else []
        run = batch.Run(bench, corner, f"build/crossings/{bench}.{corner}", figures, at=rest[0] if rest else "",
                        sample_count=len(samples), samples=samples)
        runs[crossings.key(run)] = run
    return runs


def spread_row(runs, corner):
    table = crossings.Table()
    line = next(line for line in crossings.spread_rows(table, runs) if line.startswith(f"| {corner} |"))
    return line, table


def test_release_spread_known_answer():
    runs = crossing_runs()
    # 1.1 V to 1.129 V in 1 mV steps: mean 1.1145 V, sigma sqrt(30 * 31 / 12) mV
    line, table = spread_row(runs, "ff_high_cold")
    assert line == "| ff_high_cold | 30 | 1.1145 | 8.8 | 1.1000 | 1.1290 | 1.1409 | 80.0 |"
    assert table.missed == 0 and table.broken == 0


@pytest.mark.parametrize("releases, misses", [
    ([1.29] * 29 + [1.35], 2),          # the greatest sample over, and three sigma with it
    ([1.2, 1.299] * 15, 1),             # every sample under, mean + 3 sigma over
    ([1.299, 1.2] * 15, 1),             # the same in the other order
    ([1.2, 1.21] * 15, 0),
])
def test_release_spread_is_judged_on_the_greatest_and_three_sigma(releases, misses):
    runs = crossing_runs()
    runs["uvlo", "slow", "samples"].samples = [{**UVLO_FIGURES, "release_v": value} for value in releases]
    line, table = spread_row(runs, "slow")
    assert table.missed == misses and line.count("miss") == misses


def test_release_spread_without_samples_is_noted():
    runs = crossing_runs()
    runs["uvlo", "slow", "samples"].samples = runs["uvlo", "slow", "samples"].samples[:29]
    runs["uvlo", "fs_low_cold", "samples"].samples[3] = {"assert_v": 1.0}
    table = crossings.Table()
    lines = crossings.spread_rows(table, runs)
    assert table.broken == 2
    assert "29 samples, not 30" in table.notes[0] and "release_v" in table.notes[1]
    assert sum("failed (" in line or "no figure (" in line for line in lines) == 2


def test_a_failed_sample_run_keeps_its_own_key():
    runs = crossing_runs()
    failed = batch.Run("uvlo", "slow", "build/crossings/uvlo.slow.samples30", fault="signoff sim ran over 55800 s", sample_count=30)
    assert crossings.key(failed) == ("uvlo", "slow", "samples") != crossings.key(runs["uvlo", "slow"])
    runs[crossings.key(failed)] = failed
    line, table = spread_row(runs, "slow")
    assert "failed (1)" in line and "ran over" in table.notes[0] and table.broken == 1


def test_samples_read_from_the_post_logs(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "ROOT", tmp_path)
    for number, release in ((1, "1.2"), (2, "1.25")):
        folder = tmp_path / "run" / "spec" / "uvlo" / f"ff_high_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"release_v = {release}\nhold_us = 1.5\n")
    assert batch.read_samples("run", "uvlo", "ff_high_cold", 2) == [{"release_v": 1.2, "hold_us": 1.5}, {"release_v": 1.25, "hold_us": 1.5}]
    with pytest.raises(ValueError, match="no such file"):
        batch.read_samples("run", "uvlo", "ff_high_cold", 3)
    (tmp_path / "run" / "spec" / "uvlo" / "ff_high_cold_sample_2" / "post.log").write_text("release_v = 1.25\nmeasure.py uvlo: oops\n")
    with pytest.raises(ValueError, match="not a 'name = number' line"):
        batch.read_samples("run", "uvlo", "ff_high_cold", 2)


def test_statistics_and_samples_with_a_sweep():
    mean, sigma, least, greatest = batch.statistics([1.0, 3.0, 2.0])
    assert (mean, sigma, least, greatest) == (2.0, 1.0, 1.0, 3.0)
    with pytest.raises(ValueError):
        batch.statistics([1.0])
    with pytest.raises(ValueError, match="one point"):
        batch.simulate("bench/crossings.toml", "pd_pulse", "tt", FOLDER, "t_width=1e-9,2e-9", 30)
    assert batch.command("bench/crossings.toml", "uvlo", "slow", FOLDER, "", 30)[6:8] == ["--samples", "30"]
    assert batch.case_folder("build/crossings", "uvlo", "slow", "", 30) == "build/crossings/uvlo.slow.samples30"


@pytest.mark.parametrize("value, shown", [(459.9, "**459.9 miss**"), (460.0, "460"), (540.0, "540"), (540.1, "**540.1 miss**")])
def test_vref_is_judged_against_460_to_540(value, shown):
    table = crossings.Table()
    run = batch.Run("op", "sf_low_cold", FOLDER, {"vref_mv": value})
    assert table.cell(run, "vref_mv", 460, 540) == shown
    assert table.missed == ("miss" in shown)


def test_crossings_document_keeps_every_case(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.md")
    runs = crossing_runs()
    runs["op", "sf_high_hot"].figures = {"vref_mv": 455.2}
    runs["wake", "fs_low_cold"].fault = "the post of bench wake exited with 1"
    runs["wake", "fs_low_cold"].figures = {}
    runs["loop", "ff_low_hot"].figures = {"pm_deg": None, "ugf_khz": 80.0}
    runs["pd_pulse", "slow", crossings.PULSE].figures = {"wake_us": 3.0}
    runs["pd_pulse", "fast", crossings.RUNT].figures = {"wake_us": 3.0, "overshoot_mv": 31.0}
    runs["uvlo", "ff_low_cold"].figures["release_v"] = 1.31

    table = crossings.write(runs)
    text = (tmp_path / "crossings.md").read_text()

    lines = text.splitlines()
    assert "bench/crossings.py" in lines[0]
    assert table.missed == 3 and table.broken == 4
    assert "**1.31 miss**" in text

    # each corner's figures are the last row that names it before the runt table, after the table of corners
    runt = next(number for number, line in enumerate(lines) if line.startswith("## A 0.05 µs runt"))
    supervisor = next(number for number, line in enumerate(lines) if line.startswith("## The supply supervisor"))

    def row(corner):
        return [line for line in lines[:runt] if line.startswith(f"| {corner} |")][-1]

    assert [line for line in lines[runt:supervisor] if line.startswith("| fast |")] == ["| fast | 3 | **31 miss** |"]
    mismatch = next(number for number, line in enumerate(lines) if line.startswith("## The supervisor under mismatch"))
    assert [line for line in lines[supervisor:mismatch] if line.startswith("| ff_low_cold |")] == ["| ff_low_cold | **1.31 miss** | 1 | 80 | 0.1 | 1.4 |"]

    assert "**455.2 miss**" in row("sf_high_hot")
    assert row("fs_low_cold").count("failed (") == 2
    assert "no value (" in row("ff_low_hot")
    assert "no figure (" in row("slow")
    assert "miss" not in row("tt") and "(" not in row("tt")
    assert "exited with 1" in text and "printed no overshoot_mv" in text
    for corner in [*crossings.CROSSINGS, *crossings.PD_CORNERS]:
        assert any(line.startswith(f"| {corner} |") for line in lines)


# doc/spread.md

def spread_runs(**values):
    tt = {"idd_ua": 12.33, "vgs5_mv": 550.5, "dvgs_mv": 132.3, "vref_mv": 499.2}
    runs = {corner: batch.Run("spread", corner, f"build/spread/spread.{corner}", dict(tt)) for corner in spread.CASES}
    for corner, figures in values.items():
        runs[corner].figures = figures
    return runs


def test_spread_gives_differences_from_tt(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "DOC", tmp_path / "spread.md")
    runs = spread_runs(tt_low={"idd_ua": 14.81, "vgs5_mv": 565.5, "dvgs_mv": 138.3, "vref_mv": 516.1},
                       sf_nominal={"idd_ua": 12.0, "vgs5_mv": 520.5, "dvgs_mv": 129.9, "vref_mv": 478.5})
    assert spread.write(runs) == 0
    lines = (tmp_path / "spread.md").read_text().splitlines()
    assert "bench/spread.py" in lines[0]
    assert next(line for line in lines if "| tt |" in line).endswith("| 12.33 | 550.50 | 132.30 | 499.20 |")
    assert next(line for line in lines if "| tt_low |" in line).endswith("| +2.48 | +15.00 | +6.00 | +16.90 |")
    assert next(line for line in lines if "| sf_nominal |" in line).endswith("| -0.33 | -30.00 | -2.40 | -20.70 |")


def test_spread_without_tt_shows_no_difference(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "DOC", tmp_path / "spread.md")
    runs = spread_runs()
    runs["tt"].fault = "the post of bench spread exited with 1"
    runs["tt"].figures = {}
    runs["ff_nominal"].figures = {"idd_ua": 12.0, "vgs5_mv": 530.0, "vref_mv": 480.0}
    assert spread.write(runs) == 4 + 6 * 4
    text = (tmp_path / "spread.md").read_text()
    assert "exited with 1" in text and "no number for dvgs_mv" in text
    assert "no tt value" in next(line for line in text.splitlines() if "| ss_nominal |" in line)
