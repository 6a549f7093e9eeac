#!/usr/bin/env python3
# ============================================================================
# noise.py            chain input noise, started from a swept DC point
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain_point import deck, swept_start  # noqa: E402
from deck import BenchError, figures, run_in, supplied  # noqa: E402

NOISE_DECK = "benches/noise.sp"


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = supplied()
    files = {"header.spice": header, "cells.spice": cells + "\n"}

    nodeset = swept_start(directory, files, header)

    output = run_in(directory, dict(files, **{"nodeset.inc": nodeset, "run.sp": deck(NOISE_DECK, header)}))
    found = figures(output, ("ramm", "noise_uv", "noise_out_mv", "op_drift_mv"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
