#!/bin/sh
# ============================================================================
# servo_range_post.sh held drop range from the two sweep records
# ============================================================================
set -eu
: "${SIGNOFF_DIR:?}"
exec python3 tools/hold_range.py "$SIGNOFF_DIR/range_down.txt" "$SIGNOFF_DIR/range_up.txt"
