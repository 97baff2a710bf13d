#!/usr/bin/env python3
"""Written V_REF and supply waveforms for the transient measurement tests, in ngspice's wrdata layout."""

import sys
from pathlib import Path

import numpy as np

step = 50e-9
out = None


def write(name, columns, header=("time", "v(vref)")):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{h:<15s}" for h in header)]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in rows]
    (out / name).write_text("\n".join(lines) + "\n")


def grid(stop):
    return np.round(np.arange(0, stop + step / 2, step), 12)


def exponential(t, start, tau, low=0.0, high=0.5):
    return np.where(t < start, low, high + (low - high) * np.exp(-(t - start) / tau))


def bump(t, centre, width, height):
    return height * np.exp(-((t - centre) / width) ** 2)


def write_dip(name, t, vref):
    """A brownout run: vdd falls from 1.8 to 0.6 V at 20 us and is back at 42 us, 1 us edges; 8 uA drawn."""
    vdd = np.interp(t, [0, 20e-6, 21e-6, 41e-6, 42e-6], [1.8, 1.8, 0.6, 0.6, 1.8])
    write(name, [t, vref, np.full_like(t, -8e-6), vdd], header=("time", "v(vref)", "i(vdd)", "v(vdd)"))


def write_all(folder):
    """Write every case into folder."""
    global out
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)

    # long settled run with 0.1 mV ripple
    t = grid(40e-6)
    write("wave_settled.txt", [t, 0.5 - 0.5 * np.exp(-t / 1e-6) + 0.05e-3 * np.sin(2 * np.pi * t / 1e-6)])

    # exponential settling from the release at 10 us, tau 1 us
    t = grid(60e-6)
    write("wave_exponential.txt", [t, exponential(t, 10e-6, 1e-6)])

    # start-up plateau at 75 mV for 35 us, then tau 1 us; and one that ends on the plateau
    t = grid(80e-6)
    write("wave_plateau.txt", [t, np.where(t < 35e-6, 0.075, exponential(t, 35e-6, 1e-6, low=0.075))])
    t = grid(45e-6)
    write("wave_plateau_short.txt", [t, np.full_like(t, 0.075)])

    # late settle, tau 2.5 us: within 2 mV at 13.8 us
    t = grid(45e-6)
    write("wave_late.txt", [t, exponential(t, 0, 2.5e-6)])

    # ringing: decays from above through the band, leaves it at a bump, and re-enters for good
    t = grid(50e-6)
    ring = 0.5 + 0.1 * np.exp(-t / 2e-6) * np.cos(2 * np.pi * t / 4e-6) + 0.004 * np.exp(-((t - 15e-6) / 1.5e-6) ** 2)
    write("wave_ringing.txt", [t, ring])
    write("wave_ringing_mirrored.txt", [t, 1.0 - ring])

    # missing sample and garbled row
    t = grid(45e-6)
    v = exponential(t, 0, 1e-6)
    keep = np.ones(len(t), bool)
    keep[400] = False
    write("wave_gap.txt", [t[keep], v[keep]])
    write("wave_garbled.txt", [t, v])
    lines = (out / "wave_garbled.txt").read_text().split("\n")
    fields = lines[301].split()
    lines[301] = f" {fields[0]}  vref"
    (out / "wave_garbled.txt").write_text("\n".join(lines))

    # supply: 8 uA up to the pd edge at 60 us, then 0.05 uA after a 1 us decay
    t = grid(100e-6)
    vref = np.where(t < 60e-6, exponential(t, 0, 1e-6), 0.5 * np.exp(-np.maximum(t - 60e-6, 0) / 1e-6))
    drawn = np.where(t < 60e-6, 8e-6, 0.05e-6 + 7.95e-6 * np.exp(-(t - 60e-6) / 1e-6))
    write("wave_supply.txt", [t, vref, -drawn], header=("time", "v(vref)", "i(vdd)"))
    (out / "wave_supply_marks.txt").write_text(
        "enabled_start 4e-05\nenabled_stop 6e-05\npower_down_start 9e-05\npower_down_stop 0.0001\n")

    # settled run 1.5 mV above the others, still inside their 2 mV band
    t = grid(40e-6)
    write("wave_settled_high.txt", [t, 0.5015 - 0.5015 * np.exp(-t / 1e-6) + 0.05e-3 * np.sin(2 * np.pi * t / 1e-6)])

    # release at 10 us, fast rise, then a 30 mV peak at 14 us, with and without the peak sample
    t = grid(60e-6)
    v = exponential(t, 10e-6, 0.2e-6) + 0.03 * np.exp(-((t - 14e-6) / 1e-6) ** 2)
    write("wave_overshoot.txt", [t, v])
    keep = np.abs(t - 14e-6) > step / 2
    write("wave_overshoot_gap.txt", [t[keep], v[keep]])

    # 20 mV peak at 6 us, before a 10 us ramp ends
    t = grid(60e-6)
    write("wave_early_peak.txt", [t, exponential(t, 0, 0.5e-6) + 0.02 * np.exp(-((t - 6e-6) / 0.5e-6) ** 2)])

    # slow supply ramp: V_REF follows it to 500 mV at 100 us and peaks 12 mV above that at 110 us
    t = grid(200e-6)
    write("wave_startup.txt", [t, np.minimum(t / 100e-6, 1) * 0.5 + 0.012 * np.exp(-((t - 110e-6) / 3e-6) ** 2)])

    # 1 ms pd edges, compressed. The buffer glitches at 110 us and falls through half of vdd at 130 us, and
    # V_REF then rises with tau 1 us. The supply draws 8 uA running and 0.05 uA in power-down.
    t = grid(200e-6)
    buffered = np.where(t < 20e-6, 0.0, 1.8)
    buffered = np.where((t > 109.9e-6) & (t < 110.3e-6), 0.2, buffered)
    buffered = np.where(t >= 129.5e-6, np.clip(1.8 * (130.5e-6 - t) / 1e-6, 0, 1.8), buffered)
    vref = np.where(t < 20e-6, exponential(t, 0, 1e-6), 0.0)
    vref = np.where(t >= 130e-6, exponential(t, 130e-6, 1e-6), vref)
    drawn = np.where((t >= 20e-6) & (t < 130e-6), 0.05e-6 + 7.95e-6 * np.exp(-(t - 20e-6) / 1e-6), 8e-6)
    write("wave_pd_slow.txt", [t, vref, -drawn, np.full_like(t, 1.8), buffered],
          header=("time", "v(vref)", "i(vdd)", "v(vdd)", "v(xref.xsplit.pdh)"))
    (out / "wave_pd_slow_marks.txt").write_text("power_down_start 8e-05\npower_down_stop 0.0001\nfall_start 0.0001\n")

    # pd pulse from 200 us to 200.2 us, then tau 1 us and a 15 mV peak at 210 us, and a pulse that leaves V_REF
    # alone. The buffered pd is high through the supply's ramp to 10 us, and again from 200.05 to 201.55 us with
    # 0.1 us edges, so it is held 1.5 us; the ignored pulse never asserts it. A third run's buffer never falls.
    t = grid(260e-6)
    vref = np.where(t < 200e-6, 0.5, exponential(t, 200.2e-6, 1e-6)) + 0.015 * np.exp(-((t - 210e-6) / 1e-6) ** 2)
    vdd = np.full_like(t, 1.8)
    ramp = np.where(t < 10e-6, 1.8, 0.0)
    buffered = np.maximum(ramp, np.interp(t, [200e-6, 200.1e-6, 201.5e-6, 201.6e-6], [0, 1.8, 1.8, 0], left=0, right=0))
    header = ("time", "v(vref)", "i(vdd)", "v(vdd)", "v(xref.xsplit.pdh)")
    write("wave_pd_pulse.txt", [t, vref, np.full_like(t, -8e-6), vdd, buffered], header=header)
    write("wave_pd_pulse_held.txt", [t, np.full_like(t, 0.5), np.full_like(t, -8e-6), vdd, ramp], header=header)
    stuck = np.maximum(ramp, np.where(t > 200.05e-6, 1.8, 0.0))
    write("wave_pd_pulse_stuck.txt", [t, vref, np.full_like(t, -8e-6), vdd, stuck], header=header)

    # Supply dip from 20 us, supply back at 42 us, run to 102 us. V_REF falls to 0.1 V in the dip, climbs
    # to 0.8 V on the rising edge and decays with tau 2 us: 300 mV over, within 2 mV 1 + 2 ln 150 us after the return.
    t = grid(102e-6)
    falling = 0.1 + 0.4 * np.exp(-np.maximum(t - 20e-6, 0) / 1e-6)
    low = falling[t <= 42e-6][-1]
    vref = np.where(t < 20e-6, 0.5, falling)
    vref = np.where(t >= 42e-6, np.interp(t, [42e-6, 43e-6], [low, 0.8]), vref)
    vref = np.where(t >= 43e-6, 0.5 + 0.3 * np.exp(-(t - 43e-6) / 2e-6), vref)
    write_dip("wave_brownout.txt", t, vref)
    keep = np.abs(t - 43e-6) > step / 2
    write("wave_brownout_gap.txt", [t[keep], vref[keep]])

    # dips that leave V_REF alone, that pull it 50 mV down until tau 1 us after the return, that let it back
    # in during the hold, and that leave it 20 mV down for good
    write_dip("wave_brownout_held.txt", t, np.full_like(t, 0.5))
    sag = np.where(t < 20e-6, 0.5, 0.45 + 0.05 * np.exp(-np.maximum(t - 20e-6, 0) / 1e-6))
    write_dip("wave_brownout_low.txt", t, np.where(t < 42e-6, sag, exponential(t, 42e-6, 1e-6, low=sag[t <= 42e-6][-1])))
    write_dip("wave_brownout_early.txt", t, np.where(t < 25e-6, sag, exponential(t, 25e-6, 1e-6, low=sag[t <= 25e-6][-1])))
    write_dip("wave_brownout_stuck.txt", t, np.where(t < 42e-6, sag, 0.48))

    # a 30 mV peak in the hold and a 10 mV one after the return, and the other way round
    write_dip("wave_brownout_peaks.txt", t, 0.5 + bump(t, 30e-6, 1e-6, 0.03) + bump(t, 46e-6, 1e-6, 0.01))
    write_dip("wave_brownout_peaks_mirrored.txt", t, 0.5 + bump(t, 30e-6, 1e-6, 0.01) + bump(t, 46e-6, 1e-6, 0.03))

    # pd high at 15 us through the same dip, released at 52 us. The switches clear V_REF with tau 0.2 us, it
    # creeps up 4 mV in the dip, then wakes with tau 1 us and a 15 mV peak at 64 us. Variants creep up 25 mV,
    # sit 0.05 mV below vss, and never wake.
    t = grid(112e-6)
    cleared = np.where(t < 15e-6, 0.5, 0.5 * np.exp(-np.maximum(t - 15e-6, 0) / 0.2e-6))
    woken = exponential(t, 52e-6, 1e-6) + bump(t, 64e-6, 1e-6, 0.015)
    write_dip("wave_brownout_pd.txt", t, np.where(t < 52e-6, cleared + bump(t, 30e-6, 2e-6, 0.004), woken))
    write_dip("wave_brownout_pd_leak.txt", t, np.where(t < 52e-6, cleared + bump(t, 30e-6, 2e-6, 0.025), woken))
    below = np.where(t < 16e-6, cleared, -0.05e-3)
    write_dip("wave_brownout_pd_below.txt", t, np.where(t < 52e-6, below, exponential(t, 52e-6, 1e-6, low=-0.05e-3)))
    write_dip("wave_brownout_pd_asleep.txt", t, np.where(t < 52e-6, cleared, 0.0))
    keep = np.abs(t - 30e-6) > step / 2
    write("wave_brownout_pd_gap.txt", [t[keep], np.where(t < 52e-6, cleared + bump(t, 30e-6, 2e-6, 0.004), woken)[keep]])

    # core nodes settling to the first circuit's tt decomposition
    t = grid(40e-6)
    rise = 1 - np.exp(-t / 1e-6)
    write("wave_spread.txt", [t, 0.4992 * rise, -12.33e-6 * rise, 0.5505 * rise, 0.62 * rise, 0.4877 * rise],
          header=("time", "v(vref)", "i(vdd)", "v(xref.xsplit.na)", "v(xref.xsplit.nb)", "v(xref.xsplit.xcore.n8)"))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
