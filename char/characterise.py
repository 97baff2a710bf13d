#!/usr/bin/env python3
"""Device tables for the liaison-ref core, mirror and input pair at the tt, ss and ff corners."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import extract  # noqa: E402
from char.units import UNITS  # noqa: E402
from sim.ngspice import SimulationError, corner_header, read_columns, run  # noqa: E402

BUILD = ROOT / "build" / "char"
COMMAND = "python3 char/characterise.py"

CORNERS = ("tt", "ss", "ff")
CORE_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
CORE_WIDTHS = (1, 2, 5, 10, 20)
GROUP_UNITS = (1, 4)
CORE_BIN_EDGES = (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2)

# model, polarity, length, widths. L = 2 um is a model bin edge, which is harmless
# while every copy of a matched group has the same L.
CANDIDATES = (
    ("sky130_fd_pr__pfet_01v8", -1, 2.0, (0.5, 1, 2, 4)),
    ("sky130_fd_pr__pfet_01v8_lvt", -1, 2.0, (0.5, 1, 2, 4)),
)

# The native device conducts at V_GS = 0, so a diode connection never saturates
# it. It gets a gate sweep at fixed V_DS instead, with its source lifted to
# where the input pair sits as well as at vss.
NATIVE_MODEL = "sky130_fd_pr__nfet_05v0_nvt"
NATIVE_LENGTH = 4.0
NATIVE_WIDTHS = (1, 2, 5, 10)
NATIVE_VSB = (0.0, 0.5)
NATIVE_VDS = 1.0
NATIVE_SWEEP = (-0.8, 1.2, 0.005)
NATIVE_FLOOR = 1e-9

# Every current is set as 20 log10(I / 1 A) on the control node, so a linear
# DC sweep of that node is a log sweep of the current with exact decades. In
# the wide sweep (sel = 1) each device's current is also scaled by its W/L.
SWEEP = (-200, -80, 1)
GRID = (-160, -110, 2)
TEMP_SWEEP = (-40, 125, 5)
GRID_TEMPS = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)


@dataclass(frozen=True)
class Device:
    tag: str
    model: str
    polarity: int
    width: float
    length: float
    units: int = 1
    vsb: float = 0.0

    @property
    def node(self):
        return f"d_{self.tag}"

    @property
    def density(self):
        return self.width * self.units / self.length


def length_bin(length):
    for low, high in zip(CORE_BIN_EDGES, CORE_BIN_EDGES[1:]):
        if low <= length < high:
            return f"{low:g} to {high:g}"
    raise ValueError(f"L = {length:g} um is outside the {CORE_MODEL} model")


def control_value(current):
    return 20.0 * math.log10(current)


def sweep_points(start, stop, step):
    return [start + step * k for k in range(int(round((stop - start) / step)) + 1)]


def mos_instance(name, drain, gate, source, body, model, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}")


def devices(length, unit_width):
    core = [Device(f"n{k}_{units}", CORE_MODEL, 1, width, length, units)
            for k, width in enumerate(CORE_WIDTHS) for units in GROUP_UNITS]
    unit = Device("unit", CORE_MODEL, 1, unit_width, length)
    candidates = [Device(f"c{k}_{j}", model, polarity, width, cand_length)
                  for k, (model, polarity, cand_length, widths) in enumerate(CANDIDATES)
                  for j, width in enumerate(widths)]
    natives = [Device(f"nat{k}_{j}", NATIVE_MODEL, 1, width, NATIVE_LENGTH, vsb=vsb)
               for k, vsb in enumerate(NATIVE_VSB) for j, width in enumerate(NATIVE_WIDTHS)]
    return core, unit, candidates, natives


def deck(corner, core, unit, candidates, natives, bias, segment):
    diodes = core + [unit] + candidates
    rate = math.log(10) / 20
    lines = [f"* liaison-ref device characterisation, {corner}", corner_header(corner)]
    lines.append(f"vctl ctl 0 dc {control_value(bias):.9g}")
    lines.append("vsel sel 0 dc 0")

    # diode-connected devices, current into an nfet drain and out of a pfet drain
    for device in diodes:
        current = f"i = exp(v(ctl)*{rate:.15g} + v(sel)*{math.log(device.density):.15g})"
        if device.polarity > 0:
            lines.append(f"b_{device.tag} 0 {device.node} {current}")
        else:
            lines.append(f"b_{device.tag} {device.node} 0 {current}")
        for copy in range(device.units):
            lines.append(mos_instance(f"{device.tag}_{copy}", device.node, device.node, "0", "0",
                                      device.model, device.width, device.length))

    # native devices at fixed V_DS and V_SB
    lines.append("vgs gs 0 dc 0")
    for device in natives:
        source = f"s_{device.tag}"
        lines += [
            f"vs_{device.tag} {source} 0 dc {device.vsb:g}",
            f"vd_{device.tag} {device.node} {source} dc {NATIVE_VDS:g}",
            f"eg_{device.tag} g_{device.tag} {source} gs 0 1",
            mos_instance(device.tag, device.node, f"g_{device.tag}", source, "0",
                         device.model, device.width, device.length),
        ]

    lines.append("vres res 0 dc 1")
    lines.append(f"xres res 0 0 sky130_fd_pr__res_high_po w={segment[0]:g} l={segment[1]:g}")

    nodes = " ".join(f"v({device.node})" for device in diodes)
    drains = " ".join(f"i(vd_{device.tag})" for device in natives)
    start, stop, step = SWEEP
    grid_start, grid_stop, grid_step = GRID
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option temp=27",
        "op",
        f"wrdata bias.txt {nodes} i(vres)",
        f"alter vctl dc = {control_value(bias / 4):.9g}",
        "op",
        f"wrdata quarter.txt {nodes}",
        f"alter vctl dc = {control_value(bias):.9g}",
        f"dc temp {TEMP_SWEEP[0]} {TEMP_SWEEP[1]} {TEMP_SWEEP[2]}",
        f"wrdata temp.txt {nodes} i(vres)",
        "alter vsel dc = 1",
        f"dc vctl {start} {stop} {step}",
        f"wrdata sweep.txt {nodes}",
        "alter vsel dc = 0",
        f"dc vgs {NATIVE_SWEEP[0]} {NATIVE_SWEEP[1]} {NATIVE_SWEEP[2]}",
        f"wrdata native.txt {drains}",
    ]
    for index, temp in enumerate(GRID_TEMPS):
        lines += [f"option temp={temp}",
                  f"dc vctl {grid_start} {grid_stop} {grid_step}",
                  f"wrdata grid{index}.txt v({unit.node})"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load(folder, name, count, rows):
    """Columns of one wrdata file without its scale; the row count must match the analysis."""
    columns = read_columns(Path(folder) / name, count + 1)
    if len(columns[0]) != rows:
        raise SimulationError(f"{folder}/{name}: {len(columns[0])} rows, expected {rows}")
    for column in columns:
        if not all(math.isfinite(value) for value in column):
            raise SimulationError(f"{folder}/{name}: non-finite value")
    return columns[0], columns[1:]


def check_scale(folder, name, scale, expected):
    if any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(scale, expected)):
        raise SimulationError(f"{folder}/{name}: sweep values do not match the analysis")


def simulate(corner, core, unit, candidates, natives, bias, segment, folder):
    """One corner's run; segment is the res_high_po (w, l) in um."""
    run(deck(corner, core, unit, candidates, natives, bias, segment), folder, name="char")
    diodes = core + [unit] + candidates
    count = len(diodes)
    temps = sweep_points(*TEMP_SWEEP)
    controls = sweep_points(*SWEEP)
    grid_controls = sweep_points(*GRID)
    gate_voltages = [round(v, 9) for v in sweep_points(*NATIVE_SWEEP)]

    _, bias_values = load(folder, "bias.txt", count + 1, 1)
    _, quarter_values = load(folder, "quarter.txt", count, 1)
    temp_scale, temp_values = load(folder, "temp.txt", count + 1, len(temps))
    sweep_scale, sweep_values = load(folder, "sweep.txt", count, len(controls))
    native_scale, native_values = load(folder, "native.txt", len(natives), len(gate_voltages))
    check_scale(folder, "temp.txt", temp_scale, temps)
    check_scale(folder, "sweep.txt", sweep_scale, controls)
    check_scale(folder, "native.txt", native_scale, gate_voltages)

    base = [10 ** (c / 20) for c in controls]
    result = {"temps": temps, "devices": {}}
    for index, device in enumerate(diodes):
        sign = device.polarity
        result["devices"][device.tag] = {
            "bias": sign * bias_values[index][0],
            "quarter": sign * quarter_values[index][0],
            "temp": [sign * v for v in temp_values[index]],
            "sweep": [sign * v for v in sweep_values[index]],
            "currents": [device.density * i for i in base],
        }
    for index, device in enumerate(natives):
        # the supply's current flows out of its positive node, into the drain
        result["devices"][device.tag] = {
            "gate": list(native_scale),
            "drain": [-i for i in native_values[index]],
        }
    result["res_27"] = 1.0 / -bias_values[count][0]
    result["res_temp"] = [1.0 / -i for i in temp_values[count]]

    grid = []
    for index, temp in enumerate(GRID_TEMPS):
        scale, values = load(folder, f"grid{index}.txt", 1, len(grid_controls))
        check_scale(folder, f"grid{index}.txt", scale, grid_controls)
        for control, vgs in zip(scale, values[0]):
            grid.append((temp, 10 ** (control / 20), vgs))
    result["grid"] = grid
    return result


def core_row(corner, device, data, bias):
    values = data["devices"][device.tag]
    slope, curvature = extract.temperature_fit(data["temps"], values["temp"])
    per_unit = [i / device.units for i in values["currents"]]
    return [
        corner, device.width, device.length, device.units, f"{bias * 1e6:g}",
        f"{values['bias']:.5f}",
        f"{values['temp'][0]:.5f}", f"{values['temp'][-1]:.5f}",
        f"{slope * 1e3:.4f}", f"{curvature * 1e6:.3f}",
        f"{extract.slope_factor(per_unit, values['sweep'], 27.0):.4f}",
        f"{extract.slope_factor_at(per_unit, values['sweep'], 27.0, bias / device.units):.4f}",
        f"{extract.threshold_voltage(per_unit, values['sweep']):.4f}",
    ]


def candidate_row(corner, device, data, bias):
    values = data["devices"][device.tag]
    if device.model == NATIVE_MODEL:
        gate, drain = extract.above_floor(values["gate"], values["drain"], NATIVE_FLOOR)
        vth = extract.threshold_voltage(drain, gate)
        at_bias = extract.interpolate_log(drain, gate, bias)
        at_quarter = extract.interpolate_log(drain, gate, bias / 4)
        bench = f"vds {NATIVE_VDS:g}"
    else:
        vth = extract.threshold_voltage(values["currents"], values["sweep"])
        at_bias, at_quarter = values["bias"], values["quarter"]
        bench = "diode"
    return [corner, device.model, device.width, device.length, f"{device.vsb:g}", bench,
            f"{vth:.4f}", f"{at_bias:.4f}", f"{at_quarter:.4f}", f"{bias * 1e6:g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--current", type=float, default=1e-6, help="core branch current in A (default 1e-6)")
    parser.add_argument("--unit", choices=list(UNITS), default="built",
                        help="M5/M8 unit and resistor segment: the drawn core's (built, default) or the first cut's")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, at most 2")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--tables", type=Path, help="table folder (default char/tables/ and the unit's name)")
    args = parser.parse_args(argv)

    chosen = UNITS[args.unit]
    args.length, args.unit_width = chosen.length, chosen.width
    segment = (chosen.segment_width, chosen.segment_length)
    args.tables = args.tables or chosen.tables
    length_bin(args.length)
    begin = time.monotonic()
    core, unit, candidates, natives = devices(args.length, args.unit_width)
    jobs = max(1, min(args.jobs, 2))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(simulate, corner, core, unit, candidates, natives, args.current, segment,
                                       BUILD / args.unit / corner)
                   for corner in args.corners}
        data = {corner: future.result() for corner, future in futures.items()}
    candidates = candidates + natives

    bias_ua = f"{args.current * 1e6:g} uA"
    temp_range = f"{TEMP_SWEEP[0]} to {TEMP_SWEEP[1]} C in {TEMP_SWEEP[2]} K steps"
    common = [
        f"Generated by {COMMAND} --unit {args.unit}; do not edit.",
        "sky130A combined models, corners tt, ss (high R and C) and ff (low R and C).",
        "ss and ff are the process and passive settings of the slow (1.4 V, -40 C) and fast (1.98 V, 125 C)"
        " sign-off corners. A current-forced device draws nothing from the supply, and the temperature sweeps"
        " reach both ends.",
    ]

    # core device
    rows = [core_row(corner, device, data[corner], args.current)
            for corner in args.corners for device in core]
    extract.write_table(args.tables / "nfet_lvt_diode.csv", common + [
        f"{CORE_MODEL} diode-connected, source and body at vss, {bias_ua} total into 'units' parallel"
        " instances of W/L.",
        f"L = {args.length:g} um lies in the {length_bin(args.length)} um model bin; a long channel keeps DIBL and"
        f" channel-length modulation out of the diode, and W = {args.unit_width:g} um makes a"
        f" {args.unit_width * args.length:g} um2 unit.",
        "vgs_v at 27 C; vgs_m40_v and vgs_125_v at the ends of the temperature sweep.",
        f"dvgs_dt_mv_per_k: least-squares slope over {temp_range}; curvature: quadratic coefficient about 27 C.",
        "n: smallest local dV_GS/d(ln I_D)/V_T of a 27 C sweep (0.1 nA to 100 uA per square of W/L,"
        " 20 points a decade) among points with V_GS >= 6 V_T.",
        "n_bias: the same local slope factor at the bias current.",
        "vth_v: sqrt(I_D) extrapolation at the peak of d sqrt(I_D)/dV_GS of the same sweep (saturated, 27 C).",
    ], ["corner", "w_um", "l_um", "units", "i_ua", "vgs_v", "vgs_m40_v", "vgs_125_v",
        "dvgs_dt_mv_per_k", "curvature_uv_per_k2", "n", "n_bias", "vth_v"], rows)

    # candidates
    rows = [candidate_row(corner, device, data[corner], args.current)
            for corner in args.corners for device in candidates]
    extract.write_table(args.tables / "candidates_vth.csv", common + [
        "Single devices at 27 C with the body at vss; pfet values are V_SG and |V_th| with the source at vss.",
        f"bench diode: gate on drain, current forced; bench vds: V_DS held at {NATIVE_VDS:g} V,"
        f" source at vsb_v, gate swept {NATIVE_SWEEP[0]:g} to {NATIVE_SWEEP[1]:g} V.",
        "vth_v: sqrt(I_D) extrapolation at the peak of d sqrt(I_D)/dV_GS (saturated).",
        "vgs_bias_v at i_ua and vgs_quarter_v at a quarter of it.",
    ], ["corner", "model", "w_um", "l_um", "vsb_v", "bench", "vth_v", "vgs_bias_v", "vgs_quarter_v", "i_ua"],
        rows)

    # unit grid for the solve
    rows = [[corner, temp, f"{current * 1e6:.6g}", f"{vgs:.6f}"]
            for corner in args.corners for temp, current, vgs in data[corner]["grid"]]
    extract.write_table(args.tables / "nfet_lvt_unit_grid.csv", common + [
        f"V_GS of one {CORE_MODEL} unit W = {args.unit_width:g} um, L = {args.length:g} um, diode-connected,"
        " against current (10 points a decade) and temperature.",
    ], ["corner", "temp_c", "i_ua", "vgs_v"], rows)

    # resistor unit
    rows = []
    for corner in args.corners:
        pairs = [(27, data[corner]["res_27"])] + list(zip(data[corner]["temps"], data[corner]["res_temp"]))
        rows += [[corner, temp, f"{resistance:.2f}"] for temp, resistance in sorted(pairs)]
    extract.write_table(args.tables / "res_unit.csv", common + [
        f"sky130_fd_pr__res_high_po w = {segment[0]:g} um, l = {segment[1]:g} um, terminal resistance at 1 V.",
    ], ["corner", "temp_c", "r_ohm"], rows)

    report(data, core, candidates, args)
    print(f"tables in {args.tables.relative_to(ROOT) if args.tables.is_relative_to(ROOT) else args.tables},"
          f" {time.monotonic() - begin:.1f} s")
    return 0


def report(data, core, candidates, args):
    print(f"{'corner':6} {'W':>5} {'units':>5} {'V_GS':>8} {'dV/dT':>8} {'n':>6} {'V_th':>7}")
    for corner in args.corners:
        for device in core:
            row = core_row(corner, device, data[corner], args.current)
            print(f"{corner:6} {device.width:5g} {device.units:5d} {row[5]:>8} {row[8]:>8} {row[10]:>6} {row[12]:>7}")
    for corner in args.corners:
        for device in candidates:
            row = candidate_row(corner, device, data[corner], args.current)
            print(f"{corner:6} {device.model:28} {device.width:4g}/{device.length:g} V_SB {row[4]:>3}"
                  f"  V_th {row[6]:>7}  V_GS {row[7]:>7} {row[8]:>7}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
