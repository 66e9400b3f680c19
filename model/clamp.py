from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model import laws


class RangeError(Exception):
    pass


@dataclass
class Clamp:
    celsius: float
    bigfet: dict
    bigfet_junction: dict
    g_bigfet_leak: float
    bigfet_capacitance: dict
    driver: dict
    bleed: dict
    diode: dict
    reverse_diode: dict
    timer_capacitance: dict
    r_timer: float
    r_gate: float
    c_timer_supply: float
    c_gate_supply: float
    c_gate_ground: float
    c_supply: float
    r_bigfet_drain: float = 0.0
    r_bigfet_source: float = 0.0
    r_reverse_diode: float = 0.0
    sheet_ohm: float = 2000.0
    resistor_tc: bool = True
    ranges: dict = field(default_factory=dict)

    # resistors, fitted with ngspice's temperature-free body, at their 25 C value
    def resistance(self, r25):
        if not self.resistor_tc:
            return r25
        return r25 * laws.xhigh_factor(self.celsius, self.sheet_ohm)

    def at(self, **changes):
        return replace(self, **changes)

    # static currents

    def bigfet_block(self, vgate, vdrain):
        """Current into the BigFET cell's drain pin, with its gate and drain over its source pin.
        Below its source the drain junction conducts beside the reversed channel."""
        return (laws.mos_current(vgate, vdrain, self.bigfet, self.celsius) + self.g_bigfet_leak * vdrain
                - laws.diode_current(-vdrain, self.bigfet_junction, self.celsius))

    def bigfet_current(self, vgate, vdd):
        """Current through the BigFET and its straps, with the cell's own gate and drain voltages."""
        source = self.r_bigfet_source
        series = self.r_bigfet_drain + source
        bare = float(self.bigfet_block(vgate, vdd))
        if series == 0 or bare == 0:
            return bare, vgate, vdd

        def balance(current):
            return current - float(self.bigfet_block(vgate - current * source, vdd - current * series))

        current = brentq(balance, min(0.0, bare), max(0.0, bare), xtol=1e-15, rtol=1e-12, maxiter=200)
        return current, vgate - current * source, vdd - current * series

    def driver_current(self, vsg, vsd):
        return laws.mos_current(vsg, vsd, self.driver, self.celsius)

    def bleed_current(self, vdd, vdrive):
        return laws.bleed_current(vdd, vdrive, self.bleed, self.celsius)

    def diode_current(self, v):
        return laws.diode_current(v, self.diode, self.celsius)

    def reverse_diode_current(self, vdd):
        # D_R has its anode on VSS, so a positive VDD reverse biases it; its straps add to its own resistance
        law = {**self.reverse_diode, "rs": self.reverse_diode["rs"] + self.r_reverse_diode}
        return -laws.diode_current(-vdd, law, self.celsius)

    def drive(self, vdd, vtimer, vgate):
        """DRIVE, where M_P and the bleed B_P feed exactly what D_P passes to GATE.

        DRIVE is solved at every instant rather than integrated: it rides on GATE through D_P,
        and the fit lumps its capacitances onto GATE."""
        vsg = vdd - vtimer

        def balance(vdrive):
            source = self.driver_current(vsg, vdd - vdrive) + self.bleed_current(vdd, vdrive)
            return source - self.diode_current(vdrive - vgate)

        low = min(vdd, vgate) - 1.0
        high = max(vdd, vgate) + 1.0
        return brentq(balance, low, high, xtol=1e-10, rtol=1e-12, maxiter=200)

    def currents(self, vdd, vtimer, vgate):
        """Static branch currents at one state of the three nodes, with the voltages that each law sees."""
        vdrive = self.drive(vdd, vtimer, vgate)
        driver = self.driver_current(vdd - vtimer, vdd - vdrive)
        bleed = float(self.bleed_current(vdd, vdrive))
        bigfet, bigfet_gate, bigfet_drain = self.bigfet_current(vgate, vdd)
        reverse_diode = float(self.reverse_diode_current(vdd))
        branch = {
            "drive": vdrive,
            "bigfet": bigfet,
            "bigfet_gate": bigfet_gate,
            "bigfet_drain": bigfet_drain,
            "timer": (vdd - vtimer) / self.resistance(self.r_timer),
            "driver": float(driver),
            "bleed": bleed,
            "diode": float(driver + bleed),
            "gate": vgate / self.resistance(self.r_gate),
            "reverse_diode": reverse_diode,
            "reverse_diode_voltage": vdd - reverse_diode * self.r_reverse_diode,
        }
        branch["supply"] = (branch["bigfet"] + branch["timer"] + branch["driver"] + branch["bleed"]
                            + branch["reverse_diode"])
        return branch

    def supply_current(self, vdd, vtimer, vgate):
        return self.currents(vdd, vtimer, vgate)["supply"]

    # the fitted range

    def check(self, vdd, vtimer, vgate, branch):
        """Refuses a state that any law sees outside the sweep it was fitted to."""
        seen = {
            "BigFET gate over its source pin": branch["bigfet_gate"],
            "BigFET drain over its source pin": branch["bigfet_drain"],
            "M_P source-gate voltage": vdd - vtimer,
            "M_P source-drain voltage": vdd - branch["drive"],
            "B_P supply voltage": vdd,
            "B_P source-drain voltage": vdd - branch["drive"],
            "R_T voltage": vdd - vtimer,
            "D_P voltage": branch["drive"] - vgate,
            "GATE": vgate,
            "TIMER": vtimer,
            "D_R cathode over anode": branch["reverse_diode_voltage"],
        }
        for name, (low, high) in self.ranges.items():
            value = seen[name]
            if not low <= value <= high:
                raise RangeError(f"{name} of {value:.4g} V lies outside the swept {low:.4g} to {high:.4g} V")

    # capacitance matrix over VDD, TIMER and GATE

    def bigfet_gate_capacitance(self, vgate, vdrain):
        """The BigFET's gate capacitance and its gate-drain part, from the grid of gate and drain bias."""
        table = self.bigfet_capacitance
        cgg = laws.bilinear(vgate, vdrain, table["gate"], table["drain"], table["cgg"])
        cgd = laws.bilinear(vgate, vdrain, table["gate"], table["drain"], table["cgd"])
        return cgg, cgd

    def capacitance(self, vtimer, branch, c_rail):
        ctp = self.c_timer_supply
        cgg, cgd = self.bigfet_gate_capacitance(branch["bigfet_gate"], branch["bigfet_drain"])
        coupling = cgd + self.c_gate_supply
        ctimer = laws.junction_capacitance(vtimer, self.timer_capacitance)
        return np.array([
            [self.c_supply + c_rail + ctp + coupling, -ctp, -coupling],
            [-ctp, ctimer + ctp, 0.0],
            [-coupling, 0.0, cgg + self.c_gate_ground + self.c_gate_supply],
        ])

    # standby

    def standby(self, vdd):
        """Operating point with TIMER at VDD: GATE where D_P's current equals R_G's."""
        r_gate = self.resistance(self.r_gate)

        def balance(vgate):
            vdrive = self.drive(vdd, vdd, vgate)
            return self.diode_current(vdrive - vgate) - vgate / r_gate

        vgate = brentq(balance, 0.0, vdd, xtol=1e-12, maxiter=200)
        branch = self.currents(vdd, vdd, vgate)
        self.check(vdd, vdd, vgate, branch)
        return {
            "gate": vgate,
            "drive": branch["drive"],
            "current": branch["supply"],
            "bleed": branch["bleed"],
            "bigfet": branch["bigfet"],
            "driver": branch["driver"],
            "reverse_diode": branch["reverse_diode"],
        }


@dataclass
class Stimulus:
    """What the bench hangs on VDD: a source and its series resistance, an HBM network, or a
    current pulse, with the bench's own rail capacitance."""
    kind: str
    wave: object
    resistance: float = 0.0
    c_rail: float = 0.0
    c_hbm: float = 0.0


def pwl(points):
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    return lambda t: float(np.interp(t, times, values))


def simulate(clamp, stimulus, stop, start_state=None, edge_end=20e-9, edge_step=0.02e-9, samples=4000):
    """Integrates the network and returns time, the node voltages and the clamp's own current.

    Every sample is checked against the fitted range, so a record that leaves it raises RangeError."""
    hbm = stimulus.kind == "hbm"

    def source_current(t, vdd, vcharge):
        if stimulus.kind == "current":
            return stimulus.wave(t)
        if hbm:
            return (stimulus.wave(t) - vcharge - vdd) / stimulus.resistance
        return (stimulus.wave(t) - vdd) / stimulus.resistance

    def evaluate(t, y):
        vdd, vtimer, vgate = y[0], y[1], y[2]
        vcharge = y[3] if hbm else 0.0
        branch = clamp.currents(vdd, vtimer, vgate)
        source = source_current(t, vdd, vcharge)
        currents = np.array([
            source - branch["supply"],
            branch["timer"],
            branch["diode"] - branch["gate"],
        ])
        rates = np.linalg.solve(clamp.capacitance(vtimer, branch, stimulus.c_rail), currents)
        if hbm:
            rates = np.append(rates, source / stimulus.c_hbm)
        return rates, branch, source

    def derivative(t, y):
        return evaluate(t, y)[0]

    y0 = np.zeros(4 if hbm else 3) if start_state is None else np.array(start_state, dtype=float)
    time, states = integrate(derivative, y0, stop, edge_end, edge_step, samples)

    # the rail's share from the exact rate at each sample, since a difference quotient rings at edges
    current = np.empty_like(time)
    for k, (t, y) in enumerate(zip(time, states.T)):
        rates, branch, source = evaluate(t, y)
        clamp.check(y[0], y[1], y[2], branch)
        current[k] = source - stimulus.c_rail * rates[0]
    return {
        "time": time,
        "vdd": states[0],
        "timer": states[1],
        "gate": states[2],
        "current": current,
    }


def integrate(derivative, y0, stop, edge_end, edge_step, samples):
    """Integrates in two pieces, fine steps up to edge_end and a coarse tail to stop, and returns
    the sample times and the states, one row a state."""
    # the edge needs fine steps, the tail none
    pieces = []
    edge_end = min(edge_end, stop)
    edge_times = np.linspace(0.0, edge_end, int(round(edge_end / edge_step)) + 1)
    first = solve_ivp(derivative, (0.0, edge_end), y0, method="BDF", t_eval=edge_times,
                      max_step=edge_step * 5, rtol=1e-6, atol=1e-9)
    if not first.success:
        raise RuntimeError(f"model integration failed on the edge: {first.message}")
    pieces.append(first)
    if stop > edge_end:
        tail_times = np.linspace(edge_end, stop, samples)
        second = solve_ivp(derivative, (edge_end, stop), first.y[:, -1], method="BDF",
                           t_eval=tail_times, max_step=(stop - edge_end) / 200, rtol=1e-6, atol=1e-9)
        if not second.success:
            raise RuntimeError(f"model integration failed after the edge: {second.message}")
        pieces.append(second)
    time = np.concatenate([piece.t for piece in pieces])
    states = np.concatenate([piece.y for piece in pieces], axis=1)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], states[:, keep]
