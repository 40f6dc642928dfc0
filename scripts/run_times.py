#!/usr/bin/env python3
# ==============================================================================
# run_times.py   Time of each bench in a sign-off run, from its files
# ==============================================================================
"""Prints a Markdown table of the time each bench took in a sign-off run,
read from the modification times of the files in each run's folder."""

import argparse
import os
import sys


def run_seconds(folder):
    """First to last modification time of the files in one run's folder,
    its subfolders included."""
    times = []
    for top, _, files in os.walk(folder):
        times += [os.path.getmtime(os.path.join(top, name)) for name in files]
    if len(times) < 2:
        raise ValueError("%s holds fewer than two files" % folder)
    return max(times) - min(times)


def bench_times(spec):
    """{bench: [seconds of each run]} for every bench folder under spec."""
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, case) for case in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, case))]
        if runs:
            benches[bench] = [run_seconds(run) for run in runs]
    if not benches:
        raise ValueError("%s holds no bench folder" % spec)
    return benches


def table(benches):
    lines = ["| Bench | Runs | Time per run | Time in all |", "|---|---|---|---|"]
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
        lines.append("| %s | %d | %.0f s | %.0f s |" % (bench, len(runs), sum(runs) / len(runs), sum(runs)))
    lines.append("| all | %d | | %.0f s |" % (sum(len(runs) for runs in benches.values()),
                                              sum(sum(runs) for runs in benches.values())))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a sign-off run's spec folder, such as build/signoff/addleak/spec")
    options = parser.parse_args(argv)
    try:
        print(table(bench_times(options.spec)))
    except (OSError, ValueError) as error:
        print("run_times: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
