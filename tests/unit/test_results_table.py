# ==============================================================================
# test_results_table.py   README results tables from a sign-off run
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import results_table  # noqa: E402

CONFIG = """
kind = "analog"
[library]
cells = ["addleak_amp"]
[[bench]]
name = "ac"
deck = "benches/ac.sp"
[[spec]]
name = "gain"
figure = "ac.gain_db"
about = "open-loop gain"
[[spec]]
name = "leak"
figure = "dc.leak_pa"
about = "leakage, hot"
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 60 | 61.234 | dB | slow | 61.234 | 70.1 | met on the schematic |
| leakage, hot | at most 2 | 2.5 | pA | fast | 0.1 | 2.5 | missed on the extracted layout |
"""
VALUES = """row,where,value,unit,netlist
gain,typical,68.02,dB,schematic
gain,slow,61.234,dB,schematic
leak,fast,2.5,pA,extracted
leak,typical,0.3,pA,extracted
"""


def project(tmp_path, table=TABLE):
    os.makedirs(tmp_path / "signoff")
    os.makedirs(tmp_path / "benches")
    (tmp_path / "benches" / "ac.sp").write_text("title\nxdut in out vdd 0 addleak_amp\n.end\n")
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG.replace('kind = "analog"', 'kind = "analog"\n'))
    spec = tmp_path / "build" / "signoff" / "demo" / "spec"
    os.makedirs(spec)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(VALUES)
    return str(tmp_path / "signoff" / "demo.toml")


def test_table_copies_limits_typical_worst_and_status(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROOT", str(tmp_path))
    name, text = results_table.table(project(tmp_path))
    lines = text.splitlines()
    assert name == "demo"
    assert lines[2] == "| gain | at least 60 dB | 68.02 dB | 61.23 dB | slow | met on the schematic | extracted |"
    assert lines[3] == "| leak | at most 2 pA | 0.3 pA | 2.5 pA | fast | missed on the extracted layout | no bench yet |"


def test_table_refuses_rows_out_of_order(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROOT", str(tmp_path))
    swapped = TABLE.splitlines()
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(results_table.TableError):
        results_table.table(project(tmp_path, "\n".join(swapped)))


def test_table_refuses_a_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROOT", str(tmp_path))
    with pytest.raises(results_table.TableError):
        results_table.table(project(tmp_path, TABLE.replace("| slow |", "| slow | extra |")))
