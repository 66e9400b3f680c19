import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import laws, stimuli  # noqa: E402
from model.clamp import Clamp, RangeError, Stimulus, pwl, simulate  # noqa: E402
from model.pad import Pad  # noqa: E402

# a device that carries no current at any voltage the benches reach
OFF_MOS = {"vth": 0.5, "n": 1.3, "beta": 1e-30, "theta": 0.0, "alpha": 0.5, "lam": 0.0, "sigma": 0.0, "body": 0.0,
           "mult": 0.0, "vmult": 1.0}
OFF_DIODE = {"isat": 1e-60, "n": 1.0, "rs": 1.0}
OFF_BLEED = {"channel": OFF_MOS, "junction": {"isat": 1e-60, "n": 1.0}}
OPEN = 1e20


def flat_grid(cgg, cgd):
    return {"gate": [-5.0, 5.0], "drain": [-5.0, 5.0], "cgg": [[cgg, cgg], [cgg, cgg]],
            "cgd": [[cgd, cgd], [cgd, cgd]]}


def inert(**changes):
    """Every device off and every resistor open, with fixed capacitances."""
    clamp = Clamp(
        celsius=27.0,
        bigfet=OFF_MOS,
        bigfet_junction=OFF_DIODE,
        g_bigfet_leak=0.0,
        # 2 pF of the BigFET's 8 pF to its drain
        bigfet_capacitance=flat_grid(8e-12, 2e-12),
        driver=OFF_MOS,
        bleed=OFF_BLEED,
        diode=OFF_DIODE,
        reverse_diode=OFF_DIODE,
        timer_capacitance={"cfixed": 1e-12, "cj0": 0.0, "phi": 0.7, "m": 0.5},
        r_timer=OPEN,
        r_gate=OPEN,
        c_timer_supply=1e-12,
        c_gate_supply=0.0,
        c_gate_ground=0.0,
        c_supply=10e-12,
    )
    return clamp.at(**changes)


# capacitance matrix

def test_capacitance_matrix():
    clamp = inert(timer_capacitance={"cfixed": 0.3e-12, "cj0": 1e-12, "phi": 0.8, "m": 0.5},
                  c_gate_supply=0.5e-12, c_gate_ground=1e-12)
    branch = clamp.currents(2.4, 2.4, 0.6)
    matrix = clamp.capacitance(2.4, branch, 200e-12)
    assert matrix == pytest.approx(matrix.T, abs=0)
    # each row sums to what the node sees to ground: the rail and C_supply, the junction at
    # 2.4 V (0.3 + 1 / 2 pF), the gate's 8 - 2 pF to its source and the detector's 1 pF
    assert matrix.sum(axis=1) == pytest.approx([210e-12, 0.8e-12, 7e-12], rel=1e-9, abs=0)
    # the BigFET's 2 pF and the detector's 0.5 pF couple GATE to VDD
    assert matrix[0, 1] == pytest.approx(-1e-12, abs=0) and matrix[0, 2] == pytest.approx(-2.5e-12, abs=0)


def test_capacitance_from_the_grid():
    # cgd rises from 2 to 8 pF as the drain falls from 0 to -1 V below the source, at any gate
    grid = {"gate": [-1.0, 1.0], "drain": [-1.0, 0.0], "cgg": [[11e-12, 8e-12], [11e-12, 8e-12]],
            "cgd": [[8e-12, 2e-12], [8e-12, 2e-12]]}
    clamp = inert(bigfet_capacitance=grid)
    for vdd, cgg, cgd in [(0.0, 8e-12, 2e-12), (-1.0, 11e-12, 8e-12), (-0.25, 8.75e-12, 3.5e-12)]:
        matrix = clamp.capacitance(0.0, clamp.currents(vdd, 0.0, -0.2), 0.0)
        assert matrix[0, 2] == pytest.approx(-cgd, rel=1e-9, abs=0)
        assert matrix[2, 2] == pytest.approx(cgg, rel=1e-9, abs=0)


# straps

def test_bigfet_straps_in_drain_and_source():
    # a 1 S leak alone, with 0.25 ohm in the drain and 0.75 ohm in the source, carries VDD / 2 ohm;
    # its own gate and drain are taken over its source pin, 0.75 ohm x I above VSS
    clamp = inert(g_bigfet_leak=1.0, r_bigfet_drain=0.25, r_bigfet_source=0.75)
    current, gate, drain = clamp.bigfet_current(0.5, 2.0)
    assert current == pytest.approx(1.0, rel=1e-9, abs=0)
    assert gate == pytest.approx(0.5 - 0.75, rel=1e-9, abs=0)
    assert drain == pytest.approx(2.0 - 1.0, rel=1e-9, abs=0)
    current, gate, drain = clamp.bigfet_current(-0.3, -1.0)
    assert (current, gate, drain) == pytest.approx((-0.5, -0.3 + 0.375, -0.5), rel=1e-9, abs=0)
    assert clamp.currents(2.0, 2.0, 0.5)["bigfet"] == pytest.approx(1.0, rel=1e-9, abs=0)


def test_bigfet_without_straps():
    clamp = inert(g_bigfet_leak=1.0)
    assert clamp.bigfet_current(0.5, 2.0) == pytest.approx((2.0, 0.5, 2.0), rel=1e-12, abs=0)


def test_bigfet_drain_junction_under_negative_stress():
    # the channel off: the junction alone, 1e-14 x exp(0.6 / 25.8649 mV) out of VDD
    clamp = inert(bigfet_junction={"isat": 1e-14, "n": 1.0, "rs": 1e-6})
    assert clamp.bigfet_current(-0.6, -0.6)[0] == pytest.approx(-118.719e-6, rel=1e-4, abs=0)
    # in reverse, its saturation current into the drain
    assert clamp.bigfet_current(0.0, 1.8)[0] == pytest.approx(1e-14, rel=1e-6, abs=0)


def test_reverse_diode_straps_add_to_its_resistance():
    # I = (5 V - Vd) / (1 + 2) kohm with Vd = Ut ln(1 + I / Is), iterated to Vd = 0.66464 V
    clamp = inert(reverse_diode={"isat": 1e-14, "n": 1.0, "rs": 1e3}, r_reverse_diode=2e3)
    assert clamp.reverse_diode_current(-5.0) == pytest.approx(-1.44512e-3, rel=1e-4, abs=0)
    # the cell's own voltage is VDD less the drop in the straps
    branch = clamp.currents(-5.0, 0.0, 0.0)
    assert branch["reverse_diode_voltage"] == pytest.approx(-5.0 + 2e3 * 1.44512e-3, rel=1e-4, abs=0)


# the fitted range

RANGES = {
    "BigFET gate over its source pin": (-1.2, 3.3),
    "BigFET drain over its source pin": (-1.6, 5.0),
    "M_P source-gate voltage": (-1.5, 3.3),
    "M_P source-drain voltage": (-0.1, 3.3),
    "R_T voltage": (-1.5, 3.3),
    "D_P voltage": (-2.0, 3.3),
    "GATE": (-1.5, 3.3),
    "TIMER": (-0.4, 3.3),
    "D_R cathode over anode": (-3.0, 3.3),
    "B_P supply voltage": (-1.6, 5.0),
    "B_P source-drain voltage": (-0.6, 4.9),
}
# a channel 20 V past its threshold at every supply, some 50 ohm near zero drain voltage
HOLDING_BLEED = {"channel": {**OFF_MOS, "vth": -20.0, "n": 1.0, "beta": 1e-3, "alpha": 1.0},
                 "junction": {"isat": 1e-60, "n": 1.0}}


def ranged(ranges=None, **changes):
    # the holding bleed keeps DRIVE at VDD, so M_P's and D_P's voltages follow the three nodes
    return inert(ranges={**RANGES, **(ranges or {})}, bleed=HOLDING_BLEED, **changes)


def test_check_passes_inside():
    clamp = ranged()
    for vdd, vtimer, vgate in [(1.8, 1.8, 0.0), (2.3, 0.5, 1.0), (-1.2, -0.1, -0.6), (3.3, 3.3, 3.3)]:
        clamp.check(vdd, vtimer, vgate, clamp.currents(vdd, vtimer, vgate))


@pytest.mark.parametrize("vdd, vtimer, vgate, quantity", [
    (5.2, 3.0, 0.0, "BigFET drain"),
    (-1.7, -0.2, -0.6, "BigFET drain"),
    (1.8, 1.8, 3.4, "BigFET gate"),
    (-1.0, -0.2, -1.3, "BigFET gate"),
    (1.0, 2.6, 0.0, "M_P source-gate"),
    (3.4, 0.0, 0.0, "M_P source-gate"),
    (1.0, 1.0, 3.2, "D_P voltage"),
    (1.8, -0.5, 0.0, "TIMER"),
])
def test_check_refuses_outside(vdd, vtimer, vgate, quantity):
    clamp = ranged()
    with pytest.raises(RangeError, match=f"{quantity}.* outside the swept"):
        clamp.check(vdd, vtimer, vgate, clamp.currents(vdd, vtimer, vgate))


def test_check_refuses_the_bleed_outside():
    clamp = ranged(ranges={"B_P supply voltage": (0.0, 5.0)})
    assert clamp.currents(-0.5, -0.2, -0.3)["drive"] == pytest.approx(-0.5, abs=1e-9)
    with pytest.raises(RangeError, match="B_P supply voltage of -0.5 V lies outside the swept 0 to 5 V"):
        clamp.check(-0.5, -0.2, -0.3, clamp.currents(-0.5, -0.2, -0.3))
    clamp = ranged(ranges={"B_P source-drain voltage": (0.1, 4.9)})
    with pytest.raises(RangeError, match="B_P source-drain voltage of 0 V lies outside"):
        clamp.check(1.8, 1.8, 0.0, clamp.currents(1.8, 1.8, 0.0))


def test_check_sees_the_cells_behind_their_straps():
    # 1 S in the BigFET with 1 ohm of straps: 6 V at VDD puts 3 V on the cell, inside its 5 V
    clamp = ranged(g_bigfet_leak=1.0, r_bigfet_drain=0.5, r_bigfet_source=0.5,
                   ranges={"M_P source-gate voltage": (-10.0, 10.0), "M_P source-drain voltage": (-10.0, 10.0),
                           "R_T voltage": (-10.0, 10.0), "D_P voltage": (-10.0, 10.0),
                           "D_R cathode over anode": (-10.0, 10.0), "TIMER": (-1.0, 10.0),
                           "B_P supply voltage": (-10.0, 10.0), "B_P source-drain voltage": (-10.0, 10.0)})
    branch = clamp.currents(6.0, 6.0, 1.5)
    assert branch["bigfet_drain"] == pytest.approx(3.0, rel=1e-9, abs=0)
    clamp.check(6.0, 6.0, 1.5, branch)
    # the same cell drawn without straps sees all 6 V
    bare = clamp.at(r_bigfet_drain=0.0, r_bigfet_source=0.0)
    with pytest.raises(RangeError, match="BigFET drain over its source pin of 6 V"):
        bare.check(6.0, 6.0, 1.5, bare.currents(6.0, 6.0, 1.5))


def test_standby_refuses_outside():
    with pytest.raises(RangeError, match="BigFET drain"):
        ranged().standby(5.5)


def test_negative_pulse_into_an_inert_clamp_is_refused():
    # nothing conducts, so VDD runs towards -641 V and leaves the range
    open_diode = {**OFF_DIODE, "rs": 1e20}
    with pytest.raises(RangeError, match="outside the swept"):
        stimuli.hbm_neg_wave(ranged(reverse_diode=open_diode, bigfet_junction=open_diode))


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

@pytest.mark.parametrize("grid", [
    flat_grid(8e-12, 2e-12),
    # the channel forms only above 1 V of gate, far above GATE, so the gate still has 8 pF
    {"gate": [-1.0, 0.5, 1.0, 3.3], "drain": [0.0, 5.0], "cgg": [[8e-12, 8e-12], [8e-12, 8e-12],
                                                                 [12e-12, 12e-12], [12e-12, 12e-12]],
     "cgd": [[2e-12, 2e-12], [2e-12, 2e-12], [2e-12, 2e-12], [2e-12, 2e-12]]},
])
def test_step_gate_lift_is_divider(grid):
    # R_G of 1 Gohm holds GATE for seconds, so the lift is the divider alone
    clamp = inert(r_gate=1e9, bigfet_capacitance=grid)
    figures, wave = stimuli.step(clamp, 1.8, 0.3)

    # 300 mV x C_GD / (C_GD + C_G) = 300 x 2 / (2 + 6) mV
    assert figures["gate_lift_mv"] == pytest.approx(75.0, rel=1e-3, abs=0)
    assert wave["vdd"][-1] == pytest.approx(2.1, rel=1e-6, abs=0)
    assert wave["timer"][-1] == pytest.approx(1.8 + 0.15, rel=1e-4, abs=0)


def test_step_gate_lift_scales_with_amplitude():
    clamp = inert(r_gate=1e9, bigfet_capacitance=flat_grid(10e-12, 1e-12))
    # 1 V x 1 / (1 + 9)
    assert stimuli.step(clamp, 1.8, 1.0)[0]["gate_lift_mv"] == pytest.approx(100.0, rel=1e-3, abs=0)


# standby with a known bleed and D_P

# a saturated square law, beta (VDD - vth)^2, with tanh and the subthreshold tail within 1e-7 of it
STANDBY_BLEED = {"channel": {**OFF_MOS, "vth": 0.8, "n": 1.0, "beta": 28e-9, "alpha": 0.1},
                 "junction": {"isat": 1e-18, "n": 1.0}}


def standby_clamp(celsius, resistor_tc=True):
    return inert(
        celsius=celsius,
        resistor_tc=resistor_tc,
        g_bigfet_leak=2e-9,
        diode={"isat": 1e-12, "n": 1.1, "rs": 10.0},
        reverse_diode={"isat": 2e-10, "n": 1.3, "rs": 1.0},
        bleed=STANDBY_BLEED,
        r_gate=50e3,
    )


# the bleed's current flows through D_P and R_G, so GATE is I R_G and DRIVE lies V_DP above it,
# V_DP = n Ut ln(1 + I / Is) + I Rs; the supply current adds the BigFET's 2 nS leak and D_R's
# 0.2 nA saturation current
@pytest.mark.parametrize("celsius, vdd, resistor_tc, bleed_na, gate_mv, drive_mv, current_na", [
    (25.0, 1.8, True, 28.0, 1.4, 290.801, 31.8),
    # R_G at 0.86152 of its 25 C value; the bleed has no resistor coefficient
    (85.0, 1.98, True, 38.9872, 1.67941, 360.558, 43.1472),
    (85.0, 1.98, False, 38.9872, 1.94936, 360.828, 43.1472),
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
    assert figures["istandby_na"] == pytest.approx(31.8, rel=1e-4, abs=0)
    assert figures["gate_mv"] == pytest.approx(1.4, rel=1e-4, abs=0)
    assert figures["istandby_bleed_na"] == pytest.approx(28.0, rel=1e-4, abs=0)
    assert figures["istandby_bigfet_na"] == pytest.approx(3.6, rel=1e-4, abs=0)
    split = sum(figures[f"istandby_{name}_na"] for name in ("bleed", "bigfet", "driver", "reverse_diode"))
    assert split == pytest.approx(figures["istandby_na"], rel=1e-9, abs=0)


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


def test_negative_hbm_charge_sharing():
    # the inert clamp's diodes would still conduct near 3.5 V forward, so they get 1e20 ohm in series;
    # the -2 kV pulse then mirrors the +2 kV one
    open_diode = {**OFF_DIODE, "rs": 1e20}
    wave = stimuli.hbm_neg_wave(inert(reverse_diode=open_diode, bigfet_junction=open_diode))
    assert wave["time"][-1] == pytest.approx(1e-6, rel=1e-12, abs=0)
    # 1 us is ten time constants, so VDD is within exp(-10) of -641.026 V
    assert wave["vdd"][-1] == pytest.approx(-641.026, rel=1e-3, abs=0)
    assert wave["gate"][-1] == pytest.approx(-641.026 / 4, rel=1e-3, abs=0)
    assert wave["current"][-1] < 0


# PS mode: the diode pair and the bus in front of the clamp

OPEN_PAD = {"isat": 1e-60, "n": 1.0, "rs": 1e20, "isat_reverse": 0.0, "g": 0.0}


def fixed(capacitance):
    return {"cfixed": capacitance, "cj0": 0.0, "phi": 0.7, "m": 0.5}


def pad_of(clamp, **changes):
    """Both diodes open, 1 pF across D_UP and 2 pF across D_DN, and 1 ohm of bus."""
    pad = Pad(clamp=clamp, up=OPEN_PAD, down=OPEN_PAD, up_capacitance=fixed(1e-12), down_capacitance=fixed(2e-12),
              r_bus=1.0)
    return pad.at(**changes)


def test_pad_diode_currents_and_their_straps():
    # I = (5 V - Vd) / (1 + 2) kohm with Vd = Ut ln(1 + I / Is), iterated to Vd = 0.66464 V
    law = {"isat": 1e-14, "n": 1.0, "rs": 1e3, "isat_reverse": 1e-14, "g": 0.0}
    pad = pad_of(inert(), up=law, down=law, r_up=2e3, r_down=2e3)
    current, voltage = pad.up_current(5.0)
    assert current == pytest.approx(1.44512e-3, rel=1e-4, abs=0)
    # the diode itself sees 5 V less the straps' drop
    assert voltage == pytest.approx(5.0 - 2e3 * 1.44512e-3, rel=1e-4, abs=0)
    assert pad.down_current(5.0) == pytest.approx((current, voltage), rel=1e-12, abs=0)
    # reversed, the saturation current flows and the straps drop nothing
    assert pad.down_current(-3.0) == pytest.approx((-1e-14, -3.0), rel=1e-6, abs=0)


PAD_RANGES = {"D_UP anode over cathode": (-5.5, 2.5), "D_DN anode over cathode": (-5.5, 2.5)}


def test_pad_check():
    pad = pad_of(inert(), ranges=PAD_RANGES)
    for up, down in [(0.0, 0.0), (2.5, -5.5), (-5.5, 2.5), (1.9, -4.4)]:
        pad.check(up, down)
    for up, down, quantity in [(2.6, 0.0, "D_UP"), (-5.6, 0.0, "D_UP"), (0.0, -5.6, "D_DN"), (0.0, 2.51, "D_DN")]:
        with pytest.raises(RangeError, match=f"{quantity} anode over cathode of .* outside the swept"):
            pad.check(up, down)


def test_ps_charge_sharing():
    # nothing conducts: PAD takes 2 pF to ground and 1 pF in series with the rail's 200 pF and the
    # inert clamp's 12 pF, so 2 + 212 / 213 pF, and it settles at 2000 x 100 / (100 + 2.995305) V
    wave = stimuli.pad_ps_wave(pad_of(inert()))
    assert wave["time"][-1] == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert wave["pad"][-1] == pytest.approx(1941.836, rel=1e-5, abs=0)
    assert wave["rail"][-1] == pytest.approx(1941.836 / 213, rel=1e-5, abs=0)
    # no current is left in the bus, and the clamp divides as under +2 kV on its rail
    assert wave["vdd"][-1] == pytest.approx(wave["rail"][-1], rel=1e-6, abs=0)
    assert wave["timer"][-1] == pytest.approx(wave["rail"][-1] / 2, rel=1e-5, abs=0)
    assert wave["gate"][-1] == pytest.approx(wave["rail"][-1] / 4, rel=1e-5, abs=0)
    assert wave["current"][-1] == pytest.approx(0.0, abs=1e-9)


def test_ps_through_the_up_diode_and_the_bus():
    # D_UP with 1 ohm and 0.5 ohm of straps, and a clamp of 1 S behind 1 ohm of bus
    up = {"isat": 1e-14, "n": 1.0, "rs": 1.0, "isat_reverse": 1e-14, "g": 0.0}
    pad = pad_of(inert(g_bigfet_leak=1.0), up=up, r_up=0.5)
    wave = stimuli.pad_ps_wave(pad)

    def at(name, instant=300e-9):
        return float(np.interp(instant, wave["time"], wave[name]))

    # 300 ns into the 150 ns decay, the HBM current is 1.28986 A x exp(-290 / 150), with the
    # 1.29 A at the end of the 10 ns edge
    current = at("current")
    assert current == pytest.approx(0.18660, rel=1e-2, abs=0)
    # the clamp sees half the rail, the bus taking the other half
    assert at("vdd") / at("rail") == pytest.approx(0.5, rel=1e-4, abs=0)
    # the rail is 2 ohm x the current less the 200 pF's share, 2 I / (1 - 2 ohm x 200 pF / 150 ns)
    assert at("rail") == pytest.approx(2 * current / (1 - 400e-12 / 150e-9), rel=3e-4, abs=0)
    # D_UP drops the forward law at that current over its 1.5 ohm
    drop = laws.diode_voltage(current, {**up, "rs": 1.5}, 27.0)
    assert at("pad") - at("rail") == pytest.approx(drop, rel=1e-4, abs=0)


def test_ps_refuses_the_up_diode_outside():
    up = {"isat": 1e-14, "n": 1.0, "rs": 1.0, "isat_reverse": 1e-14, "g": 0.0}
    pad = pad_of(inert(g_bigfet_leak=1.0), up=up, ranges={**PAD_RANGES, "D_UP anode over cathode": (-5.5, 0.5)})
    with pytest.raises(RangeError, match="D_UP anode over cathode of .* outside the swept -5.5 to 0.5 V"):
        stimuli.pad_ps_wave(pad)


def test_ps_refuses_the_down_diode_outside():
    # with both diodes open PAD runs to 1942 V, far past D_DN's 5.5 V reverse sweep
    pad = pad_of(inert(), ranges={**PAD_RANGES, "D_UP anode over cathode": (-1e4, 1e4)})
    with pytest.raises(RangeError, match="D_DN anode over cathode of -.* outside the swept -5.5 to 2.5 V"):
        stimuli.pad_ps_wave(pad)


def test_ps_refuses_the_clamp_outside():
    up = {"isat": 1e-14, "n": 1.0, "rs": 1.0, "isat_reverse": 1e-14, "g": 0.0}
    clamp = ranged(g_bigfet_leak=1.0, ranges={"BigFET drain over its source pin": (-1.6, 0.3)})
    with pytest.raises(RangeError, match="BigFET drain over its source pin of .* outside the swept -1.6 to 0.3 V"):
        stimuli.pad_ps_wave(pad_of(clamp, up=up, ranges=PAD_RANGES))
