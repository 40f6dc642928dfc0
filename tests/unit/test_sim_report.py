# ==============================================================================
# test_sim_report.py   make sim's summary of one loop run
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import sim_report  # noqa: E402


def run_folder(tmp_path, post="count = 104\nwindow_cycles = 199\nestimate_na = 20.552\nerror_pct = 0.36313\n",
               figures="leakage_na = 20.477\nvdd = 1.62\n"):
    run = tmp_path / "spec" / "loop" / "slow_range_1.0_temp_125.0"
    os.makedirs(run)
    (run / "post.log").write_text(post)
    (run / "loop_figures.txt").write_text(figures)
    return str(tmp_path)


def test_report_known_answer(tmp_path):
    lines = sim_report.report(run_folder(tmp_path)).splitlines()
    assert lines[1] == "pulse count    104 in 199 cycles"
    assert lines[2] == "estimate       20.55 nA"
    assert lines[3] == "diode leakage  20.48 nA"
    assert lines[4] == "error          +0.36 %"
    assert lines[5].startswith("netlists       extracted ")


def test_report_needs_every_figure(tmp_path):
    with pytest.raises(ValueError):
        sim_report.report(run_folder(tmp_path, post="count = 104\n"))


def test_report_refuses_a_garbled_figure(tmp_path):
    with pytest.raises(ValueError):
        sim_report.report(run_folder(tmp_path, figures="leakage_na = nan-ish\n"))


def test_report_needs_exactly_one_run(tmp_path):
    assert sim_report.main([str(tmp_path)]) == 1


MODEL = """node_leakage_na = 0.2531
v_ref_v = 0.549301
v_pre_v = 1.44816
swing_v = 0.6321
tau_us = 0.81
model_count = 12
model_window = 171
loop_count = 11
loop_window = 168
count_error_pct = 9.09091
model_corrected_count = 11.62
loop_corrected_count = 11.31
corrected_error_pct = 0.94
"""


def model_folder(tmp_path, log=MODEL):
    run = tmp_path / "spec" / "model" / "typical_range_0.0_temp_65.0"
    os.makedirs(run)
    (run / "command.log").write_text(log)
    return str(tmp_path)


def test_model_report_known_answer(tmp_path):
    lines = sim_report.model_report(model_folder(tmp_path)).splitlines()
    assert lines[2] == "model          12 pulses in 171 cycles, 11.62 node-corrected"
    assert lines[3] == "transistors    11 pulses in 168 cycles, 11.31 node-corrected"
    assert lines[4] == "count error    +9.09 % (limit 3 %)"
    assert lines[5] == "corrected      +0.94 % per cycle of each window"


@pytest.mark.parametrize("log", [
    MODEL.replace("corrected_error_pct = 0.94\n", ""),
    MODEL.replace("corrected_error_pct = 0.94", "corrected_error_pct = nan"),
    MODEL.replace("loop_corrected_count = 11.31", "loop_corrected_count = 11.31.2"),
])
def test_model_report_refuses_a_missing_or_garbled_figure(tmp_path, log):
    with pytest.raises(ValueError):
        sim_report.model_report(model_folder(tmp_path, log))
