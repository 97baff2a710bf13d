#!/usr/bin/env python3
"""Run pd pulses of every length at every corner and crossing, and the node voltages at release, into doc/brownout.md."""

import math
import sys

import batch
import brownout

FOLDER = "build/pd_length"
OVERSHOOT_LIMIT = 25
WAKE_LIMIT = 20

CORNERS = {**batch.corners("signoff/liaison_ref.limits.toml"), **batch.corners(brownout.CONFIG)}

# From the shortest pulse that can assert the buffer, with 1 ns edges, to 100 us
WIDTHS = ["1e-09", "2e-09", "5e-09", "1e-08", "5e-08", "3e-07", "1e-06", "3e-06", "1e-05", "3e-05", "0.0001"]

# node voltages at the crossing where a power-down from the running state overshot most
STATE_CORNER = "sf_low_cold_1v98"
STATE_WIDTHS = [("10 ns", "1e-08"), ("3 ms", "0.003")]

# (figure, node, cell, what sets it in power-down)
NODES = [
    ("vref_v", "vref", "core", "XMNR to vss"),
    ("vg_v", "vg", "core and amplifier", "XMPG to vdd"),
    ("x_v", "x", "amplifier", "XMPX to vdd"),
    ("z_v", "z (Cc's far plate)", "amplifier", "XMPZ to vdd"),
    ("na_v", "na", "core", "XMNA to vss"),
    ("nb_v", "nb", "core", "XMNB to vss"),
    ("n8_v", "n8 (R1's foot on M8)", "core", "nothing: decays through R1 to nb"),
    ("t4_v", "t4 (top of R2's trim)", "core", "nothing: decays through R2 to nb and vss"),
    ("m_v", "m (mirror gate)", "amplifier", "XMPM to vdd"),
    ("tail_v", "tail", "amplifier", "XMPT to vdd"),
    ("s_v", "s", "start-up", "XMNS to vss"),
    ("c_v", "c (copy string)", "start-up", "XMNC to vss"),
    ("pt_v", "pt (foot of the pull-up stack)", "start-up", "XMPU to vdd"),
    ("u3_v", "u3 (middle of that stack)", "start-up", "nothing: charges to vdd from both ends of the stack"),
    ("k_v", "k (keep-alive gate)", "start-up", "XMKC to vss"),
    ("kt_v", "kt (foot of the keep-alive stack)", "start-up", "XMKU to vdd"),
    ("k3_v", "k3 (middle of that stack)", "start-up", "nothing: charges to vdd from both ends of the stack"),
    ("b_v", "b (bias gate)", "supervisor", "XMBC to vss while pde is high, then its bias through the hold"),
    ("d_v", "d (sense)", "supervisor", "XMDC to vss while pde is high, then the sense through the hold"),
    ("p1_v", "p1 (sense stack)", "supervisor", "nothing: follows vdd through XMPE while it conducts"),
    ("uv_v", "uv", "supervisor", "driven by its output stage"),
    ("t_v", "t (hold)", "power-down", "XMTP to vss, then RT from j"),
]

# (figure, heading, unit, most) of a pulse run
OVERSHOOT = [("overshoot_mv", "overshoot", "mV", OVERSHOOT_LIMIT)]
HELD_WAKE = [("held_us", "held", "µs", math.inf), ("wake_us", "wake-up", "µs", WAKE_LIMIT)]


def pulse(width):
    return f"t_width={width}"


def cases():
    """One signoff sim call a corner, which sweeps the widths, and the two state runs; the state runs come first."""
    state = [("pd_state", STATE_CORNER, pulse(",".join(width for _, width in STATE_WIDTHS)))]
    return state + [("pd_pulse", corner, pulse(",".join(WIDTHS))) for corner in CORNERS]


def length(width):
    """A width in seconds as ns below 1 us and as µs from 1 us on."""
    seconds = float(width)
    return f"{seconds * 1e9:g} ns" if seconds < 1e-6 else f"{seconds * 1e6:g} µs"


def shortest_asserting(sheet, corner):
    """The shortest width whose run held the buffer for some time, or None when no run at the corner did."""
    runs = [(float(width), width, sheet.runs["pd_pulse", corner, pulse(width)]) for width in WIDTHS]
    held = [(seconds, width) for seconds, width, run in runs if not run.fault and (run.figures.get("held_us") or 0) > 0]
    return min(held)[1] if held else None


def state_rows(sheet):
    """The node table: one row a node, with its voltage after each power-down length."""
    lines = ["| Node | Cell | Set in power-down by | " + " | ".join(f"after {label} (V)" for label, _ in STATE_WIDTHS) + " |",
             "|---" * (3 + len(STATE_WIDTHS)) + "|"]
    for figure, node, cell, setter in [("power_down_us", "power-down, pdh high", "", "")] + NODES:
        cells = []
        for _, width in STATE_WIDTHS:
            run = sheet.runs["pd_state", STATE_CORNER, pulse(width)]
            value = None if run.fault else run.figures.get(figure)
            if value is None:
                reason = run.fault or f"no number for {figure}, only {batch.shown(run.figures)}"
                cells.append(f"no figure ({sheet.note(run, reason)})")
            else:
                cells.append(f"{value:.4g} µs" if figure == "power_down_us" else f"{value:.3f}")
        lines.append(f"| {node} | {cell} | {setter} | " + " | ".join(cells) + " |")
    return lines


def section(name, title, runs, command, revision):
    """The lines of one section, from its start mark to its end mark, and the sheet that counted its runs."""
    sheet = brownout.Sheet(runs)
    corners = [(corner, corner) for corner in CORNERS]
    widths = [(length(width), width) for width in WIDTHS]
    signoff = f"signoff sim {brownout.CONFIG} BENCH --corner NAME --samples 0 -j 1 --at t_width=1e-09,...,0.0001"

    lines = [
        f"<!-- section {name} -->",
        f"## {title}",
        "",
        f"This sweep ran on {revision} with `{command}`, each signoff sim call on one core in a folder",
        f"of its own under {FOLDER}/:",
        "",
        f"    {signoff}",
        "",
        batch.netlists(runs),
        "",
        f"### Node voltages at release, {STATE_CORNER}",
        "",
        "pd_state reads each node 30 ns before the buffered pd falls, after pulses of 10 ns and 3 ms.",
        "",
        *state_rows(sheet),
        "",
        "### Overshoot (mV) after a pd pulse of each length",
        "",
        *brownout.table(sheet, "Corner", corners, widths, lambda corner, width: sheet.cell("pd_pulse", corner, pulse(width), OVERSHOOT)),
        "",
        "### Buffered pd held (µs) / wake-up (µs)",
        "",
        "A held time of 0 is a pulse that the Schmitt buffer ignored.",
        "",
        *brownout.table(sheet, "Corner", corners, widths, lambda corner, width: sheet.cell("pd_pulse", corner, pulse(width), HELD_WAKE)),
        "",
    ]
    shortest = {corner: shortest_asserting(sheet, corner) for corner in CORNERS}
    late = [f"{corner} ({length(width)})" if width else f"{corner} (none)" for corner, width in shortest.items() if width != WIDTHS[0]]
    lines.append(f"The shortest pulse, {length(WIDTHS[0])}, asserted the buffer at every corner and crossing." if not late
                 else f"The shortest pulse that asserted the buffer was longer than {length(WIDTHS[0])} at " + ", ".join(late) + ".")
    return lines + [""] + sheet.closing(name), sheet


def main(argv=None):
    return brownout.run_section(argv, "pd_length.py", "PD_LENGTH_WORKERS", 5, "lengths_before 'Power-downs of every length, before the fix'",
                                cases(), FOLDER, section)


if __name__ == "__main__":
    sys.exit(main())
