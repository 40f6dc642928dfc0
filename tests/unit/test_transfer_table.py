# ==============================================================================
# test_transfer_table.py   Line fit, linearity and reading of the transfer
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import transfer_table  # noqa: E402

SAMPLE = os.path.join(os.path.dirname(__file__), "..", "cases", "transfer_sample.csv")
HEADER = "corner,range,temp_c,leakage_na,code,ideal_code"


def rows_of(corner, name, codes, ideal_per_na=100.0):
    """Rows at 1 to 5 nA with an ideal code of ideal_per_na per nA."""
    return [{"corner": corner, "range": name, "temp_c": 40 + 10 * index, "leakage_na": float(index + 1),
             "code": code, "ideal_code": ideal_per_na * (index + 1)} for index, code in enumerate(codes)]


# ------------------------------------------------------------------------------
# Straight line
# ------------------------------------------------------------------------------
def test_line_through_points_on_a_line():
    slope, offset = transfer_table.straight_line([(1, 10), (2, 13), (3, 16), (4, 19), (5, 22)])
    assert slope == pytest.approx(3.0, rel=1e-12)
    assert offset == pytest.approx(7.0, rel=1e-12)


def test_line_with_one_point_off():
    # 5 above the line at x = 4: the slope gains 5 * 1 / 10 and the mean 1
    slope, offset = transfer_table.straight_line([(1, 10), (2, 13), (3, 16), (4, 24), (5, 22)])
    assert slope == pytest.approx(3.5, rel=1e-12)
    assert offset == pytest.approx(6.5, rel=1e-12)


def test_line_of_a_falling_set():
    slope, offset = transfer_table.straight_line([(0.5, 4.0), (1.5, 2.0), (2.5, 0.0)])
    assert slope == pytest.approx(-2.0, rel=1e-12)
    assert offset == pytest.approx(5.0, rel=1e-12)


def test_line_needs_two_leakages():
    with pytest.raises(transfer_table.TableError):
        transfer_table.straight_line([(2.0, 10), (2.0, 12)])


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
# Codes on 102 x - 1 with x in nA against an ideal of 100 x
ON_LINE = [101, 203, 305, 407, 509]


def test_linearity_of_codes_on_a_line():
    got = transfer_table.linearity(rows_of("typical", "L", ON_LINE), "typical", "L")
    assert got["gain_pct"] == pytest.approx(2.0, rel=1e-9)
    assert got["offset"] == pytest.approx(-1.0, rel=1e-9)
    assert got["inl"] == pytest.approx(0.0, abs=1e-9)
    assert got["worst_pct"] == pytest.approx(1.8, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("error, gain, offset", [(5, 2.5, -1.5), (-5, 1.5, -0.5)], ids=["above", "below"])
def test_inl_of_one_code_off_the_line(reverse, error, gain, offset):
    # departures 0, -0.5, -1, +3.5, -2 codes, or their negatives
    codes = list(ON_LINE)
    codes[3] += error
    rows = rows_of("typical", "H", codes)
    got = transfer_table.linearity(rows[::-1] if reverse else rows, "typical", "H")
    assert got["inl"] == pytest.approx(3.5, rel=1e-9)
    assert got["gain_pct"] == pytest.approx(gain, rel=1e-9)
    assert got["offset"] == pytest.approx(offset, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("codes, worst", [
    ([101, 193, 305, 412, 509], -3.5),
    ([101, 194, 305, 414, 509], 3.5),
], ids=["low code worst", "high code worst"])
def test_worst_error_keeps_its_sign_in_either_order(reverse, codes, worst):
    rows = rows_of("slow", "L", codes)
    got = transfer_table.linearity(rows[::-1] if reverse else rows, "slow", "L")
    assert got["worst_pct"] == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["typical first", "fast first"])
def test_each_corner_and_range_takes_its_own_rows(reverse):
    rows = (rows_of("typical", "L", ON_LINE) + rows_of("fast", "L", [96, 194, 293, 388, 490])
            + rows_of("fast", "H", [110, 212, 314, 416, 518]))
    rows = rows[::-1] if reverse else rows
    typical = transfer_table.linearity(rows, "typical", "L")
    fast = transfer_table.linearity(rows, "fast", "L")
    high = transfer_table.linearity(rows, "fast", "H")
    assert typical["worst_pct"] == pytest.approx(1.8, rel=1e-9)
    assert fast["worst_pct"] == pytest.approx(-4.0, rel=1e-9)
    assert fast["gain_pct"] == pytest.approx(-1.8, rel=1e-9)
    assert high["gain_pct"] == pytest.approx(2.0, rel=1e-9)
    assert high["offset"] == pytest.approx(8.0, rel=1e-9)


def test_gain_does_not_follow_the_order_of_rows():
    # ideal codes rounded to 0.01 as transfer.csv writes them
    rows = rows_of("typical", "L", [21, 79, 300, 1150])
    for row, leakage, ideal in zip(rows, (0.0205, 0.07811, 0.2976, 1.134), (20.6, 78.5, 299.2, 1140.0)):
        row["leakage_na"], row["ideal_code"] = leakage, ideal
    rising = transfer_table.linearity(rows, "typical", "L")["gain_pct"]
    falling = transfer_table.linearity(rows[::-1], "typical", "L")["gain_pct"]
    assert rising == pytest.approx(falling, abs=1e-6)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def write_sample(tmp_path, change=None):
    with open(SAMPLE) as handle:
        lines = handle.read().splitlines()
    if change:
        lines = change(lines)
    path = tmp_path / "transfer.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_sample_reads_in_full(tmp_path):
    rows = transfer_table.read_rows([write_sample(tmp_path)])
    assert len(rows) == 24
    assert rows[3] == {"corner": "typical", "range": "L", "temp_c": 85, "leakage_na": 1.134,
                       "code": 1125, "ideal_code": 1140.0}


def swap_line(number, text):
    return lambda lines: lines[:number] + [text] + lines[number + 1:]


CSV_DAMAGE = {
    "letter in code":     swap_line(4, "typical,L,85,1.134,11x5,1140.0"),
    "fraction in code":   swap_line(4, "typical,L,85,1.134,1125.5,1140.0"),
    "short row":          swap_line(4, "typical,L,85,1.134,1125"),
    "long row":           swap_line(4, "typical,L,85,1.134,1125,1140.0,7"),
    "empty field":        swap_line(4, "typical,L,85,,1125,1140.0"),
    "nan leakage":        swap_line(4, "typical,L,85,nan,1125,1140.0"),
    "infinite ideal":     swap_line(4, "typical,L,85,1.134,1125,inf"),
    "repeated row":       swap_line(4, "typical,L,70,0.2976,295,299.2"),
    "unknown corner":     swap_line(4, "tipical,L,85,1.134,1125,1140.0"),
    "renamed column":     swap_line(0, HEADER.replace("code,", "count,")),
    "header only":        lambda lines: lines[:1],
    "empty file":         lambda lines: [],
    "cut mid-row":        lambda lines: lines[:-1] + [lines[-1][:9]],
}


@pytest.mark.parametrize("damage", sorted(CSV_DAMAGE))
def test_damaged_transfer_fails(tmp_path, damage):
    path = write_sample(tmp_path, CSV_DAMAGE[damage])
    with pytest.raises(transfer_table.TableError):
        transfer_table.read_rows([path])


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(transfer_table.TableError):
        transfer_table.read_rows([str(tmp_path / "none.csv")])
