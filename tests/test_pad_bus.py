import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sweeps"))
import pad_bus  # noqa: E402
from sweep import SweepError  # noqa: E402

PAD = """* papwell_pad
.subckt papwell_pad PAD VDD VSS
xclamp clamp_vdd clamp_vss papwell_clamp_leaves
rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435
rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435
rdiodes_pad PAD diodes_pad sky130_fd_pr__res_generic_m4 w=1 l=1.739
.ends
"""
DECK = """* pad_ps: test deck
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
xdut pad vdd 0 papwell_pad
.end
"""


def test_bus_variant_scales_both_buses_only():
    lines = pad_bus.bus_variant(PAD).splitlines()
    scaled = "l={5.435 * max(pad_bus_ohm, 1e-4) / 0.25}"
    assert lines[3] == f"rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 {scaled}"
    assert lines[4] == f"rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 {scaled}"
    assert lines[5] == PAD.splitlines()[5]
    assert len(lines) == len(PAD.splitlines())


@pytest.mark.parametrize("text, message", [
    (PAD.replace("rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435\n", ""), "one rbus_vdd and one rbus_vss"),
    (PAD + PAD.splitlines()[3] + "\n", "one rbus_vdd and one rbus_vss"),
    (PAD.replace("rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435",
                 "rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=10.87"), "not the bench's 0.25"),
    (PAD.replace("l=5.435", "l={5.435}"), "one rbus_vdd and one rbus_vss"),
])
def test_bus_variant_refused(text, message):
    with pytest.raises(SweepError, match=message):
        pad_bus.bus_variant(text)


def test_deck_variant():
    lines = pad_bus.deck_variant(DECK, "pad_ps", "build/x/papwell_pad.spice").splitlines()
    assert lines[0] == "* pad_ps: test deck"
    assert lines[1] == ".param pad_bus_ohm=0.25"
    assert lines[3] == ".include build/x/papwell_pad.spice"
    assert ".include spice/papwell_pad.spice" not in lines


def test_deck_variant_without_pad_include():
    with pytest.raises(SweepError, match="no single"):
        pad_bus.deck_variant(DECK.replace(".include spice/papwell_pad.spice\n", ""), "pad_ps", "x.spice")


def results(ps_cold, ps_hot, nd_cold, nd_hot):
    values = [float(text) for text in pad_bus.VALUES_OHM]
    return {(mode, corner): {value: (peak, "extracted core") for value, peak in zip(values, peaks)}
            for (mode, corner), peaks in {("pad_ps", "ss_cold"): ps_cold, ("pad_ps", "ff_hot"): ps_hot,
                                          ("pad_nd", "ss_cold"): nd_cold, ("pad_nd", "ff_hot"): nd_hot}.items()}


LOW = [3.4, 3.8, 4.1, 4.3, 4.4]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_holding_takes_the_worst_run(order):
    failing = [3.6, 4.0, 4.6, 5.1, 6.0]
    runs = [LOW, failing] if order == 0 else [failing, LOW]
    assert pad_bus.largest_holding(results(LOW, runs[0], LOW, runs[1])) == 0.1


def test_largest_holding_every_value_holds():
    assert pad_bus.largest_holding(results(LOW, LOW, LOW, LOW)) == 1.0


def test_largest_holding_stops_at_the_first_failure():
    # a larger bus that holds again does not count past a smaller one that fails
    assert pad_bus.largest_holding(results(LOW, [3.6, 4.6, 4.4, 4.45, 4.49], LOW, LOW)) == 0.0


def test_largest_holding_none():
    assert pad_bus.largest_holding(results(LOW, [4.6, 4.8, 5.0, 5.2, 5.4], LOW, LOW)) is None


def test_largest_holding_limit_is_inclusive():
    assert pad_bus.largest_holding(results(LOW, [3.6, 4.5, 4.51, 4.6, 4.7], LOW, LOW)) == 0.1
