# ==============================================================================
# test_model_offset.py   The model's count against the comparator's offset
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

# Typical-corner figures of the model bench at commit 51d39e1 (range L at
# 85 C, range H at 125 C), typed in as test inputs
TYPICAL = {
    "c_node":       2.78e-12,
    "v_ref":        0.55,
    "v_pre":        1.45,
    "tau":          0.808e-6,
    "c_dac_l":      12.96e-15,
    "c_dac_h":      131.3e-15,
    "release_step": 5.4e-3,
}
LEAKAGE = {0: 1.143e-9, 1: 20.62e-9}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_bench.build_model(str(tmp_path_factory.mktemp("model")))


def count(binary, range_bit, threshold):
    parameters = dict(TYPICAL, threshold=threshold)
    bits, _, _, _ = model_bench.run_model(binary, parameters, LEAKAGE[range_bit], range_bit, k.CYCLES)
    start = loop_count.window_start(bits)
    return sum(bits[start:]), k.CYCLES - start


def charge_balance(range_bit, threshold, window):
    """Pulses that the node's leakage calls for over the window. The share
    draws from the node's level as it closes, on average three quarters of a
    cycle's droop below the threshold."""
    c_dac = TYPICAL["c_dac_h" if range_bit else "c_dac_l"]
    c_share = c_dac * TYPICAL["c_node"] / (c_dac + TYPICAL["c_node"])
    swing = (TYPICAL["v_pre"] - TYPICAL["v_ref"]) * (1.0 - math.exp(-1e-6 / TYPICAL["tau"]))
    droop = LEAKAGE[range_bit] / TYPICAL["c_node"] * k.PERIOD_S
    packet = c_share * (swing - threshold + 0.75 * droop)
    return LEAKAGE[range_bit] * window * k.PERIOD_S / packet


# The window opens at the first pulse after a gap, so an offset of the
# buffer and comparator moves the count only through the swing, and the
# count stays within one pulse of the charge balance.
@pytest.mark.parametrize("range_bit", [0, 1])
@pytest.mark.parametrize("offset", [-19e-3, 0.0, 19e-3])
def test_offset_lands_within_one_pulse(binary, range_bit, offset):
    pulses, window = count(binary, range_bit, offset)
    assert abs(pulses - charge_balance(range_bit, offset, window)) <= 1.0


def test_missing_parameter_stops_the_model(binary):
    parameters = dict(TYPICAL, threshold=0.0)
    del parameters["tau"]
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, parameters, LEAKAGE[0], 0, k.CYCLES)
