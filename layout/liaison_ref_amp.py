#!/usr/bin/env python3
"""Draw liaison_ref_amp into build/gds/liaison_ref_amp.gds, with sizes and nets read from its schematic."""

import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvi": (75, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "capm": (89, 44), "met4": (71, 20),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = ["mcon", "via", "via2", "via3"]
CUT_SIZE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
PAD = {("mcon", "li"): (0.17, 0.17), ("mcon", "met1"): (0.29, 0.29), ("via", "met1"): (0.32, 0.32),
       ("via", "met2"): (0.32, 0.32), ("via2", "met2"): (0.4, 0.32), ("via2", "met3"): (0.4, 0.4),
       ("via3", "met3"): (0.4, 0.4), ("via3", "met4"): (0.4, 0.4)}

# MOS islands and tracks, as in the core
SD = 0.29
GATE_TOP = 0.55
GATE_BOTTOM = 0.13
ISLAND_GAP = 0.8
TRACK = 0.6
WIRE = 0.32
MARGIN = 1.2

# resistor array, with Magic's 2.16 um contact head
HEAD = 2.16
COLUMN = 2.0
RES_TRACK = 0.5
RES_WIRE = 0.29
RES_GAP = 0.3

# Groups are 3 um apart, which keeps the native pair's 5 V diff and tap 0.825 um from the n-well.
GROUP_GAP = 3.0

SPINES = ["vss", "vdd", "na", "nb", "tail", "m", "x", "z", "vg", "k"]
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.5
PORTS = ["vdd", "vss", "na", "nb", "vg", "x", "k", "z", "m", "tail"]


def read_schematic(text):
    """Nets, w and l of every instance of a hand-written leaf, by instance name."""
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = re.fullmatch(r"(X\w+) (.*?) sky130_fd_pr__\w+ w=([\d.]+) l=([\d.]+)( .*)?", line.strip())
        if not match:
            raise ValueError(f"unread instance line: {line}")
        devices[match[1]] = (match[2].split(), float(match[3]), float(match[4]))
    if not devices:
        raise ValueError("the schematic has no instances")
    return devices


SCHEMATIC = read_schematic((ROOT / "netlist" / "liaison_ref_amp.spice").read_text())
RZ = sorted((name for name in SCHEMATIC if re.fullmatch(r"XRZ\d+", name)), key=lambda name: int(name[3:]))
RES_W, RES_L = SCHEMATIC[RZ[0]][1:]

cell = gdstk.Cell("liaison_ref_amp")
spine_reach = {name: [] for name in SPINES}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def centred(layer, x, y, width, height):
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


# MOS rows

def mos(x, y, w, l, drain_right, tie=False):
    """One gate on its own diffusion, lower left corner at (x, y); tie straps the gate to the source.

    Returns the x of the source and drain contact columns and the gate pad centre.
    """
    box("diff", x, y, x + 2 * SD + l, y + w)
    box("poly", x + SD, y - GATE_BOTTOM, x + SD + l, y + w + GATE_TOP)
    columns = [x + SD / 2, x + SD + l + SD / 2]
    for column in columns:
        rows = cuts_along(y + 0.04, y + w - 0.04, 0.17, 0.36)
        for row in rows:
            centred("licon", column, row, 0.17, 0.17)
            centred("mcon", column, row, 0.17, 0.17)
        box("li", column - 0.085, rows[0] - 0.165, column + 0.085, rows[-1] + 0.165)
        box("met1", column - WIRE / 2, y, column + WIRE / 2, y + w)

    pad_y = y + w + 0.385
    gate_cuts = cuts_along(x + SD + 0.05, x + SD + l - 0.05, 0.17, 0.34)
    for cut in gate_cuts:
        centred("licon", cut, pad_y, 0.17, 0.17)
    box("li", gate_cuts[0] - 0.165, pad_y - 0.085, gate_cuts[-1] + 0.165, pad_y + 0.085)
    box("npc", gate_cuts[0] - 0.185, pad_y - 0.185, gate_cuts[-1] + 0.185, pad_y + 0.185)

    source, drain = (columns[0], columns[1]) if drain_right else (columns[1], columns[0])
    if tie:
        box("li", source - 0.085, y + w - 0.3, source + 0.085, pad_y + 0.085)
        box("li", min(source, gate_cuts[0]) - 0.085, pad_y - 0.085, max(source, gate_cuts[-1]) + 0.085, pad_y + 0.085)
    return source, drain, (x + SD + l / 2, pad_y)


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


def row(x0, y0, names, kind, fingers=1):
    """One row of islands in its own tap ring, source and drain tracks below, gate tracks above.

    names are schematic instances, each drawn as fingers of w / fingers, and None for a dummy of the
    first instance's size with every terminal on the body. Returns the ring's right edge and top.
    """
    body = "vdd" if kind == "pfet" else "vss"
    units = []
    for name in names:
        nets, w, l = SCHEMATIC[name or next(filter(None, names))]
        drain, gate, source = nets[:3] if name else (body, None, body)
        units.append((w / fingers, l, source, drain, gate))
    below = [body] + [net for net in dict.fromkeys(net for unit in units for net in unit[2:4]) if net != body]
    above = list(dict.fromkeys(unit[4] for unit in units if unit[4]))
    tallest = max(unit[0] for unit in units)

    y = y0 + MARGIN + GATE_BOTTOM + len(below) * TRACK
    track_y = {net: y - GATE_BOTTOM - 0.6 - index * TRACK for index, net in enumerate(below)}
    gate_y = {net: y + tallest + GATE_TOP + 0.4 + index * TRACK for index, net in enumerate(above)}
    x = x0 + MARGIN
    for index, (w, l, source_net, drain_net, gate_net) in enumerate(units):
        source, drain, gate = mos(x, y, w, l, index < len(units) / 2, tie=gate_net is None)
        for column, net in ((source, source_net), (drain, drain_net)):
            vwire("met1", column, track_y[net], y)
            via(column, track_y[net], "met1", "met2")
        if gate_net:
            via(gate[0], gate[1], "li", "met1")
            vwire("met1", gate[0], gate[1], gate_y[gate_net])
            via(gate[0], gate_y[gate_net], "met1", "met2")
        right = x + 2 * SD + l
        x = right + ISLAND_GAP
    for net, track in list(track_y.items()) + list(gate_y.items()):
        hwire("met2", x0, right, track)
        to_spine(net, x0, track)
    via(x0, track_y[body], "li", "met2")

    top = y + tallest + GATE_TOP + 0.4 + len(above) * TRACK + 0.6
    edge = right + MARGIN
    diff_implant, tap_implant = ("psdm", "nsdm") if kind == "pfet" else ("nsdm", "psdm")
    box(diff_implant, x0 + MARGIN - 0.125, y - 0.125, right + 0.125, y + tallest + 0.125)
    box("lvtn", x0 + MARGIN - 0.18, y - GATE_BOTTOM - 0.18, right + 0.18, y + tallest + GATE_TOP + 0.18)
    # a ring on every row keeps each diff within 15 um of a tap (LU.2, LU.3)
    ring(x0, y0, edge, top, tap_implant)
    if kind == "pfet":
        box("nwell", x0 - 0.5, y0 - 0.5, edge + 0.5, top + 0.5)
    if kind == "native":
        box("hvi", x0 - 0.6, y0 - 0.6, edge + 0.6, top + 0.6)
    return edge, top


# nulling resistor

def resistor_array(x0, y0):
    """RZ's segments side by side between two dummies, in series by li bridges; returns the top."""
    columns = len(RZ) + 2
    channel = RES_GAP + 3 * RES_TRACK
    body = y0 + channel + HEAD
    left = x0 + MARGIN
    heads = {"top": (body + RES_L + 0.08, body + RES_L + 2.08), "bottom": (body - 2.08, body - 0.08)}

    def centre(column):
        return left + column * COLUMN + RES_W / 2

    def track(side, index):
        step = RES_GAP + RES_TRACK / 2 + index * RES_TRACK
        return body + RES_L + HEAD + step if side == "top" else body - HEAD - step

    def head(column, side, net, index):
        end = body + RES_L + HEAD if side == "top" else body - HEAD
        vwire("li", centre(column), end, track(side, index), RES_WIRE)
        via(centre(column), track(side, index), "li", "met1")
        to_spine(net, centre(column), track(side, index), "met1", RES_WIRE)

    # segments
    for column in range(columns):
        x = left + column * COLUMN
        box("poly", x, body - HEAD, x + RES_W, body + RES_L + HEAD)
        box("polyres", x, body, x + RES_W, body + RES_L)
        for start, stop in heads.values():
            for slot in cuts_along(x + 0.08, x + RES_W - 0.08, 0.19, 0.71):
                box("licon", slot - 0.095, start, slot + 0.095, stop)
            box("li", x + 0.08, start - 0.08, x + RES_W - 0.08, stop + 0.08)
    outer = (left - 0.2, body - HEAD - 0.2, left + (columns - 1) * COLUMN + RES_W + 0.2, body + RES_L + HEAD + 0.2)
    box("rpm", *outer)
    box("psdm", outer[0] + 0.09, outer[1] + 0.09, outer[2] - 0.09, outer[3] - 0.09)
    box("npc", outer[0] + 0.105, outer[1] + 0.105, outer[2] - 0.105, outer[3] - 0.105)

    # series string, turning at alternate ends, from z at the first segment's top to vg at the last's
    for column in range(1, len(RZ)):
        start, stop = heads["bottom" if column % 2 else "top"]
        box("li", left + column * COLUMN + 0.08, start - 0.08, left + (column + 1) * COLUMN + RES_W - 0.08, stop + 0.08)
    assert len(RZ) % 2 == 0, "both ends of RZ must come out at the top"
    head(1, "top", "z", 0)
    head(len(RZ), "top", "vg", 1)

    # dummies to vss at both heads
    for column in (0, columns - 1):
        head(column, "top", "vss", 2)
        head(column, "bottom", "vss", 0)
    return body + RES_L + HEAD + channel


def capacitor(x0, y0):
    """Cc: top plate (met4) to x and bottom plate (met3) to z, both strapped left in met4 to the spines."""
    _, width, length = SCHEMATIC["XCC"]
    box("capm", x0, y0, x0 + width, y0 + length)
    box("met3", x0 - 3.5, y0 - 0.5, x0 + width + 0.5, y0 + length + 0.5)
    box("met4", x0, y0, x0 + width, y0 + length)
    for x in cuts_along(x0 + 0.14, x0 + width - 0.14, 0.2, 1.0):
        for y in cuts_along(y0 + 0.14, y0 + length - 0.14, 0.2, 1.0):
            centred("via3", x, y, 0.2, 0.2)
    for y in (y0 + 0.5, y0 + 1.5):
        centred("via3", x0 - 2.0, y, 0.2, 0.2)
    box("met4", x0 - 2.5, y0, x0 - 1.5, y0 + 2.0)
    hwire("met4", spine_x("z"), x0 - 2.0, y0 + 1.0, 1.0)
    via(spine_x("z"), y0 + 1.0, "met3", "met4")
    spine_reach["z"].append(y0 + 1.0)
    hwire("met4", spine_x("x"), x0, y0 + length - 1.0, 1.0)
    via(spine_x("x"), y0 + length - 1.0, "met3", "met4")
    spine_reach["x"].append(y0 + length - 1.0)


def main():
    start = len(SPINES) * SPINE_PITCH + 1.0
    outputs = sorted(name for name in SCHEMATIC if re.fullmatch(r"XMO\d+", name))

    # RZ at the foot of the left column, where its met1 tracks reach the spines past no row
    top = resistor_array(start, 0.0) + GROUP_GAP

    # native pair in w/2 fingers, crossed over two rows so that both share one centroid
    right, top = row(start, top, [None, "XMIA", "XMIB", None], "native", fingers=2)
    edge, top = row(start, top, [None, "XMIB", "XMIA", None], "native", fingers=2)

    # mirror load in halves, ABBA about one centroid; the output units in their own row of the same well
    edge, top = row(start, top + GROUP_GAP, [None, "XMLA", "XMLB", "XMLB", "XMLA", None], "pfet", fingers=2)
    right = max(right, edge)
    edge, top = row(start, top, [None] + outputs + [None], "pfet")
    right = max(right, edge)

    # Sink and tail units interleaved under Cc, the keep-alive sink at the far end. Their met2 tracks
    # pass over RZ, which has no met2, on their way to the spines.
    _, sink_top = row(right + GROUP_GAP, 0.0, [None, "XMS1", "XMT1", "XMS2", "XMT2", "XMS3", None, "XMSK"], "nfet")
    # Cc over the sink row and beside the MOS rows, which keeps the block near square
    capacitor(right + GROUP_GAP + 3.5, sink_top + GROUP_GAP)

    for net, reach in spine_reach.items():
        vwire("met3", spine_x(net), min(reach), max(reach), SPINE_WIDTH)
    for net in PORTS:
        cell.add(gdstk.Label(net, (spine_x(net), snap(max(spine_reach[net]))), layer=70, texttype=5))

    target = ROOT / "build" / "gds" / "liaison_ref_amp.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(target)


if __name__ == "__main__":
    main()
