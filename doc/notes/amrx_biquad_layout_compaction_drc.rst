Magic DRC of the compacted biquad script
========================================

The first runs of the re-placed layout/amrx_biquad.tcl (`make layout`, Magic's
DRC in build/layout/magic.log) found the errors in the table below, which
gives the count in the first run, the cause and the fix.

========================  =====  ========================================  ========================================
Error                     Count  Cause                                     Fix
========================  =====  ========================================  ========================================
Metal4 spacing (M4.b)     123    A resistor's end drops fell on the drop   Each resistor is shifted in 0.2 um steps
                                 columns of the devices above it           until both end drops clear every drop
                                 (xin1_s2 on a vss column, 13 pairs)       column by 0.6 um, and the script checks
                                                                           every pair of metal4 verticals and
                                                                           prints the clashes
Metal4 overlap of Via4    8      The metal4 line from row 6's core tab to  The line starts 0.25 um beyond the via,
(V4.c1)                          the vss riser ended on the tab's Via4     on the side away from the riser; a first
                                                                           fix on the riser's side doubled the
                                                                           error and added M4.b and M4.d errors
Metal6 width (TM1.a)      12     The metal6 landing of each tie's          2.0 um tall
                                 top-plate stack was 1.6 um tall
========================  =====  ========================================  ========================================

The first run's geometry also showed row 6 of each array 1.2 um longer
than the others: its spare place was counted as a unit plus a 0.6 um gap,
so its segment and switch sat 1.2 um further out than the edge bus allows
for. A spare place now takes one unit pitch of 7.6 um. After these fixes
Magic's DRC and signoff's (`signoff run signoff/amrx_biquad.toml`) find no
error.
