Operating point of the chain at the slow corner
===============================================

At ss, 1.08 V and -20 C Newton iteration, gmin stepping and source stepping
all failed on the whole chain, and ngspice's transient fallback decided the
point or stopped on a too-small time step. A 300 us transient of the chain
with a 20 us supply ramp settled at V_bq = -0.4 mV, so a DC solution existed,
and Newton converged at once from that transient's last point given as a full
.nodeset. Nodesets on the signal nodes or on the servo's integrating nodes
alone did not help.

Replacing the rppd resistors of one block at a time by ideal resistors found
the cause. With the servo's two 330 um input degeneration resistors ideal,
plain Newton converged, and with those of any other block it did not. The two
resistors ran from a common tail node, which also carried the input pair's
bulks, to each source, and only 80 nA flowed in each. Newton's first steps
drive that tail far from its rails, and the kit's r3_cmc resistor leaves its
valid range there (the run logs show its vmax warnings and singular matrices
at its inner nodes).

The servo's input pair is now degenerated source to source by one 660 um
rppd, with a tail device on each side and each bulk on its own source. The
differential degeneration is unchanged. The tail devices are 1 um x 8 um, so
their mismatch adds about 0.3 mV (one sigma) of input offset. With it every
chain bench converges at tt, slow and fast without the transient fallback
(dynamic gmin or source stepping at most), and the benches no longer set
optran. Each chain bench prints op_drift_mv, the change of V_bq over a short
transient started from its point, and the project's rows hold it below 1 mV.

At gain code 11 and the slow corner the chain still finds no point by Newton.
The ac and loops benches there took theirs from the fallback, which ended
unsettled (the loops bench read a drift of 61.8 mV; the ac bench's second
one stopped on a too-small step), and the two runs ended four to five
minutes after the other runs of their benches in the CI run of f81f66b. The
chain benches (ac, loops, noise, ber, step, carrier, the
mismatch decks and the model bench's chain .ac) now switch the fallback off
with ``optran 1 1 1 0 1n 0``, so a point that Newton, gmin and source
stepping miss fails its run at once and no figure rests on an unfinished
point. The two runs at code 11 and slow therefore give no figure, and their
rows stay open (doc/notes/amrx_servo_range_code11.rst, sections 7 and 8).
