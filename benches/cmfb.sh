#!/bin/sh
# ============================================================================
# cmfb.sh            CMFB loops of the supplied biquad netlist
# ============================================================================
# The loops are opened in the very netlist that signoff hands over, extracted
# or schematic, by the sed that also opens the schematic for the loops bench.
set -eu
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)

# open the loops; 14 gm loads on cm1 and 2 on cm2, or the netlist is not ours
sed -f tools/open_cmfb.sed "$SIGNOFF_NETLIST" > "$SIGNOFF_DIR/biquad_open.inc"
for n in 1 2; do
    want=$([ $n = 1 ] && echo 14 || echo 2)
    found=$(grep -c "^[^.*].* b_cmfb$n " "$SIGNOFF_DIR/biquad_open.inc" || true)
    if [ "$found" != "$want" ]; then
        echo "cmfb.sh: $found gm loads on b_cmfb$n, expected $want" >&2
        exit 1
    fi
done

# deck with the header and the opened netlist
{
    cat "$SIGNOFF_HEADER"
    sed -e "s|\$ROOT|$root|g" benches/cmfb.sp
} > "$SIGNOFF_DIR/run.sp"
cd "$SIGNOFF_DIR"
if ! ngspice -b run.sp > ngspice.log 2>&1 || grep -q "Error" ngspice.log; then
    echo "cmfb.sh: ngspice failed, see $SIGNOFF_DIR/ngspice.log" >&2
    exit 1
fi
cd "$root"
exec sh benches/loops_post.sh =cmfb1 =cmfb2
