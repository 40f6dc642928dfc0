# ==============================================================================
# test_sta_report.py   Worst slack and applied derate from timing reports
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import sta_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def paths(name):
    return sta_report.read_file(case(name))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_paths_of_a_setup_report():
    read = paths("sta_setup_slow.rpt")
    assert [(path["start"], path["end"], path["kind"]) for path in read] == [
        ("decimator.range_q$_DFFE_PN0P_", "range_q", "max"),
        ("sampler.recharge$_DFF_PN0_", "recharge", "max"),
    ]
    assert [path["slack"] for path in read] == [198.16, 48.4507]
    assert read[1]["arrival"] == 151.3493
    assert read[1]["required"] == 199.8
    assert [pin[0] for pin in read[1]["pins"]] == [
        "clk_s", "sampler.recharge$_DFF_PN0_/CLK", "sampler.recharge$_DFF_PN0_/Q", "output30/X", "recharge"]
    assert [pin[2] for pin in read[1]["pins"]] == [0.0164, 0.0, 0.8578, 0.4751, 0.0]


def test_input_delay_is_not_a_pin():
    read = paths("sta_setup_violated.rpt")
    assert [pin[0] for pin in read[0]["pins"]] == ["comp", "input1/X", "sampler.recharge$_DFF_PN0_/D"]
    assert read[0]["slack"] == -0.0312


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("names, kind, worst", [
    (["sta_setup_slow.rpt", "sta_setup_fast.rpt"], "max", 48.4507),
    (["sta_setup_fast.rpt", "sta_setup_slow.rpt"], "max", 48.4507),
    (["sta_setup_slow.rpt", "sta_setup_violated.rpt"], "max", -0.0312),
    (["sta_setup_violated.rpt", "sta_setup_slow.rpt"], "max", -0.0312),
    (["sta_hold_slow.rpt", "sta_hold_fast.rpt"], "min", 0.171),
    (["sta_hold_fast.rpt", "sta_hold_slow.rpt"], "min", 0.171),
    (["sta_hold_slow.rpt"], "min", 0.6504),
], ids=["slow worse", "slow worse, fast first", "violated second", "violated first",
        "fast hold second", "fast hold first", "worst path not first"])
def test_worst_slack_in_either_order(names, kind, worst):
    assert sta_report.worst_slack([paths(name) for name in names], kind) == worst


def test_worst_slack_refuses_the_other_kind():
    with pytest.raises(sta_report.ReportError):
        sta_report.worst_slack([paths("sta_setup_slow.rpt"), paths("sta_hold_fast.rpt")], "max")
    with pytest.raises(sta_report.ReportError):
        sta_report.worst_slack([paths("sta_setup_fast.rpt")], "min")


def test_slack_command_prints_the_worst(capsys):
    assert sta_report.main(["slack", "--kind", "max", case("sta_setup_fast.rpt"), case("sta_setup_slow.rpt")]) == 0
    assert capsys.readouterr().out == "48.451\n"
    assert sta_report.main(["slack", "--kind", "min", case("sta_hold_fast.rpt"), case("sta_hold_slow.rpt")]) == 0
    assert capsys.readouterr().out == "0.171\n"


# ------------------------------------------------------------------------------
# Applied derate
# ------------------------------------------------------------------------------
# The plain setup path sums 1.286 ns and its derated copy 1.3503 ns (x 1.05),
# the plain hold path 1.264 ns and its derated copy 1.2008 ns (x 0.95).
def test_late_derate_of_the_setup_path():
    derate = sta_report.applied_derate(paths("sta_max_derated.rpt"), paths("sta_max_plain.rpt"))
    assert derate == pytest.approx(5.0, abs=1e-9)


def test_early_derate_of_the_hold_path():
    derate = sta_report.applied_derate(paths("sta_min_derated.rpt"), paths("sta_min_plain.rpt"))
    assert derate == pytest.approx(5.0, abs=1e-9)


def test_no_derate_reads_zero():
    assert sta_report.applied_derate(paths("sta_max_plain.rpt"), paths("sta_max_plain.rpt")) == 0.0


def test_swapped_reports_read_a_negative_derate():
    derate = sta_report.applied_derate(paths("sta_max_plain.rpt"), paths("sta_max_derated.rpt"))
    assert derate == pytest.approx(-4.761905, rel=1e-6)


def test_derate_command_prints_the_smallest(capsys):
    arguments = ["derate", case("sta_max_derated.rpt"), case("sta_max_plain.rpt"),
                 case("sta_min_derated.rpt"), case("sta_min_plain.rpt")]
    assert sta_report.main(arguments) == 0
    assert capsys.readouterr().out == "5.00\n"
    arguments[3] = case("sta_min_plain.rpt")
    assert sta_report.main(arguments) == 0
    assert capsys.readouterr().out == "0.00\n"
    assert sta_report.main(["derate"] + arguments[3:] + arguments[1:3]) == 0
    assert capsys.readouterr().out == "0.00\n"


@pytest.mark.parametrize("derated, plain", [
    ("sta_max_derated.rpt", "sta_min_plain.rpt"),
    ("sta_max_derated.rpt", "sta_setup_slow.rpt"),
], ids=["other path", "two paths"])
def test_derate_needs_the_same_single_path(derated, plain):
    with pytest.raises(sta_report.ReportError):
        sta_report.applied_derate(paths(derated), paths(plain))


def test_derate_needs_the_same_pins():
    plain = sta_report.read_paths(text("sta_max_plain.rpt").replace("output30/X", "output31/X"))
    with pytest.raises(sta_report.ReportError):
        sta_report.applied_derate(paths("sta_max_derated.rpt"), plain)


def test_derate_needs_pairs(capsys):
    assert sta_report.main(["derate", case("sta_max_derated.rpt")]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Garbled reports
# ------------------------------------------------------------------------------
REPORT_DAMAGE = {
    "empty":               lambda report: "",
    "no paths found":      lambda report: "No paths found.\n",
    "word in slack":       lambda report: report.replace("48.4507   slack", "48.45o7   slack"),
    "slack off its times": lambda report: report.replace("48.4507   slack", "58.4507   slack"),
    "violated yet met":    lambda report: report.replace("48.4507   slack (MET)", "48.4507   slack (VIOLATED)"),
    "met yet negative":    lambda report: report.replace("48.4507   slack", "-48.4507   slack"),
    "no path type":        lambda report: report.replace("Path Type: max\n\n    Cap", "\n    Cap"),
    "unknown path type":   lambda report: report.replace("Path Type: max", "Path Type: typ"),
    "no arrival":          lambda report: report.replace("151.3493   data arrival time\n\n", "\n"),
    "no slack":            lambda report: report.replace("48.4507   slack (MET)", ""),
    "no column rule":      lambda report: report.replace("-" * 71, ""),
    "text before a path":  lambda report: "Error: sta-0402 unknown pin\n" + report,
}


@pytest.mark.parametrize("damage", sorted(REPORT_DAMAGE))
def test_garbled_report_fails(damage):
    report = text("sta_setup_slow.rpt")
    damaged = REPORT_DAMAGE[damage](report)
    assert damaged != report
    with pytest.raises(sta_report.ReportError):
        sta_report.read_paths(damaged)


def test_truncated_report_fails(capsys):
    assert sta_report.main(["slack", "--kind", "max", case("sta_setup_slow.rpt"),
                            case("sta_setup_truncated.rpt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sta_report: ")


def test_missing_report_fails(tmp_path, capsys):
    assert sta_report.main(["slack", "--kind", "max", str(tmp_path / "none.rpt")]) == 1
    assert capsys.readouterr().out == ""
