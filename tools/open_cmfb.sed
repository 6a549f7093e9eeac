# ============================================================================
# open_cmfb.sed       breaks both CMFB loops of an extracted amrx_biquad
# ============================================================================
# The gm load gates (PMOS whose gate alone is on cmN) go to b_cmfbN; the rest
# of cmN, the CMFB output and its wiring, goes to a_cmfbN.
s/^\.subckt amrx_biquad \(.*\)$/.subckt amrx_biquad_open \1 a_cmfb1 b_cmfb1 a_cmfb2 b_cmfb2/
s/^\.ends amrx_biquad/.ends amrx_biquad_open/
/ sg13_lv_pmos /{
/^[^ ]* cm[12] \|^[^ ]* [^ ]* [^ ]* cm[12] /!s/^\([^ ]* [^ ]*\) cm\([12]\) /\1 b_cmfb\2 /
}
s/\bcm\([12]\)\b/a_cmfb\1/g
