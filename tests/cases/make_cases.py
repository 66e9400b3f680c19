import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def pwl(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def grid(*parts):
    return np.unique(np.round(np.concatenate(parts), 15))


def write(name, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="% .9e", delimiter=" ",
               header="made by tests/cases/make_cases.py", comments="# ")


# hbm_pos: vdd peaks at 3.1 V, then 4.2 V
time = np.linspace(0, 200e-9, 101)
vdd = pwl(time, [(0, 0), (20e-9, 3.1), (60e-9, 1.9), (120e-9, 4.2), (200e-9, 1.8)])
gate = pwl(time, [(0, 0), (30e-9, 2.0), (200e-9, 0.2)])
current = pwl(time, [(0, 0), (20e-9, 1.33), (200e-9, 0.01)])
write("hbm_pos.txt", time, vdd, gate, current)

# hbm_neg: vdd dips to -2.4 V and overshoots to +0.3 V
vdd = pwl(time, [(0, 0), (20e-9, -2.4), (60e-9, 0.3), (120e-9, -1.1), (200e-9, 0)])
gate = pwl(time, [(0, 0), (20e-9, -0.6), (200e-9, 0)])
current = pwl(time, [(0, 0), (20e-9, -1.33), (200e-9, 0)])
write("hbm_neg.txt", time, vdd, gate, current)

# ramp: 10 mA crossed at 20 ns rising, exponential decay with 1 us from 600 ns
time = grid(np.linspace(0, 100e-9, 11), np.linspace(100e-9, 600e-9, 11),
            np.linspace(600e-9, 10e-6, 189), np.linspace(10e-6, 20e-6, 11))
current = np.where(time < 100e-9, 50e-3 * time / 100e-9,
                   np.where(time < 600e-9, 50e-3, 50e-3 * np.exp(-(time - 600e-9) / 1e-6)))
gate = pwl(time, [(0, 0), (50e-9, 1.62), (600e-9, 1.5), (6e-6, 0), (20e-6, 0)])
timer = pwl(time, [(0, 0), (10e-9, 0.2), (20e-6, 1.8)])
drive = pwl(time, [(0, 0), (50e-9, 1.7), (6e-6, 0.02), (20e-6, 0.02)])
vdd = pwl(time, [(0, 0), (10e-9, 1.79), (20e-6, 1.8)])
write("ramp.txt", time, current, gate, timer, drive, vdd)

# powerup: current peaks at 40 uA, then 65 uA
time = np.linspace(0, 40e-6, 81)
current = pwl(time, [(0, 0), (5e-6, 40e-6), (10e-6, 10e-6), (15e-6, 65e-6), (25e-6, 0.1e-6), (40e-6, 0.1e-6)])
gate = pwl(time, [(0, 0), (15e-6, 0.05), (40e-6, 0.01)])
vdd = pwl(time, [(0, 0), (20e-6, 1.8), (40e-6, 1.8)])
write("powerup.txt", time, current, gate, vdd)

# step: overshoot, then an undershoot that leaves the 1 uA band at 62.667 us and the 0.1 uA band at 62.967 us
current_points = [(0, 0), (1e-6, 50e-6), (3e-6, 3e-6), (60e-6, 3e-6), (60.001e-6, 7e-6), (62e-6, 3e-6),
                  (62.5e-6, 1.5e-6), (63e-6, 3e-6), (70e-6, 3e-6)]
gate_points = [(0, 0), (1e-6, 0.9), (3e-6, 0.02), (60e-6, 0.02), (60.001e-6, 0.18), (61e-6, 0.05),
               (63e-6, 0.02), (70e-6, 0.02)]
time = grid(np.linspace(0, 70e-6, 141), [point[0] for point in current_points + gate_points])
vdd = pwl(time, [(0, 0), (1e-6, 1.8), (60e-6, 1.8), (60.001e-6, 2.1), (70e-6, 2.1)])
write("step.txt", time, pwl(time, current_points), pwl(time, gate_points), vdd)

# standby: the last 10 us lie on straight segments, the window starts between samples
time = grid(np.linspace(0, 28e-6, 29), np.arange(28e-6, 40e-6, 0.7e-6), [40e-6])
current = pwl(time, [(0, 5e-6), (20e-6, 5e-6), (28e-6, 0.22e-6), (40e-6, 0.10e-6)])
gate = pwl(time, [(0, 0.5), (25e-6, 0.5), (28e-6, 0.0126), (40e-6, 0.0096)])
timer = pwl(time, [(0, 0), (20e-6, 1.75), (40e-6, 1.75)])
drive = pwl(time, [(0, 1.7), (25e-6, 1.7), (28e-6, 0.03), (40e-6, 0.03)])
vdd = pwl(time, [(0, 1.8), (40e-6, 1.8)])
write("standby.txt", time, current, gate, timer, drive, vdd)

# tlp: turn-on spike to 2.7 V, then 1.85 V mean and 2 A mean over 80 to 100 ns
time = grid(np.linspace(0, 200e-9, 201), [11e-9])
vdd = pwl(time, [(0, 0), (10e-9, 0), (11e-9, 2.7), (20e-9, 1.9), (80e-9, 1.84), (100e-9, 1.86), (112e-9, 1.86),
                 (114e-9, 0.3), (200e-9, 0)])
gate = pwl(time, [(0, 0), (12e-9, 1.3), (112e-9, 1.3), (200e-9, 0.7)])
current = pwl(time, [(0, 0), (10e-9, 0), (12e-9, 2.4), (20e-9, 2.0), (80e-9, 1.9), (100e-9, 2.1), (112e-9, 2.1),
                     (114e-9, 0), (200e-9, 0)])
write("tlp.txt", time, vdd, gate, current)

# step_amplitude: power-up peaks above the step's, gate lifted from 20 mV to 680 mV after 60 us
current_points = [(0, 0), (1e-6, 120e-3), (3e-6, 0.2e-6), (60e-6, 0.2e-6), (60.1e-6, 66e-3), (62e-6, 1e-6),
                  (80e-6, 0.2e-6)]
gate_points = [(0, 0), (1e-6, 0.9), (3e-6, 0.02), (60e-6, 0.02), (60.12e-6, 0.68), (63e-6, 0.03), (80e-6, 0.02)]
time = grid(np.linspace(0, 80e-6, 161), [point[0] for point in current_points + gate_points])
vdd = pwl(time, [(0, 0), (1e-6, 1.8), (60e-6, 1.8), (60.001e-6, 2.8), (80e-6, 2.8)])
write("step_amplitude.txt", time, pwl(time, current_points), pwl(time, gate_points), vdd)
