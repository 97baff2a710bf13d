"""The amplifier's layout script reads its sizes and nets from the schematic."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("layout_amp", ROOT / "layout" / "liaison_ref_amp.py")
layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout)


def test_schematic_known_answers():
    devices = layout.read_schematic((ROOT / "netlist" / "liaison_ref_amp.spice").read_text())
    assert devices["XMIA"] == (["m", "na", "tail", "vss"], 8.0, 16.0)
    assert devices["XMIB"][0] == ["x", "nb", "tail", "vss"]
    assert devices["XMLA"] == (["m", "m", "vdd", "vdd"], 13.0, 6.0)
    assert devices["XMSK"] == (["vg", "k", "vss", "vss"], 1.0, 4.0)
    assert devices["XCC"] == (["x", "z"], 70.0, 70.0)
    assert devices["XRZ14"] == (["rz13", "vg", "vss"], 1.41, 20.0)
    assert len(devices) == 31
    assert layout.RZ[0] == "XRZ1" and layout.RZ[-1] == "XRZ14" and len(layout.RZ) == 14


def test_width_and_length_not_swapped():
    devices = layout.read_schematic("XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    assert devices["XM1"] == (["d", "g", "s", "b"], 2.0, 7.0)


@pytest.mark.parametrize("text", [
    "XMIA m na tail vss sky130_fd_pr__nfet_05v0_nvt w=8\n",
    "XMIA m na tail vss sky130_fd_pr__nfet_05v0_nvt l=16 w=8\n",
    "XMIA m na tail vss sky130_fd_pr__nfet_05v0_nvt w=eight l=16\n",
])
def test_garbled_instance_fails(text):
    with pytest.raises(ValueError):
        layout.read_schematic(text)


def test_no_instances_fails():
    with pytest.raises(ValueError):
        layout.read_schematic("* liaison_ref_amp\n.subckt liaison_ref_amp vdd vss\n.ends\n")
