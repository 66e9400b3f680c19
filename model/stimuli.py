from benches import figures
from model.clamp import Stimulus, pwl, simulate
from model.pad import simulate_ps

HBM_VOLTAGE = 2000.0
HBM_EDGE = 10e-9
HBM_RESISTANCE = 1.5e3
HBM_CAPACITANCE = 100e-12
RAIL = 200e-12


def hbm_wave(clamp, polarity):
    stimulus = Stimulus("hbm", pwl([(0, 0), (HBM_EDGE, polarity * HBM_VOLTAGE)]), HBM_RESISTANCE, RAIL,
                        HBM_CAPACITANCE)
    return simulate(clamp, stimulus, 1e-6, edge_end=30e-9, edge_step=0.01e-9)


def hbm_pos_wave(clamp):
    return hbm_wave(clamp, 1)


def hbm_neg_wave(clamp):
    return hbm_wave(clamp, -1)


def hbm_pos(clamp):
    wave = hbm_pos_wave(clamp)
    return {"vpeak_v": figures.peak(wave["vdd"])}, wave


def hbm_neg(clamp):
    # VSS above VDD, as the transistor deck reads it
    wave = hbm_neg_wave(clamp)
    return {"vpeak_v": figures.peak(-wave["vdd"])}, wave


def pad_ps_wave(pad):
    wave = pwl([(0, 0), (HBM_EDGE, HBM_VOLTAGE)])
    return simulate_ps(pad, wave, HBM_RESISTANCE, HBM_CAPACITANCE, RAIL, 1e-6, edge_end=30e-9, edge_step=0.01e-9)


def pad_ps(pad):
    # PAD over the grounded VSS, as the transistor deck reads it
    wave = pad_ps_wave(pad)
    return {"vpeak_v": figures.peak(wave["pad"])}, wave


def ramp_wave(clamp, vdd):
    stimulus = Stimulus("voltage", pwl([(0, 0), (10e-9, vdd)]), 10.0, 0.0)
    return simulate(clamp, stimulus, 20e-6, edge_end=30e-9, edge_step=0.05e-9)


def on_time_ns(wave):
    return figures.on_time(wave["time"], wave["current"]) * 1e9


def release_us(wave):
    return figures.release_time(wave["time"], wave["current"], 1e-3) * 1e6


def ramp(clamp, vdd):
    wave = ramp_wave(clamp, vdd)
    return {"t_on_ns": on_time_ns(wave), "t_release_us": release_us(wave)}, wave


def powerup(clamp, vdd, rise=20e-6):
    stimulus = Stimulus("voltage", pwl([(0, 0), (rise, vdd)]), 10.0, RAIL)
    wave = simulate(clamp, stimulus, rise + 40e-6, edge_end=min(rise, 1e-6), edge_step=rise / 2000)
    return {"ipeak_ua": figures.peak(wave["current"]) * 1e6}, wave


STEP_AT = 5e-9


def step(clamp, vdd, amplitude=0.3):
    """Rail step from standby; the settled state comes from the operating point, not a power-up."""
    rest = clamp.standby(vdd)
    stimulus = Stimulus("voltage", pwl([(0, vdd), (STEP_AT, vdd), (STEP_AT + 1e-9, vdd + amplitude)]), 1.0, RAIL)
    wave = simulate(clamp, stimulus, STEP_AT + 2e-6, start_state=[vdd, vdd, rest["gate"]],
                    edge_end=STEP_AT + 100e-9, edge_step=0.05e-9)
    return {"gate_lift_mv": figures.gate_lift(wave["time"], wave["gate"], STEP_AT) * 1e3}, wave


def standby(clamp, vdd):
    rest = clamp.standby(vdd)
    split = {f"istandby_{name}_na": rest[name] * 1e9 for name in ("bleed", "bigfet", "driver", "reverse_diode")}
    return {"istandby_na": rest["current"] * 1e9, "gate_mv": rest["gate"] * 1e3, **split}, rest


def tlp(clamp, amplitude, width=100e-9, edge=2e-9):
    """Rectangular current pulse into the unpowered rail. The clamp voltage is the mean from 70 to
    90 % of the width after the pulse starts to rise, as a TLP system reads it."""
    wave_points = [(0, 0), (edge, amplitude), (edge + width, amplitude), (2 * edge + width, 0)]
    stimulus = Stimulus("current", pwl(wave_points), 0.0, RAIL)
    wave = simulate(clamp, stimulus, 2 * edge + width + 50e-9, edge_end=2 * edge + width, edge_step=0.05e-9)
    start = 0.7 * width
    stop = 0.9 * width
    return {"vclamp_v": figures.average(wave["time"], wave["vdd"], start, stop)}, wave
