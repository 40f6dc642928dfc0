# ==============================================================================
# test_model_correction.py   Model threshold, ladder taps and corrected count
# ==============================================================================

import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import addleak_constants as k  # noqa: E402
import loop_count  # noqa: E402
import model_bench  # noqa: E402
from test_model_offset import TYPICAL  # noqa: E402


# ------------------------------------------------------------------------------
# Threshold between the ends of a range
# ------------------------------------------------------------------------------
def test_threshold_interpolates_between_the_range_ends():
    points = ((40, 1.0e-3), (85, 4.0e-3))
    assert model_bench.interpolate(points, 55) == pytest.approx(2.0e-3, abs=1e-12)
    assert model_bench.interpolate(points, 40) == pytest.approx(1.0e-3, abs=1e-12)
    assert model_bench.interpolate(points, 85) == pytest.approx(4.0e-3, abs=1e-12)


def test_threshold_follows_a_falling_line_too():
    points = ((80, 0.5e-3), (125, -1.3e-3))
    assert model_bench.interpolate(points, 105) == pytest.approx(-0.5e-3, abs=1e-12)


def test_threshold_needs_two_temperatures():
    with pytest.raises(model_bench.BenchError):
        model_bench.interpolate(((85, 1e-3), (85, 2e-3)), 85)


# ------------------------------------------------------------------------------
# Ladder taps
# ------------------------------------------------------------------------------
def test_taps_are_read_in_volts():
    taps = model_bench.read_taps({"v_pre_v": 1.44816, "v_ref_v": 0.549301}, "ladder", 1.5, False)
    assert taps == {"pre": 1.44816, "ref": 0.549301}
    assert model_bench.span(taps) == pytest.approx(0.898859, abs=1e-9)


def test_reset_tap_is_read_when_the_ladder_has_one():
    figures = {"v_pre_v": 1.4466, "v_ref_v": 0.5487, "v_rst_v": 0.5514}
    assert model_bench.read_taps(figures, "ladder", 1.5, True)["rst"] == 0.5514


@pytest.mark.parametrize("figures, reset_tap", [
    ({"v_pre_v": 1.448}, False),
    ({"v_pre_v": 1.448, "v_ref_v": math.nan}, False),
    ({"v_pre_v": 1.448, "v_ref_v": 0.549}, True),
    ({"v_pre_v": 0.549, "v_ref_v": 1.448}, False),
    ({"v_pre_v": 1.6, "v_ref_v": 0.549}, False),
])
def test_missing_or_garbled_taps_fail(figures, reset_tap):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_taps(figures, "ladder", 1.5, reset_tap)


def test_ladder_pins_across_a_continuation_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt addleak_bank A B\n.ends\n"
                       ".subckt addleak_ladder VRI VPRE VREF\n+ VRST RST VSS w=1\nr1 VRI VSS 1k\n.ends\n")
    assert model_bench.subckt_pins(str(netlist), "addleak_ladder") == ["VRI", "VPRE", "VREF", "VRST", "RST", "VSS"]
    with pytest.raises(model_bench.BenchError):
        model_bench.subckt_pins(str(netlist), "addleak_buffer")


def test_timed_charge_tau():
    # a swing of 1 - 1/e of the span takes exactly one tau in the 1 us low phase
    assert model_bench.swing_tau(0.9 * (1 - math.exp(-1)), 0.9) == pytest.approx(1e-6, rel=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_tau(0.95, 0.9)


# ------------------------------------------------------------------------------
# Node-corrected count
# ------------------------------------------------------------------------------
# Eight cycles with a 3 mV step per pulse and 0.5 mV of droop per cycle. The
# window opens at cycle 2, and over its six cycles the node rises 3 mV, one
# pulse's worth, so one of the two pulses is left for the leakage.
BITS = [0, 0, 1, 0, 0, 1, 0, 0]
LEVELS = [0.5600, 0.5595, 0.5590, 0.5615, 0.5610, 0.5605, 0.5630, 0.5625, 0.5620]


def model_output(bits=BITS, levels=LEVELS, edge_format="edge %d node %.9f"):
    lines = []
    for cycle, level in enumerate(levels):
        lines.append(edge_format % (cycle, level))
        if cycle < len(bits):
            lines.append("cycle %d recharge %d node %.6f" % (cycle, bits[cycle], level))
    lines.append("count %d" % sum(bits[2:]))
    return "\n".join(lines) + "\n"


def test_model_output_is_read():
    bits, levels, count, code = model_bench.read_model_output(model_output(), len(BITS))
    assert bits == BITS
    assert levels == pytest.approx(LEVELS, abs=1e-12)
    assert count == 2
    assert code is None


def test_corrected_model_count_known_answer():
    corrected, step, change = model_bench.node_corrected(BITS, LEVELS, 2)
    assert step == pytest.approx(3.0e-3, abs=1e-12)
    assert change == pytest.approx(3.0e-3, abs=1e-12)
    assert corrected == pytest.approx(1.0, abs=1e-9)


def test_corrected_count_adds_back_a_falling_node():
    # one pulse in eight cycles, and the node ends 1 mV below where it began:
    # 4 mV of droop is 4/3 of a packet
    bits = [0, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    levels = [0.5600, 0.5595, 0.5590, 0.5615, 0.5610, 0.5605, 0.5600, 0.5595, 0.5590, 0.5585, 0.5580]
    corrected, step, change = model_bench.node_corrected(bits, levels, 2)
    assert step == pytest.approx(3.0e-3, abs=1e-12)
    assert change == pytest.approx(-1.0e-3, abs=1e-12)
    assert corrected == pytest.approx(4.0 / 3.0, abs=1e-9)


def test_corrected_count_needs_pulses_and_idle_cycles():
    with pytest.raises(loop_count.WaveError):
        model_bench.node_corrected([0, 0, 0], [0.56, 0.5595, 0.559, 0.5585], 0)
    with pytest.raises(loop_count.WaveError):
        model_bench.node_corrected([1, 1, 1], [0.56, 0.562, 0.564, 0.566], 0)


def test_corrected_error_scales_each_count_by_its_window():
    # 10.5 pulses in 170 cycles against 10 in 160
    assert model_bench.corrected_error_pct(10.5, 170, 10.0, 160) == pytest.approx(-1.17647, abs=1e-4)
    assert model_bench.corrected_error_pct(10.0, 160, 10.5, 170) == pytest.approx(1.19048, abs=1e-4)
    with pytest.raises(model_bench.BenchError):
        model_bench.corrected_error_pct(10.0, 160, 0.0, 170)


@pytest.mark.parametrize("text", [
    model_output(edge_format="edge %d node %.9fV"),
    model_output(levels=LEVELS[:-1]),
    model_output(edge_format="edge %d node %.9f").replace("edge 3 ", "edge 4 ", 1),
    model_output().replace("0.561500000", "nan"),
    model_output().replace("count 2", "count two"),
])
def test_missing_or_garbled_model_output_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_model_output(text, len(BITS))


# ------------------------------------------------------------------------------
# The model itself
# ------------------------------------------------------------------------------
# the typical-corner figures that the offset tests type in
PARAMETERS = dict(TYPICAL, threshold=0.0)


def test_model_edges_give_the_leakage_back(tmp_path):
    # With 0.25 nA on 2.78 pF the node droops 0.17986 mV per cycle, and the
    # packet is about 2.9 mV, so the corrected count over the window is the
    # droop over the window in packets, whatever the pulses' timing.
    binary = model_bench.build_model(str(tmp_path))
    bits, levels, _, _ = model_bench.run_model(binary, PARAMETERS, 0.25e-9, 0, k.CYCLES)
    start = loop_count.window_start(bits)
    corrected, step, _ = model_bench.node_corrected(bits, levels, start)
    droop = 0.25e-9 / 2.78e-12 * 2e-6
    assert droop == pytest.approx(0.179856e-3, rel=1e-5)
    assert 2.8e-3 < step < 3.0e-3
    assert corrected == pytest.approx((k.CYCLES - start) * droop / step, abs=0.05)
