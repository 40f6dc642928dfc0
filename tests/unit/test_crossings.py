# ==============================================================================
# test_crossings.py   Include swap and figure reading of the crossings
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import crossings  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
DECK = """* run at ss, 1.62 V, 85 C, res high, cap high
.include {kit}/continuous/parameters_fet_ss.spice
.include {kit}/continuous/parameters_res_high.spice
.include {kit}/continuous/parameters_cap_high.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/ss.spice
.include {kit}/rescap/res_high__cap_high.spice
.include {kit}/rescap/res_high__cap_high__lin.spice
.option seed=1 method=gear
.include cells.spice
""".format(kit=KIT)


# ------------------------------------------------------------------------------
# Include swap
# ------------------------------------------------------------------------------
def test_cross_takes_res_and_cap_apart():
    crossed = crossings.cross(DECK, "high", "low")
    assert crossed == """* run at ss, 1.62 V, 85 C, res high, cap low
.include {kit}/continuous/parameters_fet_ss.spice
.include {kit}/continuous/parameters_res_high.spice
.include {kit}/continuous/parameters_cap_low.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/ss.spice
.include {kit}/rescap/res_high__cap_low.spice
.include {kit}/rescap/res_high__cap_low__lin.spice
.option seed=1 method=gear
.include cells.spice
""".format(kit=KIT)


def test_cross_the_other_way():
    crossed = crossings.cross(DECK.replace("high", "low"), "low", "high")
    assert "parameters_res_low.spice" in crossed
    assert "parameters_cap_high.spice" in crossed
    assert "rescap/res_low__cap_high.spice" in crossed
    assert "rescap/res_low__cap_high__lin.spice" in crossed
    assert "parameters_fet_ss.spice" in crossed


@pytest.mark.parametrize("deck", [
    DECK.replace(".include %s/rescap/res_high__cap_high__lin.spice\n" % KIT, ""),
    DECK.replace(".include %s/continuous/parameters_cap_high.spice\n" % KIT, ""),
    DECK + ".include %s/continuous/parameters_res_high.spice\n" % KIT,
    "* a deck with no models\n.include cells.spice\n",
])
def test_cross_refuses_an_odd_deck(deck):
    with pytest.raises(crossings.CrossingError):
        crossings.cross(deck, "high", "low")


# ------------------------------------------------------------------------------
# Figures and logs
# ------------------------------------------------------------------------------
def test_figures_known_answer():
    log = "qstart = -5.4692e-05\nq_fc = 5.7104\nnode_drift_mv = -6.7737\nswing_v = 0.74997\n"
    assert crossings.figures(log, ("q_fc", "swing_v")) == {"q_fc": 5.7104, "swing_v": 0.74997}


@pytest.mark.parametrize("log", [
    "q_fc = \nswing_v = 0.75\n",
    "q_fc = nan\nswing_v = 0.75\n",
    "q_fc = 5.7x\nswing_v = 0.75\n",
    "swing_v = 0.75\n",
    "q_fc = 5.71\nq_fc = 5.72\nswing_v = 0.75\n",
])
def test_figures_refuse_a_garbled_log(log):
    with pytest.raises(crossings.CrossingError):
        crossings.figures(log, ("q_fc", "swing_v"))


def test_errors_catch_a_failed_measure_and_pass_warnings():
    clean = "Warning: xdiode.xd1:ndiode: IKR too small - model effect disabled!\nq_fc = 5.7\n"
    assert crossings.errors(clean) == []
    broken = clean + "Error: measure  tx  when(WHEN) : out of interval\n meas tran tx when v(a)=5 rise=1 failed!\n"
    assert len(crossings.errors(broken)) == 2


def test_foreign_paths():
    text = ('.include /opt/pdk/sky130A/x.spice\n.model m d_cosim(simulation="/work/main/build/logic/a.so")\n'
            "setcs sourcepath = ( $sourcepath '/work/main' )\nad='W/nf * 0.29' nrd='0.29 / W'\n")
    assert crossings.foreign_paths(text, ["/work/main", "/opt/pdk"]) == []
    assert crossings.foreign_paths(text, ["/work/other", "/opt/pdk"]) == ["/work/main", "/work/main/build/logic/a.so"]


def test_table_marks_a_failed_crossing():
    rows = [(("hl-tt", "loop", "L"), {"count": 79.0, "error_pct": 8.63}),
            (("lh-tt", "dac", "H"), crossings.CrossingError("exit 1, no error line"))]
    lines = crossings.table(rows).splitlines()
    assert lines[0].split() == ["hl-tt", "loop", "L", "count", "79,", "error_pct", "8.63"]
    assert lines[1].split()[:4] == ["lh-tt", "dac", "H", "failed:"]


def test_every_case_runs_the_loop_and_dac_in_both_ranges():
    work = list(crossings.tasks())
    whole = {(case, bench, range_bit) for case, _, bench, _, _, range_bit in work if bench in ("loop", "dac")}
    assert len(whole) == len(crossings.CASES) * 2 * 2
    blocks = [(case, bench) for case, _, bench, _, _, range_bit in work if range_bit is None]
    assert len(blocks) == len(crossings.TRANSISTOR_CASES) * len(crossings.BLOCKS)
