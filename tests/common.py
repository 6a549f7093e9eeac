# ============================================================================
# common.py           shared paths and record writers for the tests
# ============================================================================

import cmath
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build")


def load_module(name, path):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pattern_changes(stimulus):
    """Level changes (time in s, new level) of a Miller PWL include, taken at
    the end of each edge."""
    changes = []
    with open(stimulus) as handle:
        for line in handle:
            for time, level in re.findall(r"([0-9.]+)n (\d)", line)[1::2]:
                changes.append((float(time) * 1e-9, int(level)))
    if not changes:
        raise ValueError(f"no PWL points in {stimulus}")
    return changes


def level_at(changes, time):
    level = 0
    for change_time, value in changes:
        if change_time > time:
            break
        level = value
    return level


def write_record(path, level, end_s, step_s=5e-9, vdd=1.2):
    """Samples level(time) -> 0 or 1 every step_s up to end_s."""
    count = int(round(end_s / step_s))
    with open(path, "w") as handle:
        for index in range(count + 1):
            time = index * step_s
            handle.write(f" {time:.8e}  {level(time) * vdd:.8e}\n")


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def chain_like_density(f):
    """V/rtHz at the slicer input: 8 nV/rtHz with flicker through 46 dB, a
    100 kHz highpass, a 6.2 MHz biquad of Q 0.71 and a 19 MHz pole, plus the
    servo's own noise below the highpass and the biquad's near f0."""
    s = 2j * math.pi * f
    w0 = 2 * math.pi * 6.2e6
    highpass = s / (s + 2 * math.pi * 100e3)
    biquad = w0 ** 2 / (s * s + s * w0 / 0.71 + w0 ** 2)
    pole = 1 / (1 + s / (2 * math.pi * 19e6))
    sense = 8e-9 * math.sqrt(1 + 300e3 / f) * 92 * abs(highpass * biquad * pole)
    servo = 60e-9 * math.sqrt(1 + 50e3 / f) * abs(1 - highpass)
    own = 130e-9 * abs(biquad * pole) * abs(cmath.sqrt(1 + (f / 6.2e6) ** 2))
    return math.sqrt(sense ** 2 + servo ** 2 + own ** 2)
