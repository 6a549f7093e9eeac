Operating point of the noise bench over the PA range
====================================================

The noise bench found no operating point at slow, 85 C and 35 mA
(`signoff sim signoff/amrx.toml noise --corner slow --at temp=85 --at
ipa_ma=35` on commit 68c3d38, schematic blocks, extracted biquad). Newton,
gmin and source stepping all failed, and the deck allows no transient
fallback. Every other point of tt, slow and fast at -20, 27 and 85 C and
15, 25 and 35 mA converged by dynamic gmin stepping.

The deck's only start value was the sense output at vdd/2. The servo's tap,
which the feedback string holds at 55/4 of the ammeter drop at code 01
(0.636 V there, the highest of all points), started at 0 V. At that point
dynamic gmin stepping ends on NaN node voltages, and neither true gmin
stepping nor source stepping recovers. Start values on the integrating
nodes, on every servo node, on every sense amplifier node or on every node
but the slicer's did not let Newton converge. A start on every node of the
chain did, and so did one on every node but the biquad's.

Start values and stepping options were tried first in the plain deck. The
tap was started at 55/4 of the drop that the ammeter's geometry and the
kit's rsil model give at the corner and temperature (0.854 ohm at tt and
-20 C, 1.271 ohm at slow and 85 C, within 0.2 % of the ammeter in the run).
The trials below ran the bench's whole deck at the 27 points (the first
at the nine of slow), with the servo as it stood at each.

===  =====================================================  ==========================================  =======
No.  Deck                                                   Result                                      Verdict
===  =====================================================  ==========================================  =======
1    tap start, ngspice's own stepping                      slow, 85 C, 35 mA: op found by source       dropped
                                                            stepping, the noise analysis's own point
                                                            lost
2    tap start, gmin stepping off (optran 1 0 1)            11 of 27 points lost, source stepping       dropped
                                                            alone fails cold
3    tap start, gminfactor 3                                26 of 27, slow, 27 C, 35 mA lost            dropped
4    tap start, gminfactor 2                                27 of 27 with the servo of commit 9928f22,  dropped
                                                            25 of 27 with the 5x output mirror
===  =====================================================  ==========================================  =======

Single-point trials at slow, 85 C and 35 mA with true gmin stepping in 20
steps, itl1 of 1000, reltol of 1e-5 or 1e-3, abstol of 1e-14, vntol of 1e-8
and gshunt of 1e-12 or 1e-10 left dynamic gmin stepping failing there. A
reset ahead of each analysis, to give each the first one's path, also
undoes the optran setting. The one setting that found every point did so
for one servo and lost two points at the next change of it.

The noise bench is now a command, benches/noise.py, that runs two decks in
its run folder. benches/chain_point.sp (then named noise_point.sp) solves the chain at 25 mA, where
every corner and temperature converged in all the trials, with the tap
started at 55/4 of the estimated drop and gmin stepping in steps of 2. It
then sweeps the PA current in 0.25 mA steps to ipa_ma, each point starting
from the one before, as the servo_range bench does up to 52 mV, and dumps
every node of the last point. benches/noise.sp includes that dump as
.nodeset lines and finds its point by Newton at once. Its op, both .noise
runs and the drift transient all start from it, and a 5 us transient from
the point still gives op_drift_mv. The temperature factor of the estimate
comes from the header's .temp line, because a .param cannot read the
temperature.

On commit 0b8579f the bench found every point of tt, slow and fast at -20,
27 and 85 C and 15, 25 and 35 mA (`signoff sim signoff/amrx.toml noise
--corner CORNER --at temp=-20,27,85 --at ipa_ma=15,25,35`, schematic blocks,
extracted biquad). The noise deck converged by Newton from the dump at all
27 points, without gmin or source stepping, and op_drift_mv was at most
1.2e-5 mV. In two sweeps one step missed from the point before and was
solved from scratch, at tt, 85 C and 35 mA by dynamic gmin stepping and at
slow, 85 C and 35 mA by source stepping. A sweep that fails there fails the
run.
