# ==============================================================================
# test_loop_count.py   Known answers for the loop counting script
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import addleak_constants as k  # noqa: E402
import loop_count  # noqa: E402

VDD = 1.8
VREF = 0.70
NAMES = ["time", "v(dout)", "v(xdut.xanalog.node)", "v(xdut.xanalog.vref)"] + loop_count.COUNT_BITS


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def write_run(folder, bits, prefix="loop", step=0.002, droop=0.0008, count=None, vdd=VDD, leakage=1.0):
    """A run whose RECHARGE of cycle c is bits[c], with the node stepping on each pulse."""
    rows = []
    node = VREF
    count = sum(bits[loop_count.window_start(bits):]) if count is None else count
    for cycle, bit in enumerate(bits + [0]):
        edge = k.CYCLE0_S + cycle * k.PERIOD_S
        dout = vdd if bit else 0.0
        for offset in (0.0, k.BEFORE_S, 0.3e-6, k.SAMPLE_S, 1.9e-6):
            if offset == 0.3e-6 and bit:
                node += step
            if offset == 1.9e-6:
                node -= droop
            levels = [vdd if (count >> n) & 1 else 0.0 for n in range(12)]
            rows.append([edge + offset, dout, node, VREF] + levels)
    rows.insert(0, [0.0] + rows[0][1:])
    with open(os.path.join(folder, prefix + "_wave.txt"), "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join("%.9g" % value for value in row) + "\n")
    with open(os.path.join(folder, prefix + "_figures.txt"), "w") as handle:
        handle.write("leakage_na = %g\nvdd = %g\n" % (leakage, vdd))


def pattern(ones, period, cycles=k.CYCLES, head=()):
    body = [int((c + 1) * ones // period - c * ones // period) for c in range(cycles)]
    return (list(head) + body)[:cycles]


def run(folder, *extra, range_bit=0):
    return loop_count.main(["--dir", str(folder), "--range", str(range_bit)] + list(extra))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_count_and_estimate(tmp_path, capsys):
    bits = pattern(2, 5, head=[0])
    write_run(tmp_path, bits, leakage=1.0)
    assert run(tmp_path) == 0
    got = figures(capsys)
    start = loop_count.window_start(bits)
    count = sum(bits[start:])
    window = k.CYCLES - start
    estimate = count * k.Q_NOM_FC[0] * 1e-15 * k.F_CLK_HZ / window * 1e9
    assert got["count"] == count
    assert got["window_cycles"] == window
    assert got["estimate_na"] == pytest.approx(estimate, rel=1e-5)
    assert got["error_pct"] == pytest.approx(100 * (estimate - 1.0), abs=1e-3)
    assert got["decimator_difference"] == 0


def test_range_picks_its_packet(tmp_path, capsys):
    write_run(tmp_path, pattern(1, 2, head=[0]), leakage=20.0)
    assert run(tmp_path, range_bit=1) == 0
    high = figures(capsys)["estimate_na"]
    assert run(tmp_path, range_bit=0) == 0
    low = figures(capsys)["estimate_na"]
    assert high / low == pytest.approx(k.Q_NOM_FC[1] / k.Q_NOM_FC[0], rel=1e-6)


def test_window_skips_pulses_held_from_reset(tmp_path, capsys):
    # RECHARGE high for the first 8 cycles: the window opens after the first gap
    bits = [1] * 8 + [0] + pattern(2, 5)
    bits = bits[:k.CYCLES]
    write_run(tmp_path, bits)
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["window_cycles"] == k.CYCLES - 9 - bits[9:].index(1)
    assert got["count"] == sum(bits[9 + bits[9:].index(1):])


def test_inverted_dout_changes_the_count(tmp_path, capsys):
    bits = pattern(2, 5, head=[0])
    write_run(tmp_path, bits)
    assert run(tmp_path) == 0
    straight = figures(capsys)["count"]
    write_run(tmp_path, [1 - bit for bit in bits])
    assert run(tmp_path) == 0
    assert figures(capsys)["count"] != straight


def test_decimator_difference_is_signed(tmp_path, capsys):
    bits = pattern(2, 5, head=[0])
    count = sum(bits[loop_count.window_start(bits):])
    write_run(tmp_path, bits, count=count + 3)
    assert run(tmp_path) == 0
    assert figures(capsys)["decimator_difference"] == 3


def test_threshold_sits_between_fired_and_idle_levels(tmp_path, capsys):
    write_run(tmp_path, pattern(2, 5, head=[0]), step=0.002, droop=0.0008)
    assert run(tmp_path) == 0
    threshold = figures(capsys)["threshold_mv"]
    assert -2.0 < threshold < 2.0


# ------------------------------------------------------------------------------
# Supply shift
# ------------------------------------------------------------------------------
def test_supply_shift_both_orders(tmp_path, capsys):
    write_run(tmp_path, pattern(40, 100, head=[0]), prefix="supply_low", step=0.002, droop=0.0008)
    write_run(tmp_path, pattern(44, 100, head=[0]), prefix="supply_high", step=0.002, droop=0.00088)
    assert run(tmp_path, "--supply") == 0
    up = figures(capsys)["shift_pct"]
    os.rename(tmp_path / "supply_low_wave.txt", tmp_path / "swap.txt")
    os.rename(tmp_path / "supply_high_wave.txt", tmp_path / "supply_low_wave.txt")
    os.rename(tmp_path / "swap.txt", tmp_path / "supply_high_wave.txt")
    assert run(tmp_path, "--supply") == 0
    down = figures(capsys)["shift_pct"]
    assert 5 < up < 15
    assert -15 < down < -5


def test_supply_correction_removes_node_change():
    # equal leakage, but the node ends one step higher in the high run
    rises, droops = [2.0e-3] * 40, [-0.8e-3] * 140
    low = (40, 0.0, rises, droops)
    high = (41, 2.8e-3, [2.0e-3] * 41, [-0.8e-3] * 139)
    assert loop_count.supply_shift(low, high) == pytest.approx(0.0, abs=1e-9)


def test_supply_shift_without_pulses_is_the_droop_ratio_in_both_orders():
    low = (0, -2.0e-3, [], [-11e-6] * 180)
    high = (0, -2.1e-3, [], [-11.5e-6] * 180)
    assert loop_count.supply_shift(low, high) == pytest.approx(5.0, rel=1e-9)
    assert loop_count.supply_shift(high, low) == pytest.approx(100 * (2.0 / 2.1 - 1), rel=1e-9)


def test_supply_shift_takes_the_step_from_the_run_with_a_pulse():
    # one pulse of 2.2 mV less the droop in the low run; none in the high run
    low = (1, -0.4e-3, [2.2e-3], [-15e-6] * 179)
    high = (0, -2.9e-3, [], [-16e-6] * 180)
    step = 2.2e-3 + 15e-6
    want = 100 * ((2.9e-3 / step) / (1 + 0.4e-3 / step) - 1)
    assert loop_count.supply_shift(low, high) == pytest.approx(want, rel=1e-9)


def test_supply_shift_needs_idle_cycles_and_leakage():
    with pytest.raises(loop_count.WaveError):
        loop_count.supply_shift((5, 0.0, [2e-3] * 5, []), (5, 0.0, [2e-3] * 5, [-1e-3]))
    with pytest.raises(loop_count.WaveError):
        loop_count.supply_shift((0, 1e-3, [], [1e-6] * 10), (0, -1e-3, [], [-1e-6] * 10))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_wave_fails(tmp_path):
    assert run(tmp_path) == 1


@pytest.mark.parametrize("line, damage", [
    (40, lambda text: text.replace(text.split()[2], "nonsense")),
    (40, lambda text: " ".join(text.split()[:-1])),
    (0, lambda text: text.replace("v(n11)", "v(other)")),
], ids=["garbled value", "short line", "missing column"])
def test_damaged_wave_fails(tmp_path, line, damage):
    write_run(tmp_path, pattern(2, 5, head=[0]))
    path = tmp_path / "loop_wave.txt"
    lines = path.read_text().splitlines()
    lines[line] = damage(lines[line])
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path) == 1


def test_half_level_dout_fails(tmp_path):
    write_run(tmp_path, pattern(2, 5, head=[0]), vdd=1.8)
    path = tmp_path / "loop_figures.txt"
    path.write_text("leakage_na = 1\nvdd = 3.6\n")
    assert run(tmp_path) == 1


def test_no_window_fails(tmp_path):
    write_run(tmp_path, pattern(2, 5, head=[0]))
    path = tmp_path / "loop_wave.txt"
    text = path.read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    for row in rows:
        row[1] = "1.8"
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert run(tmp_path) == 1


def test_missing_range_fails(tmp_path, monkeypatch):
    write_run(tmp_path, pattern(2, 5, head=[0]))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    assert loop_count.main(["--dir", str(tmp_path)]) == 1
    assert loop_count.main(["--dir", str(tmp_path), "--range", "2"]) == 1


# ------------------------------------------------------------------------------
# Kickback figures
# ------------------------------------------------------------------------------
def edge_wave(bits, bumps=None, vref_steps=None, droop_per_s=400.0):
    """Node on a straight droop with bumps (cycle: volts at 0.5 us after the
    rise) and V_REF with steps (cycle: volts, from 100 ns before the rise to
    50 ns after it)."""
    bumps = bumps or {}
    vref_steps = vref_steps or {}
    time, node, vref = [], [], []
    step = 0.02e-6
    end = k.CYCLE0_S + (len(bits) + 1) * k.PERIOD_S
    count = int(end / step) + 1
    for index in range(count):
        t = index * step
        cycle = int((t - k.CYCLE0_S) // k.PERIOD_S)
        offset = t - k.CYCLE0_S - cycle * k.PERIOD_S
        level = VREF - droop_per_s * t
        if cycle in bumps and abs(offset - 0.5e-6) < 0.5 * step:
            level += bumps[cycle]
        time.append(t)
        node.append(level)
        if offset > k.PERIOD_S - 0.1e-6:
            vref.append(VREF + vref_steps.get(cycle + 1, 0.0))
        elif offset < 0.05e-6:
            vref.append(VREF + vref_steps.get(cycle, 0.0))
        else:
            vref.append(VREF)
    columns = {"time": time, loop_count.NODE: node, loop_count.VREF: vref}
    return columns, "time"


def test_edge_departure_finds_the_largest_bump_in_either_order():
    bits = [0, 1] * (k.CYCLES // 2)
    for bumps in ({4: 0.3e-3, 10: 0.7e-3}, {4: 0.7e-3, 10: 0.3e-3}):
        columns, scale = edge_wave(bits, bumps=bumps)
        assert loop_count.edge_departure(columns, scale, bits, 2) == pytest.approx(0.7e-3, rel=1e-3)


def test_edge_departure_ignores_cycles_with_a_share():
    bits = [0, 1] * (k.CYCLES // 2)
    columns, scale = edge_wave(bits, bumps={5: 2e-3, 8: 0.2e-3})
    assert loop_count.edge_departure(columns, scale, bits, 2) == pytest.approx(0.2e-3, rel=1e-3)


def test_edge_departure_of_a_clean_droop_is_zero():
    bits = [0, 1] * (k.CYCLES // 2)
    columns, scale = edge_wave(bits)
    assert loop_count.edge_departure(columns, scale, bits, 2) < 1e-9


def test_edge_departure_needs_a_cycle_without_a_share():
    bits = [1] * k.CYCLES
    columns, scale = edge_wave(bits)
    with pytest.raises(loop_count.WaveError):
        loop_count.edge_departure(columns, scale, bits, 2)


def test_vref_before_rise_finds_the_largest_move_in_either_order():
    bits = [0, 1] * (k.CYCLES // 2)
    for steps in ({20: 50e-6, 30: -150e-6}, {20: -150e-6, 30: 50e-6}):
        columns, scale = edge_wave(bits, vref_steps=steps)
        assert loop_count.vref_before_rise(columns, scale, 2) == pytest.approx(150e-6, rel=1e-3)


def test_vref_before_rise_skips_cycles_before_the_window():
    bits = [0, 1] * (k.CYCLES // 2)
    columns, scale = edge_wave(bits, vref_steps={3: 1e-3, 40: 20e-6})
    assert loop_count.vref_before_rise(columns, scale, 10) == pytest.approx(20e-6, rel=1e-3)
