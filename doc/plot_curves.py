#!/usr/bin/env python3
"""Plot V_REF against temperature at three corners and the wake-up at tt, from the schematic.

Writes doc/vref_temperature.png and doc/wake.png. Needs matplotlib, which CI does not install.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import ngspice  # noqa: E402


NETWORK = """
.param vdd={vdd}
{includes}
vdd vdd 0 {{vdd}}
rpd pd_drive pd 2k
xref vdd 0 pd vref liaison_ref
xcap vref 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
{extra}
.control
set num_threads=1
set wr_singlescale
{analysis}
wrdata out.txt v(vref)
.endc
.end
"""


def simulate(corner, folder, extra, analysis, vdd):
    # the top level includes its four leaves
    includes = f".include {ROOT / 'netlist' / 'liaison_ref.spice'}"
    deck = f"* liaison_ref curves\n{ngspice.corner_header(corner)}" + NETWORK.format(
        vdd=vdd, includes=includes, extra=extra, analysis=analysis)
    ngspice.run(deck, folder)
    return ngspice.read_columns(Path(folder) / "out.txt", 2)


def main():
    work = ROOT / "build" / "plots"

    # V_REF against temperature, 1.8 V
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ["tt", "ss", "ff"]:
        temperature, vref = simulate(corner, work / f"tc_{corner}", "vpd pd_drive 0 0",
                                     "dc temp -40 125 5", 1.8)
        axes.plot(temperature, [1e3 * value for value in vref], label=corner)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("V_REF (mV)")
    axes.set_title("V_REF at 1.8 V, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_temperature.png")

    # wake-up from pd release at 20 us, tt
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    time, vref = simulate("tt", work / "wake_tt",
                          "vpd pd_drive 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)",
                          "tran 50n 60u 0 50n", 1.8)
    axes.plot([1e6 * value for value in time], [1e3 * value for value in vref])
    axes.set_xlabel("time (µs), pd released at 20 µs")
    axes.set_ylabel("V_REF (mV)")
    axes.set_title("Wake-up at tt, schematic")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake.png")


if __name__ == "__main__":
    main()
