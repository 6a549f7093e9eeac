#!/usr/bin/env python3
# ============================================================================
# noise.py            chain input noise, started from a swept DC point
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain_point import swept_bench  # noqa: E402
from deck import BenchError  # noqa: E402

if __name__ == "__main__":
    try:
        swept_bench("benches/noise.sp", ("ramm", "noise_uv", "noise_out_mv", "op_drift_mv"))
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
