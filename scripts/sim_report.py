#!/usr/bin/env python3
# ==============================================================================
# sim_report.py   make sim's summary of one loop run
# ==============================================================================
"""Prints the pulse count, the estimate, the diode's own leakage and the
error between them from the run folder that signoff sim left, or with
--model the model's count against the transistor loop's."""

import glob
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table  # noqa: E402

CONFIG = os.path.join(results_table.ROOT, "signoff", "addleak.toml")


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals:
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise ValueError("%s: %r is not a number" % (path, value.strip()))
    return values


def report(folder, config=CONFIG):
    runs = glob.glob(os.path.join(folder, "spec", "loop", "*", "post.log"))
    if len(runs) != 1:
        raise ValueError("%s holds %d loop runs, not one" % (folder, len(runs)))
    run = os.path.dirname(runs[0])
    values = figures(runs[0])
    values.update(figures(os.path.join(run, "loop_figures.txt")))
    missing = [name for name in ("count", "window_cycles", "estimate_na", "leakage_na", "error_pct")
               if name not in values]
    if missing:
        raise ValueError("%s lacks %s" % (run, ", ".join(missing)))
    return "\n".join([
        "run            %s" % os.path.basename(run),
        "pulse count    %d in %d cycles" % (values["count"], values["window_cycles"]),
        "estimate       %.4g nA" % values["estimate_na"],
        "diode leakage  %.4g nA" % values["leakage_na"],
        "error          %+.2f %%" % values["error_pct"],
        "netlists       %s" % results_table.sources(results_table.load(config))["loop"],
    ])


def model_report(folder, config=CONFIG):
    runs = glob.glob(os.path.join(folder, "spec", "model", "*", "command.log"))
    if len(runs) != 1:
        raise ValueError("%s holds %d model runs, not one" % (folder, len(runs)))
    values = figures(runs[0])
    names = ("model_count", "model_window", "loop_count", "loop_window", "count_error_pct",
             "model_corrected_count", "loop_corrected_count", "corrected_error_pct",
             "node_leakage_na", "v_ref_v", "v_pre_v", "swing_v", "tau_us")
    missing = [name for name in names if not math.isfinite(values.get(name, math.nan))]
    if missing:
        raise ValueError("%s lacks %s" % (runs[0], ", ".join(missing)))
    return "\n".join([
        "run            %s" % os.path.basename(os.path.dirname(runs[0])),
        "fit            node leakage %.4g nA, V_REF %.4g V, V_PRE %.4g V, swing %.4g V, tau %.4g us" % (
            values["node_leakage_na"], values["v_ref_v"], values["v_pre_v"], values["swing_v"], values["tau_us"]),
        "model          %d pulses in %d cycles, %.2f node-corrected" % (
            values["model_count"], values["model_window"], values["model_corrected_count"]),
        "transistors    %d pulses in %d cycles, %.2f node-corrected" % (
            values["loop_count"], values["loop_window"], values["loop_corrected_count"]),
        "count error    %+.2f %% (limit 3 %%)" % values["count_error_pct"],
        "corrected      %+.2f %% per cycle of each window" % values["corrected_error_pct"],
        "netlists       %s" % results_table.sources(results_table.load(config))["model"],
    ])


def main(argv):
    target = "sim"
    if argv[:1] == ["--model"]:
        target, argv = "model", argv[1:]
    if len(argv) != 1:
        print("usage: sim_report.py [--model] RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(model_report(argv[0]) if target == "model" else report(argv[0]))
    except (OSError, ValueError) as error:
        print("make %s: %s" % (target, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
