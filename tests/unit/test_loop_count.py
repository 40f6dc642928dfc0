# ==============================================================================
# test_loop_count.py   Known answers for the loop counting script
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import loop_count  # noqa: E402

VDD        = 1.8
VREF       = 0.55
FIRST_EDGE = 6e-6      # first CLK rise after RST_N is released
PERIOD     = 2e-6
RECHARGE_S = 0.2e-6    # DOUT changes this long after the rise
SHARE_S    = 0.3e-6    # and the share steps the node this long after it
NODE       = "v(xdut.xanalog.node)"
REFERENCE  = "v(xdut.xanalog.vref)"
NAMES      = ["time", "v(dout)", NODE, REFERENCE] + ["v(n%d)" % bit for bit in range(12)]


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def write_run(folder, bits, prefix="loop", rise=2e-3, droop=0.8e-3, start_level=1e-3,
              decimator=0, leakage=1.0, vdd=VDD, kicks=None):
    """A run whose RECHARGE of cycle c is bits[c]. The node sits at V_REF plus
    start_level until the first rise, then droops by droop per cycle and
    steps up by rise at the share of every cycle with RECHARGE. A kick of
    cycle c lifts V_REF by that many volts from 0.39 us to 0.21 us before
    the rise of cycle c, then ramps back by 0.01 us before the rise. The
    decimator's count lines hold decimator throughout."""
    assert len(bits) == 200
    kicks = kicks or {}
    count_levels = [vdd if (decimator >> bit) & 1 else 0.0 for bit in range(12)]
    shares = [0]

    def node(time):
        spent = max(0.0, time - FIRST_EDGE) / PERIOD
        return VREF + start_level - droop * spent + rise * shares[0]

    rows = []

    def add(time, dout, reference=VREF):
        rows.append([time, dout, node(time), reference] + count_levels)

    add(0.0, 0.0)
    previous = 0
    for cycle, bit in enumerate(list(bits) + [0, 0]):
        edge = FIRST_EDGE + cycle * PERIOD
        level = vdd if previous else 0.0
        if cycle in kicks:
            add(edge - 0.4e-6, level)
            add(edge - 0.39e-6, level, VREF + kicks[cycle])
            add(edge - 0.21e-6, level, VREF + kicks[cycle])
        add(edge - 0.01e-6, level)
        add(edge, level)
        add(edge + RECHARGE_S, level)
        add(edge + RECHARGE_S + 0.01e-6, vdd if bit else 0.0)
        add(edge + SHARE_S, vdd if bit else 0.0)
        shares[0] += bit
        add(edge + SHARE_S + 0.01e-6, vdd if bit else 0.0)
        previous = bit

    with open(os.path.join(folder, prefix + "_wave.txt"), "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in rows:
            handle.write(" ".join("%.12g" % value for value in row) + "\n")
    with open(os.path.join(folder, prefix + "_figures.txt"), "w") as handle:
        handle.write("leakage_na = %g\nvdd = %g\n" % (leakage, vdd))


# RECHARGE high for the first 8 cycles after release, three cycles without,
# then one pulse in four from cycle 11: 48 pulses over cycles 11 to 199
HELD = [1] * 8 + [0] * 3 + [1, 0, 0, 0] * 47 + [1]

# One idle cycle, then two pulses in five from cycle 1: 80 pulses over cycles
# 1 to 199, and the node returns to its level every five cycles
BALANCED = [0] + [1, 0, 1, 0, 0] * 39 + [1, 0, 1, 0]


@pytest.fixture(autouse=True)
def round_packets(monkeypatch):
    """Round packets of 10 fC (L) and 100 fC (H), so that each estimate can
    be worked by hand."""
    monkeypatch.setattr(loop_count.k, "Q_NOM_FC", {0: 10.0, 1: 100.0})


def run(folder, *extra, range_bit=0):
    return loop_count.main(["--dir", str(folder), "--range", str(range_bit)] + list(extra))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def loop_figures(folder):
    return loop_count.loop_figures(os.path.join(folder, "loop_wave.txt"),
                                   os.path.join(folder, "loop_figures.txt"), 0)


# ------------------------------------------------------------------------------
# Window and count
# ------------------------------------------------------------------------------
def test_window_opens_after_the_pulses_held_from_reset(tmp_path, capsys):
    write_run(tmp_path, HELD, leakage=1.25, decimator=48)
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["count"] == 48
    assert got["window_cycles"] == 189
    assert got["estimate_na"] == pytest.approx(1.269841, rel=1e-6)
    assert got["error_pct"] == pytest.approx(1.587302, rel=1e-5)
    assert got["decimator_count"] == 48
    assert got["decimator_difference"] == 0
    assert os.path.isfile(tmp_path / loop_count.FINISHED)


def test_window_opens_on_the_second_cycle(tmp_path, capsys):
    write_run(tmp_path, BALANCED, leakage=2.0, decimator=80)
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["count"] == 80
    assert got["window_cycles"] == 199
    assert got["estimate_na"] == pytest.approx(2.010050, rel=1e-6)
    assert got["error_pct"] == pytest.approx(0.502513, rel=1e-5)


def test_window_start_of_known_patterns():
    assert loop_count.window_start(HELD) == 11
    assert loop_count.window_start(BALANCED) == 1
    assert loop_count.window_start([1, 1, 0, 0, 1, 0]) == 4
    assert loop_count.window_start([0, 0, 0, 1, 1, 0]) == 3


@pytest.mark.parametrize("bits", [[1] * 200, [0] * 200, [1] * 199 + [0]],
                         ids=["always", "never", "falls once"])
def test_no_window_fails(tmp_path, bits):
    write_run(tmp_path, bits)
    with pytest.raises(loop_count.WaveError):
        loop_figures(tmp_path)
    assert run(tmp_path) == 1


def test_range_h_takes_its_own_packet(tmp_path, capsys):
    write_run(tmp_path, HELD, leakage=12.5)
    assert run(tmp_path, range_bit=1) == 0
    got = figures(capsys)
    assert got["estimate_na"] == pytest.approx(12.69841, rel=1e-6)
    assert got["error_pct"] == pytest.approx(1.587302, rel=1e-5)


def test_inverted_dout_gives_the_inverted_count(tmp_path, capsys):
    write_run(tmp_path, [1 - bit for bit in BALANCED])
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["count"] == 119
    assert got["window_cycles"] == 198


@pytest.mark.parametrize("decimator, difference", [(51, 3), (45, -3)])
def test_decimator_difference_is_signed(tmp_path, capsys, decimator, difference):
    write_run(tmp_path, HELD, decimator=decimator)
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["decimator_count"] == decimator
    assert got["decimator_difference"] == difference


# ------------------------------------------------------------------------------
# Node terms
# ------------------------------------------------------------------------------
# Just before the rise of cycle c the node sits at
# start_level - droop (c - 0.005) + rise (pulses before c).
def test_threshold_sits_between_fired_and_idle_levels(tmp_path, capsys):
    # fired cycles at start_level - 0.796 and - 0.396 mV, idle ones at
    # + 0.004, + 0.404 and + 0.804 mV
    write_run(tmp_path, BALANCED, start_level=1e-3)
    assert run(tmp_path) == 0
    assert figures(capsys)["threshold_mv"] == pytest.approx(0.804, abs=1e-6)


def test_threshold_follows_the_node_below_vref(tmp_path, capsys):
    write_run(tmp_path, BALANCED, start_level=-2e-3)
    assert run(tmp_path) == 0
    assert figures(capsys)["threshold_mv"] == pytest.approx(-2.196, abs=1e-6)


def test_step_and_corrected_count(tmp_path):
    # the node falls 151.2 mV and rises 96 mV over the 189 cycles
    write_run(tmp_path, HELD)
    got = loop_figures(tmp_path)
    assert got["window_start"] == 11
    assert got["step_mv"] == pytest.approx(2.0, rel=1e-9)
    assert got["corrected_count"] == pytest.approx(75.6, rel=1e-9)


def test_corrected_count_of_a_balanced_run(tmp_path):
    write_run(tmp_path, BALANCED, rise=2.5e-3, droop=1e-3)
    got = loop_figures(tmp_path)
    assert got["step_mv"] == pytest.approx(2.5, rel=1e-9)
    assert got["corrected_count"] == pytest.approx(79.6, rel=1e-9)


def test_clean_run_has_no_edge_or_reference_move(tmp_path, capsys):
    write_run(tmp_path, HELD)
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["node_edge_mv"] == pytest.approx(0.0, abs=1e-9)
    assert got["vref_rise_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kicks", [{30: 36e-6, 90: -52e-6}, {30: -52e-6, 90: 36e-6}],
                         ids=["larger second", "larger first"])
def test_vref_rise_takes_the_largest_kick_in_either_order(tmp_path, capsys, kicks):
    write_run(tmp_path, HELD, kicks=kicks)
    assert run(tmp_path) == 0
    assert figures(capsys)["vref_rise_uv"] == pytest.approx(52.0, rel=1e-6)


# The rise of cycle 11 opens the window, and the rises of cycles 12 to 200
# end its cycles
@pytest.mark.parametrize("kicks, worst", [
    ({11: 500e-6, 60: 20e-6}, 20.0),
    ({12: 45e-6, 100: 10e-6}, 45.0),
    ({100: 10e-6, 200: 40e-6}, 40.0),
], ids=["opening rise", "first cycle", "last cycle"])
def test_vref_rise_covers_the_window_only(tmp_path, capsys, kicks, worst):
    write_run(tmp_path, HELD, kicks=kicks)
    assert run(tmp_path) == 0
    assert figures(capsys)["vref_rise_uv"] == pytest.approx(worst, rel=1e-6)


def test_node_change_over_the_window(tmp_path):
    # 151.2 mV of droop against 48 shares of 2 mV
    write_run(tmp_path, HELD)
    assert loop_figures(tmp_path)["node_change_mv"] == pytest.approx(-55.2, rel=1e-9)


def short_window(folder, cycles):
    return loop_count.window_figures(os.path.join(folder, "loop_wave.txt"),
                                     os.path.join(folder, "loop_figures.txt"), cycles)


def test_short_window_counts_and_corrects(tmp_path):
    # cycles 11 to 50: pulses at 11, 15, ..., 47 are 10; the node moves
    # 10 x 2 mV - 40 x 0.8 mV = -12 mV, so 10 + 12 / 2 = 16 corrected
    write_run(tmp_path, HELD)
    got = short_window(tmp_path, 51)
    assert got["window_start"] == 11
    assert got["window_cycles"] == 40
    assert got["count"] == 10
    assert got["step_mv"] == pytest.approx(2.0, rel=1e-9)
    assert got["node_change_mv"] == pytest.approx(-12.0, rel=1e-9)
    assert got["corrected_count"] == pytest.approx(16.0, rel=1e-9)


def test_short_window_needs_the_supply(tmp_path):
    write_run(tmp_path, HELD)
    with open(os.path.join(tmp_path, "loop_figures.txt"), "w") as handle:
        handle.write("leakage_na = 1\n")
    with pytest.raises(loop_count.WaveError):
        short_window(tmp_path, 51)


def test_corrected_count_refuses_a_step_that_is_not_a_rise():
    assert loop_count.corrected_count(12, 3e-3, 2e-3) == pytest.approx(10.5, abs=1e-12)
    with pytest.raises(loop_count.WaveError):
        loop_count.corrected_count(12, 3e-3, 0.0)
    with pytest.raises(loop_count.WaveError):
        loop_count.pulse_step([-1e-3], [-0.5e-3])


# ------------------------------------------------------------------------------
# Supply shift
# ------------------------------------------------------------------------------
# Two patterns, of density 2/5 and 1/3, each cycle drooping 0.7 mV (low
# supply) or 0.735 mV (high) and each pulse adding 2 mV.
LOW_BITS = [1, 0, 1, 0, 0] * 40
HIGH_BITS = [1, 0, 0] * 66 + [1, 0]


def write_supply(folder, low, high):
    for side, (bits, rise, droop, vdd) in (("low", low), ("high", high)):
        write_run(folder, bits, prefix="supply_" + side, rise=rise, droop=droop, vdd=vdd)


# Cycles 10 to 49 hold 16 pulses of the low pattern (node +4 mV, density
# 16 - 4 / 2 = 14) and 13 of the high one (node -3.4 mV, density 14.7).
def test_supply_shift_known_answer(tmp_path, capsys):
    write_supply(tmp_path, (LOW_BITS, 2e-3, 0.7e-3, 1.62), (HIGH_BITS, 2e-3, 0.735e-3, 1.98))
    assert run(tmp_path, "--supply") == 0
    got = figures(capsys)
    assert got["count_low"] == 16
    assert got["count_high"] == 13
    assert got["shift_pct"] == pytest.approx(5.0, rel=1e-6)


def test_supply_shift_swapped_runs(tmp_path, capsys):
    write_supply(tmp_path, (HIGH_BITS, 2e-3, 0.735e-3, 1.62), (LOW_BITS, 2e-3, 0.7e-3, 1.98))
    assert run(tmp_path, "--supply") == 0
    got = figures(capsys)
    assert got["count_low"] == 13
    assert got["count_high"] == 16
    assert got["shift_pct"] == pytest.approx(-4.761905, rel=1e-5)


def test_supply_shift_averages_the_step_of_both_runs(tmp_path, capsys):
    # step 2.1 mV: densities 16 - 4 / 2.1 and 13 + 0.8 / 2.1
    write_supply(tmp_path, (LOW_BITS, 2e-3, 0.7e-3, 1.62), (HIGH_BITS, 2.2e-3, 0.735e-3, 1.98))
    assert run(tmp_path, "--supply") == 0
    assert figures(capsys)["shift_pct"] == pytest.approx(-5.067568, rel=1e-6)


def test_supply_correction_removes_node_change():
    # equal leakage, but the node ends one step higher in the high run
    low = (40, 0.0, [2.0e-3] * 40, [-0.8e-3] * 140)
    high = (41, 2.8e-3, [2.0e-3] * 41, [-0.8e-3] * 139)
    assert loop_count.supply_shift(low, high) == pytest.approx(0.0, abs=1e-9)


def test_supply_shift_without_pulses_is_the_droop_ratio_in_both_orders():
    low = (0, -2.0e-3, [], [-11e-6] * 180)
    high = (0, -2.1e-3, [], [-11.5e-6] * 180)
    assert loop_count.supply_shift(low, high) == pytest.approx(5.0, rel=1e-9)
    assert loop_count.supply_shift(high, low) == pytest.approx(-4.761905, rel=1e-5)


def test_supply_shift_takes_the_step_from_the_run_with_a_pulse():
    # a step of 2.215 mV: densities 1 + 0.4 / 2.215 and 2.9 / 2.215
    low = (1, -0.4e-3, [2.2e-3], [-15e-6] * 179)
    high = (0, -2.9e-3, [], [-16e-6] * 180)
    assert loop_count.supply_shift(low, high) == pytest.approx(10.89866, rel=1e-6)


def test_supply_shift_needs_idle_cycles_and_leakage():
    with pytest.raises(loop_count.WaveError):
        loop_count.supply_shift((5, 0.0, [2e-3] * 5, []), (5, 0.0, [2e-3] * 5, [-1e-3]))
    with pytest.raises(loop_count.WaveError):
        loop_count.supply_shift((0, 1e-3, [], [1e-6] * 10), (0, -1e-3, [], [-1e-6] * 10))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def damage_wave(folder, change, prefix="loop"):
    path = os.path.join(folder, prefix + "_wave.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(change(lines)) + "\n")


def replace_field(lines, number, column, text):
    fields = lines[number].split()
    fields[column] = text
    return lines[:number] + [" ".join(fields)] + lines[number + 1:]


WAVE_DAMAGE = {
    "empty file":       lambda lines: [],
    "header only":      lambda lines: lines[:1],
    "truncated file":   lambda lines: lines[:len(lines) // 2],
    "line cut short":   lambda lines: lines[:-1] + [lines[-1][:20]],
    "non-numeric":      lambda lines: replace_field(lines, 40, 2, "0.55x"),
    "nan in dout":      lambda lines: replace_field(lines, 40, 1, "nan"),
    "inf on the node":  lambda lines: replace_field(lines, 40, 2, "inf"),
    "no dout":          lambda lines: [lines[0].replace("v(dout)", "v(other)")] + lines[1:],
    "no node":          lambda lines: [lines[0].replace(NODE, "v(other)")] + lines[1:],
    "no vref":          lambda lines: [lines[0].replace(REFERENCE, "v(other)")] + lines[1:],
    "no count bit":     lambda lines: [lines[0].replace("v(n11)", "v(other)")] + lines[1:],
    "repeated column":  lambda lines: [lines[0] + " v(dout)"] + [line + " 0" for line in lines[1:]],
    "time runs back":   lambda lines: lines[:30] + [lines[31], lines[30]] + lines[32:],
}


@pytest.mark.parametrize("damage", sorted(WAVE_DAMAGE))
def test_damaged_wave_fails(tmp_path, capsys, damage):
    write_run(tmp_path, HELD)
    damage_wave(tmp_path, WAVE_DAMAGE[damage])
    with pytest.raises(loop_count.WaveError):
        loop_figures(tmp_path)
    assert run(tmp_path) == 1
    assert not os.path.exists(tmp_path / loop_count.FINISHED)
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("loop_count: ")


@pytest.mark.parametrize("text", [
    "",
    "leakage_na = 1\n",
    "vdd = 1.8\n",
    "leakage_na = one\nvdd = 1.8\n",
    "leakage_na = 1\nvdd\n",
    "leakage_na = nan\nvdd = 1.8\n",
    "leakage_na = 1\nvdd = 0\n",
    "leakage_na = -1\nvdd = 1.8\n",
], ids=["empty", "no vdd", "no leakage", "word", "no value", "nan", "zero supply", "negative leakage"])
def test_damaged_figures_fail(tmp_path, capsys, text):
    write_run(tmp_path, HELD)
    (tmp_path / "loop_figures.txt").write_text(text)
    with pytest.raises(loop_count.WaveError):
        loop_figures(tmp_path)
    assert run(tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_half_level_dout_fails(tmp_path):
    write_run(tmp_path, HELD, vdd=1.8)
    (tmp_path / "loop_figures.txt").write_text("leakage_na = 1\nvdd = 3.6\n")
    assert run(tmp_path) == 1


def test_missing_files_fail(tmp_path):
    assert run(tmp_path) == 1
    write_run(tmp_path, HELD)
    os.remove(tmp_path / "loop_figures.txt")
    assert run(tmp_path) == 1


def test_damaged_supply_run_fails(tmp_path, capsys):
    write_supply(tmp_path, (LOW_BITS, 2e-3, 0.7e-3, 1.62), (HIGH_BITS, 2e-3, 0.735e-3, 1.98))
    # the supply window ends at cycle 80, so the wave is cut at cycle 40
    damage_wave(tmp_path, lambda lines: lines[:len(lines) // 5], prefix="supply_high")
    assert run(tmp_path, "--supply") == 1
    assert capsys.readouterr().out == ""


def test_missing_range_fails(tmp_path, monkeypatch):
    write_run(tmp_path, HELD)
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    assert loop_count.main(["--dir", str(tmp_path)]) == 1
    assert loop_count.main(["--dir", str(tmp_path), "--range", "2"]) == 1


# ------------------------------------------------------------------------------
# Node edges
# ------------------------------------------------------------------------------
def edge_wave(bits, bumps=None, droop_per_s=400.0):
    """Node on a straight droop with bumps (cycle: volts at 0.5 us after the
    rise), sampled every 20 ns."""
    bumps = bumps or {}
    time, node = [], []
    step = 0.02e-6
    end = FIRST_EDGE + (len(bits) + 1) * PERIOD
    for index in range(int(end / step) + 1):
        now = index * step
        cycle = int((now - FIRST_EDGE) // PERIOD)
        offset = now - FIRST_EDGE - cycle * PERIOD
        level = VREF - droop_per_s * now
        if cycle in bumps and abs(offset - 0.5e-6) < 0.5 * step:
            level += bumps[cycle]
        time.append(now)
        node.append(level)
    return {"time": time, NODE: node}, "time"


ALTERNATE = [0, 1] * 100


@pytest.mark.parametrize("bumps", [{4: 0.3e-3, 10: 0.7e-3}, {4: 0.7e-3, 10: 0.3e-3},
                                   {4: 0.3e-3, 10: -0.7e-3}, {4: -0.7e-3, 10: 0.3e-3}],
                         ids=["larger second", "larger first", "dip second", "dip first"])
def test_edge_departure_takes_the_largest_bump_in_either_order(bumps):
    columns, scale = edge_wave(ALTERNATE, bumps=bumps)
    assert loop_count.edge_departure(columns, scale, ALTERNATE, 2) == pytest.approx(0.7e-3, rel=1e-6)


def test_edge_departure_ignores_cycles_with_a_share():
    columns, scale = edge_wave(ALTERNATE, bumps={5: 2e-3, 8: 0.2e-3})
    assert loop_count.edge_departure(columns, scale, ALTERNATE, 2) == pytest.approx(0.2e-3, rel=1e-6)


def test_edge_departure_ignores_cycles_before_the_window():
    columns, scale = edge_wave(ALTERNATE, bumps={2: 2e-3, 8: 0.2e-3})
    assert loop_count.edge_departure(columns, scale, ALTERNATE, 3) == pytest.approx(0.2e-3, rel=1e-6)
    assert loop_count.edge_departure(columns, scale, ALTERNATE, 2) == pytest.approx(2e-3, rel=1e-6)


def test_edge_departure_of_a_clean_droop_is_zero():
    columns, scale = edge_wave(ALTERNATE)
    assert loop_count.edge_departure(columns, scale, ALTERNATE, 2) < 1e-9


def test_edge_departure_needs_a_cycle_without_a_share():
    bits = [1] * 200
    columns, scale = edge_wave(bits)
    with pytest.raises(loop_count.WaveError):
        loop_count.edge_departure(columns, scale, bits, 2)
