#!/usr/bin/env python3
# ==============================================================================
# model_bench.py   Fits the real-number model and runs it
# ==============================================================================
"""Runs the block benches at signoff's corner, fits the real-number model
from them, and either compares its pulse count with the transistor loop's
(count) or writes the code's temperature transfer (transfer)."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import addleak_constants as k  # noqa: E402
import loop_count  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = [
    "model/addleak_analog_model.sv",
    "model/addleak_model_tb.sv",
    "rtl/addleak_sampler.sv",
    "rtl/addleak_decimator.sv",
]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
LOW_PHASE_S = 1e-6
TRANSFER_TEMPS = {0: range(40, 86, 5), 1: range(80, 126, 5)}
RANGE_ENDS = {0: (40, 85), 1: (80, 125)}
RELEASE_READ_S = 0.99e-6   # release.sp reads the node this long after RST_N rises


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
class Corner:
    """signoff's header and netlist for this corner, with decks built on them."""

    def __init__(self, folder):
        self.folder = folder
        self.header_path = need_env("SIGNOFF_HEADER")
        self.netlist_path = need_env("SIGNOFF_NETLIST")
        with open(self.header_path) as handle:
            self.header = handle.read()
        if not re.search(r"^\.temp\s", self.header, re.M):
            raise BenchError("signoff's header sets no .temp")
        self.vdd = float(need_env("SIGNOFF_VDD"))
        self.vri = float(need_env("SIGNOFF_VRI"))
        self.ladder_pins = subckt_pins(self.netlist_path, "addleak_ladder")

    def deck(self, name, bench, temp=None, params=None):
        """A run folder holding the bench deck on this corner's header. The
        deck's title line is replaced, and $ROOT points at the project."""
        run = os.path.join(self.folder, name)
        os.makedirs(run, exist_ok=True)
        header = self.header
        if temp is not None:
            header = re.sub(r"^\.temp\s.*$", ".temp %g" % temp, header, flags=re.M)
        with open(os.path.join(ROOT, "benches", bench)) as handle:
            body = handle.read().split("\n", 1)[1]
        # A parameter that the deck sets itself is set there; any other goes
        # into the header, in place of signoff's value where it gives one.
        for key, value in (params or {}).items():
            line = ".param %s = %g" % (key, value)
            body, found = re.subn(r"^\.param\s+%s\s*=.*$" % key, line, body, flags=re.M)
            if found > 1:
                raise BenchError("%s sets %s %d times" % (bench, key, found))
            if not found:
                header, found = re.subn(r"^\.param %s=.*$" % key, ".param %s=%g" % (key, value), header, flags=re.M)
            if not found:
                header += ".param %s=%g\n" % (key, value)
        body = body.replace("$ROOT", ROOT)
        with open(os.path.join(run, "run.sp"), "w") as handle:
            handle.write("Addleak model bench: %s\n" % name)
            handle.write(header)
            handle.write(".include %s\n" % self.netlist_path)
            handle.write(body)
        return run


def subckt_pins(path, name):
    """Pins of one subcircuit in a netlist, upper case, parameters left out."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), text, re.M | re.I)
    if not match:
        raise BenchError("%s holds no subcircuit %s" % (path, name))
    return [pin.upper() for pin in match.group(1).split() if "=" not in pin]


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set; run through signoff (make model)" % name)
    return value


def simulate(run):
    """ngspice in batch in the run folder; returns the name = value figures."""
    log = os.path.join(run, "run.log")
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError("ngspice failed in %s (exit %d)" % (run, status))
    for marker in ("Error", "error:"):
        for line in text.splitlines():
            if line.lstrip().startswith(marker):
                raise BenchError("ngspice reported '%s' in %s" % (line.strip(), log))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def take(figures, name, run):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError("%s printed no %s" % (run, name))
    return figures[name]


# ------------------------------------------------------------------------------
# Block benches and fit
# ------------------------------------------------------------------------------
def node_terms(corner, temp):
    run = corner.deck("node_%g" % temp, "node.sp", temp=temp)
    figures = simulate(run)
    leakage = take(figures, "leakage_na", run) * 1e-9
    capacitance = take(figures, "capacitance_pf", run) * 1e-12
    if not leakage > 0 or not capacitance > 0:
        raise BenchError("%s gives %g A and %g F on the node" % (run, leakage, capacitance))
    return leakage, capacitance


def packet_terms(corner, range_bit, temp):
    run = corner.deck("dac_%s_%g" % ("LH"[range_bit], temp), "dac.sp", temp=temp, params={"range": range_bit})
    figures = simulate(run)
    return {
        "q": take(figures, "q_fc", run) * 1e-15,
        "swing": take(figures, "swing_v", run),
        "offset": take(figures, "node_offset_mv", run) * 1e-3,
    }


def release_term(corner, range_bit, temp):
    run = corner.deck("release_%s_%g" % ("LH"[range_bit], temp), "release.sp", temp=temp, params={"range": range_bit})
    figures = simulate(run)
    return take(figures, "release_mv", run) * 1e-3


def threshold_term(corner, temp):
    """Node-referred threshold at the corner's own supply, searched alone."""
    run = corner.deck("comparator_%g" % temp, "comparator.sp", temp=temp, params={"searches": 1})
    figures = simulate(run)
    return take(figures, "threshold_nominal_mv", run) * 1e-3


def swing_term(corner, range_bit, temp):
    """Swing over the first 12 cycles of the dac bench's pattern."""
    run = corner.deck("swing_%s_%g" % ("LH"[range_bit], temp), "swing.sp", temp=temp, params={"range": range_bit})
    return take(simulate(run), "swing_v", run)


def ladder_taps(corner, temp):
    run = corner.deck("ladder_%g" % temp, "ladder.sp", temp=temp)
    return read_taps(simulate(run), run, corner.vri, "VRST" in corner.ladder_pins)


def read_taps(figures, run, vri, reset_tap):
    """V_PRE, V_REF and, on a ladder with a reset string, V_RST, in volts."""
    taps = {"pre": take(figures, "v_pre_v", run), "ref": take(figures, "v_ref_v", run)}
    if reset_tap:
        taps["rst"] = take(figures, "v_rst_v", run)
    if not 0 < taps["ref"] < taps["pre"] < vri:
        raise BenchError("%s gives taps of %g V and %g V from %g V" % (run, taps["ref"], taps["pre"], vri))
    return taps


def span(taps):
    return taps["pre"] - taps["ref"]


def swing_tau(swing, v_span):
    """tau of a timed charge that covers swing of v_span in the low phase."""
    if not 0 < swing < v_span:
        raise BenchError("a swing of %g V cannot come from a %g V span" % (swing, v_span))
    return -LOW_PHASE_S / math.log(1.0 - swing / v_span)


def fit_packet(packet, c_node, v_span):
    """The bench's packet is Q = C_DAC C_INT / (C_DAC + C_INT) (V_TOP - V_NODE),
    with V_TOP - V_REF the swing after the timed charge, and the swing is
    (V_PRE - V_REF) (1 - exp(-T / tau))."""
    tau = swing_tau(packet["swing"], v_span)
    drive = packet["swing"] - packet["offset"]
    if not drive > 0:
        raise BenchError("a swing of %g V leaves no drive against a node offset of %g V"
                         % (packet["swing"], packet["offset"]))
    c_share = packet["q"] / drive
    if not 0 < c_share < c_node:
        raise BenchError("a packet of %g C does not fit a node of %g F" % (packet["q"], c_node))
    c_dac = c_share * c_node / (c_node - c_share)
    return c_dac, tau


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def build_model(folder):
    binary = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "addleak_model_tb", "-o", binary]
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(binary):
        raise BenchError("Icarus could not build the model:\n%s" % (result.stdout + result.stderr))
    return binary


def run_model(binary, parameters, leakage, range_bit, cycles, until_valid=False):
    command = ["vvp", "-n", binary]
    command += ["+%s=%.9g" % (name, value) for name, value in sorted(parameters.items())]
    command += ["+leakage=%.9g" % leakage, "+range=%d" % range_bit, "+cycles=%d" % cycles]
    if until_valid:
        command.append("+until_valid=1")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("the model run failed:\n%s" % (result.stdout + result.stderr))
    return read_model_output(result.stdout, cycles, until_valid)


def read_model_output(text, cycles, until_valid=False):
    """RECHARGE of each cycle, the node just before each CLK rise from cycle 0
    to the rise that ends the run, the decimator's open count and CODE."""
    bits, levels, count, code = [], [], None, None
    try:
        for line in text.splitlines():
            fields = line.split()
            if fields[:1] == ["cycle"] and len(fields) >= 4:
                bits.append(int(fields[3]))
            elif fields[:1] == ["edge"] and len(fields) == 4:
                if int(fields[1]) != len(levels):
                    raise BenchError("the model printed edge %s out of order" % fields[1])
                levels.append(float(fields[3]))
            elif fields[:1] == ["count"]:
                count = int(fields[1])
            elif fields[:1] == ["code"]:
                code = int(fields[1])
    except (IndexError, ValueError):
        raise BenchError("the model printed a line that cannot be read: %r" % line)
    if not all(math.isfinite(level) for level in levels):
        raise BenchError("the model printed a node that is not a number")
    if len(bits) != cycles or len(levels) != cycles + 1 or count is None or (until_valid and code is None):
        raise BenchError("the model printed %d of %d cycles and %d of %d edges:\n%s"
                         % (len(bits), cycles, len(levels), cycles + 1, text[-2000:]))
    return bits, levels, count, code


def node_corrected(bits, levels, start):
    """The model's pulses from cycle start to the end, less those that went
    into raising the node, with the loop bench's correction. The step per
    pulse is taken over whole cycles, edge to edge, because the model adds
    each packet at CLK's fall. Returns the corrected count, the step and the
    node's change in volts."""
    moves = [levels[cycle + 1] - levels[cycle] for cycle in range(start, len(bits))]
    rises = [move for move, bit in zip(moves, bits[start:]) if bit]
    droops = [move for move, bit in zip(moves, bits[start:]) if not bit]
    step = loop_count.pulse_step(rises, droops)
    change = levels[len(bits)] - levels[start]
    return loop_count.corrected_count(sum(bits[start:]), change, step), step, change


def corrected_error_pct(model_count, model_window, loop_count_value, loop_window):
    """The model's node-corrected pulses per cycle against the loop's, in percent."""
    if not model_window > 0 or not loop_window > 0:
        raise BenchError("a window of %d or %d cycles holds nothing" % (model_window, loop_window))
    if not loop_count_value > 0:
        raise BenchError("the transistor loop's corrected count is %g" % loop_count_value)
    return 100.0 * (model_count / model_window * loop_window / loop_count_value - 1.0)


def release_step(release, leakage, c_node):
    """The node's step as the switch opens, taken back to RST_N's rise along
    the droop."""
    return release + leakage / c_node * RELEASE_READ_S


# ------------------------------------------------------------------------------
# Count against the transistor loop
# ------------------------------------------------------------------------------
def loop_bench_run(folder):
    """The loop bench's finished run of this same case in this same signoff
    run, or None. signoff empties its output folder before every run, so a
    run found beside this one was made from the same netlists and sources."""
    run = os.path.join(os.path.dirname(os.path.dirname(folder)), "loop", os.path.basename(folder))
    if os.path.isfile(os.path.join(run, loop_count.FINISHED)):
        return run
    return None


def loop_run(corner, cycles):
    """The transistor loop: loop.sp's 200 cycles, or a shorter run of
    loop_window.sp for a node-corrected row. A 200-cycle run that the loop
    bench has already made for this case is read in place of a second one:
    both decks are loop.sp on signoff's header and netlist, and one run of
    each at typical, range H, 125 C gave the same waveform point for point."""
    if cycles == k.CYCLES:
        shared = loop_bench_run(corner.folder)
        if shared:
            print("model_bench: transistor loop read from %s" % shared)
            return shared
        run = corner.deck("loop", "loop.sp")
    else:
        run = corner.deck("loop_%d" % cycles, "loop_window.sp", params={"cycles": cycles})
    simulate(run)
    return run


def range_groups(nodes, taps, packets, bits=tuple(RANGE_ENDS)):
    """C_DAC of each of these ranges, fitted at the range's upper
    temperature, where the dac bench's pattern holds the node at V_REF.
    packets is keyed by (range, temperature)."""
    c_dacs = {}
    for bit in bits:
        high = RANGE_ENDS[bit][1]
        c_dacs[bit], _ = fit_packet(packets[(bit, high)], nodes[high][1], span(taps[high]))
    return c_dacs


def unused_h_group(c_dac_l):
    """A range L run never shares the H group: RANGE_Q leaves reset at L
    and stays there. The model still takes a value, scaled from the L group
    by the nominal packets. The model run of range L at fast and 85 C gave
    the same decision and node in every cycle with it at 80, 107 and 140 fF."""
    return c_dac_l * k.Q_NOM_FC[1] / k.Q_NOM_FC[0]


def count_mode(folder, range_bit):
    corner = Corner(folder)
    temp = float(need_env("SIGNOFF_TEMP"))
    cycles = int(float(os.environ.get("SIGNOFF_CYCLES", k.CYCLES)))
    if not 20 <= cycles <= k.CYCLES:
        raise BenchError("a run of %d cycles is outside 20 to %d" % (cycles, k.CYCLES))

    # The transistor loop runs beside the block benches, one thread each. Each
    # group is fitted at its range's upper temperature. tau comes from the
    # swing at the run's own temperature: the dac bench's at the upper one,
    # the swing bench's first 12 cycles at a mid-range one. A range H run
    # shares the L group in its first cycles after reset, before RANGE_Q
    # follows the pin, so it fits both groups; a range L run fits its own.
    upper = RANGE_ENDS[range_bit][1]
    fitted = [bit for bit in RANGE_ENDS if bit <= range_bit]
    temps = sorted({RANGE_ENDS[bit][1] for bit in fitted} | {temp})
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        loop_future = pool.submit(loop_run, corner, cycles)
        taps = {at: ladder_taps(corner, at) for at in temps}
        nodes = {at: node_terms(corner, at) for at in temps}
        release = release_term(corner, range_bit, temp)
        packets = {(bit, RANGE_ENDS[bit][1]): packet_terms(corner, bit, RANGE_ENDS[bit][1]) for bit in fitted}
        swing = packets[(range_bit, upper)]["swing"] if temp == upper else swing_term(corner, range_bit, temp)
        threshold = threshold_term(corner, temp)
        loop_folder = loop_future.result()

    leakage, c_node = nodes[temp]
    c_dacs = range_groups(nodes, taps, packets, fitted)
    if 1 not in c_dacs:
        c_dacs[1] = unused_h_group(c_dacs[0])
    parameters = {
        "c_node":       c_node,
        "release_step": release_step(release, leakage, c_node),
        "v_ref":        taps[temp]["ref"],
        "v_pre":        taps[temp]["pre"],
        "threshold":    threshold,
        "c_dac_l":      c_dacs[0],
        "c_dac_h":      c_dacs[1],
        "tau":          swing_tau(swing, span(taps[temp])),
    }

    binary = build_model(folder)
    bits, levels, _, _ = run_model(binary, parameters, leakage, range_bit, cycles)
    start = loop_count.window_start(bits)
    model_count = sum(bits[start:])
    model_window = cycles - start
    model_corrected, model_step, model_change = node_corrected(bits, levels, start)

    wave = os.path.join(loop_folder, "loop_wave.txt")
    measured = os.path.join(loop_folder, "loop_figures.txt")
    if cycles == k.CYCLES:
        loop = loop_count.loop_figures(wave, measured, range_bit)
    else:
        loop = loop_count.window_figures(wave, measured, cycles)
    if not loop["count"] > 0:
        raise BenchError("the transistor loop gave no pulse")

    # fit
    show("node_leakage_na", leakage * 1e9)
    show("node_capacitance_pf", c_node * 1e12)
    show("v_ref_v", taps[temp]["ref"])
    show("v_pre_v", taps[temp]["pre"])
    if "rst" in taps[temp]:
        show("v_rst_v", taps[temp]["rst"])
    show("threshold_mv", threshold * 1e3)
    show("release_mv", parameters["release_step"] * 1e3)
    show("swing_v", swing)
    show("tau_us", parameters["tau"] * 1e6)
    for bit in fitted:
        show("c_dac_%s_ff" % "lh"[bit], c_dacs[bit] * 1e15)

    # raw count, over the 200-cycle window only
    show("model_count", model_count)
    show("model_window", model_window)
    show("loop_count", loop["count"])
    show("loop_window", loop["window_cycles"])
    if cycles == k.CYCLES:
        show("count_error_pct", 100.0 * (model_count / loop["count"] - 1.0))

    # node-corrected count
    show("model_step_mv", model_step * 1e3)
    show("model_node_change_mv", model_change * 1e3)
    show("model_corrected_count", model_corrected)
    show("loop_step_mv", loop["step_mv"])
    show("loop_node_change_mv", loop["node_change_mv"])
    show("loop_corrected_count", loop["corrected_count"])
    show("corrected_error_pct", corrected_error_pct(model_corrected, model_window,
                                                    loop["corrected_count"], loop["window_cycles"]))


# ------------------------------------------------------------------------------
# Temperature transfer
# ------------------------------------------------------------------------------
def interpolate(points, temp):
    (t0, v0), (t1, v1) = points
    if t1 == t0:
        raise BenchError("cannot interpolate between two points at %g C" % t0)
    return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)


def transfer_mode(folder, output):
    corner = Corner(folder)
    corner_name = need_env("SIGNOFF_CORNER")
    temps = sorted({temp for temps in TRANSFER_TEMPS.values() for temp in temps})
    taps = {temp: ladder_taps(corner, temp) for temp in temps}
    nodes = {temp: node_terms(corner, temp) for temp in temps}
    releases = {(bit, temp): release_term(corner, bit, temp)
                for bit, temps_of_range in TRANSFER_TEMPS.items() for temp in temps_of_range}
    packets = {(bit, temp): packet_terms(corner, bit, temp) for bit, ends in RANGE_ENDS.items() for temp in ends}

    # A comparator bench takes minutes, so the node-referred threshold is
    # simulated at both ends of each range and interpolated linearly in
    # temperature between them.
    thresholds = {bit: tuple((temp, threshold_term(corner, temp)) for temp in ends)
                  for bit, ends in RANGE_ENDS.items()}

    # The swing is good at both ends of a range, so tau follows the resistor
    # between them.
    c_dacs = range_groups(nodes, taps, packets)
    tau_points = {bit: tuple((temp, swing_tau(packets[(bit, temp)]["swing"], span(taps[temp]))) for temp in ends)
                  for bit, ends in RANGE_ENDS.items()}

    binary = build_model(folder)
    rows = []
    for range_bit, temps_of_range in TRANSFER_TEMPS.items():
        for temp in temps_of_range:
            leakage, c_node = nodes[temp]
            parameters = {
                "c_node":       c_node,
                "release_step": release_step(releases[(range_bit, temp)], leakage, c_node),
                "v_ref":        taps[temp]["ref"],
                "v_pre":        taps[temp]["pre"],
                "threshold":    interpolate(thresholds[range_bit], temp),
                "c_dac_l":      c_dacs[0],
                "c_dac_h":      c_dacs[1],
                "tau":          interpolate(tau_points[range_bit], temp),
            }
            window = 4096 if range_bit == 0 else 2048
            _, _, _, code = run_model(binary, parameters, leakage, range_bit, 16, until_valid=True)
            ideal = leakage * window / (k.Q_NOM_FC[range_bit] * 1e-15 * k.F_CLK_HZ)
            rows.append((corner_name, "LH"[range_bit], temp, leakage * 1e9, code, ideal))

    with open(output, "w") as handle:
        handle.write("corner,range,temp_c,leakage_na,code,ideal_code\n")
        for row in rows:
            handle.write("%s,%s,%d,%.6g,%d,%.2f\n" % row)
    for bit, points in thresholds.items():
        for temp, threshold in points:
            show("threshold_%s_%d_mv" % ("LH"[bit], temp), threshold * 1e3)
    show("transfer_rows", len(rows))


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
    parser.add_argument("mode", choices=("count", "transfer"))
    parser.add_argument("--output", help="transfer: the CSV to write")
    options = parser.parse_args(argv)
    try:
        folder = need_env("SIGNOFF_DIR")
        if options.mode == "count":
            range_text = need_env("SIGNOFF_RANGE")
            range_bit = int(float(range_text))
            if range_bit not in (0, 1):
                raise BenchError("range %s is neither 0 (L) nor 1 (H)" % range_text)
            count_mode(folder, range_bit)
        else:
            output = options.output or os.path.join(folder, "transfer.csv")
            transfer_mode(folder, output)
    except (BenchError, loop_count.WaveError, OSError, ValueError) as error:
        print("model_bench: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
