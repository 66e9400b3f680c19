from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model import laws


@dataclass
class Clamp:
    celsius: float
    bigfet: dict
    g_bigfet_leak: float
    driver: dict
    diode: dict
    reverse_diode: dict
    timer_capacitance: dict
    gate_capacitance: dict
    r_timer: float
    r_bleed: float
    r_gate: float
    c_timer_supply: float
    c_gate_drain: float
    c_supply: float
    sheet_ohm: float = 2000.0
    resistor_tc: bool = True

    # resistors, fitted with ngspice's temperature-free body, at their 25 C value
    def resistance(self, r25):
        if not self.resistor_tc:
            return r25
        return r25 * laws.xhigh_factor(self.celsius, self.sheet_ohm)

    def at(self, **changes):
        return replace(self, **changes)

    # static currents

    def bigfet_current(self, vgate, vdd):
        return laws.mos_current(vgate, vdd, self.bigfet, self.celsius) + self.g_bigfet_leak * vdd

    def driver_current(self, vsg, vsd):
        return laws.mos_current(vsg, vsd, self.driver, self.celsius)

    def diode_current(self, v):
        return laws.diode_current(v, self.diode, self.celsius)

    def reverse_diode_current(self, vdd):
        # D_R has its anode on VSS, so a positive VDD reverse biases it
        return -laws.diode_current(-vdd, self.reverse_diode, self.celsius)

    def drive(self, vdd, vtimer, vgate):
        """DRIVE, where M_P and the bleed R_B feed exactly what D_P passes to GATE.

        DRIVE is solved at every instant rather than integrated: it rides on GATE through D_P,
        and the fit lumps its capacitances onto GATE."""
        r_bleed = self.resistance(self.r_bleed)
        vsg = vdd - vtimer

        def balance(vdrive):
            source = self.driver_current(vsg, vdd - vdrive) + (vdd - vdrive) / r_bleed
            return source - self.diode_current(vdrive - vgate)

        low = min(vdd, vgate) - 1.0
        high = max(vdd, vgate) + 1.0
        return brentq(balance, low, high, xtol=1e-10, rtol=1e-12, maxiter=200)

    def currents(self, vdd, vtimer, vgate):
        """Static branch currents at one state of the three nodes."""
        vdrive = self.drive(vdd, vtimer, vgate)
        driver = self.driver_current(vdd - vtimer, vdd - vdrive)
        bleed = (vdd - vdrive) / self.resistance(self.r_bleed)
        branch = {
            "drive": vdrive,
            "bigfet": float(self.bigfet_current(vgate, vdd)),
            "timer": (vdd - vtimer) / self.resistance(self.r_timer),
            "driver": float(driver),
            "bleed": bleed,
            "diode": float(driver + bleed),
            "gate": vgate / self.resistance(self.r_gate),
            "reverse_diode": float(self.reverse_diode_current(vdd)),
        }
        branch["supply"] = (branch["bigfet"] + branch["timer"] + branch["driver"] + branch["bleed"]
                            + branch["reverse_diode"])
        return branch

    def supply_current(self, vdd, vtimer, vgate):
        return self.currents(vdd, vtimer, vgate)["supply"]

    # capacitance matrix over VDD, TIMER and GATE

    def capacitance(self, vtimer, vgate, c_rail):
        ctp = self.c_timer_supply
        cgd = self.c_gate_drain
        ctimer = laws.junction_capacitance(vtimer, self.timer_capacitance)
        cgate = laws.gate_capacitance(vgate, self.gate_capacitance)
        return np.array([
            [self.c_supply + c_rail + ctp + cgd, -ctp, -cgd],
            [-ctp, ctimer + ctp, 0.0],
            [-cgd, 0.0, cgate + cgd],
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
        return {
            "gate": vgate,
            "drive": branch["drive"],
            "current": branch["supply"],
            "bleed": branch["bleed"],
            "bigfet": branch["bigfet"],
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
    """Integrates the network and returns time, the node voltages and the clamp's own current."""
    hbm = stimulus.kind == "hbm"

    def source_current(t, vdd, vcharge):
        if stimulus.kind == "current":
            return stimulus.wave(t)
        if hbm:
            return (stimulus.wave(t) - vcharge - vdd) / stimulus.resistance
        return (stimulus.wave(t) - vdd) / stimulus.resistance

    def derivative(t, y):
        vdd, vtimer, vgate = y[0], y[1], y[2]
        vcharge = y[3] if hbm else 0.0
        branch = clamp.currents(vdd, vtimer, vgate)
        source = source_current(t, vdd, vcharge)
        currents = np.array([
            source - branch["supply"],
            branch["timer"],
            branch["diode"] - branch["gate"],
        ])
        rates = np.linalg.solve(clamp.capacitance(vtimer, vgate, stimulus.c_rail), currents)
        if hbm:
            return np.append(rates, source / stimulus.c_hbm)
        return rates

    y0 = np.zeros(4 if hbm else 3) if start_state is None else np.array(start_state, dtype=float)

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
    time, states = time[keep], states[:, keep]

    vdd, vtimer, vgate = states[0], states[1], states[2]
    vcharge = states[3] if hbm else np.zeros_like(vdd)
    source = np.array([source_current(t, v, c) for t, v, c in zip(time, vdd, vcharge)])
    # the rail's share from the exact rate at each sample, since a difference quotient rings at edges
    rail = np.zeros_like(vdd)
    if stimulus.c_rail:
        rail = stimulus.c_rail * np.array([derivative(t, y)[0] for t, y in zip(time, states.T)])
    return {
        "time": time,
        "vdd": vdd,
        "timer": vtimer,
        "gate": vgate,
        "current": source - rail,
    }
