#!/usr/bin/env python3
# ============================================================================
# hold_range.py       ammeter drops over which the servo holds V_bq
# ============================================================================
"""hold_range.py DOWN UP prints drop_min_mv and drop_max_mv: the lowest and the
highest ammeter drop reached from the reference point, the first point of both
sweeps, before V_bq leaves a 5 mV band around its value there. Each record holds
the swept PA current, the ammeter drop and V_bq in volts, a point a line."""

import sys

BAND_V = 5e-3
REFERENCE_AGREEMENT_V = 1e-3


class RecordError(Exception):
    pass


def read_record(path):
    points = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 3:
                    raise RecordError(f"{path}:{number}: expected current, drop and V_bq")
                try:
                    points.append((float(fields[1]), float(fields[2])))
                except ValueError:
                    raise RecordError(f"{path}:{number}: unparsed number") from None
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(points) < 2:
        raise RecordError(f"{path}: fewer than two points")
    return points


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
