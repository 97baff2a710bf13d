"""The M5/M8 units and resistor segments that char/ characterises and solves for."""

import importlib.util
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "char" / "tables"

_spec = importlib.util.spec_from_file_location("make_core", ROOT / "netlist" / "make_core.py")
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)


@dataclass(frozen=True)
class Unit:
    name: str
    width: float
    length: float
    segment_width: float
    segment_length: float
    centred: tuple
    centring: str

    @property
    def tables(self):
        return TABLES / self.name.replace("-", "_")


UNITS = {
    "built": Unit("built", float(core.DIODE_W), float(core.DIODE_L), float(core.UNIT_W), float(core.UNIT_L),
                  (core.R1_UNITS, core.R2_UNITS, core.R3_UNITS),
                  "simulation of the whole circuit at tt, slow and fast"),

    # A 50 um segment (5.84 kohm at tt) left R3, the shortest resistor, about 22 segments
    # and moved M by under 2 % a segment of R1. Simulation of the whole circuit then
    # moved R2 from 155 to 139 segments and R3 from 22 to 20.
    "first-cut": Unit("first-cut", 5.0, 10.0, 2.85, 50.0, (58, 139, 20),
                      "simulation of the whole circuit at tt"),
}
