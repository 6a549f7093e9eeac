Chain operating point lost with the new slicer
==============================================

With the preamplifier slicer the ac bench at tt and 25 mA finds no operating
point. Newton iteration, gmin stepping and source stepping fail, and the
transient fallback (optran, 300 us with a 20 us supply ramp) stops on a
too-small time step with every node at NaN. The same deck converges by source
stepping with the former slicer, and with the new slicer when its
cross-coupled loads are made equal to its diodes (no hysteresis). With the new
slicer the ac bench converges at 15 and 35 mA, and so does the ber bench at
tt. A plain transient of the chain from zero with the same 20 us supply ramp
settles with the new slicer, so only ngspice's fallback transient fails. The
slicer alone on the bias converges in the slicer bench at every corner, but a
DC sweep started at +12 mV failed the same way at the fast corner.

The cause is not found yet. The first suspect is the slicer's bistable DC
solution: its input sits at the servo's residual, within about 1 mV of both
trip points, and the preamplifier's gain of 10 ahead of the positive feedback
makes the branch that source stepping follows end in a fold. The row stays
open until the chain's operating point is made robust.

With the servo's input pair degenerated source to source
(bench_operating_point_slow.rst) the same ac bench converges with the new
slicer at tt, slow and fast and at 15, 25 and 35 mA, with op_drift_mv below
0.0001 mV (`signoff sim signoff/amrx.toml ac --at gain_code=1` on the merged
schematic and extracted biquad).
