"""Datasheet plots from the waveforms that `make plots` leaves in build/plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import load  # noqa: E402

RUNS = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"


def run_file(bench, corner):
    return RUNS / f"{bench}_{corner}" / "spec" / bench / corner / f"{bench}.txt"


def ramp(corner):
    time, wave = load(run_file("ramp", corner), ["current", "gate", "timer", "drive", "vdd"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for name in ("vdd", "timer", "drive", "gate"):
        top.plot(time * 1e6, wave[name], label=name.upper())
    top.set_ylabel("voltage (V)")
    top.legend(loc="right", fontsize=8)
    bottom.plot(time * 1e6, wave["current"] * 1e3)
    bottom.axhline(10, color="grey", linestyle=":")
    bottom.axhline(1, color="grey", linestyle=":")
    bottom.set_ylabel("clamp current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 6)
    top.set_title(f"10 ns ramp through 10 ohm, {corner}, whole clamp extracted")
    figure.tight_layout()
    figure.savefig(IMAGES / f"ramp_{corner}.png", dpi=90)


def hbm(corner):
    time, wave = load(run_file("hbm_pos", corner), ["vdd", "gate", "current"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e9, wave["vdd"], label="VDD")
    axis.plot(time * 1e9, wave["gate"], label="GATE")
    axis.set_xlim(0, 400)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=8)
    axis.set_title(f"+2 kV HBM pulse, {corner}, whole clamp extracted")
    figure.tight_layout()
    figure.savefig(IMAGES / f"hbm_pos_{corner}.png", dpi=90)


def model_hbm(corner):
    folder = RUNS / f"model_{corner}" / "spec" / "model" / corner
    time, wave = load(folder / "hbm_pos" / "hbm_pos.txt", ["vdd", "gate", "current"])
    model_time, model = load(folder / "model_hbm_pos.txt", ["vdd", "gate", "current"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e9, wave["vdd"], color="C0", label="VDD, transistors")
    axis.plot(model_time * 1e9, model["vdd"], color="C0", linestyle="--", label="VDD, model")
    axis.plot(time * 1e9, wave["gate"], color="C1", label="GATE, transistors")
    axis.plot(model_time * 1e9, model["gate"], color="C1", linestyle="--", label="GATE, model")
    axis.set_xlim(0, 50)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=8)
    axis.set_title(f"+2 kV HBM pulse, {corner}, model against the extracted clamp")
    figure.tight_layout()
    figure.savefig(IMAGES / f"model_hbm_pos_{corner}.png", dpi=90)


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    ramp("ss_cold")
    ramp("ff_hot")
    hbm("tt")
    model_hbm("tt")
