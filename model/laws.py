import bisect
import math

import numpy as np
from scipy.special import wrightomega

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# res_xhigh_po body resistor, from the kit's combined device models (models_resistors,
# subcircuit sky130_fd_pr__res_xhigh_po, model resbody): tc1 = -1.47e-3 - 5e-7 x sheet
# resistance, tc2 = 2.7e-6, tnom 25 C. ngspice drops both, because the body is a behavioural resistor.
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def softplus(x):
    return np.logaddexp(0.0, x)


def mos_current(vgs, vds, p, celsius):
    """Drain current of a MOSFET with a smooth subthreshold tail (EKV interpolation), symmetric in
    drain and source.

    p holds vth, n, beta, theta, alpha, lam, sigma, body, mult and vmult. vgs and vds are taken
    over the source pin, which carries the body, so a pMOS takes vsg and vsd. With vds negative
    the drain pin acts as the source, the current reverses, and the body, now forward biased by
    -vds, lowers the threshold by body x (-vds). sigma is the drain-induced lowering of the
    threshold, and mult and vmult the drain's avalanche multiplication.
    """
    if not isinstance(vgs, np.ndarray) and not isinstance(vds, np.ndarray):
        return _mos_scalar(float(vgs), float(vds), p, celsius)
    reverse = vds < 0
    vds_eff = np.abs(vds)
    vgs_eff = np.where(reverse, vgs - vds, vgs)
    lowering = np.where(reverse, -p["body"] * vds, 0.0)

    ut = thermal_voltage(celsius)
    slope = 2 * p["n"] * ut
    overdrive = slope * softplus((vgs_eff - p["vth"] + lowering + p["sigma"] * vds_eff) / slope)
    saturation = p["alpha"] * overdrive + 2 * ut
    excess = np.maximum(vds_eff - saturation, 1e-6)
    current = (p["beta"] * overdrive**2 / (1 + p["theta"] * overdrive)
               * np.tanh(vds_eff / saturation) * (1 + p["lam"] * vds_eff)
               * (1 + p["mult"] * excess * np.exp(-p["vmult"] / excess)))
    return np.where(reverse, -current, current)


# the network calls the law for one state at a time, where numpy's overhead outweighs the arithmetic
def _mos_scalar(vgs, vds, p, celsius):
    reverse = vds < 0
    vds_eff = abs(vds)
    vgs_eff = vgs - vds if reverse else vgs
    lowering = -p["body"] * vds if reverse else 0.0

    ut = thermal_voltage(celsius)
    slope = 2 * p["n"] * ut
    x = (vgs_eff - p["vth"] + lowering + p["sigma"] * vds_eff) / slope
    overdrive = slope * (max(x, 0.0) + math.log1p(math.exp(-abs(x))))
    saturation = p["alpha"] * overdrive + 2 * ut
    excess = max(vds_eff - saturation, 1e-6)
    current = (p["beta"] * overdrive**2 / (1 + p["theta"] * overdrive)
               * math.tanh(vds_eff / saturation) * (1 + p["lam"] * vds_eff)
               * (1 + p["mult"] * excess * math.exp(-p["vmult"] / excess)))
    return -current if reverse else current


def bleed_current(vdd, vdrive, p, celsius):
    """Current from VDD into DRIVE through the bleed B_P, the stack of pMOS with their gates on
    VSS, taken as one long pMOS with its source on VDD, its gate on VSS and its drain on DRIVE:
    I = mos_current(VDD, VDD - DRIVE) - Is (exp((DRIVE - VDD) / (n Ut)) - 1).

    p holds the channel's parameters of mos_current and the junction's isat and n. The junction
    is DRIVE's p+ drains in the VDD well, which conduct once DRIVE rises above VDD."""
    junction = p["junction"]
    nut = junction["n"] * thermal_voltage(celsius)
    # the junction has no series resistance, and the network's root search can bracket DRIVE tens
    # of volts above VDD, so the exponent is capped where it would overflow
    exponent = np.minimum((vdrive - vdd) / nut, 700.0)
    return mos_current(vdd, vdd - vdrive, p["channel"], celsius) - junction["isat"] * np.expm1(exponent)


def diode_current(v, p, celsius):
    """Current of a junction diode with series resistance, I = Is (exp((V - I Rs) / (n Ut)) - 1).

    Solved in closed form with the Wright omega function, W(exp(z)).
    """
    nut = p["n"] * thermal_voltage(celsius)
    rs = p["rs"]
    isat = p["isat"]
    z = np.log(isat * rs / nut) + (v + isat * rs) / nut
    return nut / rs * np.real(wrightomega(z)) - isat


def diode_voltage(i, p, celsius):
    """Forward voltage of the same diode at current i (the inverse of diode_current)."""
    nut = p["n"] * thermal_voltage(celsius)
    return nut * np.log1p(i / p["isat"]) + i * p["rs"]


def pad_diode_current(v, p, celsius, r_series=0.0):
    """Current of a pad diode at v, anode over cathode: the forward law with its series resistance
    and r_series above 0 V, and below it the reverse saturation current isat_reverse with a leakage
    conductance g beside it. A reversed junction carries picoamperes, so its straps drop nothing."""
    forward = np.maximum(v, 0.0)
    reverse = np.minimum(v, 0.0)
    law = {"isat": p["isat"], "n": p["n"], "rs": p["rs"] + r_series}
    nut = p["n"] * thermal_voltage(celsius)
    return (diode_current(forward, law, celsius)
            + p["isat_reverse"] * np.expm1(reverse / nut) + p["g"] * reverse)


def junction_capacitance(v, p):
    """Reverse-biased junction, C = C0 / (1 + V / phi)^m, plus a fixed part (wiring, n-well)."""
    return p["cfixed"] + p["cj0"] / (1 + np.maximum(v, -0.5 * p["phi"]) / p["phi"]) ** p["m"]


def bilinear(x, y, xs, ys, values):
    """values[i][j] at (xs[i], ys[j]), interpolated linearly along each axis.

    A point beyond the grid takes the value at its edge; the caller checks the range."""
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    u = min(max((x - xs[i]) / (xs[i + 1] - xs[i]), 0.0), 1.0)
    v = min(max((y - ys[j]) / (ys[j + 1] - ys[j]), 0.0), 1.0)
    return ((1 - u) * ((1 - v) * values[i][j] + v * values[i][j + 1])
            + u * ((1 - v) * values[i + 1][j] + v * values[i + 1][j + 1]))


def xhigh_tc1(sheet_ohm):
    return -1.47e-3 - 5e-7 * sheet_ohm


def xhigh_factor(celsius, sheet_ohm):
    """Body resistance of res_xhigh_po at celsius relative to its value at 25 C."""
    dt = celsius - XHIGH_TNOM
    return 1 + xhigh_tc1(sheet_ohm) * dt + XHIGH_TC2 * dt**2
