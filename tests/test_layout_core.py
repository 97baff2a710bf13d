"""The core's layout script: placement in the array, the switch fingers and the drawn ports."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["na", "nb", "trim0", "trim1", "trim2", "trim3", "vdd", "vg", "vref", "vss"]


def load():
    spec = importlib.util.spec_from_file_location("layout_core", ROOT / "layout" / "liaison_ref_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # a fresh copy of the script, since its cell is module state
    module = load()
    module.ROOT = tmp_path_factory.mktemp("core")
    module.main()
    library = gdstk.read_gds(str(module.ROOT / "build" / "gds" / "liaison_ref_core.gds"))
    return module, library.top_level()[0]


def test_spread_known_answers():
    assert layout.spread({"A": 3, "B": 1}, 5) == ["A", "A", "B", "A", None]
    assert layout.spread({"B": 1, "A": 3}, 5) == ["A", "B", "A", "A", None]


def test_switch_order_known_answers():
    assert layout.switch_order(2, 2) == (["t2", "t1", "vss", "t1", "t2"], [1, 0, 0, 1])
    order, bits = layout.switch_order(4, 4)
    assert order[:9] == ["t4", "t3", "t2", "t1", "vss", "t1", "t2", "t3", "t4"]
    assert len(order) == 17 and order.count("vss") == 2 and order.count("t4") == 3
    assert bits[:8] == [3, 2, 1, 0, 0, 1, 2, 3] and sorted(bits) == sorted(list(range(4)) * 4)


@pytest.mark.parametrize("bits, fingers", [(0, 4), (4, 0)])
def test_switch_order_without_switches_fails(bits, fingers):
    with pytest.raises(ValueError):
        layout.switch_order(bits, fingers)


def test_every_port_labelled_on_met3(drawn):
    _, cell = drawn
    assert sorted((label.text, label.layer, label.texttype) for label in cell.labels) == [
        (port, 70, 5) for port in PORTS]
    met3 = cell.get_polygons(layer=70, datatype=20)
    for label in cell.labels:
        assert any(gdstk.inside([label.origin], [polygon])[0] for polygon in met3), label.text


def test_array_holds_every_segment_and_the_end_dummies(drawn):
    module, cell = drawn
    core = module.core
    segments = core.R1_UNITS + core.R2_FIXED + sum(core.TRIM_GROUPS) + core.R3_UNITS
    assert segments == 234
    # 59 positions a row and a dummy at each end
    assert len(cell.get_polygons(layer=66, datatype=13)) == 4 * 61
