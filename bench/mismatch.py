#!/usr/bin/env python3
"""Mismatch of V_REF at tt: 300 samples of the op bench, split into matched groups by linear sensitivities; writes doc/mismatch.md."""

import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import ngspice  # noqa: E402

import batch  # noqa: E402

CONFIG = "signoff/liaison_ref.toml"
SAMPLES = 300
RUN = "build/mismatch/op"
SENSITIVITY = ROOT / "build" / "mismatch" / "sensitivity"
DOC = ROOT / "doc" / "mismatch.md"
KIT_GLOBAL = ngspice.COMBINED / "continuous" / "models_global.spice"

# leaf cells and their instance paths in the op bench
CELLS = {
    "liaison_ref_core": "xref.xsplit.xcore",
    "liaison_ref_amp": "xref.xsplit.xamp",
    "liaison_ref_startup": "xref.xsplit.xstartup",
    "liaison_ref_pd": "xref.xsplit.xpd",
}

# threshold or string-end offset for the sensitivities, about a threshold sigma
OFFSET = 1e-3

# the native device's threshold mismatch is the kit's nfet_01v8_nat constant
KIT_DEVICE = {"nfet_05v0_nvt": "nfet_01v8_nat"}

# matched groups as (heading, cell, instance names); every other device falls in REST
GROUPS = [
    ("M5 and M8, core", "liaison_ref_core", r"XM5|XM8[A-Z]"),
    ("PMOS mirror, core", "liaison_ref_core", r"XMP\w+"),
    ("R1, R2 and R3, core", "liaison_ref_core", r"XR[123]"),
    ("native input pair, amplifier", "liaison_ref_amp", r"XMI[AB]"),
    ("mirror load, amplifier", "liaison_ref_amp", r"XML[AB]"),
]
REST = "the rest"

# core conduction bounds of bench/conditions.inc, checked at every swept point
IDD_MIN, IDD_MAX, VREF_MIN = 3e-6, 40e-6, 0.3


class MismatchError(Exception):
    pass


@dataclasses.dataclass
class Device:
    cell: str
    name: str  # instance, or a resistor string's name without its segment number (XR1)
    kind: str  # kit device without its sky130_fd_pr__ prefix
    width: float
    length: float
    segments: int = 1
    source: str = ""  # offset source, as ngspice names it in the op bench
    node: str = ""  # net that the source sits on
    segment: str = ""  # a resistor string's segment whose head and body are read


# Monte Carlo run and its figures

def monte_carlo():
    """Run the op bench's samples; return the wall time in seconds."""
    arguments = ["signoff", "sim", CONFIG, "op", "--corner", "tt", "--samples", str(SAMPLES), "-j", "2", "--out", RUN]
    start = time.monotonic()
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    (ROOT / RUN).mkdir(parents=True, exist_ok=True)
    (ROOT / RUN / "signoff_sim.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise MismatchError(f"signoff sim exited {done.returncode}: {tail}")
    return seconds


def read_sigma(path, samples):
    """Sigma of V_REF in mV from the mismatch row of signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise MismatchError(f"{path}: not signoff's values table")
    wanted = f"sigma of {samples} samples"
    found = [row for row in rows if row["row"] == "mismatch" and wanted in row["where"]]
    if len(found) != 1:
        raise MismatchError(f"{path}: {len(found)} mismatch rows with {wanted}")
    row = found[0]
    try:
        sigma = float(row["value"])
    except ValueError:
        raise MismatchError(f"{path}: mismatch reads {row['value']!r}") from None
    if row["unit"] != "mV" or not math.isfinite(sigma) or sigma <= 0:
        raise MismatchError(f"{path}: mismatch is {row['value']} {row['unit']}, not a sigma in mV")
    return sigma


def read_samples(folder, samples):
    """V_REF in mV of each sample, from measure.py's output in the sample's run folder."""
    values = []
    for number in range(1, samples + 1):
        path = Path(folder) / f"tt_sample_{number}" / "post.log"
        if not path.is_file():
            raise MismatchError(f"{path}: no such file")
        found = re.findall(r"(?m)^vref_mv = (\S+)\s*$", path.read_text())
        if len(found) != 1:
            raise MismatchError(f"{path}: {len(found)} vref_mv lines")
        try:
            value = float(found[0])
        except ValueError:
            raise MismatchError(f"{path}: vref_mv reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}: vref_mv reads {found[0]!r}")
        values.append(value)
    if (Path(folder) / f"tt_sample_{samples + 1}").exists():
        raise MismatchError(f"{folder} holds more than {samples} samples")
    return values


# Kit constants

def kit_constants(path=KIT_GLOBAL):
    """Threshold constants in V.um by kit device, and the res_high_po body and head constants."""
    text = Path(path).read_text()
    threshold = {name: float(value) for name, value in re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+) = (\S+)", text)}
    resistor = dict(re.findall(r"sw_mm_sky130_fd_pr__(res_high_po|res_generic_po_head) = (\S+)", text))
    if not threshold or set(resistor) != {"res_high_po", "res_generic_po_head"}:
        raise MismatchError(f"{path}: mismatch constants not found")
    return threshold, float(resistor["res_high_po"]), float(resistor["res_generic_po_head"])


def threshold_sigma(device, threshold):
    """Threshold sigma in V, the kit's constant over sqrt(W L)."""
    key = KIT_DEVICE.get(device.kind, device.kind)
    if key not in threshold:
        raise MismatchError(f"{device.cell} {device.name}: no threshold constant for {device.kind}")
    return threshold[key] / math.sqrt(device.width * device.length)


def string_sigma(device, body_ohm, head_ohm, body_constant, head_constant):
    """Sigma in ohm of a string of equal segments; each segment's body and head draw apart."""
    body = body_ohm * body_constant / math.sqrt(device.width * device.length)
    head = head_ohm * head_constant / math.sqrt(device.width)
    return math.sqrt(device.segments * (body ** 2 + head ** 2))


# Netlist copy with offsets

def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def offset_cell(cell, text):
    """The MOS devices of a cell, and its netlist with a 0 V source at one end of every resistor string."""
    lines, devices, strings = [], [], {}
    for line in text.splitlines():
        words = line.split()
        kind = next((word.removeprefix("sky130_fd_pr__") for word in words if word.startswith("sky130_fd_pr__")), "")
        if words and words[0].upper().startswith("X") and "fet" in kind:
            values = parameters(words)
            instance = f"m.{CELLS[cell]}.{words[0].lower()}.msky130_fd_pr__{kind}"
            devices.append(Device(cell, words[0], kind, float(values["w"]), float(values["l"]), source=instance, node=words[2]))
        if words and words[0].upper().startswith("X") and kind == "res_high_po":
            strings.setdefault(re.sub(r"_?\d+$", "", words[0]), []).append(len(lines))
        lines.append(line)

    # each string's source goes in at one end, after the segment on that end
    sources = {}
    for name, places in strings.items():
        segments = [lines[place].split() for place in places]
        end = chain_ends([words[1:3] for words in segments])[0]
        place = next(place for place, words in zip(places, segments) if end in words[1:3])
        words = lines[place].split()
        words[words.index(end, 1)] = f"o_{name.lower()}"
        lines[place] = " ".join(words)
        sizes = {(parameters(words)["w"], parameters(words)["l"]) for words in segments}
        if len(sizes) != 1:
            raise MismatchError(f"{cell} {name}: segments of unequal size")
        width, length = sizes.pop()
        source = f"voff_{name.lower()}"
        sources[place] = f"{source} {end} o_{name.lower()} dc 0"
        devices.append(Device(cell, name, "res_high_po", float(width), float(length), len(segments),
                              f"v.{CELLS[cell]}.{source}", end, segments[0][0]))
    lines = [text for place, line in enumerate(lines) for text in ([line, sources[place]] if place in sources else [line])]
    return "\n".join(lines) + "\n", devices


def chain_ends(pairs):
    """The two end nets of segments joined in one series chain, or an error."""
    count = {}
    for pair in pairs:
        for net in pair:
            count[net] = count.get(net, 0) + 1
    ends = [net for net, times in count.items() if times == 1]
    if len(ends) != 2 or any(times > 2 for times in count.values()) or len(count) != len(pairs) + 1:
        raise MismatchError(f"segments {pairs[:2]}... do not form one chain")
    return ends


def write_netlist(folder):
    """Offset copies of the four leaves and the top level in folder; the devices that carry offsets."""
    folder.mkdir(parents=True, exist_ok=True)
    devices = []
    for cell in CELLS:
        text, found = offset_cell(cell, (ROOT / "netlist" / f"{cell}.spice").read_text())
        (folder / f"{cell}.spice").write_text(text)
        devices += found
    (folder / "liaison_ref.spice").write_text((ROOT / "netlist" / "liaison_ref.spice").read_text())
    return devices


def sensitivity_deck(devices):
    lines = ["* liaison_ref mismatch sensitivities at tt, threshold and string offsets", ngspice.corner_header("tt"),
             ".include liaison_ref.spice", f".include {ROOT / 'bench' / 'conditions.inc'}", ".param vdd=1.8",
             "xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref", ".control", "set num_threads=1", "set wr_singlescale", "op"]

    # one segment of each string, head and body
    lines.append('echo "string body head" > resistors.txt')
    for device in devices:
        if device.kind == "res_high_po":
            segment = f"{CELLS[device.cell]}.{device.segment.lower()}"
            lines += [f"let body = @r.{segment}.rbody[resistance]", f"let head = @r.{segment}.rhead[resistance]",
                      f'echo "{device.cell}.{device.name} $&body $&head" >> resistors.txt']

    # Each threshold moves by the offset both ways around its own value. Vectors do not outlive
    # the op that follows, so the values are carried in variables, and V_REF goes out less
    # 0.5 V in uV because echo keeps six digits.
    lines.append('echo "device vref_up_uv vref_down_uv idd_up idd_down" > thresholds.txt')
    for device in devices:
        if device.kind == "res_high_po":
            continue
        parameter = f"@{device.source}[delvto]"
        lines += [f"let own = {parameter}", f"let up = own + {OFFSET:g}", f"let down = own - {OFFSET:g}",
                  'set own = "$&own"', 'set up = "$&up"', 'set down = "$&down"']
        for side in ("up", "down"):
            lines += [f"alter {parameter} = ${side}", "op", "let reference = (v(vref) - 0.5) * 1e6", "let supply = -i(vdd)",
                      f'set vref_{side} = "$&reference"', f'set idd_{side} = "$&supply"']
        lines += [f'echo "{device.cell}.{device.name} $vref_up $vref_down $idd_up $idd_down" >> thresholds.txt',
                  f"alter {parameter} = $own"]

    # strings by a DC sweep of their sources
    for number, device in enumerate(devices):
        if device.kind == "res_high_po":
            lines += [f"dc {device.source} {-OFFSET:g} {OFFSET:g} {OFFSET:g}",
                      f"wrdata sweep_{number}.txt v(vref) i(vdd) i({device.source})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def conducting(where, vref, idd):
    if not (IDD_MIN <= idd <= IDD_MAX and vref > VREF_MIN):
        raise MismatchError(f"{where}: core not conducting ({idd:.3g} A from vdd, V_REF {vref:.4g} V)")


def read_sweep(path):
    """Slope of V_REF against a string's source (V/V) and the current through it at 0 V (A)."""
    offsets, reference, supply, current = ngspice.read_columns(path, 4)
    if len(offsets) != 3 or any(abs(value - target) > 1e-9 for value, target in zip(offsets, (-OFFSET, 0, OFFSET))):
        raise MismatchError(f"{path}: the sweep is not -{OFFSET:g}, 0, {OFFSET:g} V")
    for vref, idd in zip(reference, supply):
        conducting(path, vref, -idd)
    return (reference[2] - reference[0]) / (2 * OFFSET), current[1]


def read_thresholds(path):
    """{cell.device: slope of V_REF against the device's threshold (V/V)}."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    slopes = {}
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            vref_up, vref_down, idd_up, idd_down = map(float, words[1:])
        except ValueError:
            raise MismatchError(f"{path}: {line!r}") from None
        if len(words) != 5 or words[0] in slopes:
            raise MismatchError(f"{path}: {line!r}")
        conducting(f"{path} {words[0]}", 0.5 + vref_up * 1e-6, idd_up)
        conducting(f"{path} {words[0]}", 0.5 + vref_down * 1e-6, idd_down)
        slopes[words[0]] = (vref_up - vref_down) * 1e-6 / (2 * OFFSET)
    return slopes


def read_resistors(path):
    values = {}
    for line in Path(path).read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 3:
            raise MismatchError(f"{path}: {line!r}")
        values[words[0]] = (float(words[1]), float(words[2]))
    return values


def contributions(devices, folder, threshold, body_constant, head_constant):
    """(device, sensitivity, device sigma, V_REF sigma in V) of every device with an offset."""
    resistors = read_resistors(folder / "resistors.txt")
    thresholds = read_thresholds(folder / "thresholds.txt")
    found = []
    for number, device in enumerate(devices):
        key = f"{device.cell}.{device.name}"
        if device.kind == "res_high_po":
            slope, current = read_sweep(folder / f"sweep_{number}.txt")
            body, head = resistors[key]
            sigma = string_sigma(device, body, head, body_constant, head_constant)
            sensitivity = slope * current
        elif key in thresholds:
            sigma = threshold_sigma(device, threshold)
            sensitivity = thresholds[key]
        else:
            raise MismatchError(f"no threshold sensitivity for {key}")
        found.append((device, sensitivity, sigma, abs(sensitivity) * sigma))
    return found


def group_of(device):
    for heading, cell, pattern in GROUPS:
        if device.cell == cell and re.fullmatch(pattern, device.name):
            return heading
    return REST


def shares(found):
    """{group: (sigma in V, share of the summed variance)} in the order of GROUPS, and the summed sigma."""
    variance = {heading: 0.0 for heading, _, _ in GROUPS} | {REST: 0.0}
    for device, _, _, sigma in found:
        variance[group_of(device)] += sigma ** 2
    total = sum(variance.values())
    if total <= 0:
        raise MismatchError("no device moves V_REF")
    return {group: (math.sqrt(part), part / total) for group, part in variance.items()}, math.sqrt(total)


# Document

def netlists(run_log):
    said = re.findall(r"(?m)^Not a sign-off\. (.*?); runs in", run_log)
    return f"signoff sim reported '{said[-1]}'" if said else "signoff sim did not say which netlists it simulated"


def document(monte, seconds, groups, linear, found, run_log):
    mean, sigma_samples, least, most, sigma = monte
    top = sorted(found, key=lambda entry: -entry[3])[:8]
    lines = [
        "<!-- Generated by bench/mismatch.py (make mismatch); edit the script, not this file. -->",
        "# Mismatch of V_REF",
        "",
        f"V_REF was simulated for {SAMPLES} mismatch samples of the op bench at tt (1.8 V, 27 °C), with fixed",
        f"seeds, by `signoff sim {CONFIG} op --corner tt --samples {SAMPLES} --out {RUN}` on {batch.revision()}.",
        f"{netlists(run_log)}; a listed cell that it does not name as a schematic is simulated from its",
        f"extracted layout. The run took {seconds / 60:.0f} minutes on two cores.",
        "",
        "| Figure | Value (mV) |",
        "|---|---|",
        f"| sigma, signoff's values table | {sigma:.3f} |",
        f"| mean | {mean:.2f} |",
        f"| minimum | {least:.2f} |",
        f"| maximum | {most:.2f} |",
        f"| sigma, linear estimate below | {linear * 1e3:.3f} |",
        "",
        "## Where the sigma comes from",
        "",
        "We split the variance by linear sensitivities on the schematic netlists at tt. Each MOS threshold",
        f"(the kit's delvto, where its mismatch enters) is moved by ±{OFFSET * 1e3:g} mV and the operating point",
        f"solved again, and each resistor string gets a 0 V source at one end in a copy of the netlist under",
        f"{SENSITIVITY.relative_to(ROOT)}/, whose sweep gives the slope of V_REF against the string's resistance.",
        "Each slope is multiplied by the device's sigma from the kit's mismatch constants (threshold constant",
        "over √(WL), with nfet_01v8_nat's for the native pair, and every res_high_po segment's body and head",
        "drawn apart), and the squares are summed by group. The slopes come from the schematics, where the",
        "samples simulate the cells as signoff sim lists them above, and the extraction adds only capacitance,",
        f"which leaves the operating point alone. Summed, the groups give {linear * 1e3:.2f} mV against {sigma:.2f} mV",
        "from the samples.",
        "",
        "| Group | Sigma (mV) | Share of sigma² |",
        "|---|---|---|",
        *(f"| {group} | {part * 1e3:.3f} | {share * 100:.1f} % |" for group, (part, share) in groups.items()),
        "",
        "The largest single devices:",
        "",
        "| Cell | Device | Sensitivity | Device sigma | Sigma of V_REF (mV) |",
        "|---|---|---|---|---|",
    ]
    for device, sensitivity, device_sigma, part in top:
        if device.kind == "res_high_po":
            row = f"{sensitivity * 1e3:.3g} mV/Ω | {device_sigma:.3g} Ω ({device.segments} segments)"
        else:
            row = f"{sensitivity:.3g} V/V | {device_sigma * 1e3:.3g} mV"
        lines.append(f"| {device.cell} | {device.name} | {row} | {part * 1e3:.3f} |")
    lines.append("")
    return "\n".join(lines)


def main():
    seconds = monte_carlo()
    spec = ROOT / RUN / "spec"
    sigma = read_sigma(spec / "values.csv", SAMPLES)
    values = read_samples(spec / "op", SAMPLES)
    mean, sigma_samples, least, most = batch.statistics(values)
    if abs(sigma_samples / sigma - 1) > 1e-3:
        raise MismatchError(f"the samples give a sigma of {sigma_samples:.4f} mV, signoff's table {sigma:.4f} mV")

    devices = write_netlist(SENSITIVITY)
    ngspice.run(sensitivity_deck(devices), SENSITIVITY, "sensitivity")
    threshold, body_constant, head_constant = kit_constants()
    found = contributions(devices, SENSITIVITY, threshold, body_constant, head_constant)
    groups, linear = shares(found)

    run_log = (ROOT / RUN / "signoff_sim.log").read_text()
    DOC.write_text(document((mean, sigma_samples, least, most, sigma), seconds, groups, linear, found, run_log))
    print(f"{DOC.relative_to(ROOT)}: sigma {sigma:.3f} mV from {SAMPLES} samples, {linear * 1e3:.3f} mV linear, in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, ValueError, ngspice.SimulationError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
