# ==============================================================================
# test_model_fit.py   Known answers for the model's packet fit
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import model_bench  # noqa: E402

# A 1.50 V VRI gives a span of 0.9 V from V_REF (0.55 V) to V_PRE (1.45 V).
# Both packets share into a node of 2.49 pF.
SPAN   = 0.9
C_NODE = 2.49e-12

# Range L: 10 fF in series with the node is 9.96 fF. A swing of 0.6 V is two
# thirds of the span, so tau is 1 us / ln 3. The node sits 20 mV above V_REF
# as the share closes, so the packet is 9.96 fF times 0.58 V.
PACKET_L = {"q": 5.7768e-15, "swing": 0.6, "offset": 0.02}

# Range H: 166 fF in series with the node is 155.625 fF. A swing of 0.45 V
# is half the span, so tau is 1 us / ln 2. The node sits 10 mV below V_REF,
# so the packet is 155.625 fF times 0.46 V.
PACKET_H = {"q": 71.5875e-15, "swing": 0.45, "offset": -0.01}


# ------------------------------------------------------------------------------
# Known packets
# ------------------------------------------------------------------------------
# Figures are compared in fF, us and mV, because pytest.approx also allows
# an absolute 1e-12 that would pass any capacitance in farads.
@pytest.mark.parametrize("packet, c_dac_ff, tau_us", [
    (PACKET_L, 10.0, 0.9102392),
    (PACKET_H, 166.0, 1.4426950),
], ids=["range L", "range H"])
def test_fit_gives_back_the_packet(packet, c_dac_ff, tau_us):
    c_dac, tau = model_bench.fit_packet(packet, C_NODE, SPAN)
    assert c_dac * 1e15 == pytest.approx(c_dac_ff, rel=1e-9)
    assert tau * 1e6 == pytest.approx(tau_us, rel=1e-7)


def test_offset_below_vref_adds_drive():
    # the same charge over 0.62 V of drive instead of 0.58 V
    packet = dict(PACKET_L, offset=-0.02)
    c_dac, _ = model_bench.fit_packet(packet, C_NODE, SPAN)
    assert c_dac * 1e15 == pytest.approx(9.352415, rel=1e-6)


def test_release_step_is_taken_back_to_the_rise_of_rst_n():
    # 1 nA on 2.49 pF droops 0.3976 mV in the 0.99 us before the read
    assert model_bench.release_step(5e-3, 1e-9, C_NODE) * 1e3 == pytest.approx(5.397590, rel=1e-6)


def test_groups_of_both_ranges_at_their_upper_temperatures():
    # a packet at a range's lower end, where the pattern lets the node walk,
    # must not enter the fit
    nodes = {40: (0.02e-9, 2.0e-12), 85: (1e-9, C_NODE), 125: (20e-9, C_NODE)}
    taps = {temp: {"pre": 1.45, "ref": 0.55} for temp in nodes}
    packets = {(0, 40): dict(PACKET_L, q=2 * PACKET_L["q"]), (0, 85): PACKET_L, (1, 125): PACKET_H}
    c_dacs = model_bench.range_groups(nodes, taps, packets)
    assert c_dacs[0] * 1e15 == pytest.approx(10.0, rel=1e-9)
    assert c_dacs[1] * 1e15 == pytest.approx(166.0, rel=1e-9)
    assert model_bench.swing_tau(0.6, SPAN) * 1e6 == pytest.approx(0.9102392, rel=1e-7)
    assert model_bench.swing_tau(0.45, SPAN) * 1e6 == pytest.approx(1.4426950, rel=1e-7)


# ------------------------------------------------------------------------------
# Impossible packets
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change, c_node, span", [
    ({"swing": 0.95}, C_NODE, SPAN),
    ({"swing": 0.9}, C_NODE, SPAN),
    ({"swing": 0.0}, C_NODE, SPAN),
    ({"swing": -0.1}, C_NODE, SPAN),
    ({"offset": 0.7}, C_NODE, SPAN),
    ({"offset": 0.6}, C_NODE, SPAN),
    ({"q": 1.74e-12}, C_NODE, SPAN),
    ({"q": 1.25e-12, "swing": 0.5, "offset": 0.0}, 2.5e-12, SPAN),
    ({"q": 0.0}, C_NODE, SPAN),
    ({"q": -5.7768e-15}, C_NODE, SPAN),
    ({"q": math.nan}, C_NODE, SPAN),
    ({"swing": math.nan}, C_NODE, SPAN),
    ({"offset": math.nan}, C_NODE, SPAN),
    ({}, math.nan, SPAN),
    ({}, C_NODE, -SPAN),
], ids=["swing above span", "swing equal to span", "no swing", "negative swing",
        "negative drive", "no drive", "packet larger than node", "packet equal to node",
        "no packet", "negative packet", "nan packet", "nan swing", "nan offset", "nan node",
        "negative span"])
def test_impossible_packet_fails(change, c_node, span):
    packet = dict(PACKET_L, **change)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_packet(packet, c_node, span)
