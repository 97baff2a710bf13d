#!/usr/bin/env python3
"""R1, R2, R3 of the liaison-ref core as counts of one res_high_po segment, solved from the device tables."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import extract  # noqa: E402
from char.units import UNITS  # noqa: E402

COMMAND = "python3 char/solve.py"
CORNERS = ("tt", "ss", "ff")

# res_high_po corner parameters of the kit: sheet (ohm/sq), head factor, poly CD (m)
RES_CORNERS = {
    "tt": (325.0, 1.0, 0.0),
    "ss": (370.0, 1.125, 5.5e-9),
    "ff": (277.0, 0.875, -5.5e-9),
}
HEAD_SHEET = 345.8312
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0

DENSE_POINTS = 2001


def segment_resistance(length, width=2.85, corner="tt", temp_c=27.0):
    """One res_high_po segment as the kit models it: one head plus the body, w and l in um."""
    sheet, head_factor, poly_cd = RES_CORNERS[corner]
    # The kit adds the CD shift in metres to a width in micrometres, so that term is nil.
    weff = width - 0.001 + poly_cd * 2e6 - 0.0672 * max(0.69 - width, 0.0) + 2 * poly_cd
    head = HEAD_SHEET * head_factor / (weff + 0.1558)
    delta = temp_c - BODY_TNOM
    body = sheet * (length + 0.247) / weff * (1 + BODY_TC1 * delta + BODY_TC2 * delta * delta)
    return head + body


class UnitCurve:
    """V_GS of one diode-connected unit against current, at each grid temperature of one corner."""

    def __init__(self, rows):
        by_temp = {}
        for row in rows:
            by_temp.setdefault(row["temp_c"], []).append((row["i_ua"] * 1e-6, row["vgs_v"]))
        if not by_temp:
            raise extract.TableError("no grid rows for this corner")
        self.temps = sorted(by_temp)
        self.dense = {}
        for temp in self.temps:
            points = sorted(by_temp[temp])
            currents = np.array([p[0] for p in points])
            vgs = np.array([p[1] for p in points])
            if len(currents) < 4 or np.any(np.diff(currents) <= 0) or np.any(np.diff(vgs) <= 0):
                raise extract.TableError(f"grid at {temp} C is short or not monotonic")
            log_current = np.linspace(math.log(currents[0]), math.log(currents[-1]), DENSE_POINTS)
            dense = np.array([extract.interpolate_log(currents, vgs, math.exp(x)) for x in log_current])
            self.dense[temp] = (log_current, dense)
        self.low = max(math.exp(self.dense[t][0][0]) for t in self.temps)
        self.high = min(math.exp(self.dense[t][0][-1]) for t in self.temps)

    def vgs(self, current, temp):
        log_current, dense = self.dense[temp]
        x = math.log(current)
        if x < log_current[0] - 1e-9 or x > log_current[-1] + 1e-9:
            raise ValueError(f"{current:.3g} A is outside the grid at {temp} C")
        return float(np.interp(x, log_current, dense))

    def top(self, temp):
        return float(self.dense[temp][1][-1])

    def current(self, vgs, temp):
        log_current, dense = self.dense[temp]
        if vgs < dense[0] or vgs > dense[-1]:
            raise ValueError(f"V_GS {vgs:.4f} V is outside the grid at {temp} C")
        return math.exp(float(np.interp(vgs, dense, log_current)))


def operating_point(curve, temp, r1, r2, units):
    """Branch current I_A and R1 branch current I_8 of the core with an ideal amplifier and mirror.

    We walk along I_8: it fixes V(nb) = I_8 R1 + V_GS8(I_8 / units), and V(na) = V(nb)
    fixes I_A through M5, so KCL at node B is one equation in one unknown. The
    grid's lowest current keeps the search away from the zero-current state.
    """
    def imbalance(log_i8):
        i8 = math.exp(log_i8)
        node = i8 * r1 + curve.vgs(i8 / units, temp)
        return curve.current(node, temp) - node / r2 - i8

    # stop where V(nb) leaves the grid of M5
    def excess(log_i8):
        i8 = math.exp(log_i8)
        return i8 * r1 + curve.vgs(i8 / units, temp) - curve.top(temp)

    low = math.log(curve.low * units)
    high = math.log(curve.high * units)
    if excess(high) > 0:
        high = extract.find_root(excess, low, high) - 1e-9
    log_i8 = extract.find_root(imbalance, low, high)
    i8 = math.exp(log_i8)
    node = i8 * r1 + curve.vgs(i8 / units, temp)
    return curve.current(node, temp), i8, node


def fixed_current_slopes(curve, current, i8, units):
    """dV_GS5/dT and d(dV_GS)/dT at fixed currents, least squares over the grid temperatures."""
    temps = curve.temps
    v5 = np.array([curve.vgs(current, t) for t in temps])
    v8 = np.array([curve.vgs(i8 / units, t) for t in temps])
    return extract.temperature_fit(temps, v5)[0], extract.temperature_fit(temps, v5 - v8)[0]


def sweep(curve, resistors, corner, args):
    """V_REF against temperature for R1, R2, R3 given in ohms at 27 C of the corner."""
    r1, r2, r3 = resistors
    nominal = segment_resistance(args.segment_length, args.segment_width, corner, 27.0)
    vref, branch, mirror8, nodes = [], [], [], []
    for temp in curve.temps:
        scale = segment_resistance(args.segment_length, args.segment_width, corner, temp) / nominal
        i_a, i8, node = operating_point(curve, temp, r1 * scale, r2 * scale, args.units)
        vref.append(args.mirror * r3 * scale * i_a)
        branch.append(i_a)
        mirror8.append(i8)
        nodes.append(node)
    at = curve.temps.index(27.0)
    return {
        "temps": curve.temps, "vref": vref, "vref_27": vref[at], "i_a": branch[at], "i8": mirror8[at],
        "node": nodes[at], "tc_ppm": extract.box_tc_ppm(curve.temps, vref, vref[at]),
        "slope": extract.temperature_fit(curve.temps, vref)[0],
    }


def design(curve, args):
    """R1, R2, R3 that give I_A and V_REF at 27 C and a zero least-squares slope of V_REF(T) at tt.

    I_8 at 27 C fixes R1 = dV_GS / I_8 and R2 = V_GS5 / (I_A - I_8), so the slope
    is one equation in I_8. We take it along the circuit's own operating point at
    each temperature, not at fixed currents. I_8 rises with temperature, so M8's
    V_GS rises too and eats into dV_GS, and the resistors' own TC shifts both
    currents. Together they ask for a much larger R2/R1 than the fixed-current
    slopes do.
    """
    current = args.current
    vgs5 = curve.vgs(current, 27.0)
    r3 = args.vref / (args.mirror * current)

    def resistors(i8):
        delta = vgs5 - curve.vgs(i8 / args.units, 27.0)
        return delta / i8, vgs5 / (current - i8), r3

    def slope(log_i8):
        return sweep(curve, resistors(math.exp(log_i8)), "tt", args)["slope"]

    low = math.log(max(curve.low * args.units, 0.05 * current))
    high = math.log(0.9 * current)
    i8 = math.exp(extract.find_root(slope, low, high, tolerance=1e-9))
    r1, r2, _ = resistors(i8)
    slope5, delta_slope = fixed_current_slopes(curve, current, i8, args.units)
    return {"i8": i8, "r1": r1, "r2": r2, "r3": r3, "vgs5": vgs5,
            "delta": vgs5 - curve.vgs(i8 / args.units, 27.0),
            "slope5": slope5, "delta_slope": delta_slope}


def choose_counts(curve, target, args):
    """Whole counts near the continuous design, scored on V_REF, box TC and branch current."""
    unit = segment_resistance(args.segment_length, args.segment_width, "tt", 27.0)
    base1 = round(target["r1"] / unit)
    base2 = round(target["r2"] / unit)
    best = None
    for n1 in range(max(1, base1 - 3), base1 + 4):
        for n2 in range(max(1, base2 - 4), base2 + 5):
            trial = sweep(curve, (n1 * unit, n2 * unit, unit), "tt", args)
            n3 = max(1, round(args.vref / trial["vref_27"]))
            vref_27 = trial["vref_27"] * n3
            score = ((vref_27 - args.vref) / 2.5e-3) ** 2 + (trial["tc_ppm"] / 10) ** 2 \
                + ((trial["i_a"] - args.current) / (0.05 * args.current)) ** 2
            if best is None or score < best[0]:
                best = (score, (n1, n2, n3))
    return best[1]


def check_segment(args):
    """Hold the segment formula against the segment that characterise simulated."""
    path = args.tables / "res_unit.csv"
    if not path.is_file():
        raise extract.TableError(f"no table at {path}; run python3 char/characterise.py first")
    line = next((text for text in path.read_text().splitlines() if "res_high_po w = " in text), "")
    drawn = f"w = {args.segment_width:g} um, l = {args.segment_length:g} um"
    if drawn not in line:
        raise extract.TableError(f"{path} does not hold the {drawn} segment")
    for row in extract.read_table(path, numeric=("temp_c", "r_ohm")):
        formula = segment_resistance(args.segment_length, args.segment_width, row["corner"], row["temp_c"])
        if abs(formula / row["r_ohm"] - 1) > 1e-3:
            raise ValueError(f"segment formula {formula:.1f} ohm against simulated {row['r_ohm']:.1f} ohm"
                             f" at {row['corner']}, {row['temp_c']:g} C")


def grid_unit(path):
    """W and L of the unit named in the grid table's comment lines."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# V_GS of one") and "W = " in line and "L = " in line:
            try:
                return (float(line.split("W = ")[1].split()[0]), float(line.split("L = ")[1].split()[0]))
            except ValueError:
                break
    raise extract.TableError(f"{path} does not name its unit's W and L")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vref", type=float, default=0.5, help="target V_REF at tt, 27 C in V (default 0.5)")
    parser.add_argument("--current", type=float, default=1e-6, help="branch A current in A (default 1e-6)")
    parser.add_argument("--mirror", type=int, default=4, help="output mirror units N (default 4)")
    parser.add_argument("--units", type=int, default=4, help="M8 units K (default 4)")
    parser.add_argument("--unit", choices=list(UNITS), default="built",
                        help="M5/M8 unit and resistor segment: the drawn core's (built, default) or the first cut's")
    parser.add_argument("--tables", type=Path, help="table folder (default char/tables/ and the unit's name)")
    args = parser.parse_args(argv)

    chosen = UNITS[args.unit]
    args.segment_width, args.segment_length = chosen.segment_width, chosen.segment_length
    args.tables = args.tables or chosen.tables
    grid = extract.read_table(args.tables / "nfet_lvt_unit_grid.csv", numeric=("temp_c", "i_ua", "vgs_v"))
    diode = extract.read_table(args.tables / "nfet_lvt_diode.csv", numeric=("w_um", "l_um", "units", "n"))
    width, length = grid_unit(args.tables / "nfet_lvt_unit_grid.csv")
    if (width, length) != (chosen.width, chosen.length):
        raise extract.TableError(f"{args.tables}/nfet_lvt_unit_grid.csv holds a {width:g}/{length:g} unit,"
                                 f" not the {args.unit} unit's {chosen.width:g}/{chosen.length:g}")
    curves = {corner: UnitCurve([row for row in grid if row["corner"] == corner]) for corner in CORNERS}
    slope_rows = [row for row in diode if row["corner"] == "tt" and row["w_um"] == width
                  and row["l_um"] == length and row["units"] == 1]
    if not slope_rows:
        raise extract.TableError(f"nfet_lvt_diode.csv has no tt row for W = {width:g}, L = {length:g}")
    n_factor = slope_rows[0]["n"]

    check_segment(args)

    # continuous design at tt
    target = design(curves["tt"], args)
    unit = segment_resistance(args.segment_length, args.segment_width, "tt", 27.0)
    kq = extract.BOLTZMANN / extract.CHARGE
    print(f"M5 {width:g}/{length:g} um, M8 {args.units} units, N = {args.mirror}, I_A = {args.current * 1e6:g} uA")
    naive = -target["slope5"] / target["delta_slope"]
    print(f"continuous at tt, 27 C: V_GS5 {target['vgs5']:.4f} V, dV_GS {target['delta'] * 1e3:.2f} mV,"
          f" I_8 {target['i8'] * 1e6:.3f} uA")
    print(f"  R1 {target['r1'] / 1e3:.1f} k, R2 {target['r2'] / 1e3:.1f} k, R3 {target['r3'] / 1e3:.1f} k,"
          f" R2/R1 {target['r2'] / target['r1']:.3f}")
    print(f"  at fixed currents dV_GS5/dT {target['slope5'] * 1e3:.4f} mV/K, d(dV_GS)/dT"
          f" {target['delta_slope'] * 1e3:.4f} mV/K, which alone would ask for R2/R1 {naive:.3f}")
    print(f"segment w {args.segment_width:g} um, l {args.segment_length:g} um: {unit:.1f} ohm at tt, 27 C")

    # whole segments, beside the centred ones
    counts = {"solve": choose_counts(curves["tt"], target, args), "centred": chosen.centred}
    m_needed = abs(target["slope5"]) / kq
    rows = []
    for kind, count in counts.items():
        for corner in CORNERS:
            segment = segment_resistance(args.segment_length, args.segment_width, corner, 27.0)
            result = sweep(curves[corner], [units * segment for units in count], corner, args)
            ratio = count[1] / count[0]
            rows.append([corner, kind, *count, f"{ratio:.3f}", *(f"{units * segment / 1e3:.2f}" for units in count),
                         f"{ratio * n_factor * math.log(args.units):.3f}", f"{m_needed:.3f}",
                         f"{result['i_a'] * 1e6:.4f}", f"{result['i8'] * 1e6:.4f}", f"{result['node']:.4f}",
                         f"{result['vref_27'] * 1e3:.2f}", f"{result['tc_ppm']:.1f}"])
    centred_current = float(next(row[11] for row in rows if row[:2] == ["tt", "centred"])) * 1e-6
    extract.write_table(args.tables / "solve.csv", [
        f"Generated by {COMMAND} --unit {args.unit} from nfet_lvt_unit_grid.csv, nfet_lvt_diode.csv and"
        " res_unit.csv; do not edit.",
        f"M5 one unit and M8 {args.units} units of sky130_fd_pr__nfet_01v8_lvt W = {width:g} um, L = {length:g} um;"
        f" output mirror N = {args.mirror}; target V_REF {args.vref:g} V at tt, 27 C, I_A {args.current * 1e6:g} uA.",
        f"Resistors are whole sky130_fd_pr__res_high_po segments w = {args.segment_width:g} um,"
        f" l = {args.segment_length:g} um (head included), kohm at 27 C of the corner.",
        f"counts solve: the whole counts this solve finds. counts centred: the counts set by {chosen.centring}.",
        f"The centred counts come from {chosen.centring}, the solve from single-device tables with an ideal"
        f" amplifier and mirror and I_A held at {args.current * 1e6:g} uA, where the ideal model runs the centred"
        f" counts at {centred_current * 1e6:.2f} uA.",
        f"m = (R2/R1) n ln K with the weak-inversion n of the unit at tt ({n_factor:.4f});"
        " m_needed = |dV_GS5/dT| / (k/q) at tt.",
        "i_a, i_8, v_na, vref_mv at 27 C and tc_ppm (box, -40 to 125 C) come from the ideal-amplifier"
        " operating point at each grid temperature of the corner, for either set of counts.",
    ], ["corner", "counts", "r1_units", "r2_units", "r3_units", "r2_r1", "r1_kohm", "r2_kohm", "r3_kohm", "m",
        "m_needed", "i_a_ua", "i_8_ua", "v_na_v", "vref_mv", "tc_ppm"], rows)

    for kind, count in counts.items():
        print(f"{kind:8} R1 {count[0]}, R2 {count[1]}, R3 {count[2]} segments, R2/R1 {count[1] / count[0]:.3f},"
              f" M = (R2/R1) n ln K = {count[1] / count[0] * n_factor * math.log(args.units):.3f}")
    print(f"n {n_factor:.4f}, |dV_GS5/dT|/(k/q) = {m_needed:.3f}; centred by {chosen.centring}")
    print(f"{'counts':8} {'corner':6} {'R1 k':>8} {'R2 k':>8} {'R3 k':>8} {'I_A uA':>8} {'I_8 uA':>8}"
          f" {'V_REF mV':>9} {'TC ppm/K':>9}")
    for row in rows:
        print(f"{row[1]:8} {row[0]:6} {row[6]:>8} {row[7]:>8} {row[8]:>8} {row[11]:>8} {row[12]:>8}"
              f" {row[14]:>9} {row[15]:>9}")
    solved = [{"corner": row[0], "tc": float(row[15])} for row in rows if row[1] == "solve"]
    worst = extract.worst(solved, "tc")
    print(f"worst TC of the solve {worst['tc']:.1f} ppm/K at {worst['corner']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"solve: {error}", file=sys.stderr)
        sys.exit(1)
