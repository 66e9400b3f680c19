from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "runs"
CELLS = ["* papwell_bigfet, extracted by Magic", "* papwell_bigfet",
         "* papwell_detector, extracted by the project", "* papwell_detector",
         "* papwell_rdiode, extracted by the project", "* papwell_rdiode"]


def pwl(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def write(folder, name, *columns):
    path = HERE / folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="% .9e")


def record(folder, name, time, *values):
    # wrdata writes the time before each vector
    write(folder, name, *(column for value in values for column in (time, value)))


# ramp: 10 mA crossed at 20 ns rising and at 80 % of the fall, 1 mA at 98 %
def ramp(folder, fall_start, fall_end):
    knots = [0, 100e-9, fall_start, fall_end, 20e-6]
    time = np.unique(np.concatenate([np.linspace(0, 20e-6, 101), knots]))
    current = pwl(time, [(0, 0), (100e-9, 50e-3), (fall_start, 50e-3), (fall_end, 0), (20e-6, 0)])
    gate = pwl(time, [(0, 0), (50e-9, 1.6), (fall_end, 0.1), (20e-6, 0)])
    timer = pwl(time, [(0, 0), (20e-6, 1.6)])
    drive = pwl(time, [(0, 0), (50e-9, 1.7), (fall_end, 0.1), (20e-6, 0.02)])
    vdd = pwl(time, [(0, 0), (10e-9, 1.6), (20e-6, 1.62)])
    record(folder, "ramp.txt", time, current, gate, timer, drive, vdd)


ramp("base_ramp/spec/ramp/ss_cold", 500e-9, 1000e-9)
ramp("well_scaled", 480e-9, 980e-9)
ramp("well_junction", 470e-9, 950e-9)
(HERE / "base_ramp/spec/ramp/ss_cold/cells.spice").write_text("\n".join(CELLS) + "\n")

# hbm_neg without and with D_N, to 1 us, and D_N alone swept to 2.7 V
time = np.linspace(0, 1e-6, 101)
for corner, base, peak, current, drive, allocation in (("ss_cold", 1.092, 1.09, 41e-6, -0.443, 74e-3),
                                                      ("ff_hot", 0.987, 0.985, 21e-6, -0.368, 99.9e-3)):
    folder = f"base_hbm_neg/spec/hbm_neg/{corner}"
    record(folder, "hbm_neg.txt", time, pwl(time, [(0, 0), (20e-9, -base), (200e-9, -0.2), (1e-6, 0)]),
          pwl(time, [(0, 0), (20e-9, -0.6), (1e-6, 0)]), pwl(time, [(0, 0), (20e-9, -1.33), (1e-6, 0)]))
    (HERE / folder / "cells.spice").write_text("\n".join(CELLS) + "\n")
    record(f"deep_{corner}", "hbm_neg.txt", time, pwl(time, [(0, 0), (20e-9, -peak), (200e-9, -0.2), (1e-6, 0)]),
          pwl(time, [(0, 0), (20e-9, -current), (1e-6, 0)]), pwl(time, [(0, 0), (30e-9, drive), (1e-6, 0)]),
          pwl(time, [(0, 0), (20e-9, -1.33), (1e-6, 0)]))
    supply = np.linspace(0, -2.7, 55)
    write(f"deep_dc_{corner}", "deep_dc.txt", supply, supply / 2.7 * allocation)
