import numpy as np
from scipy.optimize import least_squares

from model import laws
from model.clamp import Clamp

FLOOR = 1e-12
MOS_NAMES = ["vth", "n", "beta", "theta", "alpha", "lam", "sigma"]


class FitError(Exception):
    pass


def _finite(name, *arrays):
    arrays = [np.asarray(a, float) for a in arrays]
    if any(not np.all(np.isfinite(a)) for a in arrays):
        raise FitError(f"{name}: non-finite input")
    if len({a.shape for a in arrays}) > 1:
        raise FitError(f"{name}: inputs of unequal length")
    return arrays


def _checked(name, result, residual, limit):
    if not result.success:
        raise FitError(f"{name}: {result.message}")
    rms = float(np.sqrt(np.mean(residual**2)))
    if not np.isfinite(rms) or rms > limit:
        raise FitError(f"{name}: rms residual {rms:.3g} over {limit:g}")
    return rms


def resistor(v, i):
    """R through the origin, least squares on I = V / R."""
    v, i = _finite("resistor", v, i)
    if v.size < 2 or np.all(v == 0):
        raise FitError("resistor: no voltage span")
    conductance = np.sum(v * i) / np.sum(v * v)
    if not conductance > 0:
        raise FitError(f"resistor: conductance {conductance:g} is not positive")
    return 1.0 / conductance


def _mos_unpack(x):
    return dict(zip(MOS_NAMES, [x[0], x[1], np.exp(x[2]), x[3], x[4], x[5], x[6]]))


def mos(vgs, vds, current, celsius, parallel=None, weight_above=None):
    """Fits mos_current, in log current so that the subthreshold tail counts as much as the
    strong inversion. With parallel, a conductance from drain to source is fitted alongside
    (the bleed beside M_P, the junctions' leakage beside the BigFET)."""
    vgs, vds, current = _finite("mos", vgs, vds, current)
    use = (current > FLOOR) & (vds > 0.04)
    if use.sum() < 20:
        raise FitError("mos: fewer than 20 usable points")
    vgs, vds, current = vgs[use], vds[use], current[use]
    weight = np.ones_like(current)
    if weight_above is not None:
        weight[vgs > weight_above] = 3.0

    strong = current[vgs == vgs.max()].max()
    beta0 = strong / max(vgs.max() - 0.5, 0.3) ** 2
    x0 = [0.5, 1.4, np.log(beta0), 0.3, 0.8, 0.02, 0.02]
    lower = [-0.2, 1.0, np.log(beta0) - 6, 0.0, 0.05, -0.2, -0.2]
    upper = [1.2, 3.0, np.log(beta0) + 6, 20.0, 5.0, 1.0, 0.3]
    if parallel:
        x0.append(1e-7)
        lower.append(0.0)
        upper.append(1e-3)

    def model(x):
        law = laws.mos_current(vgs, vds, _mos_unpack(x), celsius)
        if parallel:
            law = law + x[7] * vds
        return law

    def residual(x):
        return weight * (np.log(np.maximum(model(x), 1e-30)) - np.log(current))

    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    rms = _checked("mos", result, residual(result.x) / weight, 0.5)
    params = _mos_unpack(result.x)
    conductance = float(result.x[7]) if parallel else None
    return params, conductance, rms


def diode(v, current, celsius, low=1e-11):
    """Fits Is, n and Rs in forward voltage against current."""
    v, current = _finite("diode", v, current)
    use = current > low
    if use.sum() < 8:
        raise FitError("diode: fewer than 8 forward points")
    v, current = v[use], current[use]
    ut = laws.thermal_voltage(celsius)
    slope = np.polyfit(v[:5], np.log(current[:5]), 1)[0]
    n0 = float(np.clip(1 / (slope * ut), 1.0, 2.5))
    isat0 = float(current[0] / np.exp(v[0] / (n0 * ut)))

    def unpack(x):
        return {"isat": np.exp(x[0]), "n": x[1], "rs": np.exp(x[2])}

    def residual(x):
        return laws.diode_voltage(current, unpack(x), celsius) - v

    x0 = [np.log(isat0), n0, np.log(1.0)]
    result = least_squares(residual, x0, bounds=([np.log(isat0) - 15, 0.8, np.log(1e-3)],
                                                [np.log(isat0) + 15, 3.0, np.log(1e5)]),
                           x_scale="jac", max_nfev=2000)
    rms = _checked("diode", result, residual(result.x), 0.02)
    return unpack(result.x), rms


def _capacitance(name, law, keys, v, c, start, limit):
    """Least squares of a capacitance law over its bias points, relative to the largest value.
    start(c) gives the first guess and the lower and upper bounds."""
    v, c = _finite(name, v, c)
    if v.size < 5 or np.any(c <= 0):
        raise FitError(f"{name}: need five positive capacitances")

    def unpack(x):
        return dict(zip(keys, x))

    def residual(x):
        return (law(v, unpack(x)) - c) / c.max()

    x0, lower, upper = start(c)
    result = least_squares(residual, x0, bounds=(lower, upper), max_nfev=2000)
    rms = _checked(name, result, residual(result.x), limit)
    return unpack(result.x), rms


def junction(v, c):
    """Fits cfixed + cj0 / (1 + V / phi)^m."""
    def start(c):
        return ([0.2 * c.min(), c.max() - 0.2 * c.min(), 0.7, 0.4],
                [0, 0, 0.1, 0.05], [c.max(), 3 * c.max(), 3.0, 1.5])

    return _capacitance("junction", laws.junction_capacitance, ["cfixed", "cj0", "phi", "m"], v, c, start, 0.03)


def gate(v, c):
    """Fits coff + delta / (1 + exp(-(V - von) / width))."""
    def start(c):
        return ([c.min(), c.max() - c.min(), 0.6, 0.1],
                [0, 0, -0.5, 0.01], [c.max(), 2 * c.max(), 2.0, 1.0])

    return _capacitance("gate", laws.gate_capacitance, ["coff", "delta", "von", "width"], v, c, start, 0.03)


def clamp(data, celsius, sheet_ohm, wire_gate, wire_supply, resistor_tc=True):
    """The whole clamp from the blocks' data, with the fit residuals."""
    residuals = {}

    bigfet_data = data["bigfet_dc"]
    bigfet, g_leak, residuals["bigfet"] = mos(bigfet_data["vgs"], bigfet_data["vds"], bigfet_data["id"],
                                              celsius, parallel=True, weight_above=0.8)

    driver_data = data["driver_dc"]
    driver, g_bleed, residuals["driver"] = mos(driver_data["vsg"], driver_data["vsd"], driver_data["i"],
                                               celsius, parallel=True)
    # with M_P's gate at its source the bleed must carry most of the current
    off = (np.abs(driver_data["vsg"]) < 1e-6) & (driver_data["vsd"] > 0.5)
    if not off.any():
        raise FitError("bleed: no point with M_P off")
    share = np.mean(g_bleed * driver_data["vsd"][off] / driver_data["i"][off])
    if not share > 0.5:
        raise FitError(f"bleed: the conductance beside M_P carries {share:.0%} of its off current")

    r_timer = resistor(driver_data["vsg"], driver_data["i_timer"])

    diode_data = data["diode_dc"]
    diode_p, residuals["diode"] = diode(diode_data["v"], diode_data["i"], celsius)

    gate_data = data["gate_dc"]
    r_gate = resistor(gate_data["v"], gate_data["i"])

    rdiode = data["rdiode_dc"]
    forward = rdiode["v"] < 0
    reverse_p, residuals["reverse_diode"] = diode(-rdiode["v"][forward], -rdiode["i"][forward], celsius)

    timer_c = data["timer_c"]
    supply_c = data["supply_c"]
    c_tp = supply_c["timer"]
    timer_cap, residuals["timer_c"] = junction(timer_c["v"], timer_c["c"] - c_tp)

    # DRIVE follows GATE within D_P's drop, so its capacitances are lumped onto GATE
    drain_c = data["bigfet_drain_c"]
    c_gd = drain_c["cgd"] + supply_c["gate"]
    gate_c = data["bigfet_gate_c"]
    gate_cap, residuals["gate_c"] = gate(gate_c["vg"], gate_c["c"] - drain_c["cgd"])
    gate_cap["coff"] += data["detector_gate_c"] - supply_c["gate"] + wire_gate

    c_supply = ((drain_c["cdd"] - drain_c["cgd"]) + data["rdiode_c"]
                + (supply_c["self"] - c_tp - supply_c["gate"]) + wire_supply)

    # block resistances carry no temperature coefficient in ngspice, so they are the 25 C values
    fitted = Clamp(
        celsius=celsius,
        bigfet=bigfet,
        g_bigfet_leak=g_leak,
        driver=driver,
        diode=diode_p,
        reverse_diode=reverse_p,
        timer_capacitance=timer_cap,
        gate_capacitance=gate_cap,
        r_timer=r_timer,
        r_bleed=1.0 / g_bleed,
        r_gate=r_gate,
        c_timer_supply=c_tp,
        c_gate_drain=c_gd,
        c_supply=c_supply,
        sheet_ohm=sheet_ohm,
        resistor_tc=resistor_tc,
    )
    return fitted, residuals
