#!/usr/bin/env python3
# ==============================================================================
# loop_count.py   Pulse count and current estimate of a loop run
# ==============================================================================
"""Reads the per-cycle waveforms that benches/loop.sp and benches/supply.sp
write into $SIGNOFF_DIR and prints the loop's figures as name = value."""

import argparse
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import addleak_constants as k  # noqa: E402

COUNT_BITS = ["v(n%d)" % bit for bit in range(12)]
NODE = "v(xdut.xanalog.node)"
VREF = "v(xdut.xanalog.vref)"
FINISHED = "loop_finished.txt"   # written once a loop run has been read, for the model bench


class WaveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError("cannot read %s: %s" % (path, error))
    if len(lines) < 3:
        raise WaveError("%s holds no waveform" % path)
    names = lines[0]
    if len(set(names)) != len(names):
        raise WaveError("%s names a column twice" % path)
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError("%s line %d has %d values for %d names" % (path, number, len(row), len(names)))
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise WaveError("%s line %d is not numeric" % (path, number))
        if not all(math.isfinite(value) for value in values):
            raise WaveError("%s line %d holds a value that is not finite" % (path, number))
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError("%s has a time column that does not rise" % path)
    return columns, names[0]


def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                name, _, value = line.partition("=")
                figures[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise WaveError("cannot read figures from %s: %s" % (path, error))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveError("%s gives %s as %g" % (path, name, value))
    if "vdd" in figures and not figures["vdd"] > 0:
        raise WaveError("%s gives a supply of %g V" % (path, figures["vdd"]))
    return figures


def at(columns, scale, name, when):
    """Linear interpolation of one column at one time."""
    if name not in columns:
        raise WaveError("the waveform has no %s" % name)
    time = columns[scale]
    if not time[0] <= when <= time[-1]:
        raise WaveError("%s is not sampled at %.3g s" % (name, when))
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    weight = 0.0 if span == 0 else (when - time[low]) / span
    values = columns[name]
    return values[low] + weight * (values[high] - values[low])


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------
def decisions(columns, scale, vdd, cycles=k.CYCLES):
    """RECHARGE of each cycle after release, as 0 or 1."""
    bits = []
    for cycle in range(cycles):
        level = at(columns, scale, "v(dout)", k.CYCLE0_S + cycle * k.PERIOD_S + k.SAMPLE_S)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveError("DOUT is %.3f V in cycle %d, neither 0 nor 1" % (level, cycle))
        bits.append(1 if level > 0.5 * vdd else 0)
    return bits


def window_start(bits):
    """First cycle with RECHARGE that follows a cycle without one."""
    for cycle in range(1, len(bits)):
        if bits[cycle] and not bits[cycle - 1]:
            return cycle
    raise WaveError("no RECHARGE followed a cycle without one, so no window opened")


def decimator_count(columns, scale, vdd):
    """The decimator's open-window count just after the CLK rise that ends cycle 199."""
    when = k.CYCLE0_S + k.CYCLES * k.PERIOD_S + 0.1e-6
    value = 0
    for bit, name in enumerate(COUNT_BITS):
        level = at(columns, scale, name, when)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveError("COUNT%d is %.3f V, neither 0 nor 1" % (bit, level))
        value |= (1 if level > 0.5 * vdd else 0) << bit
    return value


def pulse_step(rises, droops):
    """Node step per pulse: the mean move of the cycles with a pulse less the
    mean move of those without."""
    if not rises or not droops:
        raise WaveError("the window needs cycles with and without RECHARGE")
    step = sum(rises) / len(rises) - sum(droops) / len(droops)
    if not step > 0:
        raise WaveError("the node does not rise on a pulse")
    return step


def corrected_count(pulses, change, step):
    """Pulses less those that went into raising the node over the window."""
    if not step > 0:
        raise WaveError("a node step of %g per pulse cannot correct a count" % step)
    return pulses - change / step


def node_terms(columns, scale, bits, start):
    """Node step per pulse, net node change over the window, and the node-referred threshold."""
    _, change, rises, droops = fixed_window(columns, scale, bits, start)
    step = pulse_step(rises, droops)
    fired, idle = [], []
    for cycle in range(start, len(bits)):
        edge = k.CYCLE0_S + cycle * k.PERIOD_S
        level = at(columns, scale, NODE, edge - 0.01e-6) - at(columns, scale, VREF, edge - 0.01e-6)
        (fired if bits[cycle] else idle).append(level)
    threshold = 0.5 * (max(fired) + min(idle)) if fired and idle else float("nan")
    return step, change, threshold


def edge_departure(columns, scale, bits, start):
    """Largest departure of the node from its droop line around the CLK edges
    of cycles without a share, from 0.3 us before the rise to 0.3 us after
    the fall."""
    time = columns[scale]
    node = columns[NODE]
    worst, used = 0.0, 0
    for cycle in range(start, len(bits)):
        if bits[cycle]:
            continue
        edge = k.CYCLE0_S + cycle * k.PERIOD_S
        first, last = edge - k.EDGE_BEFORE_S, edge + k.EDGE_AFTER_S
        if last > time[-1]:
            break
        level_first = at(columns, scale, NODE, first)
        level_last = at(columns, scale, NODE, last)
        slope = (level_last - level_first) / (last - first)
        low = bisect.bisect_right(time, first)
        high = bisect.bisect_left(time, last)
        for index in range(low, high):
            line = level_first + slope * (time[index] - first)
            worst = max(worst, abs(node[index] - line))
        used += 1
    if not used:
        raise WaveError("no cycle without a share in the window, so the node's edges are not measured")
    return worst


def vref_before_rise(columns, scale, start):
    """Largest move of V_REF over the last 200 ns before each CLK rise in the
    window. A kick that decays faster than about 290 ns leaves a move larger
    than its residue at the rise; a slower tail leaves a move smaller than
    its residue."""
    worst = 0.0
    for cycle in range(start + 1, k.CYCLES + 1):
        edge = k.CYCLE0_S + cycle * k.PERIOD_S
        late = at(columns, scale, VREF, edge - k.DECIDE_BEFORE_S)
        early = at(columns, scale, VREF, edge - k.DECIDE_BEFORE_S - k.SETTLE_SPAN_S)
        worst = max(worst, abs(late - early))
    return worst


def fixed_window(columns, scale, bits, first):
    """Pulses, node change and per-cycle node moves from cycle first to the
    last decision read, with no first-pulse rule, so that a cold run with no
    pulse still gives its droop."""
    rises, droops = [], []
    for cycle in range(first, len(bits)):
        edge = k.CYCLE0_S + cycle * k.PERIOD_S
        move = at(columns, scale, NODE, edge + k.SAMPLE_S) - at(columns, scale, NODE, edge + k.BEFORE_S)
        (rises if bits[cycle] else droops).append(move)
    start = at(columns, scale, NODE, k.CYCLE0_S + first * k.PERIOD_S - 0.01e-6)
    end = at(columns, scale, NODE, k.CYCLE0_S + len(bits) * k.PERIOD_S - 0.01e-6)
    return sum(bits[first:]), end - start, rises, droops


def supply_shift(low, high):
    """Shift of the node-corrected density from the low to the high supply.
    Each side is (pulses, node change, rises, droops) from fixed_window. The
    node step per pulse is the mean over both runs of the pulse cycles' rise
    less the mean droop; with no pulse in either run it cancels."""
    steps = []
    for pulses, change, rises, droops in (low, high):
        if not droops:
            raise WaveError("the window holds no cycle without a pulse")
        if rises:
            steps.append(sum(rises) / len(rises) - sum(droops) / len(droops))
    if steps:
        step = sum(steps) / len(steps)
        if step <= 0:
            raise WaveError("the node does not rise on a pulse")
        density_low = low[0] - low[1] / step
        density_high = high[0] - high[1] / step
    else:
        density_low, density_high = -low[1], -high[1]
    if not density_low > 0:
        raise WaveError("the low-supply run shows no leakage (corrected density %g)" % density_low)
    return 100.0 * (density_high / density_low - 1.0)


def counted_window(columns, scale, vdd, cycles):
    """Decisions of cycles after release, the window's first cycle and count,
    and the node's step per pulse, change over the window and threshold."""
    bits = decisions(columns, scale, vdd, cycles)
    start = window_start(bits)
    step, change, threshold = node_terms(columns, scale, bits, start)
    return bits, start, sum(bits[start:]), step, change, threshold


def loop_figures(wave_path, figures_path, range_bit):
    columns, scale = read_wave(wave_path)
    measured = read_figures(figures_path)
    for name in ("vdd", "leakage_na"):
        if name not in measured:
            raise WaveError("%s holds no %s" % (figures_path, name))
    vdd = measured["vdd"]
    bits, start, count, step, change, threshold = counted_window(columns, scale, vdd, k.CYCLES)
    window = k.CYCLES - start
    estimate_na = count * k.Q_NOM_FC[range_bit] * 1e-15 * k.F_CLK_HZ / window * 1e9
    leakage = measured["leakage_na"]
    if not leakage > 0:
        raise WaveError("the replica leakage is %g nA" % leakage)
    return {
        "count": count,
        "window_cycles": window,
        "window_start": start,
        "estimate_na": estimate_na,
        "error_pct": 100.0 * (estimate_na / leakage - 1.0),
        "decimator_count": decimator_count(columns, scale, vdd),
        "threshold_mv": 1e3 * threshold,
        "step_mv": 1e3 * step,
        "node_change_mv": 1e3 * change,
        "corrected_count": corrected_count(count, change, step),
        "node_edge_mv": 1e3 * edge_departure(columns, scale, bits, start),
        "vref_rise_uv": 1e6 * vref_before_rise(columns, scale, start),
    }


def window_figures(wave_path, figures_path, cycles):
    """Count, window and node-corrected count of a run of cycles after
    release, for a run too short for the estimate (benches/loop_window.sp)."""
    columns, scale = read_wave(wave_path)
    measured = read_figures(figures_path)
    if "vdd" not in measured:
        raise WaveError("%s holds no vdd" % figures_path)
    _, start, count, step, change, _ = counted_window(columns, scale, measured["vdd"], cycles)
    return {
        "count": count,
        "window_cycles": cycles - start,
        "window_start": start,
        "step_mv": 1e3 * step,
        "node_change_mv": 1e3 * change,
        "corrected_count": corrected_count(count, change, step),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def show(name, value):
    if isinstance(value, int):
        print("%s = %d" % (name, value))
    else:
        print("%s = %.6g" % (name, value))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply", action="store_true", help="two runs, at 1.62 V and 1.98 V")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--range", dest="range_bit", default=os.environ.get("SIGNOFF_RANGE"))
    options = parser.parse_args(argv)
    try:
        if not options.dir:
            raise WaveError("no run folder: set SIGNOFF_DIR or --dir")
        if options.range_bit is None:
            raise WaveError("no range: set SIGNOFF_RANGE or --range")
        range_bit = int(float(options.range_bit))
        if range_bit not in k.Q_NOM_FC:
            raise WaveError("range %s is neither 0 (L) nor 1 (H)" % options.range_bit)
        folder = options.dir
        if not options.supply:
            figures = loop_figures(os.path.join(folder, "loop_wave.txt"),
                                   os.path.join(folder, "loop_figures.txt"), range_bit)
            for name in ("count", "window_cycles", "estimate_na", "error_pct",
                         "decimator_count", "threshold_mv", "node_edge_mv", "vref_rise_uv"):
                show(name, figures[name])
            show("decimator_difference", figures["decimator_count"] - figures["count"])
            with open(os.path.join(folder, FINISHED), "w") as handle:
                handle.write("loop_wave.txt and loop_figures.txt read in full\n")
        else:
            runs = []
            for side in ("low", "high"):
                columns, scale = read_wave(os.path.join(folder, "supply_%s_wave.txt" % side))
                measured = read_figures(os.path.join(folder, "supply_%s_figures.txt" % side))
                if "vdd" not in measured:
                    raise WaveError("supply_%s_figures.txt holds no vdd" % side)
                bits = decisions(columns, scale, measured["vdd"], k.SUPPLY_CYCLES)
                runs.append(fixed_window(columns, scale, bits, k.SUPPLY_FIRST_CYCLE))
            show("count_low", runs[0][0])
            show("count_high", runs[1][0])
            show("shift_pct", supply_shift(runs[0], runs[1]))
    except (WaveError, ValueError, ZeroDivisionError) as error:
        print("loop_count: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
