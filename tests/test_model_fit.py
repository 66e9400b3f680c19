import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, fit, laws  # noqa: E402
from model.clamp import Clamp  # noqa: E402
from model.fit import FitError  # noqa: E402

CELSIUS = 85.0
VMAX = 3.3

# every parameter differs from its neighbours, so a swapped pair shows
BIGFET = {"vth": 0.68, "n": 1.21, "beta": 52.0, "theta": 2.5, "alpha": 0.26, "lam": 0.18, "sigma": 0.031,
          "body": 0.27, "mult": 0.8, "vmult": 8.0}
JUNCTION = {"isat": 2.4e-12, "n": 1.28, "rs": 0.095}
LEAK = 4e-10
DRIVER = {"vth": 0.82, "n": 1.87, "beta": 0.0124, "theta": 1.0, "alpha": 0.51, "lam": 0.026, "sigma": 0.0257,
          "body": 0.33, "mult": 0.0, "vmult": 1.0}
# the stack B_P as one long pMOS, and DRIVE's junction into the VDD well
BLEED = {"channel": {"vth": 0.95, "n": 2.57, "beta": 4.27e-8, "theta": 0.12, "alpha": 0.68, "lam": 0.045,
                     "sigma": 0.011, "body": 0.0, "mult": 0.0, "vmult": 1.0},
         "junction": {"isat": 4.4e-15, "n": 1.49}}
DIODE = {"isat": 2.1e-10, "n": 1.29, "rs": 1.96}
REVERSE_DIODE = {"isat": 4.0e-10, "n": 1.31, "rs": 1.02}
TIMER = {"cfixed": 0.345e-12, "cj0": 0.985e-12, "phi": 1.18, "m": 0.69}

TIMER_BIAS = -0.4 + np.arange(19) * 0.2


def grid(first, second):
    a, b = np.meshgrid(first, second)
    return a.ravel(), b.ravel()


def bleed_sweep(law=BLEED):
    """The bleed's operating points as the detector deck holds them: DRIVE near its standby value
    above 0 V, and about the supply below it."""
    vdd, vdrive = grid(blocks.BLEED_SUPPLY, blocks.BLEED_DRIVE)
    low, offset = grid(blocks.BLEED_NEGATIVE, blocks.BLEED_OFFSET)
    vdd, vdrive = np.concatenate([vdd, low]), np.concatenate([vdrive, low + offset])
    return {"vdd": vdd, "drive": vdrive, "i": laws.bleed_current(vdd, vdrive, law, CELSIUS)}


def driver_sweep(device=DRIVER, law=BLEED):
    """The driver sweep at 3.3 V of supply, DRIVE from 0 V to 0.6 V above it, and M_P beside the bleed."""
    vsg, vsd = grid(VMAX - (np.arange(49) * 0.1), VMAX - np.arange(40) * 0.1)
    current = laws.mos_current(vsg, vsd, device, CELSIUS) + laws.bleed_current(VMAX, VMAX - vsd, law, CELSIUS)
    return vsg, vsd, current


def bigfet_law(vgs, vds, device=BIGFET, leak=LEAK, junction=JUNCTION):
    return (laws.mos_current(vgs, vds, device, CELSIUS) + leak * vds
            - laws.diode_current(-vds, junction, CELSIUS))


def bigfet_curves(device=BIGFET, leak=LEAK, junction=JUNCTION):
    """The forward and the reverse sweep of the BigFET block, on the bench's grids."""
    vgs, vds = grid(-1.2 + np.arange(91) * 0.05, 0.1 + np.arange(15) * 0.35)
    reverse_vgs, reverse_vds = grid(-1.2 + np.arange(46) * 0.1, -1.6 + np.arange(17) * 0.1)
    forward = {"vgs": vgs, "vds": vds, "id": bigfet_law(vgs, vds, device, leak, junction)}
    reverse_id = bigfet_law(reverse_vgs, reverse_vds, device, leak, junction)
    reverse = {"vgs": reverse_vgs, "vds": reverse_vds, "id": reverse_id}
    return forward, reverse


# single laws

@pytest.mark.parametrize("leak", [None, 2e-9])
def test_mos_recovers_parameters(leak):
    device = {**BIGFET, "body": 0.0}
    vgs, vds = grid(np.arange(67) * 0.05, 0.1 + np.arange(25) * 0.2)
    current = laws.mos_current(vgs, vds, device, CELSIUS) + (leak or 0.0) * vds
    params, conductance, rms = fit.mos(vgs, vds, current, CELSIUS, parallel=leak is not None, multiplication=True)
    assert params == pytest.approx(device, rel=1e-4, abs=1e-9)
    if leak is None:
        assert conductance is None
    else:
        assert conductance == pytest.approx(leak, rel=1e-4, abs=0)
    assert rms < 1e-6


def test_mos_without_multiplication_holds_it_at_zero():
    device = {**BIGFET, "body": 0.0, "mult": 0.0, "vmult": 1.0}
    vgs, vds = grid(np.arange(67) * 0.05, 0.1 + np.arange(17) * 0.2)
    params, _, rms = fit.mos(vgs, vds, laws.mos_current(vgs, vds, device, CELSIUS), CELSIUS)
    assert params == pytest.approx(device, rel=1e-4, abs=1e-9)
    assert rms < 1e-6


def test_bigfet_recovers_both_directions():
    forward, reverse = bigfet_curves()
    channel, leak, junction, rms_forward, rms_reverse = fit.bigfet(forward, reverse, CELSIUS)
    assert channel == pytest.approx(BIGFET, rel=1e-3, abs=0)
    assert leak == pytest.approx(LEAK, rel=1e-3, abs=0)
    assert junction == pytest.approx(JUNCTION, rel=1e-3, abs=0)
    assert rms_forward < 1e-4 and rms_reverse < 1e-4


def test_bigfet_junction_apart_from_channel():
    # the junction alone, with the channel's body coefficient at zero, must come back as such
    forward, reverse = bigfet_curves(device={**BIGFET, "body": 0.0}, junction={"isat": 1e-13, "n": 1.05, "rs": 0.3})
    channel, _, junction, _, _ = fit.bigfet(forward, reverse, CELSIUS)
    assert channel["body"] == pytest.approx(0.0, abs=1e-3)
    assert junction == pytest.approx({"isat": 1e-13, "n": 1.05, "rs": 0.3}, rel=1e-3, abs=0)


def test_bigfet_reverse_short_of_the_stress_current():
    forward, reverse = bigfet_curves()
    keep = (reverse["vds"] > -0.75) & (reverse["vgs"] < -0.3)
    short = {name: values[keep] for name, values in reverse.items()}
    assert -short["id"].min() < 1.3
    with pytest.raises(FitError, match="short of 1.3 A"):
        fit.bigfet(forward, short, CELSIUS)


def test_mos_recovers_driver_beside_bleed():
    # the driver sweep takes DRIVE 0.6 V above the supply, where the channel and the bleed reverse
    vsg, vsd, current = driver_sweep()
    assert (current < 0).sum() > 200
    beside = laws.bleed_current(VMAX, VMAX - vsd, BLEED, CELSIUS)
    params, conductance, rms = fit.mos(vsg, vsd, current, CELSIUS, beside=beside, body=True)
    assert params == pytest.approx(DRIVER, rel=1e-4, abs=0)
    assert conductance is None
    assert rms < 1e-4


def test_mos_sign_counts():
    # the same magnitudes with the reverse points' sign flipped cannot be fitted
    vsg, vsd, current = driver_sweep()
    beside = laws.bleed_current(VMAX, VMAX - vsd, BLEED, CELSIUS)
    with pytest.raises(FitError, match="rms residual"):
        fit.mos(vsg, vsd, np.abs(current), CELSIUS, beside=np.abs(beside), body=True)


# the bleed

def test_bleed_recovers_parameters():
    sweep = bleed_sweep()
    params, rms = fit.bleed(sweep["vdd"], sweep["drive"], sweep["i"], CELSIUS)
    assert params["channel"] == pytest.approx(BLEED["channel"], rel=1e-3, abs=1e-9)
    assert params["junction"] == pytest.approx(BLEED["junction"], rel=1e-3, abs=0)
    assert rms < 1e-4


def test_bleed_recovers_the_standby_current():
    # a theta twice as large moves the current at the rail, and the fit must follow it
    law = {**BLEED, "channel": {**BLEED["channel"], "theta": 0.24}}
    sweep = bleed_sweep(law)
    params, _ = fit.bleed(sweep["vdd"], sweep["drive"], sweep["i"], CELSIUS)
    vdd = np.array([1.62, 1.8, 1.98])
    expected = laws.bleed_current(vdd, 0.34, law, CELSIUS)
    assert laws.bleed_current(vdd, 0.34, params, CELSIUS) == pytest.approx(expected, rel=1e-4, abs=0)
    assert expected != pytest.approx(laws.bleed_current(vdd, 0.34, BLEED, CELSIUS), rel=0.02, abs=0)


def test_bleed_leaves_out_the_points_under_10_pa():
    # a floor of 5 pA where the law gives less does not move the fit
    sweep = bleed_sweep()
    floored = np.where(np.abs(sweep["i"]) < 1e-11, 5e-12, sweep["i"])
    assert (floored != sweep["i"]).sum() > 20
    params, rms = fit.bleed(sweep["vdd"], sweep["drive"], floored, CELSIUS)
    assert params["channel"] == pytest.approx(BLEED["channel"], rel=1e-3, abs=1e-9)
    assert rms < 1e-4


def test_bleed_too_few():
    sweep = bleed_sweep()
    keep = slice(0, 19)
    with pytest.raises(FitError, match="bleed: fewer than 20"):
        fit.bleed(sweep["vdd"][keep], sweep["drive"][keep], sweep["i"][keep], CELSIUS)
    # points under 10 pA or within 40 mV of DRIVE are not usable
    with pytest.raises(FitError, match="bleed: fewer than 20"):
        fit.bleed(sweep["vdd"], sweep["drive"], np.full_like(sweep["i"], 1e-11), CELSIUS)
    with pytest.raises(FitError, match="bleed: fewer than 20"):
        fit.bleed(sweep["vdd"], sweep["vdd"] - 0.03, sweep["i"], CELSIUS)


def test_bleed_is_no_resistor():
    # a 12 Mohm resistor in place of the stack cannot pass for the law
    sweep = bleed_sweep()
    with pytest.raises(FitError, match="bleed: rms residual"):
        fit.bleed(sweep["vdd"], sweep["drive"], (sweep["vdd"] - sweep["drive"]) / 12e6, CELSIUS)


@pytest.mark.parametrize("diode", [DIODE, {"isat": 3e-13, "n": 1.07, "rs": 850.0}])
def test_diode_recovers_parameters(diode):
    voltage = np.arange(131) * 0.01
    params, rms = fit.diode(voltage, laws.diode_current(voltage, diode, CELSIUS), CELSIUS)
    assert params == pytest.approx(diode, rel=1e-4, abs=0)
    assert rms < 1e-6


def test_diode_in_either_order():
    # the reverse diode's sweep runs from its highest forward voltage down
    voltage = 3.0 - np.arange(301) * 0.01
    params, _ = fit.diode(voltage, laws.diode_current(voltage, REVERSE_DIODE, CELSIUS), CELSIUS)
    assert params == pytest.approx(REVERSE_DIODE, rel=1e-4, abs=0)


def test_junction_recovers_parameters():
    params, rms = fit.junction(TIMER_BIAS, laws.junction_capacitance(TIMER_BIAS, TIMER))
    assert params == pytest.approx(TIMER, rel=1e-3, abs=0)
    assert rms < 1e-5


def test_resistor():
    voltage = np.arange(34) * 0.1
    assert fit.resistor(voltage, voltage / 58.9e3) == pytest.approx(58.9e3, rel=1e-12, abs=0)
    # least squares through the origin, sum(V I) / sum(V^2) = (1 x 1 + 2 x 3) / 5 = 1.4 S
    assert fit.resistor([1.0, 2.0], [1.0, 3.0]) == pytest.approx(1 / 1.4, rel=1e-12, abs=0)
    # the resistor reversed through the origin
    voltage = -1.5 + np.arange(49) * 0.1
    assert fit.resistor(voltage, voltage / 2.03e6) == pytest.approx(2.03e6, rel=1e-12, abs=0)


# the whole clamp from block data

BLOCK = {
    "r_timer": 2.03e6, "r_gate": 58.9e3,
    "cdd": 5.46e-12, "cgd": 2.21e-12, "supply_self": 0.2e-12, "supply_timer": 50e-15,
    "supply_gate": 30e-15, "detector_gate": 0.78e-12, "rdiode": 0.616e-12,
}
STRAPS = {"bigfet_drain": 0.117, "bigfet_source": 0.127, "rdiode_cathode": 0.077, "rdiode_anode": 0.481}
# the BigFET's gate capacitance and its part to the drain, on a grid of gate and drain bias
CAPACITANCE_GRID = {
    "gate": [-1.2, 0.0, 1.0, 3.3],
    "drain": [-1.6, -0.5, 0.0, 5.0],
    "cgg": [[11.6e-12, 11.6e-12, 11.6e-12, 11.6e-12], [11.7e-12, 8.6e-12, 7.4e-12, 7.4e-12],
            [11.8e-12, 11.4e-12, 12.2e-12, 10.8e-12], [12.2e-12, 12.7e-12, 12.8e-12, 11.3e-12]],
    "cgd": [[7.5e-12, 2.2e-12, 2.1e-12, 2.1e-12], [8.6e-12, 3.7e-12, 2.2e-12, 2.1e-12],
            [8.7e-12, 7.3e-12, 5.4e-12, 2.2e-12], [8.6e-12, 5.7e-12, 5.7e-12, 2.3e-12]],
}
WIRE_GATE = 40e-15
WIRE_SUPPLY = 100e-15
SHEET = 2300.0


def block_data():
    """What blocks.collect would return for the parameters above, with resistors at 25 C as in ngspice."""
    forward, reverse = bigfet_curves()
    vsg, vsd, driver = driver_sweep()
    diode_v = -2.0 + np.arange(331) * 0.01
    gate_v = -1.5 + np.arange(49) * 0.1
    rdiode_v = -3.0 + np.arange(630) * 0.01
    return {
        "bigfet_dc": forward,
        "bigfet_reverse": reverse,
        "bigfet_grid": CAPACITANCE_GRID,
        "bigfet_drain_c": {"cdd": BLOCK["cdd"], "cgd": BLOCK["cgd"]},
        "driver_dc": {"vdd": np.full_like(vsg, VMAX), "vsg": vsg, "vsd": vsd, "i": driver,
                      "i_timer": vsg / BLOCK["r_timer"]},
        "bleed_dc": bleed_sweep(),
        "diode_dc": {"v": diode_v, "i": laws.diode_current(diode_v, DIODE, CELSIUS)},
        "gate_dc": {"v": gate_v, "i": gate_v / BLOCK["r_gate"]},
        "timer_c": {"v": TIMER_BIAS, "c": laws.junction_capacitance(TIMER_BIAS, TIMER) + BLOCK["supply_timer"]},
        "supply_c": {"self": BLOCK["supply_self"], "timer": BLOCK["supply_timer"], "gate": BLOCK["supply_gate"]},
        "detector_gate_c": BLOCK["detector_gate"],
        "rdiode_dc": {"v": rdiode_v, "i": -laws.diode_current(-rdiode_v, REVERSE_DIODE, CELSIUS)},
        "rdiode_c": BLOCK["rdiode"],
        "straps": STRAPS,
    }


def expected_clamp():
    return Clamp(
        celsius=CELSIUS,
        bigfet=BIGFET,
        bigfet_junction=JUNCTION,
        g_bigfet_leak=LEAK,
        bigfet_capacitance=CAPACITANCE_GRID,
        driver=DRIVER,
        bleed=BLEED,
        diode=DIODE,
        reverse_diode=REVERSE_DIODE,
        timer_capacitance=TIMER,
        r_timer=BLOCK["r_timer"],
        r_gate=BLOCK["r_gate"],
        c_timer_supply=50e-15,
        # the detector's 0.03 pF from GATE and DRIVE to VDD
        c_gate_supply=30e-15,
        # the detector's 0.78 pF less its 0.03 pF to VDD, and the 0.04 pF route
        c_gate_ground=0.79e-12,
        # (5.46 - 2.21) + 0.616 + (0.2 - 0.05 - 0.03) + 0.1 pF
        c_supply=4.086e-12,
        r_bigfet_drain=0.117,
        r_bigfet_source=0.127,
        r_reverse_diode=0.558,
        sheet_ohm=SHEET,
    )


@pytest.fixture(scope="module")
def fitted():
    return fit.clamp(block_data(), CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


def test_clamp_resistances(fitted):
    clamp, _ = fitted
    assert clamp.r_timer == pytest.approx(2.03e6, rel=1e-9, abs=0)
    assert clamp.r_gate == pytest.approx(58.9e3, rel=1e-9, abs=0)
    assert clamp.g_bigfet_leak == pytest.approx(LEAK, rel=1e-3, abs=0)
    # fitted at 25 C, and 0.85252 of that at 85 C on the 2300 ohm sheet
    assert clamp.resistor_tc and clamp.sheet_ohm == SHEET and clamp.celsius == CELSIUS
    assert clamp.resistance(clamp.r_timer) == pytest.approx(2.03e6 * 0.85252, rel=1e-9, abs=0)


def test_clamp_straps(fitted):
    clamp, _ = fitted
    assert clamp.r_bigfet_drain == pytest.approx(0.117, rel=1e-12, abs=0)
    assert clamp.r_bigfet_source == pytest.approx(0.127, rel=1e-12, abs=0)
    # both of D_R's straps are in its one branch
    assert clamp.r_reverse_diode == pytest.approx(0.558, rel=1e-12, abs=0)


def test_clamp_capacitances(fitted):
    clamp, _ = fitted
    expected = expected_clamp()
    assert clamp.c_timer_supply == pytest.approx(50e-15, rel=1e-9, abs=0)
    assert clamp.c_gate_supply == pytest.approx(30e-15, rel=1e-9, abs=0)
    assert clamp.c_gate_ground == pytest.approx(0.79e-12, rel=1e-9, abs=0)
    assert clamp.c_supply == pytest.approx(4.086e-12, rel=1e-9, abs=0)
    assert clamp.timer_capacitance == pytest.approx(expected.timer_capacitance, rel=1e-3, abs=0)
    assert clamp.bigfet_capacitance == CAPACITANCE_GRID


def test_clamp_devices(fitted):
    clamp, residuals = fitted
    assert clamp.bigfet == pytest.approx(BIGFET, rel=1e-3, abs=0)
    assert clamp.bigfet_junction == pytest.approx(JUNCTION, rel=1e-3, abs=0)
    assert clamp.driver == pytest.approx(DRIVER, rel=1e-4, abs=0)
    assert clamp.bleed["channel"] == pytest.approx(BLEED["channel"], rel=1e-3, abs=1e-9)
    assert clamp.bleed["junction"] == pytest.approx(BLEED["junction"], rel=1e-3, abs=0)
    assert clamp.diode == pytest.approx(DIODE, rel=1e-4, abs=0)
    assert clamp.reverse_diode == pytest.approx(REVERSE_DIODE, rel=1e-4, abs=0)
    assert set(residuals) == {"bigfet", "bigfet_reverse", "bleed", "driver", "diode", "reverse_diode", "timer_c"}
    assert all(value < 1e-4 for value in residuals.values())


def test_clamp_ranges(fitted):
    clamp, _ = fitted
    expected = {
        "BigFET gate over its source pin": (-1.2, 3.3),
        "BigFET drain over its source pin": (-1.6, 5.0),
        "M_P source-gate voltage": (-1.5, 3.3),
        "M_P source-drain voltage": (-0.6, 3.3),
        "B_P supply voltage": (-1.6, 5.0),
        "B_P source-drain voltage": (-0.6, 4.9),
        "R_T voltage": (-1.5, 3.3),
        "D_P voltage": (-2.0, 1.3),
        "GATE": (-1.5, 3.3),
        "TIMER": (-0.4, 3.2),
        "D_R cathode over anode": (-3.0, 3.29),
    }
    assert set(clamp.ranges) == set(expected)
    for name, span in expected.items():
        assert clamp.ranges[name] == pytest.approx(span, abs=1e-9), name


def test_clamp_ranges_follow_the_narrower_sweep():
    # the capacitance grid stops at 2 V of drain, inside the 5 V of the forward sweep
    data = block_data()
    data["bigfet_grid"] = {**CAPACITANCE_GRID, "drain": [-1.6, -0.5, 0.0, 2.0]}
    clamp, _ = fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)
    assert clamp.ranges["BigFET drain over its source pin"] == pytest.approx((-1.6, 2.0), abs=1e-9)
    # and the reverse sweep stops at -1 V
    keep = data["bigfet_reverse"]["vds"] > -1.05
    data["bigfet_reverse"] = {name: values[keep] for name, values in data["bigfet_reverse"].items()}
    clamp, _ = fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)
    assert clamp.ranges["BigFET drain over its source pin"] == pytest.approx((-1.0, 2.0), abs=1e-9)


@pytest.mark.parametrize("vdd, vtimer, vgate", [(1.98, 1.98, 0.007), (1.98, 0.4, 0.9), (3.0, 1.2, 1.6),
                                                 (-1.2, -0.1, -0.6)])
def test_clamp_currents(fitted, vdd, vtimer, vgate):
    clamp, _ = fitted
    found = clamp.currents(vdd, vtimer, vgate)
    expected = expected_clamp().currents(vdd, vtimer, vgate)
    assert found == pytest.approx(expected, rel=1e-3, abs=1e-15)


def test_clamp_standby(fitted):
    clamp, _ = fitted
    assert clamp.standby(1.98) == pytest.approx(expected_clamp().standby(1.98), rel=1e-3, abs=0)


def test_clamp_without_bleed():
    # a driver sweep with no bleed beside M_P leaves the bleed's law with nothing to carry
    data = block_data()
    driver = data["driver_dc"]
    driver["i"] = laws.mos_current(driver["vsg"], driver["vsd"], DRIVER, CELSIUS)
    with pytest.raises(FitError, match="bleed: its law gives .* of the driver sweep's current with M_P off"):
        fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


def test_clamp_bleed_sweep_of_another_stack():
    # the bleed's block run at twice the stack's current no longer matches the driver sweep
    data = block_data()
    data["bleed_dc"]["i"] = 2 * data["bleed_dc"]["i"]
    with pytest.raises(FitError, match="bleed: its law gives 200%"):
        fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


def test_clamp_bleed_without_resistor_coefficient(fitted):
    # the stack carries no res_xhigh_po coefficient, so only R_T and R_G move with it
    clamp, _ = fitted
    plain = clamp.at(resistor_tc=False)
    with_tc = clamp.currents(1.98, 1.98, 0.002)
    without = plain.currents(1.98, 1.98, 0.002)
    assert with_tc["drive"] == pytest.approx(without["drive"], rel=1e-9, abs=0)
    assert with_tc["bleed"] == pytest.approx(without["bleed"], rel=1e-9, abs=0)
    assert with_tc["gate"] == pytest.approx(without["gate"] / 0.85252, rel=1e-9, abs=0)


def test_clamp_reverse_diode_short_of_the_stress_current():
    data = block_data()
    rdiode = data["rdiode_dc"]
    keep = rdiode["v"] > -1.0
    data["rdiode_dc"] = {name: values[keep] for name, values in rdiode.items()}
    assert -data["rdiode_dc"]["i"].min() < 1.3
    with pytest.raises(FitError, match="reverse diode: the sweep reaches .* short of 1.3 A"):
        fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


@pytest.mark.parametrize("role", list(STRAPS))
def test_clamp_strap_missing(role):
    data = block_data()
    del data["straps"][role]
    with pytest.raises(KeyError):
        fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


# too few points

def test_resistor_too_few():
    for voltage, current in [([], []), ([1.0], [1e-6]), ([0.0, 0.0, 0.0], [0.0, 1e-9, 2e-9])]:
        with pytest.raises(FitError):
            fit.resistor(voltage, current)
    with pytest.raises(FitError, match="not positive"):
        fit.resistor([1.0, 2.0], [-1e-6, -2e-6])


def test_mos_too_few():
    forward, _ = bigfet_curves()
    vgs, vds, current = forward["vgs"], forward["vds"], forward["id"]
    keep = slice(0, 19)
    with pytest.raises(FitError, match="fewer than 20"):
        fit.mos(vgs[keep], vds[keep], current[keep], CELSIUS)
    # points below 1 pA or 40 mV are not usable
    with pytest.raises(FitError, match="fewer than 20"):
        fit.mos(vgs, np.full_like(vds, 0.04), current, CELSIUS)
    with pytest.raises(FitError, match="fewer than 20"):
        fit.mos(vgs, vds, np.full_like(current, 1e-12), CELSIUS)


def test_diode_too_few():
    voltage = np.arange(131) * 0.01
    current = laws.diode_current(voltage, DIODE, CELSIUS)
    with pytest.raises(FitError, match="fewer than 8"):
        fit.diode(voltage[:7], current[:7], CELSIUS)
    with pytest.raises(FitError, match="fewer than 8"):
        fit.diode(-voltage, -current, CELSIUS)


def test_bigfet_too_few():
    forward, reverse = bigfet_curves()
    near = {name: values[reverse["vds"] > -0.25] for name, values in reverse.items()}
    with pytest.raises(FitError, match="fewer than 20"):
        fit.bigfet(forward, {name: values[:19] for name, values in near.items()}, CELSIUS)


def test_capacitance_too_few():
    with pytest.raises(FitError, match="five positive"):
        fit.junction(TIMER_BIAS[:4], np.full(4, 1e-12))
    with pytest.raises(FitError, match="five positive"):
        fit.junction(TIMER_BIAS, np.where(np.isclose(TIMER_BIAS, 1.0), 0.0, 1e-12))


# non-finite points

def bad(values, position, value):
    values = np.array(values, float)
    values[position] = value
    return values


def curve_cases():
    forward, reverse = bigfet_curves()
    vgs, vds, drain = forward["vgs"], forward["vds"], forward["id"]
    diode_v = np.arange(131) * 0.01
    diode_i = laws.diode_current(diode_v, DIODE, CELSIUS)
    junction_c = laws.junction_capacitance(TIMER_BIAS, TIMER)
    resistor_v = np.arange(34) * 0.1
    sweep = bleed_sweep()

    def reverse_sweep(*curves):
        return fit.bigfet(forward, dict(zip(["vgs", "vds", "id"], curves)), CELSIUS)

    return {
        "resistor": (fit.resistor, [resistor_v, resistor_v / 58.9e3]),
        "mos": (lambda *curves: fit.mos(*curves, CELSIUS, parallel=True), [vgs, vds, drain]),
        "bleed": (lambda *curves: fit.bleed(*curves, CELSIUS), [sweep["vdd"], sweep["drive"], sweep["i"]]),
        "bigfet": (reverse_sweep, [reverse["vgs"], reverse["vds"], reverse["id"]]),
        "diode": (lambda *curves: fit.diode(*curves, CELSIUS), [diode_v, diode_i]),
        "junction": (fit.junction, [TIMER_BIAS, junction_c]),
    }


def non_finite(name, argument, value):
    return pytest.param(name, argument, value, id=f"{name}-{argument}-{value}")


@pytest.mark.parametrize("name, argument, value", [
    non_finite("resistor", 0, np.nan),
    non_finite("resistor", 1, np.nan),
    non_finite("resistor", 1, np.inf),
    non_finite("mos", 0, np.nan),
    non_finite("mos", 1, np.nan),
    non_finite("mos", 2, np.nan),
    non_finite("mos", 2, np.inf),
    non_finite("bleed", 0, np.nan),
    non_finite("bleed", 1, np.inf),
    non_finite("bleed", 2, np.nan),
    non_finite("diode", 0, np.nan),
    non_finite("diode", 1, np.nan),
    non_finite("diode", 1, np.inf),
    non_finite("junction", 0, np.nan),
    non_finite("junction", 1, np.nan),
    non_finite("bigfet", 0, np.nan),
    non_finite("bigfet", 1, np.inf),
    non_finite("bigfet", 2, np.nan),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_non_finite_points(name, argument, value):
    law, arguments = curve_cases()[name]
    arguments = list(arguments)
    position = len(arguments[argument]) // 2
    arguments[argument] = bad(arguments[argument], position, value)
    with pytest.raises(FitError):
        law(*arguments)


# the pad diode pair

# every parameter of the two differs, so a diode fitted from the other's sweep shows
UP = {"isat": 2.17e-14, "n": 1.363, "rs": 0.4286, "isat_reverse": 2.15e-14, "g": 1.0e-12}
DOWN = {"isat": 3.18e-12, "n": 1.293, "rs": 0.6131, "isat_reverse": 3.17e-12, "g": 1.3e-12}
UP_C = {"cfixed": 0.02e-12, "cj0": 1.037e-12, "phi": 0.6587, "m": 0.3463}
DOWN_C = {"cfixed": 0.05e-12, "cj0": 2.16e-12, "phi": 0.729, "m": 0.44}
PAD_BIAS = np.array([0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5])
PAD_STRAPS = {"bus_vdd": 0.25, "bus_vss": 0.26, "diodes_pad": 0.08, "diodes_vdd": 0.07, "diodes_vss": 0.125}


def pad_sweeps(law, capacitance):
    """A diode's forward, reverse and C-V data on the bench's grids, from the pad diode law."""
    forward = np.arange(251) * 0.01
    reverse = -np.arange(111) * 0.05
    return ({"v": forward, "i": laws.pad_diode_current(forward, law, CELSIUS)},
            {"v": reverse, "i": laws.pad_diode_current(reverse, law, CELSIUS)},
            {"v": PAD_BIAS, "c": laws.junction_capacitance(PAD_BIAS, capacitance)})


def pad_block_data():
    up = pad_sweeps(UP, UP_C)
    down = pad_sweeps(DOWN, DOWN_C)
    return {"up_forward": up[0], "up_reverse": up[1], "up_c": up[2],
            "down_forward": down[0], "down_reverse": down[1], "down_c": down[2],
            "straps": dict(PAD_STRAPS)}


@pytest.mark.parametrize("law, capacitance", [(UP, UP_C), (DOWN, DOWN_C)])
def test_pad_diode_recovers_parameters(law, capacitance):
    fitted, fitted_c, swept, rms = fit.pad_diode("D_UP", *pad_sweeps(law, capacitance), CELSIUS)
    assert fitted == pytest.approx(law, rel=1e-3, abs=0)
    assert fitted_c == pytest.approx(capacitance, rel=1e-3, abs=0)
    assert swept == pytest.approx((-5.5, 2.5), abs=1e-12)
    assert max(rms) < 1e-4


@pytest.mark.parametrize("change", [
    {"rs": 2 * UP["rs"]}, {"isat": 2 * UP["isat"]}, {"n": 0.75 * UP["n"]}, {"g": 2 * UP["g"]},
    {"isat_reverse": 2 * UP["isat_reverse"]},
], ids=["rs", "isat", "n", "g", "isat_reverse"])
def test_pad_diode_sees_a_factor_of_two(change):
    fitted, _, _, _ = fit.pad_diode("D_UP", *pad_sweeps({**UP, **change}, UP_C), CELSIUS)
    for name, value in change.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3, abs=0)
        assert fitted[name] != pytest.approx(UP[name], rel=0.2, abs=0)


def test_pad_diode_twice_the_emission_coefficient():
    # n = 2.73 drops 2.2 V in the junction alone at 1.3 A, so the 2.5 V sweep falls short
    with pytest.raises(FitError, match="D_UP forward: the sweep reaches 0.103 A, short of 1.3 A"):
        fit.pad_diode("D_UP", *pad_sweeps({**UP, "n": 2 * UP["n"]}, UP_C), CELSIUS)


def test_pad_diode_forward_short_of_the_stress_current():
    forward, reverse, capacitance = pad_sweeps(UP, UP_C)
    keep = forward["v"] <= 1.5
    short = {name: values[keep] for name, values in forward.items()}
    assert short["i"].max() < 1.3
    with pytest.raises(FitError, match="D_UP forward: the sweep reaches .* short of 1.3 A"):
        fit.pad_diode("D_UP", short, reverse, capacitance, CELSIUS)


def test_pad_diode_refuses_a_high_injection_knee():
    # the plain law cannot follow a knee at 67 uA, I = Ib / (1 + sqrt(Ib / Ik)), and must not pass
    current = np.logspace(-11, np.log10(3.0), 300)
    knee = 6.7e-5
    root = (current / np.sqrt(knee) + np.sqrt(current**2 / knee + 4 * current)) / 2
    ut = laws.thermal_voltage(CELSIUS)
    voltage = UP["n"] * ut * np.log1p(root**2 / UP["isat"]) + current * UP["rs"]
    _, reverse, capacitance = pad_sweeps(UP, UP_C)
    with pytest.raises(FitError, match="D_UP forward: rms residual"):
        fit.pad_diode("D_UP", {"v": voltage, "i": current}, reverse, capacitance, CELSIUS)


def test_pad_diode_reverse_of_the_wrong_sign():
    forward, reverse, capacitance = pad_sweeps(UP, UP_C)
    with pytest.raises(FitError, match="D_UP reverse: a reversed junction must carry negative current"):
        fit.pad_diode("D_UP", forward, {"v": reverse["v"], "i": -reverse["i"]}, capacitance, CELSIUS)
    # a forward sweep that runs the wrong way never reaches the stress current
    with pytest.raises(FitError, match="D_UP forward"):
        fit.pad_diode("D_UP", {"v": -forward["v"], "i": -forward["i"]}, reverse, capacitance, CELSIUS)


def test_pad_diode_capacitance_with_forward_bias():
    forward, reverse, capacitance = pad_sweeps(UP, UP_C)
    with pytest.raises(FitError, match="D_UP capacitance: a forward bias"):
        fit.pad_diode("D_UP", forward, reverse, {"v": -capacitance["v"], "c": capacitance["c"]}, CELSIUS)


def test_pad_diode_range_follows_the_shorter_reverse_run():
    forward, reverse, capacitance = pad_sweeps(UP, UP_C)
    keep = capacitance["v"] <= 4.0
    shorter = {name: values[keep] for name, values in capacitance.items()}
    _, _, swept, _ = fit.pad_diode("D_UP", forward, reverse, shorter, CELSIUS)
    assert swept == pytest.approx((-4.0, 2.5), abs=1e-12)


def test_leakage():
    # I = 3 pA x (exp(V / 40 mV) - 1) + 1 pS x V exactly
    voltage = -np.arange(111) * 0.05
    current = 3e-12 * np.expm1(voltage / 0.04) + 1e-12 * voltage
    isat, conductance, rms = fit.leakage(voltage, current, 0.04)
    assert (isat, conductance) == pytest.approx((3e-12, 1e-12), rel=1e-9, abs=0)
    assert rms < 1e-9
    # points inside 20 mV are left out, and fewer than five are refused
    with pytest.raises(FitError, match="fewer than 5"):
        fit.leakage(np.array([0.0, -0.01, -0.1, -0.2, -0.3, -0.4]), np.full(6, -1e-12), 0.04)


def test_pad():
    clamp = expected_clamp()
    pad, residuals = fit.pad(pad_block_data(), clamp, CELSIUS)
    assert pad.clamp is clamp
    assert pad.up == pytest.approx(UP, rel=1e-3, abs=0)
    assert pad.down == pytest.approx(DOWN, rel=1e-3, abs=0)
    assert pad.up_capacitance == pytest.approx(UP_C, rel=1e-3, abs=0)
    assert pad.down_capacitance == pytest.approx(DOWN_C, rel=1e-3, abs=0)
    # both buses carry the clamp's current; PAD's strap is in each diode's branch
    assert pad.r_bus == pytest.approx(0.51, rel=1e-12, abs=0)
    assert pad.r_up == pytest.approx(0.15, rel=1e-12, abs=0)
    assert pad.r_down == pytest.approx(0.205, rel=1e-12, abs=0)
    assert pad.ranges == {"D_UP anode over cathode": pytest.approx((-5.5, 2.5), abs=1e-12),
                          "D_DN anode over cathode": pytest.approx((-5.5, 2.5), abs=1e-12)}
    assert set(residuals) == {"d_up", "d_up_reverse", "d_up_c", "d_dn", "d_dn_reverse", "d_dn_c"}
    assert all(value < 1e-4 for value in residuals.values())


def test_pad_swapped_diodes():
    # D_DN's sweeps filed as D_UP's give D_DN's law there
    data = pad_block_data()
    for name in ("forward", "reverse", "c"):
        data[f"up_{name}"], data[f"down_{name}"] = data[f"down_{name}"], data[f"up_{name}"]
    pad, _ = fit.pad(data, expected_clamp(), CELSIUS)
    assert pad.up == pytest.approx(DOWN, rel=1e-3, abs=0)
    assert pad.up["rs"] != pytest.approx(UP["rs"], rel=0.1, abs=0)


@pytest.mark.parametrize("role", list(PAD_STRAPS))
def test_pad_strap_missing(role):
    data = pad_block_data()
    del data["straps"][role]
    with pytest.raises(KeyError):
        fit.pad(data, expected_clamp(), CELSIUS)


@pytest.mark.parametrize("sweep, column", [("up_forward", "v"), ("up_forward", "i"), ("up_reverse", "i"),
                                           ("down_reverse", "v"), ("down_c", "c"), ("up_c", "v")])
@pytest.mark.parametrize("value", [np.nan, np.inf])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_pad_non_finite_points(sweep, column, value):
    data = pad_block_data()
    values = data[sweep][column]
    data[sweep][column] = bad(values, len(values) // 2, value)
    with pytest.raises(FitError, match="non-finite"):
        fit.pad(data, expected_clamp(), CELSIUS)
