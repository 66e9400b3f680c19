import numpy as np
from scipy.optimize import least_squares, nnls

from model import laws
from model.clamp import Clamp
from model.pad import Pad

FLOOR = 1e-12
# the bleed's points under 10 pA carry as much of M_P's off current and of the junctions' reverse
# leakage, which its law leaves out, as of the bleed itself
BLEED_FLOOR = 1e-11
# the standby current is read from 1.62 V of supply up, so the bleed's points above 1.4 V count three times
BLEED_WEIGHT_ABOVE = 1.4
# peak current of the 2 kV pulse into 1.5 kohm, which the sweeps of the stress path must reach
STRESS_CURRENT = 1.3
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


def _mos_unpack(x, multiplication, body=False):
    params = dict(zip(MOS_NAMES, [x[0], x[1], np.exp(x[2]), x[3], x[4], x[5], x[6]]))
    params["mult"], params["vmult"] = (x[7], x[8]) if multiplication else (0.0, 1.0)
    params["body"] = x[9 if multiplication else 7] if body else 0.0
    return params


def _signed_log(model, current):
    # a model current of the wrong sign is floored at 1e-30 A, a miss of many decades
    return np.log(np.maximum(np.sign(current) * model, 1e-30)) - np.log(np.abs(current))


def mos(vgs, vds, current, celsius, parallel=None, weight_above=None, multiplication=False, beside=None,
        body=False):
    """Fits mos_current, in log current so that the subthreshold tail counts as much as the
    strong inversion. With parallel, a conductance from drain to source is fitted alongside
    (the junctions' leakage beside the BigFET). beside is a known current at each point that
    flows alongside the law (the bleed beside M_P). With multiplication, the drain's avalanche
    term is fitted too. Points with the drain below the source are fitted with the body
    coefficient held at zero, unless body is set."""
    known = np.zeros_like(np.asarray(current, float)) if beside is None else beside
    vgs, vds, current, known = _finite("mos", vgs, vds, current, known)
    use = (np.abs(current) > FLOOR) & (np.abs(vds) > 0.04)
    if use.sum() < 20:
        raise FitError("mos: fewer than 20 usable points")
    vgs, vds, current, known = vgs[use], vds[use], current[use], known[use]
    weight = np.ones_like(current)
    if weight_above is not None:
        weight[vgs > weight_above] = 3.0

    strong = np.abs(current[vgs == vgs.max()]).max()
    beta0 = strong / max(vgs.max() - 0.5, 0.3) ** 2
    x0 = [0.5, 1.4, np.log(beta0), 0.3, 0.8, 0.02, 0.02]
    lower = [-0.2, 1.0, np.log(beta0) - 6, 0.0, 0.05, -0.2, -0.2]
    upper = [1.2, 3.0, np.log(beta0) + 6, 20.0, 5.0, 1.0, 0.3]
    if multiplication:
        x0 += [1.0, 10.0]
        lower += [0.0, 0.1]
        upper += [1e4, 100.0]
    if body:
        x0.append(0.2)
        lower.append(-0.5)
        upper.append(1.5)
    if parallel:
        x0.append(1e-7)
        lower.append(0.0)
        upper.append(1e-3)

    def model(x):
        law = laws.mos_current(vgs, vds, _mos_unpack(x, multiplication, body), celsius) + known
        if parallel:
            law = law + x[-1] * vds
        return law

    def residual(x):
        return weight * _signed_log(model(x), current)

    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    rms = _checked("mos", result, residual(result.x) / weight, 0.5)
    params = _mos_unpack(result.x, multiplication, body)
    conductance = float(result.x[-1]) if parallel else None
    return params, conductance, rms


def bleed(vdd, vdrive, current, celsius):
    """Fits bleed_current, the channel and DRIVE's junction together, in log current."""
    vdd, vdrive, current = _finite("bleed", vdd, vdrive, current)
    use = (np.abs(current) > BLEED_FLOOR) & (np.abs(vdd - vdrive) > 0.04)
    if use.sum() < 20:
        raise FitError("bleed: fewer than 20 usable points")
    vdd, vdrive, current = vdd[use], vdrive[use], current[use]
    weight = np.where(vdd > BLEED_WEIGHT_ABOVE, 3.0, 1.0)

    def unpack(x):
        return {"channel": _mos_unpack(x[:7], False), "junction": {"isat": np.exp(x[7]), "n": x[8]}}

    def residual(x):
        return weight * _signed_log(laws.bleed_current(vdd, vdrive, unpack(x), celsius), current)

    strong = np.abs(current[vdd == vdd.max()]).max()
    beta0 = strong / max(vdd.max() - 0.5, 0.3) ** 2
    x0 = [0.8, 2.0, np.log(beta0), 0.3, 0.8, 0.02, 0.02, np.log(1e-15), 1.3]
    lower = [-0.2, 1.0, np.log(beta0) - 6, 0.0, 0.05, -0.2, -0.2, np.log(1e-22), 0.8]
    upper = [1.5, 4.0, np.log(beta0) + 6, 20.0, 5.0, 1.0, 0.3, np.log(1e-9), 3.0]
    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    rms = _checked("bleed", result, residual(result.x) / weight, 0.5)
    return unpack(result.x), rms


def bigfet_reverse(vgs, vds, current, channel, conductance, celsius):
    """Fits the BigFET with its drain below its source: the forward channel law with its body
    coefficient, and the drain junction, I = law(vgs, vds) + G vds - Ij(-vds), in log current.
    The channel's other parameters stay as the forward sweep set them."""
    vgs, vds, current = _finite("bigfet reverse", vgs, vds, current)
    use = (vds < -0.04) & (current < -FLOOR)
    if use.sum() < 20:
        raise FitError("bigfet reverse: fewer than 20 usable points")
    if -current[use].min() < STRESS_CURRENT:
        raise FitError(f"bigfet reverse: the sweep reaches {-current[use].min():.3g} A, short of "
                       f"{STRESS_CURRENT:g} A")
    vgs, vds, current = vgs[use], vds[use], current[use]

    # the junction's first guess from the point where the channel is furthest off, near 0.5 V
    ut = laws.thermal_voltage(celsius)
    off = vgs - vds == (vgs - vds).min()
    start = np.flatnonzero(off)[np.argmin(np.abs(vds[off] + 0.5))]
    isat0 = float(-current[start] / np.exp(-vds[start] / (1.2 * ut)))

    def unpack(x):
        return {**channel, "body": x[0]}, {"isat": np.exp(x[1]), "n": x[2], "rs": np.exp(x[3])}

    def model(x):
        law, junction = unpack(x)
        return (laws.mos_current(vgs, vds, law, celsius) + conductance * vds
                - laws.diode_current(-vds, junction, celsius))

    def residual(x):
        return _signed_log(model(x), current)

    x0 = [0.2, np.log(isat0), 1.2, np.log(0.05)]
    lower = [-0.5, np.log(isat0) - 20, 0.8, np.log(1e-4)]
    upper = [1.5, np.log(isat0) + 20, 3.0, np.log(100.0)]
    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    rms = _checked("bigfet reverse", result, residual(result.x), 0.5)
    law, junction = unpack(result.x)
    return law, junction, rms


def bigfet(forward, reverse, celsius):
    """The BigFET's channel, its leakage conductance and its drain junction, fitted to the forward
    and the reverse sweep together in log current. The junction's saturation current is also the
    forward sweep's leakage floor when hot. Separate fits of the two sweeps give the first guess."""
    channel, conductance, _ = mos(forward["vgs"], forward["vds"], forward["id"], celsius, parallel=True,
                                  weight_above=0.8, multiplication=True)
    channel, junction, _ = bigfet_reverse(reverse["vgs"], reverse["vds"], reverse["id"], channel, conductance,
                                          celsius)

    sweeps = []
    for name, data, keep in (("forward", forward, lambda vds, i: (vds > 0.04) & (i > FLOOR)),
                             ("reverse", reverse, lambda vds, i: (vds < -0.04) & (i < -FLOOR))):
        vgs, vds, current = _finite(f"bigfet {name}", data["vgs"], data["vds"], data["id"])
        use = keep(vds, current)
        weight = np.where(vgs[use] > 0.8, 3.0, 1.0) if name == "forward" else np.ones(use.sum())
        sweeps.append((vgs[use], vds[use], current[use], weight))

    names = ["vth", "n", "beta", "theta", "alpha", "lam", "sigma", "mult", "vmult", "body"]
    x0 = [channel[name] for name in names] + [conductance, junction["isat"], junction["n"], junction["rs"]]
    logs = {2, 10, 11, 13}
    x0 = [np.log(max(value, 1e-30)) if k in logs else value for k, value in enumerate(x0)]
    lower = [-0.2, 1.0, x0[2] - 6, 0.0, 0.05, -0.2, -0.2, 0.0, 0.1, -0.5,
             np.log(1e-16), x0[11] - 20, 0.8, np.log(1e-4)]
    upper = [1.2, 3.0, x0[2] + 6, 20.0, 5.0, 1.0, 0.3, 1e4, 100.0, 1.5,
             np.log(1e-3), x0[11] + 20, 3.0, np.log(100.0)]
    x0 = np.clip(x0, lower, upper)

    def unpack(x):
        values = [np.exp(value) if k in logs else value for k, value in enumerate(x)]
        law = dict(zip(names, values[:10]))
        return law, values[10], {"isat": values[11], "n": values[12], "rs": values[13]}

    def residual(x):
        law, leak, diode_p = unpack(x)
        parts = []
        for vgs, vds, current, weight in sweeps:
            model = (laws.mos_current(vgs, vds, law, celsius) + leak * vds
                     - laws.diode_current(-vds, diode_p, celsius))
            parts.append(weight * _signed_log(model, current))
        return np.concatenate(parts)

    result = least_squares(residual, x0, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    law, leak, diode_p = unpack(result.x)
    errors = residual(result.x)
    split = sweeps[0][0].size
    rms_forward = _checked("bigfet forward", result, errors[:split] / sweeps[0][3], 0.5)
    rms_reverse = _checked("bigfet reverse", result, errors[split:], 0.5)
    return law, leak, diode_p, rms_forward, rms_reverse


def diode(v, current, celsius, low=1e-11, name="diode", limit=0.02):
    """Fits Is, n and Rs in forward voltage against current."""
    v, current = _finite(name, v, current)
    use = current > low
    if use.sum() < 8:
        raise FitError(f"{name}: fewer than 8 forward points")
    order = np.argsort(v[use])
    v, current = v[use][order], current[use][order]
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
    rms = _checked(name, result, residual(result.x), limit)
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


def junction(v, c, name="junction"):
    """Fits cfixed + cj0 / (1 + V / phi)^m."""
    def start(c):
        return ([0.2 * c.min(), c.max() - 0.2 * c.min(), 1.5, 0.4],
                [0, 0, 0.1, 0.05], [c.max(), 3 * c.max(), 3.0, 1.5])

    return _capacitance(name, laws.junction_capacitance, ["cfixed", "cj0", "phi", "m"], v, c, start, 0.03)


def leakage(v, current, nut, name="leakage"):
    """Fits a reversed junction, I = Is (exp(V / n Ut) - 1) + G V, with n Ut from its forward law,
    in current relative to each point's."""
    v, current = _finite(name, v, current)
    use = v < -0.02
    if use.sum() < 5:
        raise FitError(f"{name}: fewer than 5 reversed points")
    v, current = v[use], current[use]
    if not np.all(current < 0):
        raise FitError(f"{name}: a reversed junction must carry negative current")
    scale = -current
    unit = float(np.median(scale))
    terms = np.column_stack([np.expm1(v / nut), v]) * unit / scale[:, None]
    (isat, conductance), _ = nnls(terms, -np.ones_like(v))
    isat, conductance = isat * unit, conductance * unit
    residual = (isat * np.expm1(v / nut) + conductance * v - current) / scale
    rms = float(np.sqrt(np.mean(residual**2)))
    if not rms <= 0.1:
        raise FitError(f"{name}: rms residual {rms:.3g} over 0.1")
    return float(isat), float(conductance), rms


def pad_diode(name, forward, reverse, capacitance, celsius):
    """A pad diode's junction law, C(V) and swept range from its forward and reverse sweeps and its
    C-V run. The forward law must hold within 5 mV rms from 10 pA to the end of the sweep, past the
    stress current, so a high-injection knee below about 0.1 A fails it (the kit's ik shows none)."""
    v, current = _finite(f"{name} forward", forward["v"], forward["i"])
    if not current.max() >= STRESS_CURRENT:
        raise FitError(f"{name} forward: the sweep reaches {current.max():.3g} A, short of {STRESS_CURRENT:g} A")
    law, rms_forward = diode(v, current, celsius, name=f"{name} forward", limit=0.005)
    nut = law["n"] * laws.thermal_voltage(celsius)
    isat, conductance, rms_reverse = leakage(reverse["v"], reverse["i"], nut, f"{name} reverse")
    law.update(isat_reverse=isat, g=conductance)
    bias, c = _finite(f"{name} capacitance", capacitance["v"], capacitance["c"])
    if np.any(bias < 0):
        raise FitError(f"{name} capacitance: a forward bias in the C-V run")
    junction_c, rms_c = junction(bias, c, f"{name} capacitance")
    lowest = max(float(np.min(reverse["v"])), -float(np.max(bias)))
    return law, junction_c, (lowest, float(np.max(v))), (rms_forward, rms_reverse, rms_c)


def span(*arrays):
    low = min(float(np.min(a)) for a in arrays)
    high = max(float(np.max(a)) for a in arrays)
    return low, high


def clamp(data, celsius, sheet_ohm, wire_gate, wire_supply, resistor_tc=True):
    """The whole clamp from the blocks' data, with the fit residuals and the range of every sweep."""
    residuals = {}

    forward = data["bigfet_dc"]
    reverse = data["bigfet_reverse"]
    bigfet_p, g_leak, junction_p, residuals["bigfet"], residuals["bigfet_reverse"] = bigfet(forward, reverse, celsius)

    bleed_data = data["bleed_dc"]
    bleed_p, residuals["bleed"] = bleed(bleed_data["vdd"], bleed_data["drive"], bleed_data["i"], celsius)

    # M_P is fitted to what the bleed's law leaves of the driver sweep, and with its gate at its
    # source that law must carry the whole current
    driver_data = data["driver_dc"]
    beside = laws.bleed_current(driver_data["vdd"], driver_data["vdd"] - driver_data["vsd"], bleed_p, celsius)
    off = (np.abs(driver_data["vsg"]) < 1e-6) & (driver_data["vsd"] > 0.5)
    if not off.any():
        raise FitError("bleed: no point with M_P off")
    share = np.mean(beside[off] / driver_data["i"][off])
    if not 0.8 <= share <= 1.25:
        raise FitError(f"bleed: its law gives {share:.0%} of the driver sweep's current with M_P off")
    driver, _, residuals["driver"] = mos(driver_data["vsg"], driver_data["vsd"], driver_data["i"], celsius,
                                         beside=beside, body=True)

    r_timer = resistor(driver_data["vsg"], driver_data["i_timer"])

    diode_data = data["diode_dc"]
    diode_p, residuals["diode"] = diode(diode_data["v"], diode_data["i"], celsius)

    gate_data = data["gate_dc"]
    r_gate = resistor(gate_data["v"], gate_data["i"])

    rdiode = data["rdiode_dc"]
    conducting = rdiode["v"] < 0
    if not -rdiode["i"][conducting].min() >= STRESS_CURRENT:
        raise FitError(f"reverse diode: the sweep reaches {-rdiode['i'][conducting].min():.3g} A, short of "
                       f"{STRESS_CURRENT:g} A")
    reverse_p, residuals["reverse_diode"] = diode(-rdiode["v"][conducting], -rdiode["i"][conducting], celsius)

    timer_c = data["timer_c"]
    supply_c = data["supply_c"]
    c_tp = supply_c["timer"]
    timer_cap, residuals["timer_c"] = junction(timer_c["v"], timer_c["c"] - c_tp)

    # DRIVE follows GATE within D_P's drop, so its capacitances are lumped onto GATE
    drain_c = data["bigfet_drain_c"]
    grid = data["bigfet_grid"]
    c_supply = ((drain_c["cdd"] - drain_c["cgd"]) + data["rdiode_c"]
                + (supply_c["self"] - c_tp - supply_c["gate"]) + wire_supply)

    straps = data["straps"]
    ranges = {
        "BigFET gate over its source pin": (max(np.min(forward["vgs"]), np.min(reverse["vgs"]), grid["gate"][0]),
                                            min(np.max(forward["vgs"]), np.max(reverse["vgs"]), grid["gate"][-1])),
        "BigFET drain over its source pin": (max(np.min(reverse["vds"]), grid["drain"][0]),
                                             min(np.max(forward["vds"]), grid["drain"][-1])),
        "M_P source-gate voltage": span(driver_data["vsg"]),
        "M_P source-drain voltage": span(driver_data["vsd"]),
        "B_P supply voltage": span(bleed_data["vdd"]),
        "B_P source-drain voltage": span(bleed_data["vdd"] - bleed_data["drive"]),
        "R_T voltage": span(driver_data["vsg"]),
        "D_P voltage": span(diode_data["v"]),
        "GATE": span(gate_data["v"]),
        "TIMER": span(timer_c["v"]),
        "D_R cathode over anode": span(rdiode["v"]),
    }

    # block resistances carry no temperature coefficient in ngspice, so they are the 25 C values
    fitted = Clamp(
        celsius=celsius,
        bigfet=bigfet_p,
        bigfet_junction=junction_p,
        g_bigfet_leak=g_leak,
        bigfet_capacitance=grid,
        driver=driver,
        bleed=bleed_p,
        diode=diode_p,
        reverse_diode=reverse_p,
        timer_capacitance=timer_cap,
        r_timer=r_timer,
        r_gate=r_gate,
        c_timer_supply=c_tp,
        c_gate_supply=supply_c["gate"],
        c_gate_ground=data["detector_gate_c"] - supply_c["gate"] + wire_gate,
        c_supply=c_supply,
        r_bigfet_drain=straps["bigfet_drain"],
        r_bigfet_source=straps["bigfet_source"],
        r_reverse_diode=straps["rdiode_cathode"] + straps["rdiode_anode"],
        sheet_ohm=sheet_ohm,
        resistor_tc=resistor_tc,
        ranges={name: (float(low), float(high)) for name, (low, high) in ranges.items()},
    )
    return fitted, residuals


def pad(data, clamp, celsius):
    """papwell_pad from the diode pair's block data, the bus and strap resistances, and the fitted clamp."""
    residuals = {}
    fitted = {}
    for name, key in (("D_UP", "up"), ("D_DN", "down")):
        law, capacitance, swept, rms = pad_diode(name, data[f"{key}_forward"], data[f"{key}_reverse"],
                                                 data[f"{key}_c"], celsius)
        fitted[key] = (law, capacitance, swept)
        prefix = name.lower()
        residuals[prefix], residuals[f"{prefix}_reverse"], residuals[f"{prefix}_c"] = rms

    straps = data["straps"]
    return Pad(
        clamp=clamp,
        up=fitted["up"][0],
        down=fitted["down"][0],
        up_capacitance=fitted["up"][1],
        down_capacitance=fitted["down"][1],
        r_bus=straps["bus_vdd"] + straps["bus_vss"],
        r_up=straps["diodes_pad"] + straps["diodes_vdd"],
        r_down=straps["diodes_pad"] + straps["diodes_vss"],
        ranges={"D_UP anode over cathode": fitted["up"][2], "D_DN anode over cathode": fitted["down"][2]},
    ), residuals
