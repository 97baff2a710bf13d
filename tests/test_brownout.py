import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import batch  # noqa: E402
import brownout  # noqa: E402

FIGURES = {
    "brownout": {"overshoot_mv": 1.5, "recovery_us": 2.25},
    "brownout_pd": {"pd_vref_mv": 0.5, "wake_us": 5.5, "overshoot_mv": 1.25},
    "pd_pulse": {"wake_us": 6.5, "overshoot_mv": 2.5},
}
COMMAND = "BROWNOUT_WORKERS=4 python3 bench/brownout.py --section before 'Before the fix'"


def made_up_runs(changes=None):
    """A run for every point of the sweep, each inside its limits, with changes[(bench, corner, at)] as its figures or fault."""
    runs = []
    for bench, corner, at in brownout.cases():
        folder = batch.case_folder(brownout.FOLDER, bench, corner, at)
        for point in batch.points(at):
            run = batch.Run(bench, corner, folder, dict(FIGURES[bench]), at=point,
                            netlists="Schematic of liaison_ref_startup, liaison_ref_pd")
            change = (changes or {}).get((bench, corner, point))
            if isinstance(change, str):
                run.fault, run.figures = change, {}
            elif change is not None:
                run.figures = change
            runs.append(run)
    return runs


def written(runs, name="before", title="Before the fix"):
    lines, sheet = brownout.section(name, title, runs, COMMAND, "commit 1234abc")
    return lines, sheet


def row(lines, heading, first):
    """The row that starts with first in the table under the heading that begins with heading."""
    start = next(number for number, line in enumerate(lines) if line.startswith(f"### {heading}"))
    return next(line for line in lines[start:] if line.startswith(f"| {first} |"))


# The sweep

def test_the_sweep_covers_every_case():
    assert brownout.LEVELS[:3] == ["0", "0.05", "0.1"] and brownout.LEVELS[-1] == "1.3" and len(brownout.LEVELS) == 27
    assert [brownout.microseconds(hold) for hold in brownout.HOLDS] == ["0.2", "0.5", "2", "20", "100"]
    assert [brownout.nanoseconds(width) for width in brownout.WIDTHS] == ["10", "20", "50", "100", "200", "500", "1000"]
    assert list(brownout.CORNERS) == ["tt", "slow", "fast"]
    assert len(brownout.CROSSINGS) == 8 and all(name[:3] in ("sf_", "fs_") for name in brownout.CROSSINGS)
    runs = made_up_runs()
    assert len(runs) == 27 * 5 * 3 + 27 * 8 + 27 * 3 + 7 * 3
    assert len({(run.bench, run.corner, run.at) for run in runs}) == len(runs)
    folders = [batch.case_folder(brownout.FOLDER, *case) for case in brownout.cases()]
    assert len(set(folders)) == len(folders)
    assert folders[0] == "build/brownout/brownout.tt.dip.dip_hold_0.0001"


# Tables

def test_known_table():
    runs = made_up_runs({("brownout", "slow", "dip=0.6 dip_hold=2e-06"): {"overshoot_mv": 12.34, "recovery_us": 4.567}})
    lines, sheet = written(runs)
    assert lines[0] == "<!-- section before -->" and lines[1] == "## Before the fix" and lines[-1] == "<!-- end of section before -->"
    assert row(lines, "Overshoot (mV) / recovery (µs) at slow", "Dip (V)") == "| Dip (V) | 0.2 µs | 0.5 µs | 2 µs | 20 µs | 100 µs |"
    assert row(lines, "Overshoot (mV) / recovery (µs) at slow", "0.6") == "| 0.6 | 1.5 / 2.25 | 1.5 / 2.25 | 12.34 / 4.567 | 1.5 / 2.25 | 1.5 / 2.25 |"
    assert row(lines, "Overshoot (mV) / recovery (µs) at tt", "0.6") == "| 0.6 | " + " | ".join(["1.5 / 2.25"] * 5) + " |"
    assert row(lines, "V_REF in power-down", "1.3") == "| 1.3 | 0.5 / 5.5 / 1.25 | 0.5 / 5.5 / 1.25 | 0.5 / 5.5 / 1.25 |"
    assert row(lines, "Wake-up (µs) / overshoot (mV) after a pd pulse", "20") == "| 20 | 6.5 / 2.5 | 6.5 / 2.5 | 6.5 / 2.5 |"
    assert row(lines, "Dip levels that miss", "fast") == "| fast | none | none | none | none | none |"
    assert "commit 1234abc" in "\n".join(lines) and COMMAND in "\n".join(lines)
    assert "Every run printed every figure." in lines
    assert sheet.broken == set() and sheet.missed == set()


@pytest.mark.parametrize("figures, missed", [
    ({"overshoot_mv": 25.01, "recovery_us": 2.0}, "**25.01** / 2"),
    ({"overshoot_mv": 2.0, "recovery_us": 20.5}, "2 / **20.5**"),
    ({"overshoot_mv": 25.0, "recovery_us": 20.0}, "25 / 20"),
])
def test_a_miss_is_marked(figures, missed):
    lines, sheet = written(made_up_runs({("brownout", "tt", "dip=0.45 dip_hold=2e-05"): figures}))
    assert row(lines, "Overshoot (mV) / recovery (µs) at tt", "0.45").split(" | ")[4] == missed
    assert len(sheet.missed) == ("**" in missed)
    assert row(lines, "Dip levels that miss", "tt").split(" | ")[4] == ("0.45" if "**" in missed else "none")


def test_bands_of_neighbouring_levels():
    changes = {("brownout", "fast", f"dip={level} dip_hold=2e-07"): {"overshoot_mv": 96.0, "recovery_us": 5.0}
               for level in ["0", "0.05", "0.5", "0.55", "0.6", "1.3"]}
    changes["brownout", "sf_high_hot", "dip=0.7 dip_hold=2e-05"] = {"overshoot_mv": 30.0, "recovery_us": 5.0}
    changes["brownout_pd", "slow", "dip=0.3 dip_hold=2e-05"] = {"pd_vref_mv": 12.0, "wake_us": 5.0, "overshoot_mv": 1.0}
    lines, sheet = written(made_up_runs(changes))
    assert row(lines, "Dip levels that miss", "fast") == "| fast | 0 to 0.05, 0.5 to 0.6, 1.3 | none | none | none | none |"
    assert row(lines, "Dip levels that miss", "sf_high_hot") == "| sf_high_hot | 0.7 |"
    assert row(lines, "Dip levels that miss", "slow").endswith("| none |")
    assert [line for line in lines if line.startswith("| slow | 0.3 |")] == ["| slow | 0.3 |"]
    assert row(lines, "V_REF in power-down", "0.3") == "| 0.3 | 0.5 / 5.5 / 1.25 | **12** / 5 / 1 | 0.5 / 5.5 / 1.25 |"
    assert len(sheet.missed) == 8 and sheet.broken == set()


def test_a_run_with_no_figure():
    failed = ("brownout", "fast", "dip=0.65 dip_hold=0.0001")
    lines, sheet = written(made_up_runs({
        failed: "the post of bench brownout exited with 1",
        ("pd_pulse", "slow", "t_width=1e-08"): {"wake_us": 6.0, "overshoot_mv": None},
    }))
    assert row(lines, "Overshoot (mV) / recovery (µs) at fast", "0.65").endswith("| failed (1) |")
    assert row(lines, "Dip levels that miss", "fast").endswith("| 0.65 |")
    assert row(lines, "Wake-up (µs) / overshoot (mV) after a pd pulse", "10") == "| 10 | 6.5 / 2.5 | no figure (2) | 6.5 / 2.5 |"
    text = "\n".join(lines)
    assert ("1. brownout at fast, dip=0.65 dip_hold=0.0001: the post of bench brownout exited with 1 "
            "(run folder build/brownout/brownout.fast.dip.dip_hold_0.0001)") in lines
    assert "2. pd_pulse at slow, t_width=1e-08: no number for overshoot_mv" in text
    assert len(sheet.broken) == 2 and sheet.missed == set()
    assert "Runs without a figure: 2." in text


# Sections of the document

def document(*sections):
    text = "\n".join(brownout.preamble())
    for name, body in sections:
        text += f"\n<!-- section {name} -->\n## {body}\n{body} text\n<!-- end of section {name} -->\n"
    return text


def test_replacing_one_section_keeps_the_others():
    text = document(("before", "Before the fix"), ("after", "After the fix"))
    lines, _ = written(made_up_runs())
    result = brownout.place(text, "before", lines)
    sections = brownout.read_sections(result)
    assert [name for name, _ in sections] == ["before", "after"]
    assert sections[0][1] == lines
    assert sections[1][1] == ["<!-- section after -->", "## After the fix", "After the fix text", "<!-- end of section after -->"]
    assert result.splitlines()[0] == brownout.GENERATOR


def test_a_new_section_goes_at_the_end():
    result = brownout.place(document(("before", "Before the fix")), "after", ["<!-- section after -->", "new", "<!-- end of section after -->"])
    assert [name for name, _ in brownout.read_sections(result)] == ["before", "after"]
    first = brownout.place(None, "before", ["<!-- section before -->", "<!-- end of section before -->"])
    assert [name for name, _ in brownout.read_sections(first)] == ["before"]


@pytest.mark.parametrize("text, message", [
    ("# Supply dips\n", "line 1"),
    (document(("before", "x")).replace("<!-- end of section before -->", ""), "never ends"),
    (document(("before", "x")).replace("<!-- end of section before -->", "<!-- end of section after -->"), "ends as after"),
    (document(("before", "x"), ("before", "y")), "begins twice"),
    (document(("before", "x")).replace("x text", "<!-- section inner -->"), "inside section before"),
    (document(("before", "x")) + "stray line\n", "between sections"),
    (document(("before", "x")).replace("<!-- section before -->", "<!-- section before the fix -->"), "not a section mark"),
    (document(("before", "x")).replace("<!-- section before -->\n", ""), "never began"),
])
def test_a_garbled_document_fails(text, message):
    with pytest.raises(brownout.SectionError, match=message):
        brownout.read_sections(text)
    with pytest.raises(brownout.SectionError):
        brownout.place(text, "before", ["<!-- section before -->", "<!-- end of section before -->"])


def test_main_writes_its_section_and_fails_on_a_run_without_figures(tmp_path, monkeypatch):
    doc = tmp_path / "brownout.md"
    doc.write_text(document(("after", "After the fix")))
    monkeypatch.setattr(brownout, "DOC", doc)
    monkeypatch.setattr(batch, "revision", lambda: "commit 1234abc")
    monkeypatch.setenv("BROWNOUT_WORKERS", "2")
    calls = []

    def run_all(config, cases, base, workers):
        calls.append(workers)
        return runs

    monkeypatch.setattr(batch, "run_all", run_all)
    runs = made_up_runs({("brownout", "tt", "dip=0 dip_hold=2e-07"): {"overshoot_mv": 96.0, "recovery_us": 5.5}})
    assert brownout.main(["--section", "before", "Before the fix"]) == 0
    assert calls == [2]
    text = doc.read_text()
    assert [name for name, _ in brownout.read_sections(text)] == ["after", "before"]
    assert "BROWNOUT_WORKERS=2 python3 bench/brownout.py --section before 'Before the fix'" in text

    runs = made_up_runs({("brownout_pd", "fast", "dip=1 dip_hold=2e-05"): "signoff sim ran over 48600 s"})
    assert brownout.main(["--section", "before", "Before the fix"]) == 1
    assert "signoff sim ran over 48600 s" in doc.read_text()
    assert [name for name, _ in brownout.read_sections(doc.read_text())] == ["after", "before"]


def test_main_refuses_a_garbled_document_before_the_sweep(tmp_path, monkeypatch, capsys):
    doc = tmp_path / "brownout.md"
    doc.write_text(document(("before", "x")) + "stray line\n")
    monkeypatch.setattr(brownout, "DOC", doc)
    monkeypatch.setattr(batch, "run_all", lambda *args: pytest.fail("the sweep ran"))
    assert brownout.main(["--section", "before", "Before the fix"]) == 2
    assert "between sections" in capsys.readouterr().err
    assert doc.read_text().endswith("stray line\n")


# Sweeps through signoff sim

def test_settings_make_every_point():
    assert batch.points("") == [""]
    assert batch.points("t_width=5e-8") == ["t_width=5e-8"]
    assert batch.points("dip=0,0.6 dip_hold=2e-07,2e-05") == [
        "dip=0 dip_hold=2e-07", "dip=0 dip_hold=2e-05", "dip=0.6 dip_hold=2e-07", "dip=0.6 dip_hold=2e-05"]
    for wrong in ["dip", "dip=", "dip=0,,0.6", "=0.6", "dip=0 dip=0.6"]:
        with pytest.raises(ValueError):
            batch.points(wrong)


def test_each_setting_gets_its_own_at():
    arguments = batch.command("bench/crossings.toml", "brownout", "tt", "build/x", "dip=0,0.6 dip_hold=2e-05")
    assert arguments[-4:] == ["--at", "dip=0,0.6", "--at", "dip_hold=2e-05"]
    assert batch.case_folder("build/brownout", "brownout", "tt", "dip=0,0.6 dip_hold=2e-05") == "build/brownout/brownout.tt.dip.dip_hold_2e-05"
    assert batch.case_folder("build/crossings", "pd_pulse", "tt", "t_width=5e-8") == "build/crossings/pd_pulse.tt.t_width_5e-8"


def test_a_sweep_gives_a_run_for_each_point():
    output = ("brownout tt dip=0.0 dip_hold=2e-07: recovery_us=5.5209, overshoot_mv=95.653\n"
              "brownout tt dip=0.0 dip_hold=2e-05: recovery_us=5.4562, overshoot_mv=20.581\n"
              "brownout tt dip=0.6 dip_hold=2e-07: the post of bench brownout exited with 1: measure.py brownout: no mark supply_back\n"
              "brownout tt dip=0.3 dip_hold=2e-05: recovery_us=5.6045, overshoot_mv=45.404\n"
              "Not a sign-off. Schematic of liaison_ref_startup, liaison_ref_pd; runs in build/x/spec\n")
    runs = [batch.parse("brownout", "tt", "build/x", output, point) for point in batch.points("dip=0,0.3,0.6 dip_hold=2e-7,2e-5")]
    assert [run.at for run in runs] == ["dip=0 dip_hold=2e-7", "dip=0 dip_hold=2e-5", "dip=0.3 dip_hold=2e-7",
                                        "dip=0.3 dip_hold=2e-5", "dip=0.6 dip_hold=2e-7", "dip=0.6 dip_hold=2e-5"]
    assert runs[0].figures == {"recovery_us": pytest.approx(5.5209), "overshoot_mv": pytest.approx(95.653)}
    assert runs[1].figures == {"recovery_us": pytest.approx(5.4562), "overshoot_mv": pytest.approx(20.581)}
    assert "0 result lines" in runs[2].fault
    assert runs[3].figures["overshoot_mv"] == pytest.approx(45.404)
    assert "no mark supply_back" in runs[4].fault
    assert "0 result lines" in runs[5].fault
    assert all(run.netlists == "Schematic of liaison_ref_startup, liaison_ref_pd" for run in runs)
    assert "0 result lines" in batch.parse("brownout", "tt", "build/x", output, "dip=0").fault
    assert "0 result lines" in batch.parse("brownout", "tt", "build/x", output, "").fault


@pytest.mark.parametrize("workers", [2, 4])
def test_workers_calls_at_once(monkeypatch, workers):
    lock, running, most = threading.Lock(), [0], [0]

    def simulate(config, bench, corner, folder, at=""):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return [batch.Run(bench, corner, folder, {"wake_us": 1.0}, at=point) for point in batch.points(at)]

    monkeypatch.setattr(batch, "simulate", simulate)
    cases = [("pd_pulse", corner, "t_width=1e-8,2e-8") for corner in ("tt", "slow", "fast", "sf_low_cold", "fs_low_hot", "ss_low_cold")]
    runs = batch.run_all("bench/crossings.toml", cases, "build/test", workers)
    assert most[0] == workers
    assert [(run.corner, run.at) for run in runs] == [(corner, f"t_width={width}") for _, corner, _ in cases for width in ("1e-8", "2e-8")]
