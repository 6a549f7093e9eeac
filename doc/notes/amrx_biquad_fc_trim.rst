fc trim segments
================

Each integrator's capacitors are a core and three segments a side, switched to
vss by 2u/0.13u NMOS switches from a thermometer decode of fc_trim1 and
fc_trim0. The first cut reused the old split (18 + 2 + 3 + 4 units in
integrator 1, 15 + 2 + 2 + 3 in integrator 2) and reached only -11.8, +10.5 and
+20.8 % of f0, because about five units' worth of fixed capacitance (gm and
CMFB devices, wiring) sits on each node and does not switch. The segments were
resized to 17 + 2 + 4 + 5 and 13 + 3 + 3 + 4, which keeps 23 and 19 units at
code 01.

The table below gives f0 (the biquad's -90 degree point from sense_out to the
biquad output) in a scratch copy of the ac deck at tt, 25 mA, schematic netlist
with its estimated wire loads, one run for each code.

====  =========  ======  ============  ===========
Code  f0 (MHz)   Step    f_upper (MHz) gain (dB)
====  =========  ======  ============  ===========
00    6.98       -14.7 %  7.99          39.95
01    8.19        0       9.24          39.92
10    9.46       +15.5 %  10.36         39.91
11    10.65      +30.0 %  11.57         39.90
====  =========  ======  ============  ===========
