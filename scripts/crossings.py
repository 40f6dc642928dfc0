#!/usr/bin/env python3
# ==============================================================================
# crossings.py   DAC and loop at crossed res and cap corners
# ==============================================================================
"""Runs the dac and loop benches at the slow and fast corners with res and cap
taken from opposite passive corners, and prints their figures as one table."""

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

RANGES   = {"L": (0, 85), "H": (1, 125)}                  # range bit, temperature (C)
CORNERS  = ("slow", "fast")
SECTIONS = {"hl": ("high", "low"), "lh": ("low", "high")}   # res, cap
FIGURES  = {"dac": ("q_fc", "swing_v"), "loop": ("count", "error_pct", "estimate_na")}
VDD      = 1.62
WORKERS  = 2
MINUTES  = 30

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


def paired_run(bench, corner, range_name):
    """signoff's own run at the corner, whose deck the crossings start from."""
    range_bit, temp = RANGES[range_name]
    out = fresh(os.path.join(OUT, "signoff", "%s_%s_%s" % (bench, corner, range_name)))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", "temp=%d" % temp,
               "--at", "range=%d" % range_bit, "--at", "vdd=%g" % VDD, "--samples", "0", "-j", "1", "--out", out]
    # signoff exits 1 when a row is missed, as estimate_L is at slow, so only the deck's presence counts here
    with open(out + ".log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    folders = [os.path.dirname(deck) for deck in glob.glob(os.path.join(out, "spec", bench, "*", "run.sp"))]
    if len(folders) != 1:
        raise CrossingError("signoff made %d %s decks in %s; see %s.log" % (len(folders), bench, out, out))
    return out, folders[0]


def crossed_run(out, source, section, bench, corner, range_name):
    res, cap = SECTIONS[section]
    folder = fresh(os.path.join(OUT, section, "%s_%s_%s" % (bench, corner, range_name)))
    with open(os.path.join(source, "run.sp")) as handle:
        deck = cross(handle.read(), res, cap)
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

    if bench == "loop":
        post = subprocess.run([sys.executable, "scripts/loop_count.py", "--dir", folder,
                               "--range", str(RANGES[range_name][0])],
                              cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(post.stdout + post.stderr)
        if post.returncode:
            raise CrossingError("loop_count failed in %s: %s" % (folder, post.stderr.strip()))
        text = post.stdout
    try:
        return figures(text, FIGURES[bench])
    except CrossingError as error:
        raise CrossingError("%s: %s" % (folder, error))


def job(bench, corner, range_name):
    out, source = paired_run(bench, corner, range_name)
    results = {}
    for section in SECTIONS:
        try:
            results[section] = crossed_run(out, source, section, bench, corner, range_name)
        except (CrossingError, OSError) as error:
            results[section] = CrossingError(str(error))
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
COLUMNS = [("q_fc", "%10.4f"), ("swing_v", "%9.4f"), ("count", "%7d"), ("error_pct", "%+11.2f"), ("estimate_na", "%13.4f")]


def table(rows):
    lines = ["section  corner  range" + "".join("%*s" % (len(form % 0), name) for name, form in COLUMNS)]
    for (section, corner, range_name), values in sorted(rows.items()):
        cells = [form % values[name] if name in values else "%*s" % (len(form % 0), "failed")
                 for name, form in COLUMNS]
        lines.append("%-8s %-7s %-5s" % (section, corner, range_name) + "".join(cells))
    return "\n".join(lines)


def main():
    os.makedirs(OUT, exist_ok=True)
    tasks = [(bench, corner, range_name) for bench in ("loop", "dac") for corner in CORNERS for range_name in RANGES]
    rows = {(section, corner, range_name): {} for section in SECTIONS for corner in CORNERS for range_name in RANGES}
    failures = []
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {task: pool.submit(job, *task) for task in tasks}
        for (bench, corner, range_name), future in futures.items():
            try:
                results = future.result()
            except (CrossingError, OSError) as error:
                failures.append("%s %s %s: %s" % (bench, corner, range_name, error))
                continue
            for section, result in results.items():
                if isinstance(result, CrossingError):
                    failures.append("%s %s %s %s: %s" % (bench, section, corner, range_name, result))
                else:
                    rows[section, corner, range_name].update(result)
    print(table(rows))
    print("runs in %s" % os.path.relpath(OUT, ROOT))
    for failure in failures:
        print("crossings: " + failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
