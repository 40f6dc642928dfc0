#!/usr/bin/env python3
# ==============================================================================
# plots.py   Datasheet plots from a sign-off run
# ==============================================================================
"""Draws the datasheet's plots from a signoff run or sim folder and the
model's transfer table."""

import argparse
import csv
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import addleak_constants as k  # noqa: E402
from loop_count import NODE, VREF, WaveError, read_figures, read_wave  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PLOTS     = ("node_dout_L", "node_dout_H", "estimate_error", "psrr", "code_transfer")
CORNERS   = ("typical", "slow", "fast")
RANGES    = ("L", "H")
EXTRACTED = "extracted core"
MODEL     = "model"

# Loop case of each range (RANGE pin, temperature) and its every-corner row
LOOP_CASE = {
    "L": (0, 85),
    "H": (1, 125),
}
LIMIT_ROW    = {"L": "estimate_L", "H": "estimate_H"}
ERROR_FIGURE = "loop.error_pct"

# signoff run names a case typical_range_0_temp_85 and signoff sim names it
# typical_range_0.0_temp_85.0, so the settings are compared as numbers.
CASE = re.compile(r"^(\w+?)_range_([-\d.]+)_temp_([-\d.]+)(?:_sample_(\d+))?$")

# Eight cycles in the middle of the 200 counted
SHOWN_CYCLES = 8
FIRST_CYCLE  = (k.CYCLES - SHOWN_CYCLES) // 2

# The comparator's clock kicks V_REF by about 5 mV at each CLK edge, above
# the node's own steps in range L. The node axis is therefore scaled to the
# last 0.8 us of each cycle, where V_REF has settled, and the kicks run off
# the plot.
SETTLED_S = 1.2e-6

TRANSFER_COLUMNS = ("corner", "range", "temp_c", "leakage_na", "code", "ideal_code")

WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100
COLOURS   = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
MARKERS   = {"L": "o", "H": "s"}


class PlotError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================
def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise PlotError("%s: %r is not a number" % (where, text))


def wave(path, names):
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    try:
        columns, scale = read_wave(path)
    except WaveError as error:
        raise PlotError(str(error))
    for name in names:
        if name not in columns:
            raise PlotError("%s has no column %s" % (path, name))
    return columns, scale


def spec_rows(config):
    """Every [[spec]] of a configuration and its includes, by name."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError("cannot read %s: %s" % (config, error))
    rows = {}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.update(spec_rows(os.path.join(ROOT, path)))
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    return rows


def where_fields(where):
    """Corner and settings of a values.csv entry, as 'typical range=0 temp=85'."""
    words = where.split(",")[0].split()
    fields = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        fields[name] = value
    return (words[0] if words else ""), fields


def same(text, value):
    try:
        return float(text) == value
    except (TypeError, ValueError):
        return False


def loop_folders(run, range_name):
    """Run folder of the typical loop case of a range, and those of its samples."""
    range_bit, temp = LOOP_CASE[range_name]
    parent = os.path.join(run, "spec", "loop")
    if not os.path.isdir(parent):
        raise PlotError("%s is missing" % parent)
    nominal, samples = None, []
    for name in sorted(os.listdir(parent)):
        match = CASE.match(name)
        if not match or match.group(1) != "typical":
            continue
        if not (same(match.group(2), range_bit) and same(match.group(3), temp)):
            continue
        if match.group(4) is None:
            nominal = os.path.join(parent, name)
        else:
            samples.append((int(match.group(4)), os.path.join(parent, name)))
    return nominal, [folder for _, folder in sorted(samples)]


def load_node_dout(run, range_name):
    first = k.CYCLE0_S + FIRST_CYCLE * k.PERIOD_S
    last = first + SHOWN_CYCLES * k.PERIOD_S
    range_bit, temp = LOOP_CASE[range_name]
    folder, _ = loop_folders(run, range_name)
    if folder is None:
        raise PlotError("%s holds no loop run at typical range=%d temp=%d"
                        % (os.path.join(run, "spec", "loop"), range_bit, temp))
    path = os.path.join(folder, "loop_wave.txt")
    columns, scale = wave(path, ("v(dout)", NODE, VREF))
    time = columns[scale]
    if time[0] > first or time[-1] < last:
        raise PlotError("%s does not cover cycles %d to %d" % (path, FIRST_CYCLE, FIRST_CYCLE + SHOWN_CYCLES))
    shown = [index for index, when in enumerate(time) if first <= when <= last]
    node_mv = [1e3 * (columns[NODE][index] - columns[VREF][index]) for index in shown]
    settled = [level for index, level in zip(shown, node_mv)
               if (time[index] - k.CYCLE0_S) % k.PERIOD_S >= SETTLED_S]
    if not settled:
        raise PlotError("%s has no sample late in cycles %d to %d" % (path, FIRST_CYCLE, FIRST_CYCLE + SHOWN_CYCLES))
    return {
        "range": range_name,
        "time_us": [1e6 * time[index] for index in shown],
        "node_mv": node_mv,
        "dout_v":  [columns["v(dout)"][index] for index in shown],
        "settled_mv": (min(settled), max(settled)),
    }


def load_estimate_error(run, config):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    specs = spec_rows(config)
    for row in LIMIT_ROW.values():
        if row not in specs:
            raise PlotError("%s has no row %s" % (config, row))
        if specs[row].get("figure") != ERROR_FIGURE:
            raise PlotError("row %s is not %s in %s" % (row, ERROR_FIGURE, config))

    # signoff sim lists every row at the case it ran, whatever the row's own
    # settings, so entries are picked by their settings and not by row name.
    # Mismatch rows carry a statistic and are left out.
    rows = {name for name, spec in specs.items() if spec.get("figure") == ERROR_FIGURE and "samples" not in spec}
    errors = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for column in ("row", "where", "value"):
            if column not in (reader.fieldnames or []):
                raise PlotError("%s has no column %s" % (path, column))
        for line, record in enumerate(reader, start=2):
            if record["row"] not in rows:
                continue
            corner, fields = where_fields(record["where"] or "")
            for range_name, (range_bit, temp) in LOOP_CASE.items():
                if not (same(fields.get("range"), range_bit) and same(fields.get("temp"), temp)):
                    continue
                value = number(record["value"], "%s line %d, value" % (path, line))
                if errors.setdefault((range_name, corner), value) != value:
                    raise PlotError("%s gives two values of %s at %s range=%d temp=%d"
                                    % (path, ERROR_FIGURE, corner, range_bit, temp))
    for range_name, (range_bit, temp) in LOOP_CASE.items():
        for corner in CORNERS:
            if (range_name, corner) not in errors:
                raise PlotError("%s has no %s at %s range=%d temp=%d"
                                % (path, ERROR_FIGURE, corner, range_bit, temp))

    # values.csv gives the samples a sigma only, so each sample's error is
    # read from its own post.log
    samples = {}
    for range_name in LOOP_CASE:
        samples[range_name] = []
        for folder in loop_folders(run, range_name)[1]:
            log = os.path.join(folder, "post.log")
            try:
                figures = read_figures(log)
            except WaveError as error:
                raise PlotError(str(error))
            if "error_pct" not in figures:
                raise PlotError("%s holds no error_pct" % log)
            samples[range_name].append(figures["error_pct"])
        if not samples[range_name]:
            print("plots: no mismatch samples of range %s in %s" % (range_name, run))

    limits = sorted({limit for row in LIMIT_ROW.values()
                     for limit in (specs[row].get("min"), specs[row].get("max")) if limit is not None})
    if not limits:
        raise PlotError("rows %s have no limits in %s" % (" and ".join(LIMIT_ROW.values()), config))
    return {"errors": errors, "samples": samples, "limits": limits}


def load_psrr(run):
    path = os.path.join(run, "spec", "psrr", "typical", "psrr_curve.txt")
    columns, scale = wave(path, ("rejection",))
    return {"frequency_hz": columns[scale], "psrr_db": columns["rejection"]}


def load_code_transfer(path):
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for column in TRANSFER_COLUMNS:
            if column not in (reader.fieldnames or []):
                raise PlotError("%s has no column %s" % (path, column))
        for line, record in enumerate(reader, start=2):
            if record["corner"] not in CORNERS:
                raise PlotError("%s line %d: corner %r is none of %s" % (path, line, record["corner"], ", ".join(CORNERS)))
            if record["range"] not in RANGES:
                raise PlotError("%s line %d: range %r is neither L nor H" % (path, line, record["range"]))
            entry = {"corner": record["corner"], "range": record["range"]}
            for column in TRANSFER_COLUMNS[2:]:
                entry[column] = number(record[column], "%s line %d, %s" % (path, line, column))
            rows.append(entry)
    for range_name in RANGES:
        for corner in CORNERS:
            if not any(row["range"] == range_name and row["corner"] == corner for row in rows):
                raise PlotError("%s has no rows for range %s at %s" % (path, range_name, corner))
    return rows


# ==============================================================================
# Drawing
# ==============================================================================
def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print("plots: wrote %s" % path)


def draw_node_dout(curve, folder):
    range_name = curve["range"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(curve["time_us"], curve["node_mv"], color="tab:blue", linewidth=1)
    low, high = curve["settled_mv"]
    margin = 0.5 * max(high - low, 1.0)
    upper.set_ylim(low - margin, high + margin)
    upper.set_ylabel("NODE - V_REF (mV)")
    upper.text(0.99, 0.96, "V_REF kicks at the CLK edges run off scale", transform=upper.transAxes,
               fontsize=7, color="grey", ha="right", va="top", bbox={"facecolor": "white", "edgecolor": "none"})
    upper.grid(True, linewidth=0.3)
    upper.set_title("Node and DOUT, range %s at %d C, typical (%s)"
                    % (range_name, LOOP_CASE[range_name][1], EXTRACTED), fontsize=10)
    lower.plot(curve["time_us"], curve["dout_v"], color="black", linewidth=1)
    lower.set_ylabel("DOUT (V)")
    lower.set_xlabel("Time (us)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, folder, "node_dout_%s.png" % range_name)


def draw_estimate_error(data, folder):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for shift, range_name in zip((-0.1, 0.1), RANGES):
        positions = [index + shift for index in range(len(CORNERS))]
        values = [data["errors"][range_name, corner] for corner in CORNERS]
        axes.plot(positions, values, linestyle="none", marker=MARKERS[range_name], color="tab:blue",
                  markerfacecolor="tab:blue" if range_name == "L" else "white",
                  label="range %s at %d C" % (range_name, LOOP_CASE[range_name][1]))
        samples = data["samples"][range_name]
        if samples:
            axes.plot([shift + 0.04] * len(samples), samples, linestyle="none", marker=".", markersize=4,
                      color="grey", label="range %s, %d mismatch samples" % (range_name, len(samples)))
    for limit in data["limits"]:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    span = max(abs(value) for value in list(data["limits"]) + list(data["errors"].values())
               + data["samples"]["L"] + data["samples"]["H"])
    axes.set_ylim(-1.3 * span, 1.3 * span)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Estimate error (%)")
    axes.set_title("Loop estimate error after 200 cycles (%s)" % EXTRACTED, fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, folder, "estimate_error.png")


def draw_psrr(data, folder):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.semilogx(data["frequency_hz"], data["psrr_db"], color="tab:blue", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR from VDD (dB)")
    axes.set_title("Buffer supply rejection, typical (%s)" % EXTRACTED, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, folder, "psrr.png")


def draw_code_transfer(rows, folder):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for range_name in RANGES:
        ideal = sorted((row["temp_c"], row["ideal_code"]) for row in rows
                       if row["range"] == range_name and row["corner"] == "typical")
        axes.plot([point[0] for point in ideal], [point[1] for point in ideal], color="black",
                  linestyle="--", linewidth=1, label="ideal, typical" if range_name == "L" else None)
        for corner in CORNERS:
            points = sorted((row["temp_c"], row["code"]) for row in rows
                            if row["range"] == range_name and row["corner"] == corner)
            axes.plot([point[0] for point in points], [point[1] for point in points], color=COLOURS[corner],
                      marker=MARKERS[range_name], markersize=3, linewidth=1,
                      label="range %s, %s" % (range_name, corner))
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("CODE")
    axes.set_title("CODE against temperature (%s)" % MODEL, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    save(figure, folder, "code_transfer.png")


# ==============================================================================
# Main
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "addleak"),
                        help="signoff run or sim folder holding spec/")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--transfer", default=os.path.join(ROOT, "build", "model", "transfer.csv"),
                        help="the model's CODE table")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "addleak.toml"))
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    options = parser.parse_args(argv)

    # Every input is read before any file is written, so a failure leaves no
    # partial set of plots behind.
    try:
        loaded = {}
        for range_name in RANGES:
            if "node_dout_" + range_name in options.only:
                loaded["node_dout_" + range_name] = load_node_dout(options.run, range_name)
        if "estimate_error" in options.only:
            loaded["estimate_error"] = load_estimate_error(options.run, options.config)
        if "psrr" in options.only:
            loaded["psrr"] = load_psrr(options.run)
        if "code_transfer" in options.only:
            loaded["code_transfer"] = load_code_transfer(options.transfer)
    except (PlotError, OSError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1

    os.makedirs(options.out, exist_ok=True)
    drawers = {"node_dout_L": draw_node_dout, "node_dout_H": draw_node_dout, "estimate_error": draw_estimate_error,
               "psrr": draw_psrr, "code_transfer": draw_code_transfer}
    for name in PLOTS:
        if name in loaded:
            drawers[name](loaded[name], options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
