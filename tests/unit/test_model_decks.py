# ==============================================================================
# test_model_decks.py   Where the model bench puts a deck's parameters
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import model_bench  # noqa: E402

HEADER = ".temp 85\n.param vdd=1.8\n.param range=0\n"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A Corner on a made-up header and netlist, with decks read from
    tmp_path/benches."""
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(".subckt addleak_ladder VRI VPRE VREF VRST RST VSS\n.ends\n")
    (tmp_path / "benches").mkdir()
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, str(tmp_path / value))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VRI", "1.5")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    return model_bench.Corner(str(tmp_path / "runs"))


def deck_text(corner, tmp_path, body, **params):
    (tmp_path / "benches" / "bench.sp").write_text("title\n" + body)
    run = corner.deck("one", "bench.sp", params=params)
    return open(os.path.join(run, "run.sp")).read()


def test_a_parameter_the_deck_sets_is_set_in_the_deck(corner, tmp_path):
    text = deck_text(corner, tmp_path, ".param searches = 3\n.end\n", searches=1)
    assert ".param searches = 1\n" in text
    assert "searches = 3" not in text
    assert "searches=1" not in text


def test_a_parameter_signoff_sets_is_replaced_in_the_header(corner, tmp_path):
    text = deck_text(corner, tmp_path, ".end\n", range=1)
    assert ".param range=1\n" in text
    assert "range=0" not in text


def test_a_new_parameter_goes_into_the_header(corner, tmp_path):
    text = deck_text(corner, tmp_path, ".end\n", cycles=100)
    assert text.index(".param cycles=100") < text.index(".include")


def test_a_deck_that_sets_a_parameter_twice_is_refused(corner, tmp_path):
    with pytest.raises(model_bench.BenchError):
        deck_text(corner, tmp_path, ".param searches = 3\n.param searches = 2\n.end\n", searches=1)


def test_the_unused_h_group_follows_the_nominal_packets(monkeypatch):
    monkeypatch.setattr(model_bench.k, "Q_NOM_FC", {0: 10.0, 1: 100.0})
    assert model_bench.unused_h_group(12e-15) * 1e15 == pytest.approx(120.0, rel=1e-12)


def loop_case(tmp_path, finished):
    case = tmp_path / "spec" / "loop" / "typical_range_0.0_temp_85.0"
    case.mkdir(parents=True)
    if finished:
        (case / "loop_finished.txt").write_text("read\n")
    return str(tmp_path / "spec" / "model" / "typical_range_0.0_temp_85.0")


def test_a_finished_loop_run_of_the_same_case_is_read(tmp_path):
    folder = loop_case(tmp_path, finished=True)
    assert model_bench.loop_bench_run(folder) == str(tmp_path / "spec" / "loop" / "typical_range_0.0_temp_85.0")


def test_an_unfinished_loop_run_is_not_read(tmp_path):
    assert model_bench.loop_bench_run(loop_case(tmp_path, finished=False)) is None


def test_a_loop_run_of_another_case_is_not_read(tmp_path):
    loop_case(tmp_path, finished=True)
    other = str(tmp_path / "spec" / "model" / "typical_range_1.0_temp_125.0")
    assert model_bench.loop_bench_run(other) is None
