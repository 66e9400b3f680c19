from dataclasses import dataclass, field, replace

import numpy as np

from model import laws
from model.clamp import Clamp, RangeError, integrate


@dataclass
class Pad:
    """papwell_pad: the diode pair at the pad and the clamp behind the pad-ring bus.

    r_bus is the VDD and the VSS bus in series, since every ampere into the clamp's VDD pin
    returns through its VSS pin. r_up and r_down are the pad cell's straps in series with D_UP
    (PAD and VDD) and with D_DN (PAD and VSS)."""
    clamp: Clamp
    up: dict
    down: dict
    up_capacitance: dict
    down_capacitance: dict
    r_bus: float
    r_up: float = 0.0
    r_down: float = 0.0
    ranges: dict = field(default_factory=dict)

    def at(self, **changes):
        return replace(self, **changes)

    def up_current(self, v):
        """D_UP's current at v from PAD to the pad-side VDD, and the voltage on the diode itself."""
        current = float(laws.pad_diode_current(v, self.up, self.clamp.celsius, self.r_up))
        return current, v - max(current, 0.0) * self.r_up

    def down_current(self, v):
        """D_DN's current at v from VSS to PAD, and the voltage on the diode itself."""
        current = float(laws.pad_diode_current(v, self.down, self.clamp.celsius, self.r_down))
        return current, v - max(current, 0.0) * self.r_down

    def check(self, up_voltage, down_voltage):
        """Refuses a diode voltage outside the span of its I-V sweeps and its C-V run."""
        seen = {"D_UP anode over cathode": up_voltage, "D_DN anode over cathode": down_voltage}
        for name, (low, high) in self.ranges.items():
            value = seen[name]
            if not low <= value <= high:
                raise RangeError(f"{name} of {value:.4g} V lies outside the swept {low:.4g} to {high:.4g} V")


def simulate_ps(pad, wave, resistance, c_hbm, c_rail, stop, edge_end=30e-9, edge_step=0.01e-9, samples=4000):
    """PS mode: the HBM network on PAD, VSS grounded and the pad-side VDD floating on c_rail.

    The state is PAD, the pad-side VDD, the clamp's own VDD over its VSS, TIMER, GATE and the
    voltage on the HBM capacitor. Every sample is checked against the fitted ranges of the clamp
    and of both diodes."""
    clamp = pad.clamp

    def evaluate(t, y):
        vpad, vrail, vdd, vtimer, vgate, vcharge = y
        source = (wave(t) - vcharge - vpad) / resistance
        up, up_voltage = pad.up_current(vpad - vrail)
        down, down_voltage = pad.down_current(-vpad)
        bus = (vrail - vdd) / pad.r_bus
        branch = clamp.currents(vdd, vtimer, vgate)

        # PAD and the pad-side VDD, joined by D_UP's capacitance
        c_up = float(laws.junction_capacitance(-up_voltage, pad.up_capacitance))
        c_down = float(laws.junction_capacitance(-down_voltage, pad.down_capacitance))
        into_pad = source - up + down
        into_rail = up - bus
        determinant = (c_up + c_down) * (c_rail + c_up) - c_up * c_up
        pad_rate = ((c_rail + c_up) * into_pad + c_up * into_rail) / determinant
        rail_rate = (c_up * into_pad + (c_up + c_down) * into_rail) / determinant

        # the clamp on the far end of the bus
        currents = np.array([bus - branch["supply"], branch["timer"], branch["diode"] - branch["gate"]])
        clamp_rates = np.linalg.solve(clamp.capacitance(vtimer, branch, 0.0), currents)
        rates = np.concatenate(([pad_rate, rail_rate], clamp_rates, [source / c_hbm]))
        return rates, branch, up_voltage, down_voltage, source

    def derivative(t, y):
        return evaluate(t, y)[0]

    time, states = integrate(derivative, np.zeros(6), stop, edge_end, edge_step, samples)

    current = np.empty_like(time)
    for k, (t, y) in enumerate(zip(time, states.T)):
        _, branch, up_voltage, down_voltage, source = evaluate(t, y)
        clamp.check(y[2], y[3], y[4], branch)
        pad.check(up_voltage, down_voltage)
        current[k] = source
    return {
        "time": time,
        "pad": states[0],
        "rail": states[1],
        "vdd": states[2],
        "timer": states[3],
        "gate": states[4],
        "current": current,
    }
