import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import mismatch  # noqa: E402


# signoff's values table

def test_sigma_from_the_values_table():
    assert mismatch.read_sigma(CASES / "mismatch_values_good.csv", 300) == pytest.approx(5.9125)


def test_a_missing_values_table_fails():
    with pytest.raises(mismatch.MismatchError, match="no such file"):
        mismatch.read_sigma(CASES / "mismatch_values_absent.csv", 300)


def test_a_garbled_sigma_fails():
    with pytest.raises(mismatch.MismatchError, match="five"):
        mismatch.read_sigma(CASES / "mismatch_values_garbled.csv", 300)


def test_a_table_of_other_output_fails():
    with pytest.raises(mismatch.MismatchError, match="not signoff's values table"):
        mismatch.read_sigma(CASES / "mismatch_values_text.csv", 300)


def test_a_sigma_of_another_sample_count_fails():
    with pytest.raises(mismatch.MismatchError, match="0 mismatch rows"):
        mismatch.read_sigma(CASES / "mismatch_values_thirty.csv", 300)


# samples

def write_samples(folder, values):
    for number, value in enumerate(values, 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "post.log").write_text(f"vref_mv = {value}\n")


def test_statistics_of_the_samples(tmp_path):
    write_samples(tmp_path, [502.0, 498.0, 500.0, 496.0])
    values = mismatch.read_samples(tmp_path, 4)
    mean, sigma, least, most = mismatch.batch.statistics(values)
    assert mean == pytest.approx(499.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))
    assert (least, most) == (496.0, 502.0)
    assert mismatch.batch.statistics(values[::-1]) == pytest.approx((mean, sigma, least, most))


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [502.0, 498.0])
    with pytest.raises(mismatch.MismatchError, match="tt_sample_3"):
        mismatch.read_samples(tmp_path, 3)


def test_an_extra_sample_fails(tmp_path):
    write_samples(tmp_path, [502.0, 498.0, 500.0])
    with pytest.raises(mismatch.MismatchError, match="more than 2"):
        mismatch.read_samples(tmp_path, 2)


def test_a_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [502.0, "none"])
    with pytest.raises(mismatch.MismatchError, match="none"):
        mismatch.read_samples(tmp_path, 2)


# kit constants and device sigmas

def test_kit_constants():
    threshold, body, head = mismatch.kit_constants(CASES / "mismatch_models_global.spice")
    assert threshold["nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert (body, head) == pytest.approx((2.06e-2, 6.3e-2))


def test_missing_kit_constants_fail():
    with pytest.raises(mismatch.MismatchError, match="not found"):
        mismatch.kit_constants(CASES / "mismatch_cell.spice")


def test_threshold_sigma_of_m5_and_of_the_native_pair():
    threshold, _, _ = mismatch.kit_constants(CASES / "mismatch_models_global.spice")
    m5 = mismatch.Device("liaison_ref_core", "XM5", "nfet_01v8_lvt", 10, 5)
    native = mismatch.Device("liaison_ref_amp", "XMIA", "nfet_05v0_nvt", 8, 16)
    assert mismatch.threshold_sigma(m5, threshold) == pytest.approx(5.456e-3 / math.sqrt(50))
    assert mismatch.threshold_sigma(native, threshold) == pytest.approx(6e-3 / math.sqrt(128))


def test_a_device_without_a_constant_fails():
    odd = mismatch.Device("liaison_ref_pd", "XMP1", "pfet_01v8_hvt", 1, 0.5)
    with pytest.raises(mismatch.MismatchError, match="pfet_01v8_hvt"):
        mismatch.threshold_sigma(odd, {"nfet_01v8_lvt": 5.456e-3})


def test_string_sigma_adds_body_and_head_of_every_segment():
    string = mismatch.Device("liaison_ref_core", "XR3", "res_high_po", 1.0, 4.0, segments=4)
    body, head = 1000 * 0.02 / 2, 100 * 0.06
    assert mismatch.string_sigma(string, 1000, 100, 0.02, 0.06) == pytest.approx(math.sqrt(4 * (body ** 2 + head ** 2)))


# netlist copy

def test_devices_and_the_string_source():
    text, devices = mismatch.offset_cell("liaison_ref_core", (CASES / "mismatch_cell.spice").read_text())
    names = {device.name: device for device in devices}
    assert set(names) == {"XM5", "XMPA", "XR3"}
    assert names["XM5"].source == "m.xref.xsplit.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt"
    assert (names["XMPA"].width, names["XMPA"].length) == (6, 16)
    assert names["XR3"].segments == 3 and names["XR3"].source == "v.xref.xsplit.xcore.voff_xr3"
    assert "XR3_1 o_xr3 r3_1 vss" in text and "voff_xr3 vref o_xr3 dc 0" in text
    assert "XM5 na na vss vss" in text


def test_a_branching_string_fails():
    with pytest.raises(mismatch.MismatchError, match="one chain"):
        mismatch.offset_cell("liaison_ref_core", (CASES / "mismatch_cell_branch.spice").read_text())


# simulation results

def test_threshold_slopes():
    slopes = mismatch.read_thresholds(CASES / "mismatch_thresholds_good.txt")
    assert slopes["liaison_ref_core.XM5"] == pytest.approx(3.2405)
    assert slopes["liaison_ref_core.XMPA"] == pytest.approx(-0.7199075)


def test_a_core_off_in_one_threshold_run_fails():
    with pytest.raises(mismatch.MismatchError, match="not conducting"):
        mismatch.read_thresholds(CASES / "mismatch_thresholds_off.txt")


def test_a_garbled_threshold_line_fails():
    with pytest.raises(mismatch.MismatchError, match="nan-ish"):
        mismatch.read_thresholds(CASES / "mismatch_thresholds_garbled.txt")


def test_string_slope_and_current():
    slope, current = mismatch.read_sweep(CASES / "mismatch_sweep_good.txt")
    assert slope == pytest.approx(-0.1)
    assert current == pytest.approx(1.2e-6)


def test_a_short_sweep_fails():
    with pytest.raises(mismatch.MismatchError, match="sweep"):
        mismatch.read_sweep(CASES / "mismatch_sweep_short.txt")


# groups

def entry(cell, name, sigma):
    return (mismatch.Device(cell, name, "nfet_01v8_lvt", 10, 5), 1.0, sigma, sigma)


def test_shares_of_the_groups_in_both_orders():
    found = [entry("liaison_ref_core", "XM5", 3e-3), entry("liaison_ref_amp", "XMLA", 4e-3),
             entry("liaison_ref_core", "XM8A", 0.0), entry("liaison_ref_startup", "XMSE", 0.0)]
    for order in (found, found[::-1]):
        groups, total = mismatch.shares(order)
        assert total == pytest.approx(5e-3)
        assert groups["M5 and M8, core"] == pytest.approx((3e-3, 0.36))
        assert groups["mirror load, amplifier"] == pytest.approx((4e-3, 0.64))
        assert groups[mismatch.REST] == (0.0, 0.0)
        assert list(groups) == [heading for heading, _, _ in mismatch.GROUPS] + [mismatch.REST]


def test_a_device_outside_the_groups_is_the_rest():
    groups, _ = mismatch.shares([entry("liaison_ref_amp", "XMO1", 2e-3), entry("liaison_ref_core", "XMPB", 2e-3)])
    assert groups[mismatch.REST] == pytest.approx((2e-3, 0.5))
    assert groups["PMOS mirror, core"] == pytest.approx((2e-3, 0.5))


def test_no_variance_fails():
    with pytest.raises(mismatch.MismatchError, match="no device"):
        mismatch.shares([entry("liaison_ref_core", "XM5", 0.0)])


def test_the_record_names_its_generator_and_its_figures():
    found = [entry("liaison_ref_core", "XM5", 3e-3), entry("liaison_ref_amp", "XMLA", 4e-3)]
    groups, linear = mismatch.shares(found)
    log = "op tt: vref_mv=499.4\nNot a sign-off. Schematic of liaison_ref_pd; runs in build/mismatch/op/spec\n"
    text = mismatch.document((499.0, 5.9, 485.1, 512.3, 5.91), 1500, groups, linear, found, log)
    assert text.startswith("<!-- Generated by bench/mismatch.py")
    assert "| sigma, signoff's values table | 5.910 |" in text
    assert "| minimum | 485.10 |" in text and "| maximum | 512.30 |" in text
    assert "| M5 and M8, core | 3.000 | 36.0 % |" in text
    assert "| mirror load, amplifier | 4.000 | 64.0 % |" in text
    assert "'Schematic of liaison_ref_pd'" in text and "25 minutes" in text
