#!/usr/bin/env python3
# ==============================================================================
# sim_args.py   Checks make sim's settings and gives signoff's
# ==============================================================================
"""Prints the signoff sim options for CORNER, TEMP and RANGE, or an error.
With --model, TEMP is the model row's own for the range."""

import sys

CORNERS = {"typical": "typical", "tt": "typical", "slow": "slow", "ss": "slow", "fast": "fast", "ff": "fast"}
RANGES = {"L": 0, "H": 1}
TEMP_MIN, TEMP_MAX = 40.0, 125.0
MODEL_TEMPS = {"L": 85, "H": 125}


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


def model_options(corner, range_name):
    """The model_count row's case: the range's upper temperature and the
    whole 200-cycle window, which leaves out the 100-cycle mid-range rows."""
    if range_name not in RANGES:
        raise ValueError("unknown RANGE '%s'; use L (40 to 85 C) or H (80 to 125 C)" % range_name)
    return options(corner, str(MODEL_TEMPS[range_name]), range_name) + " --at cycles=200"


def main(argv):
    target = "sim"
    if argv[:1] == ["--model"]:
        target, argv = "model", argv[1:]
    if len(argv) != (2 if target == "model" else 3):
        print("usage: sim_args.py CORNER TEMP RANGE, or sim_args.py --model CORNER RANGE", file=sys.stderr)
        return 2
    try:
        print(model_options(*argv) if target == "model" else options(*argv))
    except ValueError as error:
        print("make %s: %s" % (target, error), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
