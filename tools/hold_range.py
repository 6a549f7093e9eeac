#!/usr/bin/env python3
# ============================================================================
# hold_range.py       ammeter drops over which the servo holds V_bq
# ============================================================================
"""hold_range.py DOWN UP prints drop_min_mv and drop_max_mv: the lowest and the
highest ammeter drop reached from the reference point, the first point of both
sweeps, before V_bq leaves a 5 mV band around its value there. Each record holds
the swept PA current, the ammeter drop and V_bq in volts, a point a line."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, read_columns  # noqa: E402

BAND_V = 5e-3
REFERENCE_AGREEMENT_V = 1e-3


def read_record(path):
    return [(drop, v_bq) for _, drop, v_bq in read_columns(path, 3, "current, drop and V_bq")]


def held_end(points, reference):
    """Drop of the last point before V_bq first leaves the band."""
    held = points[0][0]
    for drop, v_bq in points:
        if abs(v_bq - reference) > BAND_V:
            break
        held = drop
    return held


def hold_range(down, up):
    if abs(down[0][1] - up[0][1]) > REFERENCE_AGREEMENT_V:
        raise RecordError("the two sweeps start from different points")
    if abs(down[0][0] - up[0][0]) > 1e-6:
        raise RecordError("the two sweeps start at different drops")
    if down[-1][0] >= down[0][0]:
        raise RecordError("the down sweep does not lower the drop")
    if up[-1][0] <= up[0][0]:
        raise RecordError("the up sweep does not raise the drop")
    reference = up[0][1]
    return held_end(down, reference) * 1e3, held_end(up, reference) * 1e3


def main(arguments):
    if len(arguments) != 2:
        raise RecordError("usage: hold_range.py DOWN UP")
    drop_min_mv, drop_max_mv = hold_range(read_record(arguments[0]), read_record(arguments[1]))
    print(f"drop_min_mv = {drop_min_mv:.3f}")
    print(f"drop_max_mv = {drop_max_mv:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        print(f"hold_range.py: {error}", file=sys.stderr)
        sys.exit(1)
