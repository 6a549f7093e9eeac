Preamplifier ahead of the hysteresis stage
==========================================

1 Design
--------

The slicer is a preamplifier followed by the former hysteresis stage, the
decision stage and the CMOS buffer. The preamplifier is an NMOS pair MP1/MP2
(48u/1u each, 20 uA, near weak inversion) with cascodes MP1C/MP2C and rppd
loads of 42 kohm. Its gain is about 10, so the hysteresis stage, whose
cross-coupled loads are 1.2 times its diode loads, trips at about +-8.5 mV of
its own input and at +-0.85 mV at the slicer's pins (DC sweep at tt). The
offset and the hysteresis spread of the second stage are divided by the same
gain, so the slicer's offset is set mostly by the area of MP1 and MP2.

The cascode gates ride on the preamplifier's tail (MB5 into the diode MB6),
which holds 0.11 to 0.18 V across MP1 and MP2 at the three corners. The load
drop is the bias current times an rppd, so it is proportional to absolute
temperature and independent of the resistor corner: 0.31 V at slow, 0.42 V at
tt and 0.55 V at fast. The preamplifier's output common mode therefore stays
between 0.77 and 0.78 V, inside the range that the hysteresis stage's
tail-riding cascodes (MB4, M1C, M2C) accept at the slow corner.

The preamplifier's output pole (its load resistors against the cascode drains
and the gates of M1 and M2) lies ahead of the hysteresis stage and attenuates
the 80 MHz ripple there. No separate filter capacitor is needed (see
section 3).

2 Results
---------

The following tables give the slicer bench (benches/slicer.sp, signoff
configuration amrx, bench slicer) on the schematic, from
``signoff sim signoff/amrx.toml slicer --corner tt,slow,fast -j 2``, which
also drew seeds 1 to 40 at each corner for the rows with samples. Trip points
and offset are differential at the slicer's pins. The supply current excludes
the 10 uA that the bias block sends into ib.

The first table holds the corners without mismatch.

============================  =======  =======  =======
Figure                        tt       slow     fast
============================  =======  =======  =======
trip_up_mv                    1.01     1.01     1.07
trip_down_mv                  -1.01    -1.01    -1.07
hysteresis_mv                 2.03     2.01     2.14
offset_mv                     0.00     0.00     0.00
trip_mv                       1.01     1.01     1.07
delay_ns                      15.4     18.6     13.8
idd_ua                        78.2     53.3     111.9
edges_ramp, edges_ripple      2, 2     2, 2     2, 2
============================  =======  =======  =======

The second table holds the range over seeds 1 to 40 at each corner.

============================  ==============  ==============  ==============
Figure                        tt              slow            fast
============================  ==============  ==============  ==============
trip_up_mv                    -0.38 to 2.76   -0.33 to 2.75   -0.37 to 2.75
trip_down_mv                  -2.39 to 0.52   -2.34 to 0.43   -2.50 to 0.46
hysteresis_mv                 1.73 to 2.47    1.61 to 2.68    1.87 to 2.49
offset_mv                     -1.38 to 1.64   -1.34 to 1.59   -1.43 to 1.61
trip_mv                       1.14 to 2.76    1.12 to 2.75    1.09 to 2.75
delay_ns                      15.5 to 18.9    18.5 to 22.4    13.6 to 16.9
idd_ua                        74.1 to 82.7    49.5 to 57.2    108.0 to 116.6
edges_ramp, edges_ripple      2, 2            2, 2            2, 2
============================  ==============  ==============  ==============

The offset has a standard deviation of 0.75 to 0.78 mV over the 40 seeds.
The worst seed at tt (24) trips at +2.76 and +0.52 mV. The trip points come
from a ramp of 2 mV/us, which reads them 0.15 to 0.2 mV wider than a DC sweep
because the slicer regenerates slowly at a small overdrive. The figures are
therefore a little pessimistic.

The slicer before this change, in the same bench at tt, tripped at +6.13 and
-6.16 mV with a delay of 56 ns and drew 39 uA. Its delay was set by its own
diode-loaded nodes, which slewed 0.4 V with 7.5 uA at a small overdrive, and
by the input's slow approach to a 6 mV trip point behind the biquad's output
impedance.

3 Trade
-------

The variants below were run on the slicer alone with the real bias, as DC
sweeps up and down at tt over mismatch seeds 1 to 40 (scratch decks, schematic).
The input capacitance is that of one pin, from an .ac run at 1 MHz at tt. The
offset of the two larger pairs was not simulated; it is scaled from the 48 um2
pair by the square root of the area.

=====================================  ===========  ==========  =============
Variant                                offset sigma input cap   outcome
=====================================  ===========  ==========  =============
former single stage, 16 um2 pair       (see above)  77 fF       replaced
preamplifier, no cascode, 48 um2       0.89 mV      352 fF      rejected
cascoded preamplifier, 48 um2          0.79 mV      209 fF      kept
cascoded preamplifier, 72 um2          0.65 mV      340 fF      rejected
cascoded preamplifier, 96 um2          0.56 mV      456 fF      rejected
=====================================  ===========  ==========  =============

Offset scales with one over the square root of the gate area, and input
capacitance with the area. In the first variant (20 seeds, each group of
devices drawn alone) the preamplifier pair gave 0.93 mV of offset, the load
resistors 0.06 mV and everything after the preamplifier 0.2 mV. A larger pair
would shorten the trip distance by a few tenths of a millivolt at the cost of
130 to 250 fF more on each biquad output, whose integrating capacitors are
1.4 pF. The 48 um2 pair already adds 130 fF there. The chain's ac bench at tt
and 25 mA, run on the schematic with the cascoded 48 um2 preamplifier but no
hysteresis (the variant that found an operating point, see section 4), gave
an upper corner of 8.79 MHz against 9.26 MHz with the former slicer, and the
same 39.92 dB at 1 MHz.

The hysteresis was set by the ripple test and the seed spread. With the
cross-coupled loads 1.06 times the diodes (+-0.28 mV at the pins) the output
still gave exactly one edge each way on the ramp with 2 mV of 80 MHz ripple,
and with no hysteresis it gave six. The kept ratio of 1.2 leaves at least
1.7 mV between the trip points at every seed.

A 0.04 pF cap_cmim across the preamplifier outputs was tried as a ripple
filter. It slowed the slicer from 18.8 to 23.0 ns at slow and brought no
change in the ripple test, so it was removed.

The preamplifier draws 25 uA and the hysteresis stage's tail was raised
from 20 to 30 uA for speed. Halving the decision stage's mirror (M8, M9) saved
11 uA. The slicer draws 78 uA at tt against 39 uA before, about half of its
0.15 mA budget.

4 Chain
-------

The chain's ber bench at tt (``signoff sim signoff/amrx.toml ber --corner tt``,
schematic) gave 0 bit errors in 127 bits with the new slicer and a supply
current of 1.135 mA, against 1.10 mA before. Its operating point came from
source stepping.

The chain's ac bench at tt (``signoff sim signoff/amrx.toml ac --corner tt``)
found its operating point at 15 and 35 mA (39.80 to 40.08 dB at 1 MHz), but
not at 25 mA. That failure is described in amrx_slicer_chain_operating_point.
