Sense margin at gain code 00
============================

The loops_codes bench at fast (signoff sim -j 3 signoff/amrx.toml
loops_codes --corner fast) gave the sense loop 43.79 deg at gain code 00 on
the extracted cell, against the 45 deg of the row pm_sense_gain_codes, and
47.00 deg with the sense amplifier's schematic.

Codes 00 and 01 have the same Miller capacitance (0.556 pF a side), but the
noise gain at code 00 is 14.1 against 20 at code 01. The loop at code 00
therefore crosses over 1.42 times higher than at code 01, where the fold
nodes and the wiring of the drawn cell cost the most phase.

A third segment of 0.115 pF a side (CC1C, CC2C, the size of CC1B) is now
switched in at code 00 only, by transmission gates on sel00 and its
inverse from a new minimum inverter (MD00P, MD00N), with a minimum NMOS
(MH1C, MH2C) holding each idle segment at out. Code 00 then has 0.671 pF
a side and crosses over 1.18 times higher than code 01. The other codes
see only the junctions of the open gates.

The table below gives the sense loop's phase margin at fast from the same
bench before and after the change.

==== ============ ============ ============
Code Before,      After,       After,
     extracted    schematic    extracted
==== ============ ============ ============
00   43.79        50.92        47.96
01   51.71        55.28        54.49
10   53.92        55.69        56.59
11   57.53        59.48        59.24
==== ============ ============ ============

The schematic column is the same bench with --schematic (every block from
its schematic). The extracted columns have the extracted sense amplifier and
biquad.

The ac bench at slow on the extracted cell (signoff sim -j 2
signoff/amrx.toml ac --corner slow) keeps code 00 at 37.10 to 37.90 dB from
15 to 35 mA, with an upper corner of 8.80 MHz at 25 mA against 7.65 MHz at
code 01.
