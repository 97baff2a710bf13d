#!/usr/bin/env python3
"""Written core, supply and wake-up curves for the model bench tests, in ngspice's wrdata layout."""

import sys
from pathlib import Path

import numpy as np

# cubic coefficients in (T - 27 C), volts
VGS5 = [0.467, -0.64e-3, 4.0e-7, -8.0e-10]
DVGS = [0.0916, 1.16e-4, 1.5e-8, 7.0e-10]

# supply gain: k_dd, then a rise from the pole to a first peak at PEAK, a dip and a second rise
K_DD = 1.7e-4
POLE = 735.0
PEAK = 10 ** (5 + 6 / 20)

# made-up slopes per e-fold of the core current, (s0, s1) in (T - 27 C), and the unit counts
EFOLD_VGS5 = [0.051, 1.5e-4]
EFOLD_DVGS = [0.012, -4.0e-5]
R1_UNITS = 32
R2_FIXED = 150
TRIM_GROUPS = (2, 4, 8, 16)
CODES = (0, 4, 12, 15)

RELEASE, TAU = 100e-6, 1e-6
STEP = 50e-9


def write(path, header, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15s}" for name in header)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def polynomial(coefficients, temperature):
    return np.polynomial.polynomial.polyval(temperature - 27, coefficients)


def r2_units(code):
    return R2_FIXED + sum(units for bit, units in enumerate(TRIM_GROUPS) if code >> bit & 1)


def trimmed(celsius, code, centre=8):
    """V_GS5 and dV_GS at a code, where both move with the level ln(I / I_centre) that they set themselves."""
    vgs5, dvgs = polynomial(VGS5, celsius), polynomial(DVGS, celsius)
    slope_vgs5, slope_dvgs = polynomial(EFOLD_VGS5, celsius), polynomial(EFOLD_DVGS, celsius)
    current_centre = vgs5 / r2_units(centre) + dvgs / R1_UNITS
    level = np.zeros_like(vgs5)
    for _ in range(50):
        level = np.log(((vgs5 + slope_vgs5 * level) / r2_units(code) + (dvgs + slope_dvgs * level) / R1_UNITS) / current_centre)
    return vgs5 + slope_vgs5 * level, dvgs + slope_dvgs * level


def supply_gain(frequency):
    gain = K_DD * np.sqrt(1 + (frequency / POLE) ** 2)
    above = frequency > PEAK * 1.0001
    dip = K_DD * np.sqrt(1 + (PEAK / POLE) ** 2) * (PEAK / frequency) ** 0.5
    rise = K_DD * (frequency / 3e4) ** 2
    return np.where(above, np.maximum(dip, rise), gain)


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    temperature = np.arange(-40, 126, 1.0)
    nb = polynomial(VGS5, temperature)
    write(folder / "core.txt", ["temp-sweep", "v(xref.xsplit.nb)", "v(xref.xsplit.xcore.n8)"],
          [temperature, nb, nb - polynomial(DVGS, temperature)])
    write(folder / "core_gap.txt", ["temp-sweep", "v(xref.xsplit.nb)", "v(xref.xsplit.xcore.n8)"],
          [np.delete(temperature, 70), np.delete(nb, 70), np.delete(nb - 0.09, 70)])

    for code in CODES:
        vgs5, dvgs = trimmed(temperature, code)
        write(folder / f"core_code{code}.txt", ["temp-sweep", "v(xref.xsplit.nb)", "v(xref.xsplit.xcore.n8)"],
              [temperature, vgs5, vgs5 - dvgs])

    frequency = 10 ** (np.arange(0, 121) / 20)
    write(folder / "supply.txt", ["frequency", "supply_gain"], [frequency, supply_gain(frequency)])
    write(folder / "supply_rising.txt", ["frequency", "supply_gain"], [frequency, K_DD * np.sqrt(1 + (frequency / POLE) ** 2)])

    # settled run with 0.1 mV ripple, and wake-ups from 0 V at the release with tau and twice tau
    time = np.round(np.arange(0, 300e-6 + STEP / 2, STEP), 12)
    write(folder / "settled.txt", ["time", "v(vref)"], [time, 0.5 + 0.05e-3 * np.sin(2 * np.pi * time / 1e-6)])
    time = np.round(np.arange(0, 160e-6 + STEP / 2, STEP), 12)
    for name, tau in (("wake.txt", TAU), ("wake_slow.txt", 2 * TAU)):
        vref = np.where(time < RELEASE, 0.0, 0.5 * (1 - np.exp(-(time - RELEASE) / tau)))
        write(folder / name, ["time", "v(vref)"], [time, vref])


if __name__ == "__main__":
    write_all(sys.argv[1])
