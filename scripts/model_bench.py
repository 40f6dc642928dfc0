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
LADDER_PRE, LADDER_REF = 29.0 / 30.0, 11.0 / 30.0
TRANSFER_TEMPS = {0: range(40, 86, 5), 1: range(80, 126, 5)}
DAC_TEMPS = {0: (40, 85), 1: (80, 125)}
ROW_TEMPS = {0: 85, 1: 125}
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

    def deck(self, name, bench, temp=None, params=None):
        """A run folder holding the bench deck on this corner's header. The
        deck's title line is replaced, and $ROOT points at the project."""
        run = os.path.join(self.folder, name)
        os.makedirs(run, exist_ok=True)
        header = self.header
        if temp is not None:
            header = re.sub(r"^\.temp\s.*$", ".temp %g" % temp, header, flags=re.M)
        for key, value in (params or {}).items():
            header, found = re.subn(r"^\.param %s=.*$" % key, ".param %s=%g" % (key, value), header, flags=re.M)
            if not found:
                header += ".param %s=%g\n" % (key, value)
        with open(os.path.join(ROOT, "benches", bench)) as handle:
            body = handle.read().split("\n", 1)[1]
        body = body.replace("$ROOT", ROOT)
        with open(os.path.join(run, "run.sp"), "w") as handle:
            handle.write("Addleak model bench: %s\n" % name)
            handle.write(header)
            handle.write(".include %s\n" % self.netlist_path)
            handle.write(body)
        return run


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


def threshold_term(corner):
    run = corner.deck("comparator", "comparator.sp")
    figures = simulate(run)
    name = "threshold_%d_mv" % round(corner.vdd * 100)
    return take(figures, name, run) * 1e-3


def fit_packet(packet, c_node, v_span):
    """The bench's packet is Q = C_DAC C_INT / (C_DAC + C_INT) (V_TOP - V_NODE),
    with V_TOP - V_REF the swing after the timed charge, and the swing is
    (V_PRE - V_REF) (1 - exp(-T / tau))."""
    drive = packet["swing"] - packet["offset"]
    if not 0 < packet["swing"] < v_span or not drive > 0:
        raise BenchError("a swing of %g V cannot come from a %g V span" % (packet["swing"], v_span))
    c_share = packet["q"] / drive
    if not 0 < c_share < c_node:
        raise BenchError("a packet of %g C does not fit a node of %g F" % (packet["q"], c_node))
    c_dac = c_share * c_node / (c_node - c_share)
    tau = -LOW_PHASE_S / math.log(1.0 - packet["swing"] / v_span)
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
    bits, count, code = [], None, None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["cycle"] and len(fields) >= 4:
            bits.append(int(fields[3]))
        elif fields[:1] == ["count"]:
            count = int(fields[1])
        elif fields[:1] == ["code"]:
            code = int(fields[1])
    if len(bits) != cycles or count is None or (until_valid and code is None):
        raise BenchError("the model printed %d of %d cycles:\n%s" % (len(bits), cycles, result.stdout[-2000:]))
    return bits, count, code


def model_parameters(corner, c_node, leakage, threshold, release, packets):
    """The node's step as the switch opens is taken back to RST_N's rise
    along the droop."""
    span = corner.vri * (LADDER_PRE - LADDER_REF)
    parameters = {
        "c_node": c_node,
        "release_step": release + leakage / c_node * RELEASE_READ_S,
        "v_ref": corner.vri * LADDER_REF,
        "v_pre": corner.vri * LADDER_PRE,
        "threshold": threshold,
    }
    taus = {}
    for range_bit, packet in packets.items():
        c_dac, taus[range_bit] = fit_packet(packet, c_node, span)
        parameters["c_dac_%s" % "lh"[range_bit]] = c_dac
    return parameters, taus


# ------------------------------------------------------------------------------
# Count against the transistor loop
# ------------------------------------------------------------------------------
def loop_run(corner):
    run = corner.deck("loop", "loop.sp")
    simulate(run)
    return run


def count_mode(folder, range_bit):
    corner = Corner(folder)
    temp = float(need_env("SIGNOFF_TEMP"))

    # The transistor loop runs beside the block benches, one thread each. The
    # other range's group serves only the cycles before RANGE_Q settles after
    # reset, and is fitted at its own range's temperature, where the dac
    # bench's pattern holds the node.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        loop_future = pool.submit(loop_run, corner)
        leakage, c_node = node_terms(corner, temp)
        release = release_term(corner, range_bit, temp)
        packets = {bit: packet_terms(corner, bit, temp if bit == range_bit else ROW_TEMPS[bit]) for bit in (0, 1)}
        threshold = threshold_term(corner)
        loop_folder = loop_future.result()

    parameters, taus = model_parameters(corner, c_node, leakage, threshold, release, packets)
    parameters["tau"] = taus[range_bit]
    binary = build_model(folder)
    bits, _, _ = run_model(binary, parameters, leakage, range_bit, k.CYCLES)
    start = loop_count.window_start(bits)
    model_count = sum(bits[start:])

    loop = loop_count.loop_figures(os.path.join(loop_folder, "loop_wave.txt"),
                                   os.path.join(loop_folder, "loop_figures.txt"), range_bit)
    if not loop["count"] > 0:
        raise BenchError("the transistor loop gave no pulse")

    show("node_leakage_na", leakage * 1e9)
    show("node_capacitance_pf", c_node * 1e12)
    show("threshold_mv", threshold * 1e3)
    show("release_mv", parameters["release_step"] * 1e3)
    show("swing_v", packets[range_bit]["swing"])
    show("tau_us", taus[range_bit] * 1e6)
    show("c_dac_l_ff", parameters["c_dac_l"] * 1e15)
    show("c_dac_h_ff", parameters["c_dac_h"] * 1e15)
    show("model_count", model_count)
    show("model_window", k.CYCLES - start)
    show("loop_count", loop["count"])
    show("loop_window", loop["window_cycles"])
    show("count_error_pct", 100.0 * (model_count / loop["count"] - 1.0))


# ------------------------------------------------------------------------------
# Temperature transfer
# ------------------------------------------------------------------------------
def interpolate(points, temp):
    (t0, v0), (t1, v1) = points
    return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)


def transfer_mode(folder, output):
    corner = Corner(folder)
    corner_name = need_env("SIGNOFF_CORNER")
    threshold = threshold_term(corner)
    nodes, releases = {}, {}
    for range_bit, temps in TRANSFER_TEMPS.items():
        for temp in temps:
            if temp not in nodes:
                nodes[temp] = node_terms(corner, temp)
            releases[(range_bit, temp)] = release_term(corner, range_bit, temp)
    packets = {(bit, temp): packet_terms(corner, bit, temp) for bit, temps in DAC_TEMPS.items() for temp in temps}

    # The dac bench's pattern holds the node only at its range's upper
    # temperature, so C_DAC is fitted there. The swing is good at both, and
    # tau follows the resistor between them.
    span = corner.vri * (LADDER_PRE - LADDER_REF)
    c_dacs, tau_points = {}, {}
    for bit, (low, high) in DAC_TEMPS.items():
        c_node_high = nodes[high][1]
        c_dacs[bit], tau_high = fit_packet(packets[(bit, high)], c_node_high, span)
        tau_low = -LOW_PHASE_S / math.log(1.0 - packets[(bit, low)]["swing"] / span)
        tau_points[bit] = ((low, tau_low), (high, tau_high))

    binary = build_model(folder)
    rows = []
    for range_bit, temps in TRANSFER_TEMPS.items():
        for temp in temps:
            leakage, c_node = nodes[temp]
            parameters = {
                "c_node": c_node,
                "release_step": releases[(range_bit, temp)] + leakage / c_node * RELEASE_READ_S,
                "v_ref": corner.vri * LADDER_REF,
                "v_pre": corner.vri * LADDER_PRE,
                "threshold": threshold,
                "c_dac_l": c_dacs[0],
                "c_dac_h": c_dacs[1],
                "tau": interpolate(tau_points[range_bit], temp),
            }
            window = 4096 if range_bit == 0 else 2048
            _, _, code = run_model(binary, parameters, leakage, range_bit, 16, until_valid=True)
            ideal = leakage * window / (k.Q_NOM_FC[range_bit] * 1e-15 * k.F_CLK_HZ)
            rows.append((corner_name, "LH"[range_bit], temp, leakage * 1e9, code, ideal))

    with open(output, "w") as handle:
        handle.write("corner,range,temp_c,leakage_na,code,ideal_code\n")
        for row in rows:
            handle.write("%s,%s,%d,%.6g,%d,%.2f\n" % row)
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
