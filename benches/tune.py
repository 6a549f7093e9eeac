#!/usr/bin/env python3
# ============================================================================
# tune.py             fc_trim code nearest the typical biquad f0
# ============================================================================

import concurrent.futures
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck import BenchError, figures, run_in, supplied  # noqa: E402

CODES = (0, 1, 2, 3)
DEFAULT_CODE = 1
RUNS_AT_ONCE = 2
DECK = "benches/tune_biquad.sp"
ROOT = os.getcwd()


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def nearest_code(f0_by_code, target, default=DEFAULT_CODE):
    """The code whose f0 lies closest to target. A tie goes to the code
    nearest the default, then to the lower code."""
    if not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise BenchError(f"target f0 {target!r} is no positive number")
    missing = [code for code in CODES if code not in f0_by_code]
    if missing:
        raise BenchError(f"no f0 for code {', '.join(str(code) for code in missing)}")
    for code in CODES:
        f0 = f0_by_code[code]
        if not isinstance(f0, (int, float)) or not math.isfinite(f0) or f0 <= 0:
            raise BenchError(f"f0 {f0!r} of code {code} is no positive number")
    return min(CODES, key=lambda code: (abs(f0_by_code[code] - target), abs(code - default), code))


def error_pct(f0, target):
    return (f0 - target) / target * 100


# ----------------------------------------------------------------------------
# Typical header
# ----------------------------------------------------------------------------

def typical_corner(limits, name="tt"):
    """Process, passives, vdd and temperature of the named corner."""
    try:
        with open(limits, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits}: {error}")
    for corner in corners:
        if corner.get("name") == name:
            try:
                return {"mos": corner["process"], "dio": corner["process"],
                        "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                        "hbt": corner.get("hbt", "typ"),
                        "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"{limits}: corner {name} is incomplete: {error}")
    raise BenchError(f"{limits}: no corner {name}")


def typical_header(header, corner):
    """The header with its model sections, temperature and supply replaced by
    those of corner; every one of them must be found."""
    found = {}

    def section(match):
        kind = match.group(2).lower()
        found[kind] = found.get(kind, 0) + 1
        return f"{match.group(1)}{match.group(2)}_{corner[kind]}"

    text = re.sub(r"(?mi)^(\.lib\s+\S+\s+)(mos|dio|res|cap|hbt)_([a-z]+)", section, header)
    missing = [kind for kind in ("mos", "dio", "res", "cap", "hbt") if kind not in found]
    if missing:
        raise BenchError(f"header has no .lib section for {', '.join(missing)}")

    text, count = re.subn(r"(?mi)^\.temp\s+\S+\s*$", f".temp {corner['temp']:g}", text)
    if count != 1:
        raise BenchError(f"header has {count} .temp lines, expected one")
    text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={corner['vdd']:g}", text)
    if count != 1:
        raise BenchError(f"header has {count} .param vdd lines, expected one")
    return "* typical copy of the corner's header\n" + text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(folder, header, cells, code):
    with open(os.path.join(ROOT, DECK)) as handle:
        deck = handle.read()
    output = run_in(folder, {"header.spice": header, "cells.spice": cells + "\n",
                             "code.inc": f".param fc_code = {code}\n", "run.sp": deck})
    return figures(output, ("f0_mhz",))["f0_mhz"]


def main():
    if len(sys.argv) != 2:
        raise BenchError("usage: tune.py LIMITS_TOML")
    corner = typical_corner(sys.argv[1])
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = supplied()

    # the target is simulated afresh at every corner, at tt and the default code
    runs = {"typical": (typical_header(header, corner), DEFAULT_CODE)}
    for code in CODES:
        runs[f"code_{code}"] = (header, code)

    def simulate(name):
        text, code = runs[name]
        return run_deck(os.path.join(directory, name), text, cells, code)

    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        f0 = dict(zip(runs, pool.map(simulate, runs)))

    target = f0["typical"]
    f0_by_code = {code: f0[f"code_{code}"] for code in CODES}
    code = nearest_code(f0_by_code, target)
    error = error_pct(f0_by_code[code], target)

    print(f"f0_target_mhz = {target:.4f}")
    for each in CODES:
        print(f"f0_code{each}_mhz = {f0_by_code[each]:.4f}")
    print(f"fc_code = {code}")
    print(f"f0_error_pct = {error:.3f}")
    print(f"f0_error_abs_pct = {abs(error):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"tune.py: {error}", file=sys.stderr)
        sys.exit(1)
