import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import laws  # noqa: E402

# a plain long-channel device, each test changes one term
MOS = {"vth": 0.5, "n": 1.3, "beta": 2e-3, "theta": 0.0, "alpha": 0.2, "lam": 0.0, "sigma": 0.0, "body": 0.0,
       "mult": 0.0, "vmult": 1.0}


def mos(**changes):
    return {**MOS, **changes}


# thermal voltage

@pytest.mark.parametrize("celsius, expected", [
    (27.0, 25.8649e-3),   # 8.617333e-5 V/K x 300.15 K
    (25.0, 25.6926e-3),
    (85.0, 30.8630e-3),
    (-40.0, 20.0913e-3),
])
def test_thermal_voltage(celsius, expected):
    assert laws.thermal_voltage(celsius) == pytest.approx(expected, rel=1e-5, abs=0)


# mos_current

def test_mos_strong_inversion():
    # beta x overdrive^2 at 1 V and 0.8 V, saturated since tanh(1.8 / 0.2517) is 1 - 1.2e-6
    assert laws.mos_current(1.5, 1.8, MOS, 27.0) == pytest.approx(2.0e-3, rel=1e-5, abs=0)
    assert laws.mos_current(1.3, 1.8, MOS, 27.0) == pytest.approx(1.28e-3, rel=1e-5, abs=0)


def test_mos_deep_subthreshold():
    device = mos(vth=0.9)
    low = laws.mos_current(0.10, 1.8, device, 27.0)
    high = laws.mos_current(0.16, 1.8, device, 27.0)

    # beta (2 n Ut)^2 exp((vgs - vth) / (n Ut)) = 2e-3 x 0.067249^2 x exp(-0.8 / 0.033624)
    assert low == pytest.approx(4.2030e-16, rel=1e-3, abs=0)

    # exp(0.06 / (1.3 x 25.8649 mV)) = exp(1.78440)
    assert high / low == pytest.approx(5.9561, rel=1e-4, abs=0)


def test_mos_subthreshold_slope_scales_with_n():
    device = mos(vth=0.9, n=1.0)
    steep = laws.mos_current(0.16, 1.8, device, 27.0) / laws.mos_current(0.10, 1.8, device, 27.0)
    # exp(0.06 / 25.8649 mV) = exp(2.31973)
    assert steep == pytest.approx(10.173, rel=1e-3, abs=0)


def test_mos_mobility_reduction():
    # 2 mA / (1 + 0.5 x 1 V)
    assert laws.mos_current(1.5, 1.8, mos(theta=0.5), 27.0) == pytest.approx(1.3333e-3, rel=1e-4, abs=0)


def test_mos_channel_length_modulation():
    # 2 mA x (1 + 0.1 x 1.8)
    assert laws.mos_current(1.5, 1.8, mos(lam=0.1), 27.0) == pytest.approx(2.36e-3, rel=1e-4, abs=0)


def test_mos_drain_induced_lowering():
    # the threshold falls by 0.05 x 1.8 V, so the overdrive is 1.09 V and the current 2 mA x 1.09^2
    assert laws.mos_current(1.5, 1.8, mos(sigma=0.05), 27.0) == pytest.approx(2.3762e-3, rel=1e-4, abs=0)


def test_mos_linear_region():
    device = mos(alpha=0.5)
    # beta x overdrive^2 x tanh(vds / (alpha x overdrive + 2 Ut)) = 2e-3 x tanh(0.01 / 0.551730)
    assert laws.mos_current(1.5, 0.01, device, 27.0) == pytest.approx(36.2457e-6, rel=1e-4, abs=0)
    assert laws.mos_current(1.5, 0.0, device, 27.0) == 0.0


def test_mos_vectorised():
    vgs = np.array([1.3, 1.5])
    assert laws.mos_current(vgs, 1.8, MOS, 27.0) == pytest.approx([1.28e-3, 2.0e-3], rel=1e-5, abs=0)


def test_mos_avalanche_multiplication():
    # saturation at alpha x 1 V + 2 Ut = 0.2517298 V, so 1.5482702 V past it, and the current grows by
    # 1 + 0.5 x 1.5482701 x exp(-3 / 1.5482701) = 1.111508
    device = mos(mult=0.5, vmult=3.0)
    assert laws.mos_current(1.5, 1.8, device, 27.0) == pytest.approx(2.223017e-3, rel=1e-5, abs=0)
    # in the linear region there is nothing past saturation
    assert laws.mos_current(1.5, 0.01, mos(alpha=0.5, mult=0.5, vmult=3.0), 27.0) == pytest.approx(
        36.2457e-6, rel=1e-4, abs=0)


# the drain below the source

def test_mos_reverse_is_the_mirror_without_body():
    # the drain pin 0.5 V below acts as the source: 2 V of gate drive over it, 0.5 V across
    forward = laws.mos_current(2.0, 0.5, MOS, 27.0)
    assert laws.mos_current(1.5, -0.5, MOS, 27.0) == pytest.approx(-forward, rel=1e-12, abs=0)
    # beta x 1.5^2 x tanh(0.5 / (0.2 x 1.5 + 2 Ut)) = 2e-3 x 2.25 x tanh(1.4215455)
    assert forward == pytest.approx(4.004644e-3, rel=1e-5, abs=0)


def test_mos_reverse_body_lowers_the_threshold():
    # a body 0.5 V forward with coefficient 0.1 lowers vth by 50 mV: overdrive 1.55 V,
    # 2e-3 x 1.55^2 x tanh(0.5 / (0.31 + 2 Ut)) = 2e-3 x 2.4025 x tanh(1.3822470)
    current = laws.mos_current(1.5, -0.5, mos(body=0.1), 27.0)
    assert current == pytest.approx(-4.235384e-3, rel=1e-5, abs=0)
    # the body term does nothing with the drain above the source
    assert float(laws.mos_current(1.5, 0.5, mos(body=0.1), 27.0)) == float(laws.mos_current(1.5, 0.5, MOS, 27.0))


def test_mos_continuous_through_zero():
    above = laws.mos_current(1.0, 1e-9, mos(body=0.2), 27.0)
    below = laws.mos_current(1.0, -1e-9, mos(body=0.2), 27.0)
    assert above > 0 > below
    assert below == pytest.approx(-above, rel=1e-6, abs=0)


def test_mos_reverse_vectorised():
    vds = np.array([0.5, -0.5])
    found = laws.mos_current(np.array([1.5, 1.5]), vds, mos(body=0.1), 27.0)
    assert found == pytest.approx([float(laws.mos_current(1.5, 0.5, MOS, 27.0)), -4.235384e-3], rel=1e-5, abs=0)


# diode_current and diode_voltage

SMALL_RS = {"isat": 1e-14, "n": 1.0, "rs": 1e-6}
LARGE_RS = {"isat": 1e-14, "n": 1.0, "rs": 1e3}


def test_diode_current_negligible_resistance():
    # 1e-14 x (exp(0.6 / 25.8649 mV) - 1) = 1e-14 x exp(23.19744)
    assert laws.diode_current(0.6, SMALL_RS, 27.0) == pytest.approx(118.719e-6, rel=1e-4, abs=0)
    assert laws.diode_current(0.0, SMALL_RS, 27.0) == pytest.approx(0.0, abs=1e-20)
    assert laws.diode_current(-1.0, SMALL_RS, 27.0) == pytest.approx(-1e-14, rel=1e-6, abs=0)


def test_diode_current_dominant_resistance():
    # I = (5 V - Vd) / 1 kohm with Vd = Ut ln(1 + I / Is), iterated to Vd = 0.69289 V
    assert laws.diode_current(5.0, LARGE_RS, 27.0) == pytest.approx(4.30711e-3, rel=1e-5, abs=0)


def test_diode_current_emission_coefficient():
    # n = 2 halves the exponent, exp(11.59872)
    diode = {**SMALL_RS, "n": 2.0}
    assert laws.diode_current(0.6, diode, 27.0) == pytest.approx(1.0896e-9, rel=1e-3, abs=0)


def test_diode_voltage():
    # Ut ln(1 + 1 mA / 1e-14 A) = 25.8649 mV x 25.32844
    assert laws.diode_voltage(1e-3, SMALL_RS, 27.0) == pytest.approx(0.655118, rel=1e-5, abs=0)
    assert laws.diode_voltage(1e-3, LARGE_RS, 27.0) == pytest.approx(1.655118, rel=1e-5, abs=0)
    assert laws.diode_voltage(0.0, LARGE_RS, 27.0) == 0.0


@pytest.mark.parametrize("diode", [SMALL_RS, LARGE_RS, {"isat": 2e-10, "n": 1.29, "rs": 2.0}])
def test_diode_round_trip(diode):
    voltage = np.linspace(-0.2, 3.0, 65)
    current = laws.diode_current(voltage, diode, 85.0)
    assert laws.diode_voltage(current, diode, 85.0) == pytest.approx(voltage, abs=1e-6)

    current = np.logspace(-12, -1, 23)
    voltage = laws.diode_voltage(current, diode, 85.0)
    assert laws.diode_current(voltage, diode, 85.0) == pytest.approx(current, rel=1e-6, abs=0)


# pad diodes, forward law above 0 V and leakage below

PAD = {"isat": 1e-14, "n": 1.0, "rs": 1e-6, "isat_reverse": 5e-12, "g": 1e-12}


def test_pad_diode_forward():
    # the forward law alone, as diode_current gives it
    assert laws.pad_diode_current(0.6, PAD, 27.0) == pytest.approx(118.719e-6, rel=1e-4, abs=0)
    # I = (5 V - Vd) / (1 + 2) kohm with Vd = Ut ln(1 + I / Is), iterated to Vd = 0.66464 V
    law = {**PAD, "rs": 1e3}
    assert laws.pad_diode_current(5.0, law, 27.0, r_series=2e3) == pytest.approx(1.44512e-3, rel=1e-4, abs=0)
    assert laws.pad_diode_current(5.0, law, 27.0) == pytest.approx(4.30711e-3, rel=1e-5, abs=0)


def test_pad_diode_reverse():
    # far reversed, -5 pA - 2 V x 1 pS
    assert laws.pad_diode_current(-2.0, PAD, 27.0) == pytest.approx(-7e-12, rel=1e-9, abs=0)
    # 5 pA x (exp(-50 mV / 25.8649 mV) - 1) - 50 mV x 1 pS = 5 pA x -0.855304 - 0.05 pA
    assert laws.pad_diode_current(-0.05, PAD, 27.0) == pytest.approx(-4.32652e-12, rel=1e-5, abs=0)
    # the straps carry no reverse current worth a drop
    assert laws.pad_diode_current(-2.0, PAD, 27.0, r_series=1e6) == laws.pad_diode_current(-2.0, PAD, 27.0)


def test_pad_diode_continuous_through_zero():
    for v in (-1e-9, 0.0, 1e-9):
        assert abs(laws.pad_diode_current(v, PAD, 27.0)) < 1e-18
    voltage = np.linspace(-5.5, 2.5, 801)
    current = laws.pad_diode_current(voltage, {**PAD, "rs": 0.4}, 27.0)
    assert np.all(np.diff(current) > 0)
    assert np.all(np.sign(current[voltage != 0]) == np.sign(voltage[voltage != 0]))


# capacitances

def test_junction_capacitance():
    junction = {"cfixed": 0.2e-12, "cj0": 1.0e-12, "phi": 0.8, "m": 0.5}
    assert laws.junction_capacitance(0.0, junction) == pytest.approx(1.2e-12, rel=1e-9, abs=0)
    # at three times phi the junction part is cj0 / 4^m
    assert laws.junction_capacitance(2.4, junction) == pytest.approx(0.7e-12, rel=1e-9, abs=0)
    assert laws.junction_capacitance(2.4, {**junction, "m": 1 / 3}) == pytest.approx(0.82996e-12, rel=1e-5, abs=0)
    # forward bias is held at -phi / 2, so cj0 x 2^0.5
    assert laws.junction_capacitance(-0.4, junction) == pytest.approx(1.61421e-12, rel=1e-5, abs=0)
    assert laws.junction_capacitance(-2.0, junction) == pytest.approx(1.61421e-12, rel=1e-5, abs=0)


# bilinear table

GRID_X = [0.0, 1.0, 3.0]
GRID_Y = [-1.0, 0.0]
# values[i][j] at (GRID_X[i], GRID_Y[j]); every corner differs, so a swapped axis shows
GRID = [[1.0, 2.0], [5.0, 3.0], [9.0, 4.0]]


@pytest.mark.parametrize("x, y, expected", [
    (0.0, -1.0, 1.0),
    (3.0, 0.0, 4.0),
    (1.0, -1.0, 5.0),
    # halfway along x between 1 and 3 at y = -1
    (2.0, -1.0, 7.0),
    # a quarter along y from -1 at x = 0
    (0.0, -0.75, 1.25),
    # the middle of the cell [1, 3] x [-1, 0]: the mean of 5, 3, 9 and 4
    (2.0, -0.5, 5.25),
])
def test_bilinear(x, y, expected):
    assert laws.bilinear(x, y, GRID_X, GRID_Y, GRID) == pytest.approx(expected, rel=1e-12, abs=0)


def test_bilinear_holds_the_edge():
    assert laws.bilinear(-2.0, -1.0, GRID_X, GRID_Y, GRID) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert laws.bilinear(5.0, 2.0, GRID_X, GRID_Y, GRID) == pytest.approx(4.0, rel=1e-12, abs=0)


# bleed_current

# a long channel that is saturated in standby, and DRIVE's junction
BLEED = {"channel": mos(vth=0.8, n=1.0, beta=28e-9, alpha=0.1), "junction": {"isat": 2e-15, "n": 1.4}}


def test_bleed_square_law_in_standby():
    # beta (VDD - vth)^2, with tanh(1.46 / 0.1517) within 1e-8 of 1, at 1.8 V and at 1.98 V
    assert laws.bleed_current(1.8, 0.34, BLEED, 27.0) == pytest.approx(28.0e-9, rel=1e-6, abs=0)
    assert laws.bleed_current(1.98, 0.34, BLEED, 27.0) == pytest.approx(38.9872e-9, rel=1e-6, abs=0)
    # the drain end moves nothing while the channel is saturated
    assert laws.bleed_current(1.8, 0.1, BLEED, 27.0) == pytest.approx(
        laws.bleed_current(1.8, 0.6, BLEED, 27.0), rel=1e-6, abs=0)


def test_bleed_is_the_pmos_from_vdd():
    # the gate on VSS puts VDD across source and gate, and VDD - DRIVE across source and drain
    vdd = np.array([0.3, 1.2, 1.8, 2.5, 4.5])
    vdrive = np.array([0.1, 0.4, 0.3, 2.4, 0.6])
    channel = laws.mos_current(vdd, vdd - vdrive, BLEED["channel"], 85.0)
    junction = -2e-15 * np.expm1((vdrive - vdd) / (1.4 * laws.thermal_voltage(85.0)))
    assert laws.bleed_current(vdd, vdrive, BLEED, 85.0) == pytest.approx(channel + junction, rel=1e-12, abs=0)


def test_bleed_junction_above_vdd():
    # under -2 kV the channel is off and DRIVE's junction conducts into VDD:
    # 2e-15 x (exp(0.6 / (1.4 x 25.8649 mV)) - 1)
    assert laws.bleed_current(-1.2, -0.6, BLEED, 27.0) == pytest.approx(-3.14134e-8, rel=1e-5, abs=0)
    # and reversed it leaks its saturation current
    assert laws.bleed_current(-1.2, -1.8, BLEED, 27.0) == pytest.approx(2e-15, rel=1e-6, abs=1e-21)


def test_bleed_one_state_matches_the_array_law():
    vdd = np.linspace(-1.6, 5.0, 67)
    vdrive = np.linspace(-1.0, 0.6, 67)
    array = laws.bleed_current(vdd, vdrive, BLEED, 27.0)
    single = [laws.bleed_current(float(a), float(b), BLEED, 27.0) for a, b in zip(vdd, vdrive)]
    assert single == pytest.approx(array, rel=1e-12, abs=1e-300)


# res_xhigh_po temperature factor

@pytest.mark.parametrize("celsius, sheet, expected", [
    (25.0, 2000.0, 1.0),
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, so 1 - 2.47e-3 x 60 + 2.7e-6 x 3600
    (85.0, 2000.0, 0.86152),
    # 1 + 2.47e-3 x 65 + 2.7e-6 x 4225
    (-40.0, 2000.0, 1.1719575),
    # tc1 = -2.62e-3
    (85.0, 2300.0, 0.85252),
    # tc1 = -2.32e-3
    (-40.0, 1700.0, 1.1622075),
])
def test_xhigh_factor(celsius, sheet, expected):
    assert laws.xhigh_factor(celsius, sheet) == pytest.approx(expected, rel=1e-9, abs=0)


def test_mos_one_state_matches_the_array_law():
    # the network's scalar path must be the same law as the fit's array path
    generator = np.random.default_rng(7)
    vgs = generator.uniform(-1.5, 3.5, 400)
    vds = generator.uniform(-2.0, 5.0, 400)
    device = mos(vth=0.68, n=1.21, beta=17.0, theta=2.5, alpha=0.34, lam=-0.09, sigma=0.027, body=0.26, mult=0.6,
                 vmult=3.3)
    array = laws.mos_current(vgs, vds, device, 85.0)
    single = [laws.mos_current(float(g), float(d), device, 85.0) for g, d in zip(vgs, vds)]
    assert single == pytest.approx(array, rel=1e-12, abs=1e-300)
    assert laws.mos_current(1.5, 0.0, device, 85.0) == 0.0
