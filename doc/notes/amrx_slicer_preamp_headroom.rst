Preamplifier cascode crushed at the fast corner
===============================================

The first cascoded preamplifier had 58 kohm loads, which drop 0.61 V at tt.
The drop is the bias current times an rppd, so it grows with absolute
temperature, and at the fast corner (85 C) it reached 0.80 V. The outputs then
sat at 0.52 V, only 75 mV above the preamplifier's tail, and the pair and its
cascodes left saturation. The cascode diode MB6 (1u/2u) also sat 0.52 to
0.55 V above the tail, more than the pair needs. The loads are now 42 kohm
(0.42 V at tt, 0.55 V at fast) and MB6 is 1u/1u, which leaves 0.11 to 0.18 V
across the pair and at least 0.14 V across the cascodes at the three corners.
At the crossing ff, 85 C, 1.08 V the cascodes keep only 0.06 V, and the slicer
still trips at +-1.3 mV with 15 ns of delay there.
