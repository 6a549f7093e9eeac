#!/usr/bin/env python3
# ============================================================================
# loopgain.py         phase margin from Middlebrook loop-gain records
# ============================================================================
"""Middlebrook's double injection at a 0 V break from the driver side a to the
load side b: a voltage run gives v(a) and v(b), a current run (1 A into b)
gives the current i into the driver side. With Tv = -v(a)/v(b) and
Ti = i/(1 - i), T = (Tv Ti - 1)/(Tv + Ti + 2), computed here without dividing
by v(b) or 1 - i, which vanish for a current-source driver or load. Each
argument is NAME=VOLTAGE_RECORD:CURRENT_RECORD, wrdata records (frequency,
then real and imaginary parts: v(a) and v(b), or i). pm_NAME_deg and
lf_gain_NAME_db are printed, the worse loop where a name repeats."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, read_columns  # noqa: E402


def read_record(path, values):
    rows = read_columns(path, 3 * values, f"{values} complex value(s) a line")
    points = [(row[0], [complex(row[3 * k + 1], row[3 * k + 2]) for k in range(values)]) for row in rows]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise RecordError(f"{path}: frequencies do not rise")
    return points


def combined(voltage_points, current_points):
    if len(voltage_points) != len(current_points) or any(
            abs(a[0] - b[0]) > 1e-6 * a[0] for a, b in zip(voltage_points, current_points)):
        raise RecordError("voltage and current records have different frequencies")
    points = []
    for (frequency, (v_a, v_b)), (_, (current,)) in zip(voltage_points, current_points):
        numerator = -v_a * current - v_b * (1 - current)
        denominator = -v_a * (1 - current) + current * v_b + 2 * v_b * (1 - current)
        if denominator == 0:
            raise RecordError(f"degenerate injection at {frequency:g} Hz")
        points.append((frequency, numerator / denominator))
    return points


def unwrapped_phase_deg(points):
    """Continuous phase, starting in (-270, 90] so that a return ratio that is
    negative at low frequency (positive feedback) starts near -180."""
    phases = []
    for _, value in points:
        phase = math.degrees(cmath.phase(value))
        if not phases and phase > 90.0:
            phase -= 360.0
        if phases:
            while phase - phases[-1] > 180.0:
                phase -= 360.0
            while phase - phases[-1] < -180.0:
                phase += 360.0
        phases.append(phase)
    return phases


def phase_margin(points):
    """Worst of 180 degrees plus the phase at every downward unity crossing."""
    magnitudes = [abs(value) for _, value in points]
    if magnitudes[0] <= 1.0:
        raise RecordError("loop gain is below one at the lowest frequency")
    phases = unwrapped_phase_deg(points)
    margins = []
    for index in range(1, len(points)):
        above, below = magnitudes[index - 1], magnitudes[index]
        if above > 1.0 >= below:
            # interpolate in log frequency and log magnitude
            share = math.log(above) / (math.log(above) - math.log(below))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margins.append(180.0 + phase)
    if not margins:
        raise RecordError("loop gain never falls through one")
    return min(margins)


def low_frequency_gain_db(points):
    return 20.0 * math.log10(abs(points[0][1]))


def main(arguments):
    worst = {}
    for argument in arguments:
        name, separator, paths = argument.partition("=")
        voltage_path, colon, current_path = paths.partition(":")
        if not separator or not colon or not voltage_path or not current_path:
            raise RecordError(f"argument {argument!r} is not NAME=VOLTAGE_RECORD:CURRENT_RECORD")
        try:
            points = combined(read_record(voltage_path, 2), read_record(current_path, 1))
            figures = (phase_margin(points), low_frequency_gain_db(points))
        except RecordError as error:
            raise RecordError(f"{name}: {error}") from None
        if name in worst:
            figures = tuple(min(old, new) for old, new in zip(worst[name], figures))
        worst[name] = figures
    if not worst:
        raise RecordError("no record given")
    # an empty NAME prints the bare figures, for a bench of one kind of loop
    for name, (margin, gain) in worst.items():
        infix = f"_{name}" if name else ""
        print(f"pm{infix}_deg = {margin:.2f}")
        print(f"lf_gain{infix}_db = {gain:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        print(f"loopgain.py: {error}", file=sys.stderr)
        sys.exit(1)
