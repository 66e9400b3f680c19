import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import stimuli  # noqa: E402
from model.clamp import Clamp, Stimulus, pwl, simulate  # noqa: E402

# a device that carries no current at any voltage the benches reach
OFF_MOS = {"vth": 0.5, "n": 1.3, "beta": 1e-30, "theta": 0.0, "alpha": 0.5, "lam": 0.0, "sigma": 0.0}
OFF_DIODE = {"isat": 1e-60, "n": 1.0, "rs": 1.0}
OPEN = 1e20


def inert(**changes):
    """Every device off and every resistor open, with fixed capacitances."""
    clamp = Clamp(
        celsius=27.0,
        bigfet=OFF_MOS,
        g_bigfet_leak=0.0,
        driver=OFF_MOS,
        diode=OFF_DIODE,
        reverse_diode=OFF_DIODE,
        timer_capacitance={"cfixed": 1e-12, "cj0": 0.0, "phi": 0.7, "m": 0.5},
        gate_capacitance={"coff": 6e-12, "delta": 0.0, "von": 0.6, "width": 0.1},
        r_timer=OPEN,
        r_bleed=OPEN,
        r_gate=OPEN,
        c_timer_supply=1e-12,
        c_gate_drain=2e-12,
        c_supply=10e-12,
    )
    return clamp.at(**changes)


# capacitance matrix

def test_capacitance_matrix():
    clamp = inert(timer_capacitance={"cfixed": 0.3e-12, "cj0": 1e-12, "phi": 0.8, "m": 0.5},
                  gate_capacitance={"coff": 5e-12, "delta": 4e-12, "von": 0.6, "width": 0.1})
    matrix = clamp.capacitance(2.4, 0.6, 200e-12)
    assert matrix == pytest.approx(matrix.T, abs=0)
    # each row sums to what the node sees to ground: the rail and C_supply, the junction at
    # 2.4 V (0.3 + 1 / 2 pF), the gate at von (5 + 4 / 2 pF)
    assert matrix.sum(axis=1) == pytest.approx([210e-12, 0.8e-12, 7e-12], rel=1e-9, abs=0)
    assert matrix[0, 1] == pytest.approx(-1e-12, abs=0) and matrix[0, 2] == pytest.approx(-2e-12, abs=0)


# +2 kV HBM into an inert clamp

def test_hbm_charge_sharing():
    assert (stimuli.HBM_VOLTAGE, stimuli.HBM_RESISTANCE) == (2000.0, 1.5e3)
    assert (stimuli.HBM_CAPACITANCE, stimuli.RAIL) == (100e-12, 200e-12)
    stimulus = Stimulus("hbm", pwl([(0, 0), (stimuli.HBM_EDGE, stimuli.HBM_VOLTAGE)]), stimuli.HBM_RESISTANCE,
                        stimuli.RAIL, stimuli.HBM_CAPACITANCE)
    # 2 us is twenty time constants of 1.5 kohm into 100 pF in series with 212 pF
    wave = simulate(inert(), stimulus, 2e-6, edge_end=30e-9, edge_step=0.01e-9)

    # the clamp's own capacitance is 10 pF, 1 pF in series with 1 pF, and 2 pF in series with
    # 6 pF, so 12 pF, and VDD settles at 2000 x 100 / (100 + 200 + 12) V
    assert wave["vdd"][-1] == pytest.approx(641.026, rel=1e-4, abs=0)
    assert wave["timer"][-1] == pytest.approx(641.026 / 2, rel=1e-4, abs=0)
    assert wave["gate"][-1] == pytest.approx(641.026 / 4, rel=1e-4, abs=0)

    # the clamp's current leaves out the rail, so it carries 12 pF x 641.026 V
    charge = np.trapezoid(wave["current"], wave["time"])
    assert charge == pytest.approx(7.6923e-9, rel=1e-3, abs=0)
    assert wave["current"][-1] == pytest.approx(0.0, abs=1e-9)


# 300 mV step with M_P off

@pytest.mark.parametrize("gate_law", [
    {"coff": 6e-12, "delta": 0.0, "von": 0.6, "width": 0.1},
    # delta sits far above GATE, so C_G is still coff
    {"coff": 6e-12, "delta": 4e-12, "von": 1.0, "width": 0.05},
])
def test_step_gate_lift_is_divider(gate_law):
    # R_G of 1 Gohm holds GATE for seconds, so the lift is the divider alone
    clamp = inert(r_gate=1e9, gate_capacitance=gate_law)
    figures, wave = stimuli.step(clamp, 1.8, 0.3)

    # 300 mV x C_GD / (C_GD + C_G) = 300 x 2 / (2 + 6) mV
    assert figures["gate_lift_mv"] == pytest.approx(75.0, rel=1e-3, abs=0)
    assert wave["vdd"][-1] == pytest.approx(2.1, rel=1e-6, abs=0)
    assert wave["timer"][-1] == pytest.approx(1.8 + 0.15, rel=1e-4, abs=0)


def test_step_gate_lift_scales_with_amplitude():
    clamp = inert(r_gate=1e9, c_gate_drain=1e-12, gate_capacitance={"coff": 9e-12, "delta": 0.0, "von": 0.6,
                                                                     "width": 0.1})
    # 1 V x 1 / (1 + 9)
    assert stimuli.step(clamp, 1.8, 1.0)[0]["gate_lift_mv"] == pytest.approx(100.0, rel=1e-3, abs=0)


# standby with a known bleed and D_P

def standby_clamp(celsius, resistor_tc=True):
    return inert(
        celsius=celsius,
        resistor_tc=resistor_tc,
        g_bigfet_leak=2e-9,
        diode={"isat": 1e-12, "n": 1.1, "rs": 10.0},
        reverse_diode={"isat": 2e-10, "n": 1.3, "rs": 1.0},
        r_bleed=12e6,
        r_gate=50e3,
    )


# I = (VDD - V_DP) / (R_B + R_G) with V_DP = n Ut ln(1 + I / Is) + I Rs, iterated by hand; the
# supply current adds the BigFET's 2 nS leak and D_R's 0.2 nA saturation current
@pytest.mark.parametrize("celsius, vdd, resistor_tc, bleed_na, gate_mv, drive_mv, current_na", [
    (25.0, 1.8, True, 121.911, 6.0955, 337.07, 125.711),
    # R_B and R_G at 0.86152 of their 25 C value
    (85.0, 1.98, True, 151.714, 6.5352, 411.54, 155.874),
    (85.0, 1.98, False, 131.116, 6.5558, 406.61, 135.276),
])
def test_standby(celsius, vdd, resistor_tc, bleed_na, gate_mv, drive_mv, current_na):
    rest = standby_clamp(celsius, resistor_tc).standby(vdd)
    assert rest["bleed"] * 1e9 == pytest.approx(bleed_na, rel=1e-5, abs=0)
    assert rest["gate"] * 1e3 == pytest.approx(gate_mv, rel=1e-4, abs=0)
    assert rest["drive"] * 1e3 == pytest.approx(drive_mv, rel=1e-5, abs=0)
    assert rest["bigfet"] * 1e9 == pytest.approx(2.0 * vdd, rel=1e-6, abs=0)
    assert rest["current"] * 1e9 == pytest.approx(current_na, rel=1e-5, abs=0)


def test_standby_bench():
    figures, _ = stimuli.standby(standby_clamp(25.0), 1.8)
    assert figures == pytest.approx({"istandby_na": 125.711, "gate_mv": 6.0955}, rel=1e-4, abs=0)


def test_standby_currents_balance():
    clamp = standby_clamp(25.0)
    rest = clamp.standby(1.8)
    branch = clamp.currents(1.8, 1.8, rest["gate"])
    assert branch["diode"] == pytest.approx(branch["gate"], rel=1e-6, abs=0)
    assert branch["timer"] == 0.0
    assert clamp.supply_current(1.8, 1.8, rest["gate"]) == pytest.approx(rest["current"], rel=1e-9, abs=0)


# reverse diode

def test_reverse_diode_sign():
    clamp = inert(reverse_diode={"isat": 1e-14, "n": 1.0, "rs": 1e-6})
    # VSS 0.6 V above VDD forward biases D_R, 1e-14 x exp(0.6 / 25.8649 mV) out of VDD
    assert clamp.reverse_diode_current(-0.6) == pytest.approx(-118.719e-6, rel=1e-4, abs=0)
    assert clamp.reverse_diode_current(1.8) == pytest.approx(1e-14, rel=1e-6, abs=0)
