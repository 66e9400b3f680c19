import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, laws  # noqa: E402
from model.clamp import Clamp  # noqa: E402
from model.fit import FitError  # noqa: E402

CELSIUS = 85.0
VMAX = 3.3

# every parameter differs from its neighbours, so a swapped pair shows
BIGFET = {"vth": 0.68, "n": 1.21, "beta": 52.0, "theta": 2.5, "alpha": 0.26, "lam": 0.18, "sigma": 0.031}
DRIVER = {"vth": 0.82, "n": 1.87, "beta": 0.0124, "theta": 1.0, "alpha": 0.51, "lam": 0.026, "sigma": 0.0257}
DIODE = {"isat": 2.1e-10, "n": 1.29, "rs": 1.96}
REVERSE_DIODE = {"isat": 4.0e-10, "n": 1.31, "rs": 1.02}
JUNCTION = {"cfixed": 0.345e-12, "cj0": 0.985e-12, "phi": 1.18, "m": 0.69}
GATE = {"coff": 5.2e-12, "delta": 3.9e-12, "von": 0.6, "width": 0.137}

GATE_BIAS = np.array([0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.6, 2.0, 2.4, 3.0])
TIMER_BIAS = np.arange(12) * 0.2


def grid(first, second):
    a, b = np.meshgrid(first, second)
    return a.ravel(), b.ravel()


def bigfet_curves(device, leak=0.0):
    vgs, vds = grid(np.arange(67) * 0.05, 0.1 + np.arange(17) * 0.2)
    return vgs, vds, laws.mos_current(vgs, vds, device, CELSIUS) + leak * vds


# single laws

@pytest.mark.parametrize("leak", [None, 2e-9])
def test_mos_recovers_parameters(leak):
    vgs, vds, current = bigfet_curves(BIGFET, leak or 0.0)
    params, conductance, rms = fit.mos(vgs, vds, current, CELSIUS, parallel=leak is not None)
    assert params == pytest.approx(BIGFET, rel=1e-4, abs=0)
    if leak is None:
        assert conductance is None
    else:
        assert conductance == pytest.approx(leak, rel=1e-4, abs=0)
    assert rms < 1e-6


def test_mos_recovers_driver_beside_bleed():
    vsg, vsd = grid(np.arange(34) * 0.1, np.arange(34) * 0.1)
    current = laws.mos_current(vsg, vsd, DRIVER, CELSIUS) + vsd / 14.3e6
    params, conductance, _ = fit.mos(vsg, vsd, current, CELSIUS, parallel=True)
    assert params == pytest.approx(DRIVER, rel=1e-4, abs=0)
    assert 1 / conductance == pytest.approx(14.3e6, rel=1e-4, abs=0)


@pytest.mark.parametrize("diode", [DIODE, {"isat": 3e-13, "n": 1.07, "rs": 850.0}])
def test_diode_recovers_parameters(diode):
    voltage = np.arange(131) * 0.01
    params, rms = fit.diode(voltage, laws.diode_current(voltage, diode, CELSIUS), CELSIUS)
    assert params == pytest.approx(diode, rel=1e-4, abs=0)
    assert rms < 1e-6


def test_junction_recovers_parameters():
    params, rms = fit.junction(TIMER_BIAS, laws.junction_capacitance(TIMER_BIAS, JUNCTION))
    assert params == pytest.approx(JUNCTION, rel=1e-3, abs=0)
    assert rms < 1e-5


def test_gate_recovers_parameters():
    params, rms = fit.gate(GATE_BIAS, laws.gate_capacitance(GATE_BIAS, GATE))
    assert params == pytest.approx(GATE, rel=1e-3, abs=0)
    assert rms < 1e-5


def test_resistor():
    voltage = np.arange(34) * 0.1
    assert fit.resistor(voltage, voltage / 58.9e3) == pytest.approx(58.9e3, rel=1e-12, abs=0)
    # least squares through the origin, sum(V I) / sum(V^2) = (1 x 1 + 2 x 3) / 5 = 1.4 S
    assert fit.resistor([1.0, 2.0], [1.0, 3.0]) == pytest.approx(1 / 1.4, rel=1e-12, abs=0)


# the whole clamp from block data

BLOCK = {
    "r_timer": 2.03e6, "r_bleed": 14.3e6, "r_gate": 58.9e3, "g_leak": 2e-9,
    "cdd": 5.46e-12, "cgd": 2.21e-12, "supply_self": 0.2e-12, "supply_timer": 50e-15,
    "supply_gate": 30e-15, "detector_gate": 0.78e-12, "rdiode": 0.616e-12,
}
WIRE_GATE = 40e-15
WIRE_SUPPLY = 100e-15
SHEET = 2300.0


def block_data():
    """What blocks.collect would return for the parameters above, with resistors at 25 C as in ngspice."""
    vgs, vds, drain = bigfet_curves(BIGFET, BLOCK["g_leak"])
    vsg, vsd = grid(VMAX - np.arange(34) * 0.1, VMAX - np.arange(34) * 0.1)
    driver = laws.mos_current(vsg, vsd, DRIVER, CELSIUS) + vsd / BLOCK["r_bleed"]
    diode_v = np.arange(131) * 0.01
    gate_v = np.arange(34) * 0.1
    rdiode_v = -1.2 + np.arange(451) * 0.01
    return {
        "bigfet_dc": {"vgs": vgs, "vds": vds, "id": drain},
        "bigfet_gate_c": {"vg": GATE_BIAS, "c": laws.gate_capacitance(GATE_BIAS, GATE) + BLOCK["cgd"]},
        "bigfet_drain_c": {"cdd": BLOCK["cdd"], "cgd": BLOCK["cgd"]},
        "driver_dc": {"vsg": vsg, "vsd": vsd, "i": driver, "i_timer": vsg / BLOCK["r_timer"]},
        "diode_dc": {"v": diode_v, "i": laws.diode_current(diode_v, DIODE, CELSIUS)},
        "gate_dc": {"v": gate_v, "i": gate_v / BLOCK["r_gate"]},
        "timer_c": {"v": TIMER_BIAS, "c": laws.junction_capacitance(TIMER_BIAS, JUNCTION) + BLOCK["supply_timer"]},
        "supply_c": {"self": BLOCK["supply_self"], "timer": BLOCK["supply_timer"], "gate": BLOCK["supply_gate"]},
        "detector_gate_c": BLOCK["detector_gate"],
        "rdiode_dc": {"v": rdiode_v, "i": -laws.diode_current(-rdiode_v, REVERSE_DIODE, CELSIUS)},
        "rdiode_c": BLOCK["rdiode"],
    }


def expected_clamp():
    return Clamp(
        celsius=CELSIUS,
        bigfet=BIGFET,
        g_bigfet_leak=BLOCK["g_leak"],
        driver=DRIVER,
        diode=DIODE,
        reverse_diode=REVERSE_DIODE,
        timer_capacitance=JUNCTION,
        # BigFET's own 5.2 pF, the detector's 0.78 pF less its 0.03 pF to VDD, and the 0.04 pF route
        gate_capacitance={**GATE, "coff": 5.99e-12},
        r_timer=BLOCK["r_timer"],
        r_bleed=BLOCK["r_bleed"],
        r_gate=BLOCK["r_gate"],
        c_timer_supply=50e-15,
        # the BigFET's 2.21 pF and the detector's 0.03 pF from GATE and DRIVE to VDD
        c_gate_drain=2.24e-12,
        # (5.46 - 2.21) + 0.616 + (0.2 - 0.05 - 0.03) + 0.1 pF
        c_supply=4.086e-12,
        sheet_ohm=SHEET,
    )


@pytest.fixture(scope="module")
def fitted():
    return fit.clamp(block_data(), CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


def test_clamp_resistances(fitted):
    clamp, _ = fitted
    assert clamp.r_timer == pytest.approx(2.03e6, rel=1e-9, abs=0)
    assert clamp.r_gate == pytest.approx(58.9e3, rel=1e-9, abs=0)
    assert clamp.r_bleed == pytest.approx(14.3e6, rel=1e-4, abs=0)
    assert clamp.g_bigfet_leak == pytest.approx(2e-9, rel=1e-4, abs=0)
    # fitted at 25 C, and 0.85252 of that at 85 C on the 2300 ohm sheet
    assert clamp.resistor_tc and clamp.sheet_ohm == SHEET and clamp.celsius == CELSIUS
    assert clamp.resistance(clamp.r_timer) == pytest.approx(2.03e6 * 0.85252, rel=1e-9, abs=0)


def test_clamp_capacitances(fitted):
    clamp, _ = fitted
    expected = expected_clamp()
    assert clamp.c_timer_supply == pytest.approx(50e-15, rel=1e-9, abs=0)
    assert clamp.c_gate_drain == pytest.approx(2.24e-12, rel=1e-9, abs=0)
    assert clamp.c_supply == pytest.approx(4.086e-12, rel=1e-9, abs=0)
    assert clamp.timer_capacitance == pytest.approx(expected.timer_capacitance, rel=1e-3, abs=0)
    assert clamp.gate_capacitance == pytest.approx(expected.gate_capacitance, rel=1e-3, abs=0)


def test_clamp_devices(fitted):
    clamp, residuals = fitted
    assert clamp.bigfet == pytest.approx(BIGFET, rel=1e-4, abs=0)
    assert clamp.driver == pytest.approx(DRIVER, rel=1e-4, abs=0)
    assert clamp.diode == pytest.approx(DIODE, rel=1e-4, abs=0)
    assert clamp.reverse_diode == pytest.approx(REVERSE_DIODE, rel=1e-4, abs=0)
    assert set(residuals) == {"bigfet", "driver", "diode", "reverse_diode", "timer_c", "gate_c"}
    assert all(value < 1e-4 for value in residuals.values())


@pytest.mark.parametrize("vdd, vtimer, vgate", [(1.98, 1.98, 0.007), (1.98, 0.4, 0.9), (3.0, 1.2, 1.6)])
def test_clamp_currents(fitted, vdd, vtimer, vgate):
    clamp, _ = fitted
    found = clamp.currents(vdd, vtimer, vgate)
    expected = expected_clamp().currents(vdd, vtimer, vgate)
    assert found == pytest.approx(expected, rel=1e-3, abs=1e-15)


def test_clamp_standby(fitted):
    clamp, _ = fitted
    assert clamp.standby(1.98) == pytest.approx(expected_clamp().standby(1.98), rel=1e-3, abs=0)


def test_clamp_without_bleed():
    data = block_data()
    driver = data["driver_dc"]
    driver["i"] = laws.mos_current(driver["vsg"], driver["vsd"], DRIVER, CELSIUS)
    with pytest.raises(FitError, match="bleed"):
        fit.clamp(data, CELSIUS, SHEET, WIRE_GATE, WIRE_SUPPLY)


# too few points

def test_resistor_too_few():
    for voltage, current in [([], []), ([1.0], [1e-6]), ([0.0, 0.0, 0.0], [0.0, 1e-9, 2e-9])]:
        with pytest.raises(FitError):
            fit.resistor(voltage, current)
    with pytest.raises(FitError, match="not positive"):
        fit.resistor([1.0, 2.0], [-1e-6, -2e-6])


def test_mos_too_few():
    vgs, vds, current = bigfet_curves(BIGFET)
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


@pytest.mark.parametrize("law", [fit.junction, fit.gate])
def test_capacitance_too_few(law):
    with pytest.raises(FitError, match="five positive"):
        law(GATE_BIAS[:4], np.full(4, 1e-12))
    with pytest.raises(FitError, match="five positive"):
        law(GATE_BIAS, np.where(GATE_BIAS == 1.0, 0.0, 1e-12))


# non-finite points

def bad(values, position, value):
    values = np.array(values, float)
    values[position] = value
    return values


def curve_cases():
    vgs, vds, drain = bigfet_curves(BIGFET)
    diode_v = np.arange(131) * 0.01
    diode_i = laws.diode_current(diode_v, DIODE, CELSIUS)
    junction_c = laws.junction_capacitance(TIMER_BIAS, JUNCTION)
    gate_c = laws.gate_capacitance(GATE_BIAS, GATE)
    resistor_v = np.arange(34) * 0.1
    return {
        "resistor": (fit.resistor, [resistor_v, resistor_v / 58.9e3]),
        "mos": (lambda *curves: fit.mos(*curves, CELSIUS, parallel=True), [vgs, vds, drain]),
        "diode": (lambda *curves: fit.diode(*curves, CELSIUS), [diode_v, diode_i]),
        "junction": (fit.junction, [TIMER_BIAS, junction_c]),
        "gate": (fit.gate, [GATE_BIAS, gate_c]),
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
    non_finite("diode", 0, np.nan),
    non_finite("diode", 1, np.nan),
    non_finite("diode", 1, np.inf),
    non_finite("junction", 0, np.nan),
    non_finite("junction", 1, np.nan),
    non_finite("gate", 0, np.inf),
    non_finite("gate", 1, np.nan),
])
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_non_finite_points(name, argument, value):
    law, arguments = curve_cases()[name]
    arguments = list(arguments)
    position = len(arguments[argument]) // 2
    arguments[argument] = bad(arguments[argument], position, value)
    with pytest.raises(FitError):
        law(*arguments)
