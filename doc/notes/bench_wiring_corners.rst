Wiring bench and the corners
============================

The first `signoff run signoff/amrx_biquad.toml` with the wiring bench left
its two rows unmet: "the command never read $SIGNOFF_HEADER and printed the
same at every corner". tools/wiring.py reads only the extracted netlist,
because extracted capacitance is geometry and does not change with the
process corner. The bench now says so in its no_corners key, and signoff
takes its figures once for every corner.
