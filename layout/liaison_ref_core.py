#!/usr/bin/env python3
"""Draw liaison_ref_core into build/gds/liaison_ref_core.gds, with every size taken from netlist/make_core.py."""

import importlib.util
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("make_core", ROOT / "netlist" / "make_core.py")
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = ["mcon", "via", "via2", "via3"]
CUT_SIZE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
# Landing pads (width, height) below and above each cut, wide enough for the one-sided enclosure
# rules. The via2 pad on met2 is only 0.32 high, so that pads on tracks 0.5 apart keep their spacing.
PAD = {("mcon", "li"): (0.17, 0.17), ("mcon", "met1"): (0.29, 0.29), ("via", "met1"): (0.32, 0.32),
       ("via", "met2"): (0.32, 0.32), ("via2", "met2"): (0.4, 0.32), ("via2", "met3"): (0.4, 0.4),
       ("via3", "met3"): (0.4, 0.4), ("via3", "met4"): (0.4, 0.4)}

# contacted source or drain length, as in the schematic's ad = 0.29 w
SD = 0.29
GATE_TOP = 0.55
GATE_BOTTOM = 0.13
ISLAND_GAP = 0.8
TRACK = 0.6
WIRE = 0.32

# resistor array, with Magic's 2.16 um contact head
HEAD = 2.16
COLUMN = 2.0
RES_ROWS = 4
RES_TRACK = 0.5
RES_WIRE = 0.29
RES_GAP = 0.3

# trim taps leave the array in met2 between two columns and run to the switches in met3 lanes
LANE = 0.7
LANE_WIRE = 0.3
ESCAPE_WIRE = 0.2

# Each trim switch is drawn as SWITCH_FINGERS fingers in one diffusion, and LVS adds them up to
# the schematic's single device. Contacts 0.5 long give the met1 columns their spacing at the
# 0.15 gates, and the inverters' drain met1 its spacing past the gate pad.
SWITCH_FINGERS = 4
SWITCH_SD = 0.5
INVERTER_SD = 0.5
MARGIN = 1.2

SPINES = ["vss", "na", "n8", "nb", "vref", "vg", "vdd"]
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.5

cell = gdstk.Cell("liaison_ref_core")
spine_reach = {name: [] for name in SPINES}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def centred(layer, x, y, width, height):
    x, y = snap(x), snap(y)
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(x, y, lower, upper):
    """A stack of single cuts from metal lower to metal upper, with pads."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        cut = CUTS[level]
        centred(cut, x, y, CUT_SIZE[cut], CUT_SIZE[cut])
        for metal in METALS[level:level + 2]:
            centred(metal, x, y, *PAD[(cut, metal)])


def hwire(layer, x0, x1, y, width=WIRE):
    x0, x1 = sorted((x0, x1))
    box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def cuts_along(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def spine_x(net):
    return 0.5 + SPINES.index(net) * SPINE_PITCH


def to_spine(net, x, y, layer="met2", width=WIRE):
    """Run a wire from (x, y) left to the spine of net and drop a via onto it."""
    hwire(layer, spine_x(net), x, y, width)
    via(spine_x(net), y, layer, "met3")
    spine_reach[net].append(y)


# MOS islands

def mos(x, y, w, l, drain_right, tie=None, sd=SD):
    """One gate on its own diffusion, lower left corner of the diffusion at (x, y).

    tie is "drain" or "source" to strap the gate to that side in li.
    Returns the x of the source and drain contact columns and the gate pad centre.
    """
    box("diff", x, y, x + 2 * sd + l, y + w)
    box("poly", x + sd, y - GATE_BOTTOM, x + sd + l, y + w + GATE_TOP)
    columns = [x + sd / 2, x + sd + l + sd / 2]
    for column in columns:
        rows = cuts_along(y + 0.04, y + w - 0.04, 0.17, 0.36)
        for row in rows:
            centred("licon", column, row, 0.17, 0.17)
            centred("mcon", column, row, 0.17, 0.17)
        box("li", column - 0.085, rows[0] - 0.165, column + 0.085, rows[-1] + 0.165)
        box("met1", column - WIRE / 2, y, column + WIRE / 2, y + w)

    pad_y = y + w + 0.385
    gate_cuts = cuts_along(x + sd + 0.05, x + sd + l - 0.05, 0.17, 0.34)
    for cut in gate_cuts:
        centred("licon", cut, pad_y, 0.17, 0.17)
    box("li", gate_cuts[0] - 0.165, pad_y - 0.085, gate_cuts[-1] + 0.165, pad_y + 0.085)
    box("npc", gate_cuts[0] - 0.185, pad_y - 0.185, gate_cuts[-1] + 0.185, pad_y + 0.185)

    source, drain = (columns[0], columns[1]) if drain_right else (columns[1], columns[0])
    if tie:
        strap = drain if tie == "drain" else source
        box("li", strap - 0.085, y + w - 0.3, strap + 0.085, pad_y + 0.085)
        box("li", min(strap, gate_cuts[0]) - 0.085, pad_y - 0.085, max(strap, gate_cuts[-1]) + 0.085, pad_y + 0.085)
    return source, drain, (x + sd + l / 2, pad_y)


def ring(x0, y0, x1, y1, implant):
    """A contacted tap ring whose band is centred on the rectangle (x0, y0, x1, y1)."""
    band = 0.53
    for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        box("tap", a - band / 2, b - band / 2, c + band / 2, d + band / 2)
        box(implant, a - band / 2 - 0.125, b - band / 2 - 0.125, c + band / 2 + 0.125, d + band / 2 + 0.125)
        box("li", a - 0.165, b - 0.165, c + 0.165, d + 0.165)
    for x in cuts_along(x0 + 0.4, x1 - 0.4, 0.17, 0.51):
        centred("licon", x, y0, 0.17, 0.17)
        centred("licon", x, y1, 0.17, 0.17)
    for y in cuts_along(y0 + 0.4, y1 - 0.4, 0.17, 0.51):
        centred("licon", x0, y, 0.17, 0.17)
        centred("licon", x1, y, 0.17, 0.17)


# resistor array

def spread(counts, total_positions):
    """Give each position to the string furthest behind its even share, and leave the rest as dummies."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for position in range(total):
        name = max(counts, key=lambda key: counts[key] * (position + 1) / total - placed[key])
        placed[name] += 1
        order.append(name)
    return order + [None] * (total_positions - total)


def resistor_array(x0, y0):
    """Draw R1, R2 and R3 as one array of interleaved res_high_po segments.

    Returns the array's top edge, the trim taps as points on their jumpers with a via up to met2,
    and the x of the vss line at the array's right edge.
    """
    strings = {"R1": core.R1_UNITS, "R2": core.R2_FIXED + sum(core.TRIM_GROUPS), "R3": core.R3_UNITS}
    # R2 starts at vss with its trim groups, bit 0 first, so that the taps fall in the top row
    ends = {"R1": ("nb", "n8"), "R2": ("vss", "nb"), "R3": ("vref", "vss")}
    tap_after = {sum(core.TRIM_GROUPS[:bit + 1]): f"t{bit + 1}" for bit in range(len(core.TRIM_GROUPS))}
    taps = {}
    track_of = {"R1": 0, "R2": 1, "R3": 2, None: 3}
    inner = math.ceil(sum(strings.values()) / RES_ROWS)
    columns = inner + 2
    # the strings must end at the left spines, so the serpentine needs an even row count
    assert RES_ROWS % 2 == 0

    channel = RES_GAP + 4 * RES_TRACK
    pitch = core.UNIT_L + 2 * HEAD + 2 * channel
    bottom_of = {row: y0 + channel + HEAD + (RES_ROWS - 1 - row) * pitch for row in range(RES_ROWS)}
    left = x0 + 4 * TRACK

    def centre(column):
        return left + column * COLUMN + core.UNIT_W / 2

    def track_y(row, side, name):
        step = RES_GAP + RES_TRACK / 2 + track_of[name] * RES_TRACK
        if side == "top":
            return bottom_of[row] + core.UNIT_L + HEAD + step
        return bottom_of[row] - HEAD - step

    def head(row, column, side, name):
        """Li stub from a segment's head to its track, with the mcon."""
        x = centre(column)
        end = bottom_of[row] + core.UNIT_L + HEAD if side == "top" else bottom_of[row] - HEAD
        vwire("li", x, end, track_y(row, side, name), RES_WIRE)
        via(x, track_y(row, side, name), "li", "met1")

    def edge_x(edge, index):
        if edge == "left":
            return left - TRACK - index * TRACK
        return left + columns * COLUMN + TRACK + index * TRACK

    # segments
    for row in range(RES_ROWS):
        for column in range(columns):
            x = left + column * COLUMN
            body = bottom_of[row]
            box("poly", x, body - HEAD, x + core.UNIT_W, body + core.UNIT_L + HEAD)
            box("polyres", x, body, x + core.UNIT_W, body + core.UNIT_L)
            for start, stop in ((body + core.UNIT_L + 0.08, body + core.UNIT_L + 2.08), (body - 2.08, body - 0.08)):
                for slot in cuts_along(x + 0.08, x + core.UNIT_W - 0.08, 0.19, 0.71):
                    box("licon", slot - 0.095, start, slot + 0.095, stop)
                box("li", x + 0.08, start - 0.08, x + core.UNIT_W - 0.08, stop + 0.08)
    top = bottom_of[0] + core.UNIT_L + HEAD + channel
    box("rpm", left - 0.2, y0 + channel - 0.2, left + (columns - 1) * COLUMN + core.UNIT_W + 0.2, top - channel + 0.2)
    box("psdm", left - 0.11, y0 + channel - 0.11, left + (columns - 1) * COLUMN + core.UNIT_W + 0.11, top - channel + 0.11)
    box("npc", left - 0.095, y0 + channel - 0.095, left + (columns - 1) * COLUMN + core.UNIT_W + 0.095, top - channel + 0.095)

    # placement in serpentine order
    order = spread(strings, RES_ROWS * inner)
    place = {}
    for position, name in enumerate(order):
        row, step = divmod(position, inner)
        place[(row, 1 + step if row % 2 == 0 else columns - 2 - step)] = name
    chains = {name: [] for name in strings}
    for position in range(RES_ROWS * inner):
        row, step = divmod(position, inner)
        column = 1 + step if row % 2 == 0 else columns - 2 - step
        if place[(row, column)]:
            chains[place[(row, column)]].append((row, column))

    # each string in series: jumpers in a row, connectors down the row's far edge between rows
    for index, name in enumerate(strings):
        chain = chains[name]
        assert {row for row, _ in chain} == set(range(RES_ROWS)), f"{name} misses a row"
        start, finish = ends[name]
        row, column = chain[0]
        head(row, column, "top", name)
        to_spine(start, centre(column), track_y(row, "top", name), "met1", RES_WIRE)
        entry = "top"
        for count, ((row, column), (next_row, next_column)) in enumerate(zip(chain, chain[1:]), 1):
            exit_side = "bottom" if entry == "top" else "top"
            head(row, column, exit_side, name)
            tap = tap_after.get(count) if name == "R2" else None
            if next_row == row:
                hwire("met1", centre(column), centre(next_column), track_y(row, exit_side, name), RES_WIRE)
                head(next_row, next_column, exit_side, name)
                entry = exit_side
                if tap:
                    # between this column and the next, where the met2 can leave between the bodies
                    x = centre(column) + math.copysign(COLUMN / 2, next_column - column)
                    taps[tap] = (x, track_y(row, exit_side, name))
                    via(*taps[tap], "met1", "met2")
            else:
                assert not tap, f"{tap} falls between two rows of the array"
                edge = "right" if row % 2 == 0 else "left"
                x = edge_x(edge, index)
                upper, lower = track_y(row, exit_side, name), track_y(next_row, "top", name)
                hwire("met1", x, centre(column), upper, RES_WIRE)
                hwire("met1", x, centre(next_column), lower, RES_WIRE)
                via(x, upper, "met1", "met2")
                via(x, lower, "met1", "met2")
                vwire("met2", x, lower, upper)
                head(next_row, next_column, "top", name)
                entry = "top"
        row, column = chain[-1]
        exit_side = "bottom" if entry == "top" else "top"
        head(row, column, exit_side, name)
        to_spine(finish, centre(column), track_y(row, exit_side, name), "met1", RES_WIRE)

    # dummies to vss: left ends to the spine, right ends to a line joined under the array
    vss_right = edge_x("right", 3)
    for row in range(RES_ROWS):
        dummies = [column for column in range(columns) if place.get((row, column)) is None]
        for side in ("top", "bottom"):
            y = track_y(row, side, None)
            for column in dummies:
                head(row, column, side, None)
            left_dummies = [column for column in dummies if column < columns / 2]
            right_dummies = [column for column in dummies if column > columns / 2]
            to_spine("vss", centre(max(left_dummies)), y, "met1", RES_WIRE)
            hwire("met1", centre(min(right_dummies)), vss_right, y, RES_WIRE)
            via(vss_right, y, "met1", "met2")
    vwire("met2", vss_right, y0 - 0.6, track_y(0, "top", None))
    to_spine("vss", vss_right, y0 - 0.6)
    # each tap climbs to the lanes over the array in its own gap between columns
    assert set(taps) == set(tap_after.values())
    assert len({x for x, _ in taps.values()}) == len(taps), "two trim taps share a gap"
    return top, taps, vss_right


# groups

def sink_group(x0, y0):
    """Draw M5 between the M8 units in one row inside a p-tap ring and return the ring's right and top."""
    units = ["dummy"] + ["M8"] * (core.M8_UNITS // 2) + ["M5"] + ["M8"] * (core.M8_UNITS - core.M8_UNITS // 2) + ["dummy"]
    middle = units.index("M5")
    tracks = ["vss", "n8", "na"]
    drain_net = {"M8": "n8", "M5": "na", "dummy": "vss"}
    width = 2 * SD + core.DIODE_L
    rows_y = y0 + 1.2 + GATE_BOTTOM + len(tracks) * TRACK
    track_y = {net: rows_y - GATE_BOTTOM - 0.6 - index * TRACK for index, net in enumerate(tracks)}
    x = x0 + 1.2
    right = x
    for index, unit in enumerate(units):
        mirrored = index if index <= middle else 2 * middle - index
        drain_right = index == middle or (mirrored % 2 == 1) == (index < middle)
        source, drain, _ = mos(x, rows_y, core.DIODE_W, core.DIODE_L, drain_right,
                               tie="source" if unit == "dummy" else "drain")
        for column, net in ((source, "vss"), (drain, drain_net[unit])):
            vwire("met1", column, track_y[net], rows_y)
            via(column, track_y[net], "met1", "met2")
        right = x + width
        x += width + ISLAND_GAP
    box("nsdm", x0 + 1.2 - 0.125, rows_y - 0.125, right + 0.125, rows_y + core.DIODE_W + 0.125)
    box("lvtn", x0 + 1.2 - 0.18, rows_y - GATE_BOTTOM - 0.18, right + 0.18, rows_y + core.DIODE_W + GATE_TOP + 0.18)
    top = rows_y + core.DIODE_W + GATE_TOP + 1.0
    ring(x0, y0, right + 1.2, top, "psdm")
    for net, y in track_y.items():
        hwire("met2", x0, right, y)
        to_spine(net, x0, y)
    via(x0, track_y["vss"], "li", "met2")
    return right + 1.2, top


def switch_order(bits, fingers):
    """Nodes along the switches' diffusion and the bit of each gate between them.

    Every finger runs from t<bits> down to vss, and every other one is mirrored, so that
    neighbouring fingers share their end node.
    """
    if bits < 1 or fingers < 1:
        raise ValueError(f"no switches for {bits} bits in {fingers} fingers")
    nodes = [f"t{level}" if level else "vss" for level in range(bits, -1, -1)]
    order = list(nodes)
    for finger in range(1, fingers):
        order += (nodes[::-1] if finger % 2 else nodes)[1:]
    levels = [bits - nodes.index(net) for net in order]
    return order, [min(pair) for pair in zip(levels, levels[1:])]


def switch_strip(x, y, width):
    """Draw the trim switches as one diffusion, t4 g3 t3 ... g0 vss g0 t1 ... for every finger.

    Returns the contact columns by net, the gate pads by bit, the pads' height and the right edge.
    """
    bits = len(core.TRIM_GROUPS)
    order, gate_bits = switch_order(bits, SWITCH_FINGERS)
    length = core.SWITCH_L
    pitch = SWITCH_SD + length
    right = x + len(order) * SWITCH_SD + (len(order) - 1) * length
    box("diff", x, y, right, y + width)
    box("nsdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)

    columns = {}
    for index, net in enumerate(order):
        column = x + index * pitch + SWITCH_SD / 2
        rows = cuts_along(y + 0.04, y + width - 0.04, 0.17, 0.36)
        for row in rows:
            centred("licon", column, row, 0.17, 0.17)
            centred("mcon", column, row, 0.17, 0.17)
        box("li", column - 0.085, rows[0] - 0.165, column + 0.085, rows[-1] + 0.165)
        columns.setdefault(net, []).append(column)

    pad_y = y + width + 0.385
    gates = {bit: [] for bit in range(bits)}
    for index in range(len(order) - 1):
        gate = x + SWITCH_SD + index * pitch + length / 2
        box("poly", gate - length / 2, y - GATE_BOTTOM, gate + length / 2, y + width + GATE_TOP)
        # the gate is narrower than its contact: widen the poly clear of the diffusion
        box("poly", gate - 0.165, y + width + 0.2, gate + 0.165, y + width + GATE_TOP)
        centred("licon", gate, pad_y, 0.17, 0.17)
        centred("li", gate, pad_y, 0.33, 0.17)
        via(gate, pad_y, "li", "met1")
        gates[gate_bits[index]].append(gate)
    first, last = x + SWITCH_SD + length / 2, right - SWITCH_SD - length / 2
    box("npc", first - 0.185, pad_y - 0.185, last + 0.185, pad_y + 0.185)
    return columns, gates, pad_y, right


def trim(x0, y0, array_top, taps, vss_x):
    """Draw the trim switches and bit inverters beside the sink group, and return the block's top.

    The switches and the inverters' NMOS share a p-tap ring and the PMOS sit in an n-well to the
    right. The taps come in from the array in met3 lanes under the block, and each trim input
    leaves on met3 at the right.
    """
    bits = len(core.TRIM_GROUPS)
    finger = core.SWITCH_W / SWITCH_FINGERS
    bottom = y0 + MARGIN
    columns, gates, pad_y, strip_right = switch_strip(x0 + MARGIN, bottom, finger)

    # gate tracks over the switches: trimb, then trim
    base = pad_y + TRACK
    trimb_y = [base + bit * TRACK for bit in range(bits)]
    trim_y = [base + (bits + bit) * TRACK for bit in range(bits)]
    trimb_x = {bit: list(gates[bit]) for bit in range(bits)}
    trim_x = {bit: [] for bit in range(bits)}
    for bit, pads in gates.items():
        for gate in pads:
            vwire("met1", gate, pad_y, trimb_y[bit], 0.29)
            via(gate, trimb_y[bit], "met1", "met2")

    # bit inverters, NMOS then PMOS, each source strapped in li to its ring
    width = 2 * INVERTER_SD + core.INVERTER_L

    def inverters(x, ring_y, implant):
        start = x
        for bit in range(bits):
            source, drain, (gate, gate_y) = mos(x, bottom, core.INVERTER_W, core.INVERTER_L, True, sd=INVERTER_SD)
            box("li", source - 0.085, ring_y, source + 0.085, bottom + core.INVERTER_W / 2)
            vwire("met1", drain, bottom + core.INVERTER_W, trimb_y[bit])
            via(drain, trimb_y[bit], "met1", "met2")
            via(gate, gate_y, "li", "met1")
            vwire("met1", gate, gate_y, trim_y[bit], 0.29)
            via(gate, trim_y[bit], "met1", "met2")
            trimb_x[bit].append(drain)
            trim_x[bit].append(gate)
            x += width + ISLAND_GAP
        box(implant, start - 0.125, bottom - 0.125, x - ISLAND_GAP + 0.125, bottom + core.INVERTER_W + 0.125)
        return x - ISLAND_GAP

    top = trim_y[-1] + 1.0
    p_right = inverters(strip_right + ISLAND_GAP, y0, "nsdm") + MARGIN
    ring(x0, y0, p_right, top, "psdm")
    n_left = p_right + 2.0
    n_right = inverters(n_left + MARGIN, y0, "psdm") + MARGIN
    ring(n_left, y0, n_right, top, "nsdm")
    box("nwell", n_left - 0.5, y0 - 0.5, n_right + 0.5, top + 0.5)

    for bit in range(bits):
        hwire("met2", min(trimb_x[bit]), max(trimb_x[bit]), trimb_y[bit])
        # inputs on met3 at the right, every other one set back so that the pads keep their spacing
        port = n_right + 1.0 + (bit % 2) * 1.5
        hwire("met2", min(trim_x[bit]), port, trim_y[bit])
        via(port, trim_y[bit], "met2", "met3")
        hwire("met3", port, port + 0.5, trim_y[bit], 0.4)
        cell.add(gdstk.Label(f"trim{bit}", (snap(port), snap(trim_y[bit])), layer=70, texttype=5))

    # supply: vdd from its spine across the sink group, vss down to the array's right-hand line
    supply_y = bottom + finger / 2
    to_spine("vdd", n_left, supply_y)
    via(n_left, supply_y, "li", "met2")

    # lanes from the taps and the switches' vss, lowest first
    lanes = ["vss"] + [f"t{bit + 1}" for bit in range(bits)]
    lane_y = {net: array_top + 0.5 + index * LANE for index, net in enumerate(lanes)}
    assert lane_y[lanes[-1]] < y0 + MARGIN / 2, "the lanes reach the sink group's tracks"
    reach = {net: [] for net in lanes}
    for net, (x, y) in taps.items():
        assert x < x0 + MARGIN, f"{net} leaves the array under the switches"
        vwire("met2", x, y, lane_y[net], ESCAPE_WIRE)
        via(x, lane_y[net], "met2", "met3")
        reach[net].append(x)
    for net, xs in columns.items():
        for x in xs:
            box("met1", x - WIRE / 2, lane_y[net], x + WIRE / 2, bottom + finger)
            via(x, lane_y[net], "met1", "met3")
            if net == "vss":
                centred("mcon", x, y0, 0.17, 0.17)
            reach[net].append(x)
    vwire("met2", vss_x, array_top - 1.0, lane_y["vss"])
    via(vss_x, lane_y["vss"], "met2", "met3")
    reach["vss"].append(vss_x)
    for net, xs in reach.items():
        hwire("met3", min(xs), max(xs), lane_y[net], LANE_WIRE)
    return top


def mirror_group(x0, y0):
    """Draw the mirror in four rows about one centroid, in an n-well, and return the ring's right edge.

    Each unit is split into two halves of MIRROR_W / 2 so that MPA and MPB can both sit on the centroid.
    """
    half = core.MIRROR_W / 2
    outputs = core.OUTPUT_UNITS // 2
    assert core.OUTPUT_UNITS % 2 == 0
    middles = ["MPA", "MPB", "MPB", "MPA"]
    drain_net = {"MPA": "na", "MPB": "nb", "MPO": "vref", "dummy": "vdd"}
    width = 2 * SD + core.MIRROR_L
    below = 0.6 + 3 * TRACK
    above = 0.4 + TRACK
    pitch = half + GATE_BOTTOM + GATE_TOP + below + above
    margin = 1.2
    height = len(middles) * pitch
    right = x0
    for row, middle in enumerate(middles):
        y = y0 + margin + (len(middles) - 1 - row) * pitch + below + GATE_BOTTOM
        to_left = outputs // 2 if row % 2 == 0 else outputs - outputs // 2
        units = ["dummy"] + ["MPO"] * to_left + [middle] + ["MPO"] * (outputs - to_left) + ["dummy"]
        centre_index = units.index(middle)
        tracks = {"vdd": y - GATE_BOTTOM - 0.6, "vref": y - GATE_BOTTOM - 0.6 - TRACK,
                  drain_net[middle]: y - GATE_BOTTOM - 0.6 - 2 * TRACK}
        gate_y = y + half + GATE_TOP + 0.4
        x = x0 + margin
        for index, unit in enumerate(units):
            drain_right = index < centre_index or (index == centre_index and row < 2)
            source, drain, gate = mos(x, y, half, core.MIRROR_L, drain_right,
                                      tie="source" if unit == "dummy" else None)
            for column, net in ((source, "vdd"), (drain, drain_net[unit])):
                vwire("met1", column, tracks[net], y)
                via(column, tracks[net], "met1", "met2")
            if unit != "dummy":
                via(gate[0], gate[1], "li", "met1")
                vwire("met1", gate[0], gate[1], gate_y)
                via(gate[0], gate_y, "met1", "met2")
            right = x + width
            x += width + ISLAND_GAP
        for net, track in list(tracks.items()) + [("vg", gate_y)]:
            hwire("met2", x0, right, track)
            to_spine(net, x0, track)
        via(x0, tracks["vdd"], "li", "met2")
    box("psdm", x0 + margin - 0.125, y0 + margin, right + 0.125, y0 + margin + height)
    box("lvtn", x0 + margin - 0.18, y0 + margin, right + 0.18, y0 + margin + height)
    top = y0 + 2 * margin + height
    ring(x0, y0, right + margin, top, "nsdm")
    box("nwell", x0 - 0.5, y0 - 0.5, right + margin + 0.5, top + 0.5)
    return right + margin


def capacitor(x0, y0):
    """CA: top plate to na and bottom plate to vss, both strapped left in met4 to the spines."""
    side = core.CA_SIDE
    box("capm", x0, y0, x0 + side, y0 + side)
    box("met3", x0 - 3.5, y0 - 0.5, x0 + side + 0.5, y0 + side + 0.5)
    box("met4", x0, y0, x0 + side, y0 + side)
    for x in cuts_along(x0 + 0.14, x0 + side - 0.14, 0.2, 1.0):
        for y in cuts_along(y0 + 0.14, y0 + side - 0.14, 0.2, 1.0):
            centred("via3", x, y, 0.2, 0.2)
    for y in (y0 + 0.5, y0 + 1.5):
        centred("via3", x0 - 2.0, y, 0.2, 0.2)
    box("met4", x0 - 2.5, y0, x0 - 1.5, y0 + 2.0)
    hwire("met4", spine_x("vss"), x0 - 2.0, y0 + 1.0, 1.0)
    via(spine_x("vss"), y0 + 1.0, "met3", "met4")
    spine_reach["vss"].append(y0 + 1.0)
    hwire("met4", spine_x("na"), x0, y0 + side - 1.0, 1.0)
    via(spine_x("na"), y0 + side - 1.0, "met3", "met4")
    spine_reach["na"].append(y0 + side - 1.0)


def main():
    start = len(SPINES) * SPINE_PITCH + 1.0
    array_top, taps, vss_x = resistor_array(start, 0.0)
    sink_right, sink_top = sink_group(start, array_top + 3.0)
    trim_left = max(sink_right + 2.0, max(x for x, _ in taps.values()) + 1.0 - MARGIN)
    trim_top = trim(trim_left, array_top + 3.0, array_top, taps, vss_x)
    row_top = max(sink_top, trim_top)
    mirror_right = mirror_group(start, row_top + 3.0)
    capacitor(mirror_right + 4.0, row_top + 3.5)

    for net, reach in spine_reach.items():
        vwire("met3", spine_x(net), min(reach), max(reach), SPINE_WIDTH)
    for net in ("vdd", "vss", "vg", "na", "nb", "vref"):
        cell.add(gdstk.Label(net, (spine_x(net), snap(max(spine_reach[net]))), layer=70, texttype=5))

    target = ROOT / "build" / "gds" / "liaison_ref_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(target)


if __name__ == "__main__":
    main()
