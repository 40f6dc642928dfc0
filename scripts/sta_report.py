#!/usr/bin/env python3
# ==============================================================================
# sta_report.py   Worst slack and applied derate from OpenSTA reports
# ==============================================================================
"""Reads the path reports that report_checks writes in flow/run.sh's timing
sessions. 'slack' prints the worst slack over every path of the reports,
and 'derate' the derate that the timer applied, from the same path reported
with and without it."""

import argparse
import re
import sys

NUMBER = r"-?\d+(?:\.\d+)?"
PIN = re.compile(r"^\s*((?:%s\s+)+)([\^v])\s+(\S+)\s+\(([^()]*)\)\s*$" % NUMBER)
ARRIVAL = re.compile(r"^\s*(%s)\s+data arrival time\s*$" % NUMBER)
REQUIRED = re.compile(r"^\s*(%s)\s+data required time\s*$" % NUMBER)
SLACK = re.compile(r"^\s*(%s)\s+slack \((MET|VIOLATED)\)\s*$" % NUMBER)


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_paths(text, name="report"):
    """Every path of a report_checks report, each with its startpoint,
    endpoint, kind (max or min), pins of the arrival as (pin, edge, delay),
    arrival, required time and slack."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks[0].strip():
        raise ReportError("%s does not begin with a path: %s" % (name, blocks[0].strip().splitlines()[0]))
    paths = [read_path(block, "%s path %d" % (name, number)) for number, block in enumerate(blocks[1:], start=1)]
    if not paths:
        raise ReportError("%s holds no path" % name)
    return paths


def read_path(block, name):
    lines = block.splitlines()
    fields = {}
    for key in ("Startpoint", "Endpoint", "Path Type"):
        found = [line.split(":", 1)[1].split() for line in lines if line.startswith(key + ":")]
        if len(found) != 1 or not found[0]:
            raise ReportError("%s has no single %s" % (name, key))
        fields[key] = found[0][0]
    if fields["Path Type"] not in ("max", "min"):
        raise ReportError("%s has path type %s" % (name, fields["Path Type"]))

    # the arrival runs from the first rule to the data arrival time
    rules = [index for index, line in enumerate(lines) if re.match(r"^-{20,}\s*$", line)]
    if not rules:
        raise ReportError("%s has no column rule" % name)
    pins, arrival = [], None
    for line in lines[rules[0] + 1:]:
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            break
        match = PIN.match(line)
        if match:
            numbers = match.group(1).split()
            if len(numbers) < 2:
                raise ReportError("%s gives %s no delay" % (name, match.group(3)))
            pins.append((match.group(3), match.group(2), float(numbers[-2])))
    if arrival is None or not pins:
        raise ReportError("%s has no arrival" % name)

    required = [float(match.group(1)) for match in map(REQUIRED.match, lines) if match]
    slacks = [match for match in map(SLACK.match, lines) if match]
    if not required or len(slacks) != 1:
        raise ReportError("%s has no single required time and slack" % name)
    slack_text, verdict = slacks[0].group(1), slacks[0].group(2)
    slack = float(slack_text)
    if (verdict == "VIOLATED") != slack_text.startswith("-"):
        raise ReportError("%s gives a slack of %s as %s" % (name, slack_text, verdict))

    # A slack that is not the difference of its two times is a garbled
    # report. OpenSTA keeps times in single precision, so the difference
    # may miss the printed slack by a few parts in 1e7 of the times.
    decimals = len(slack_text.partition(".")[2])
    difference = required[0] - arrival if fields["Path Type"] == "max" else arrival - required[0]
    tolerance = 1.5 * 10.0 ** -decimals + 2e-7 * (abs(required[0]) + abs(arrival))
    if abs(difference - slack) > tolerance:
        raise ReportError("%s gives a slack of %s against times %g apart" % (name, slack_text, difference))

    return {
        "start": fields["Startpoint"],
        "end": fields["Endpoint"],
        "kind": fields["Path Type"],
        "pins": pins,
        "arrival": arrival,
        "required": required[0],
        "slack": slack,
    }


def read_file(path):
    try:
        with open(path) as handle:
            return read_paths(handle.read(), path)
    except OSError as error:
        raise ReportError("cannot read %s: %s" % (path, error))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst_slack(reports, kind):
    """Smallest slack over every path of every report, each of which must
    hold paths of this kind (max for setup, min for hold) only."""
    if not reports:
        raise ReportError("no report to read")
    worst = None
    for paths in reports:
        for path in paths:
            if path["kind"] != kind:
                raise ReportError("a %s path from %s to %s stands among %s paths"
                                  % (path["kind"], path["start"], path["end"], kind))
            if worst is None or path["slack"] < worst:
                worst = path["slack"]
    return worst


def applied_derate(derated, plain):
    """Derate in percent that the timer applied to one path: the late derate
    of a max path or the early derate of a min path, from the sum of its
    cell and net delays (launch clock included) with and without it."""
    if len(derated) != 1 or len(plain) != 1:
        raise ReportError("a derate needs one path in each report, not %d and %d" % (len(derated), len(plain)))
    derated, plain = derated[0], plain[0]
    for key in ("start", "end", "kind"):
        if derated[key] != plain[key]:
            raise ReportError("the derated and plain paths differ in %s (%s and %s)" % (key, derated[key], plain[key]))
    if [pin[:2] for pin in derated["pins"]] != [pin[:2] for pin in plain["pins"]]:
        raise ReportError("the derated and plain paths from %s to %s pass different pins" % (plain["start"], plain["end"]))
    with_derate = sum(pin[2] for pin in derated["pins"])
    without = sum(pin[2] for pin in plain["pins"])
    if not without > 0:
        raise ReportError("the path from %s to %s has no delay" % (plain["start"], plain["end"]))
    ratio = with_derate / without
    return 100.0 * (ratio - 1.0 if plain["kind"] == "max" else 1.0 - ratio)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    slack = commands.add_parser("slack", help="worst slack over the reports")
    slack.add_argument("--kind", choices=("max", "min"), required=True)
    slack.add_argument("reports", nargs="+")
    derate = commands.add_parser("derate", help="smallest derate over pairs of derated and plain reports")
    derate.add_argument("reports", nargs="+", metavar="DERATED PLAIN")
    options = parser.parse_args(argv)
    try:
        if options.command == "slack":
            print("%.3f" % worst_slack([read_file(path) for path in options.reports], options.kind))
        else:
            if len(options.reports) % 2:
                raise ReportError("derate takes pairs of reports, derated then plain")
            pairs = zip(options.reports[0::2], options.reports[1::2])
            print("%.2f" % min(applied_derate(read_file(first), read_file(second)) for first, second in pairs))
    except ReportError as error:
        print("sta_report: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
