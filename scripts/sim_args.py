#!/usr/bin/env python3
# ==============================================================================
# sim_args.py   Checks make sim's settings and gives signoff's
# ==============================================================================
"""Prints the signoff sim options for CORNER, TEMP and RANGE, or an error."""

import sys

CORNERS = {"typical": "typical", "tt": "typical", "slow": "slow", "ss": "slow", "fast": "fast", "ff": "fast"}
RANGES = {"L": 0, "H": 1}
TEMP_MIN, TEMP_MAX = 40.0, 125.0


def options(corner, temp, range_name):
    if corner not in CORNERS:
        raise ValueError("unknown CORNER '%s'; use one of %s" % (corner, ", ".join(CORNERS)))
    if range_name not in RANGES:
        raise ValueError("unknown RANGE '%s'; use L (40 to 85 C) or H (80 to 125 C)" % range_name)
    try:
        value = float(temp)
    except ValueError:
        raise ValueError("TEMP '%s' is not a number; use 40 to 125 (C)" % temp)
    if not TEMP_MIN <= value <= TEMP_MAX:
        raise ValueError("TEMP %s is outside 40 to 125 C" % temp)
    return "--corner %s --at temp=%g --at range=%d" % (CORNERS[corner], value, RANGES[range_name])


def main(argv):
    if len(argv) != 3:
        print("usage: sim_args.py CORNER TEMP RANGE", file=sys.stderr)
        return 2
    try:
        print(options(*argv))
    except ValueError as error:
        print("make sim: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
