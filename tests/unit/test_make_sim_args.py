# ==============================================================================
# test_make_sim_args.py   make sim refuses bad settings and changes nothing
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sim_args  # noqa: E402


def tree(folder):
    found = []
    for base, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(base, name)
            found.append((path, os.path.getmtime(path)))
    return sorted(found)


@pytest.mark.parametrize("setting, words", [
    ("CORNER=nokit", ["CORNER", "typical", "slow", "fast"]),
    ("RANGE=M", ["RANGE", "L", "H"]),
    ("TEMP=30", ["TEMP", "40 to 125"]),
    ("TEMP=126", ["TEMP", "40 to 125"]),
    ("TEMP=hot", ["TEMP", "40 to 125"]),
])
def test_bad_setting_stops_and_changes_nothing(setting, words):
    before = tree(os.path.join(ROOT, "build"))
    result = subprocess.run(["make", "-s", "-C", ROOT, "sim", setting], capture_output=True, text=True)
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr
    assert tree(os.path.join(ROOT, "build")) == before


def test_settings_map_to_signoff_options():
    assert sim_args.options("ss", "125", "H") == "--corner slow --at temp=125 --at range=1"
    assert sim_args.options("typical", "40", "L") == "--corner typical --at temp=40 --at range=0"
    assert sim_args.options("ff", "85.5", "L") == "--corner fast --at temp=85.5 --at range=0"


def test_model_case_is_the_whole_window_at_the_upper_temperature():
    assert sim_args.model_options("ss", "H") == "--corner slow --at temp=125 --at range=1 --at cycles=200"
    assert sim_args.model_options("typical", "L") == "--corner typical --at temp=85 --at range=0 --at cycles=200"
    with pytest.raises(ValueError):
        sim_args.model_options("typical", "M")
