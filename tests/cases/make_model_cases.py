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

RELEASE, TAU = 100e-6, 1e-6
STEP = 50e-9


def write(path, header, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15s}" for name in header)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def polynomial(coefficients, temperature):
    return np.polynomial.polynomial.polyval(temperature - 27, coefficients)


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
