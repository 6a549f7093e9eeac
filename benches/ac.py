#!/usr/bin/env python3
# ============================================================================
# ac.py               chain gain and corners, started from a swept DC point
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain_point import deck, swept_start  # noqa: E402
from deck import BenchError, figures, run_in, supplied  # noqa: E402

AC_DECK = "benches/ac.sp"
NAMES = ("gain_db", "f_lower_khz", "f_upper_mhz", "atten_80m_db", "op_drift_mv")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = supplied()
    files = {"header.spice": header, "cells.spice": cells + "\n"}

    nodeset = swept_start(directory, files, header)

    output = run_in(directory, dict(files, **{"nodeset.inc": nodeset, "run.sp": deck(AC_DECK, header)}))
    found = figures(output, NAMES)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"ac.py: {error}", file=sys.stderr)
        sys.exit(1)
