#!/usr/bin/env python3
# ============================================================================
# settle.py           bias settling time after a supply ramp
# ============================================================================
"""settle.py RECORD RAMP_END_US NOMINAL_A prints settle_us: the time from the end
of the ramp until the current stays within 2 % of its final value, 0 where it
already does, and 1000 where the final current is below half its nominal."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, read_columns  # noqa: E402

BAND = 0.02
DEAD_SCORE_US = 1000.0


def read_record(path):
    return read_columns(path, 2, "time and value")


def settle_us(points, ramp_end_s, nominal):
    if nominal <= 0:
        raise RecordError("nominal current must be positive")
    if points[-1][0] <= ramp_end_s:
        raise RecordError("record ends before the ramp does")
    final = points[-1][1]
    if final < 0.5 * nominal:
        return DEAD_SCORE_US
    entered = None
    for time, value in points:
        if abs(value - final) > BAND * final:
            entered = None
        elif entered is None:
            entered = time
    return max(0.0, entered - ramp_end_s) * 1e6


def main(arguments):
    if len(arguments) != 3:
        raise RecordError("usage: settle.py RECORD RAMP_END_US NOMINAL_A")
    try:
        ramp_end_s = float(arguments[1]) * 1e-6
        nominal = float(arguments[2])
    except ValueError:
        raise RecordError("ramp end and nominal must be numbers") from None
    print(f"settle_us = {settle_us(read_record(arguments[0]), ramp_end_s, nominal):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        sys.exit(1)
