#!/usr/bin/env python3
# ==============================================================================
# crossings.py   Block benches at the crossings of the corners
# ==============================================================================
"""Runs each block's shortest bench once at the crossings that the corners
leave out, and the loop and dac benches on the crossed passive sections, and
writes their figures as one report."""

import datetime
import glob
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT    = os.path.join(ROOT, "build", "crossings")
CONFIG = "signoff/addleak.toml"

CASES = {
    # name:              (corner, settings of the block benches, res and cap)
    "slow-cold":         ("slow",    {"temp": 40},                 None),
    "fast-hot-1.62V":    ("fast",    {"temp": 125, "vdd": 1.62},   None),
    "ss-passives-low":   ("slow",    {"temp": 40},                 ("low", "low")),
    "ff-passives-high":  ("fast",    {"temp": 125},                ("high", "high")),
    "hl-tt":             ("typical", {},                           ("high", "low")),
    "lh-tt":             ("typical", {},                           ("low", "high")),
}
TRANSISTOR_CASES = ("slow-cold", "fast-hot-1.62V", "ss-passives-low", "ff-passives-high")

# configuration, bench, own settings, figures
BLOCKS = [
    ("signoff/addleak_sense_diode.toml", "diode",      {},           ("capacitance_pf", "leakage_na")),
    (CONFIG,                             "startup",    {},           ("settle_us",)),
    (CONFIG,                             "stability",  {},           ("phase_margin_deg", "gbw_mhz")),
    (CONFIG,                             "psrr",       {},           ("dc_db", "at_100k_db")),
    (CONFIG,                             "comparator", {},           ("threshold_shift_mv", "decision_10uv_ns")),
    (CONFIG,                             "restore",    {},           ("settle_cycles", "leak_pa")),
    (CONFIG,                             "phases",     {"range": 0}, ("clk_s_delay_ns", "share_after_clk_s_ns",
                                                                      "share_before_clk_fall_ns", "stale_share_pct",
                                                                      "level_spread_mv", "reset_residual_mv",
                                                                      "vref_drift_mv", "vrst_settle_mv",
                                                                      "chg_excess_ns")),
]

CORNER_VDD = {"typical": 1.80, "slow": 1.62, "fast": 1.98}
NO_SUPPLY  = {"diode"}

# the loop and the dac run at each range's upper temperature in every case
RANGES  = {"L": (0, 85), "H": (1, 125)}
WHOLE   = {"dac": ("q_fc", "swing_v"),
           "loop": ("count", "error_pct", "estimate_na", "vref_departure_mv", "reset_junction_mv")}
WORKERS = 4
MINUTES = 30
REPORT  = os.path.join(ROOT, "doc", "crossings.rst")

PASSIVES = {
    "res": re.compile(r"continuous/parameters_res_(\w+?)\.spice"),
    "cap": re.compile(r"continuous/parameters_cap_(\w+?)\.spice"),
    "rescap": re.compile(r"rescap/res_\w+?__cap_\w+?\.spice"),
    "rescap_lin": re.compile(r"rescap/res_\w+?__cap_\w+?__lin\.spice"),
}
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"no such command|undefined parameter|failed!", re.I)
PATH = re.compile(r"""(?:^|[\s"'=(])(/[\w.+-]+(?:/[\w.+-]+)+)""")


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck editing and reading
# ------------------------------------------------------------------------------
def cross(deck, res, cap):
    """The deck with its res, cap and rescap includes taken from res and cap."""
    lines = deck.split("\n")
    found = dict.fromkeys(PASSIVES, 0)
    for number, line in enumerate(lines):
        if not line.lower().startswith(".include"):
            continue
        # the __lin file also matches the plain rescap pattern, so it is tried first
        for part in ("res", "cap", "rescap_lin", "rescap"):
            if PASSIVES[part].search(line):
                found[part] += 1
                lines[number] = PASSIVES[part].sub(
                    {"res": "continuous/parameters_res_%s.spice" % res,
                     "cap": "continuous/parameters_cap_%s.spice" % cap,
                     "rescap": "rescap/res_%s__cap_%s.spice" % (res, cap),
                     "rescap_lin": "rescap/res_%s__cap_%s__lin.spice" % (res, cap)}[part], line)
                break
    wrong = ["%s (%d)" % (part, count) for part, count in found.items() if count != 1]
    if wrong:
        raise CrossingError("the deck needs each passive include once, found: " + ", ".join(wrong))
    lines[0] = re.sub(r"res \w+, cap \w+", "res %s, cap %s" % (res, cap), lines[0])
    return "\n".join(lines)


def figures(text, names):
    """Each name printed exactly once as name = number."""
    values = {}
    for name in names:
        found = re.findall(r"^\s*%s\s*=\s*(\S*)\s*$" % re.escape(name), text, re.M)
        if len(found) != 1:
            raise CrossingError("%s is printed %d times" % (name, len(found)))
        try:
            value = float(found[0])
        except ValueError:
            raise CrossingError("%s = %r is not a number" % (name, found[0]))
        if not math.isfinite(value):
            raise CrossingError("%s is %s" % (name, found[0]))
        values[name] = value
    return values


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def foreign_paths(text, roots):
    return sorted({path for path in PATH.findall(text)
                   if not any(path == root or path.startswith(root + "/") for root in roots)})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def signoff_run(name, config, bench, corner, settings):
    """signoff's own run of one case, whose deck a crossing starts from."""
    out = fresh(os.path.join(OUT, "signoff", name))
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    for key, value in settings.items():
        command += ["--at", "%s=%g" % (key, value)]
    # signoff exits 1 when a row is missed, so only the deck and its log count here
    with open(out + ".log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    folders = [os.path.dirname(deck) for deck in glob.glob(os.path.join(out, "spec", bench, "*", "run.sp"))]
    if len(folders) != 1:
        raise CrossingError("signoff made %d %s decks in %s; see %s.log" % (len(folders), bench, out, out))
    return out, folders[0]


def crossed_run(name, out, source, passives):
    """The signoff deck again with its res and cap includes swapped."""
    folder = fresh(os.path.join(OUT, name))
    with open(os.path.join(source, "run.sp")) as handle:
        deck = cross(handle.read(), *passives)
    init = os.path.join(out, "spice")
    with open(os.path.join(init, ".spiceinit")) as handle:
        stray = foreign_paths(deck + handle.read(), [ROOT, os.environ["PDK_ROOT"].rstrip("/")])
    if stray:
        raise CrossingError("%s names paths outside %s and the PDK: %s" % (source, ROOT, ", ".join(stray)))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(os.path.join(source, "cells.spice"), folder)

    # signoff's start-up file sets the sky130 compatibility mode and the source path
    environment = dict(os.environ, SPICE_USERINIT_DIR=init, PDK="sky130A")
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise CrossingError("%s ran over %d minutes" % (log_path, MINUTES))
    with open(log_path) as handle:
        text = handle.read()
    problems = errors(text)
    if status or problems:
        raise CrossingError("%s: exit %d, %s" % (log_path, status, "; ".join(problems[:3]) or "no error line"))
    return folder, text


def loop_post(folder, range_bit):
    post = subprocess.run([sys.executable, "scripts/loop_count.py", "--dir", folder, "--range", str(range_bit)],
                          cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(post.stdout + post.stderr)
    if post.returncode:
        raise CrossingError("loop_count failed in %s: %s" % (folder, post.stderr.strip()))
    return post.stdout


def job(case, config, bench, settings, names, range_bit=None):
    corner, case_settings, passives = CASES[case]
    settings = dict(case_settings, **settings)
    # the supply is given even where it is the corner's own, so that a row
    # at another supply adds no second deck; the diode bench has none
    if bench in NO_SUPPLY:
        settings.pop("vdd", None)
    else:
        settings.setdefault("vdd", CORNER_VDD[corner])
    name = "%s/%s%s" % (case, bench, "" if range_bit is None else "_" + "LH"[range_bit])
    out, source = signoff_run(name, config, bench, corner, settings)
    if passives:
        folder, text = crossed_run(name, out, source, passives)
    else:
        folder = source
        with open(os.path.join(source, "run.log")) as handle:
            text = handle.read()
        problems = errors(text)
        if problems:
            raise CrossingError("%s/run.log: %s" % (source, "; ".join(problems[:3])))
    # the deck prints the reference's figures, loop_count the count's
    if bench == "loop":
        text += "\n" + loop_post(folder, range_bit)
    try:
        return figures(text, names)
    except CrossingError as error:
        raise CrossingError("%s: %s" % (folder, error))


def tasks():
    for case in TRANSISTOR_CASES:
        for config, bench, settings, names in BLOCKS:
            yield case, config, bench, settings, names, None
    for case in CASES:
        for bench, names in WHOLE.items():
            for range_bit, temp in RANGES.values():
                yield case, CONFIG, bench, {"temp": temp, "range": range_bit}, names, range_bit


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def table(rows):
    """One line per run: case, bench, range and its figures, or why it failed."""
    lines = []
    for (case, bench, range_name), result in rows:
        if isinstance(result, Exception):
            text = "failed: %s" % result
        else:
            text = ", ".join("%s %.4g" % (name, value) for name, value in result.items())
        lines.append("%-17s %-11s %-2s %s" % (case, bench, range_name, text))
    return "\n".join(lines)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"


def report(rows, started, revision):
    extracted = ", ".join(sorted(cell for cell in drawn_cells())) or "none"
    header = [
        "Crossings of the corners",
        "========================",
        "",
        ".. Generated by scripts/crossings.py (make crossings); do not edit by hand.",
        "",
        "The figures below come from make crossings, run on %s from commit %s. Drawn cells"
        % (started.strftime("%Y-%m-%d"), revision),
        "simulated from their extracted netlists: %s. Every other block is its schematic." % extracted,
        "The cases are signoff's slow corner at 40 C, its fast corner at 125 C and 1.62 V, each",
        "again with the passives swapped to the other side (ss with res and cap low, ff with",
        "res and cap high), and the kit's crossed passive sections at tt (hl is res high with cap",
        "low, lh the reverse). The loop and the dac bench run at each range's upper",
        "temperature in every case. The figures are printed, not judged.",
        "",
        "::",
        "",
        "",
    ]
    return "\n".join(header) + "\n".join("    " + line for line in table(rows).splitlines()) + "\n"


def drawn_cells():
    with open(os.path.join(ROOT, CONFIG)) as handle:
        text = handle.read()
    return re.findall(r'^layout\s*=\s*"build/layout/(\w+)\.gds"', text, re.M)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    started = datetime.datetime.now()
    revision = commit()
    os.makedirs(OUT, exist_ok=True)
    work = list(tasks())
    rows, failures = [], []
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [(task, pool.submit(job, *task)) for task in work]
        for (case, config, bench, settings, names, range_bit), future in futures:
            key = (case, bench, "" if range_bit is None else "LH"[range_bit])
            try:
                rows.append((key, future.result()))
            except (CrossingError, OSError) as error:
                rows.append((key, error))
                failures.append("%s %s %s: %s" % (case, bench, key[2], error))
    text = report(rows, started, revision)
    with open(REPORT, "w") as handle:
        handle.write(text)
    print(text)
    for failure in failures:
        print("crossings: " + failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
