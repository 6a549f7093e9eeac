Servo tap and gain at every gain code
=====================================

1 Design
--------

The servo must move the sense output from G times the ammeter drop to vcm,
so its current is (G x drop - vcm)/Rf2, where Rf2 is the string resistance
from its tap to the output. With one tap 19 units below the output, code 11
needed about 150 uA at 35 mA and put the tap at 30.5 times the drop, beyond
the source's headroom above 26 mV, while code 00 left the sink at 0.12 V and
more than 100 uA at 11 mV.

The servo now enters the feedback string through one of three transmission
gates, at a tap chosen by the gain code, and its input transconductance
falls as Rf2 rises, so the lower corner stays where it was. The tap sits at
13.75, 14.1 and 11 times the drop at codes 01, 10 and 11, so the source and
the sink see about the same tap voltage at those codes. The
voltage-to-current stage and its current limit are unchanged.

The table below lists the taps, given in 250 ohm units above amm_n out of 80.

====  ===========  =====  ====================  ===========================
Code  Tap          Rf2    Tap over drop         Servo current, 11 to 47 mV
====  ===========  =====  ====================  ===========================
00    t01, 55      25     9.7                   -81 to +20 uA
01    t01, 55      25     13.75                 -70 to +64 uA
10    t10, 40      40     14.1                  -35 to +79 uA
11    t11, 22      58     11                    -15 to +92 uA
====  ===========  =====  ====================  ===========================

The currents are the extremes over vcm from 0.54 to 0.66 V. The closest to
its limit is code 11 at 47 mV and fast, 84 uA against the 108 uA of that
corner.

2 Sizes
-------

The string keeps its 80 units of 2u/1.65u rppd and its gain taps, and is
split into Rf2 (25 units), RF1A (15), RF1B (18) and RF1C (16 units down to
g00m). Each tap gate is a 10u/0.13u NMOS beside a 40u/0.13u PMOS. The NMOS
carries the sink current at taps of 0.1 to 0.3 V, and the PMOS takes over
toward the top of the range. Scratch runs of the gate alone put its
small-signal resistance at 0.30 kohm peak at tt, 0.12 kohm at ff and 85 C,
0.87 kohm at ss and 85 C and 3.3 kohm near 0.55 V at ss, -20 C and 1.08 V,
where 60 to 90 uA drop about 0.15 V across it. The gate sits in series with
the servo's high-impedance output and not in the string, so this costs the
servo headroom at codes 10 and 11 but adds no gain error, offset or noise.

The servo's input degeneration R1 is a chain of three rppd segments of
0.5 um width: 1295 um for codes 00 and 01, 1587 um more for code 10, and
1905 um more for code 11. Each added segment is shorted by a 2u/0.13u PMOS,
because the pair's sources sit near 0.9 V, where an NMOS switch would be off.
The segment lengths follow from gm_in = 1/(R1 + 2/gm), with 2/gm of the
weak-inversion pair near 700 kohm at tt, so that R1 + 2/gm grows with Rf2.
A NAND2 and an inverter in the servo decode code 11, and gain_trim1 drives
the code 10 switch directly.

Scaling the voltage-to-current degeneration R3 instead would keep R1 but
needs a 2.6 times larger integrator swing at code 11, which the integrator
does not have ("Servo corner held by the voltage-to-current degeneration"). Scaling gm_in leaves
the integrator's swing for a given current as it was at code 01.

3 Results
---------

The figures below are from the schematic cells with the extracted biquad,
at commit 32727dc, from these runs (``-j 1``):

- ``signoff sim signoff/amrx.toml servo_range --corner CORNER --at gain_code=0,1,2,3``
- ``signoff sim signoff/amrx.toml ac --corner CORNER --at gain_code=0,1,2,3 --at ipa_ma=15,35``

The servo_range bench sweeps the PA current from 25 mA down to 8 mV and up to
52 mV across the ammeter and reports the held range. The table gives the
held drop range at each corner.

====  ==============  ==============  ==============
Code  tt (mV)         slow (mV)       fast (mV)
====  ==============  ==============  ==============
00    8.1 to 51.9     8.1 to 51.9     8.0 to 51.9
01    8.1 to 52.0     8.1 to 51.9     8.0 to 52.0
10    8.1 to 52.0     8.1 to 52.0     8.0 to 52.0
11    8.1 to 52.0     8.1 to 52.0     8.0 to 48.0
====  ==============  ==============  ==============

The end at fast and code 11 is set by the 5 mV band: V_bq rises by about
0.2 mV per mV of drop from its value at 25 mA, because the integrator's
finite gain must carry the larger output swing of code 11, and faster near
the current limit.

The ac bench gave the gain and lower corner below, at 15 and 35 mA.

====  ======  ===================  ===================
Code  Corner  Gain (dB)            f_lower (kHz)
====  ======  ===================  ===================
00    tt      38.02, 36.88         102.9, 115.1
00    slow    37.79, 37.00         93.1, 104.6
00    fast    38.47, 36.70         108.3, 121.1
01    tt      40.10, 39.82         107.3, 115.6
01    slow    40.18, 39.95         96.2, 111.0
01    fast    40.04, 39.60         114.4, 117.2
10    tt      42.99, 42.71         117.6, 114.4
10    slow    43.04, 42.92         104.2, 113.4
10    fast    42.91, 42.49         126.3, 112.2
11    tt      46.18, 45.68         122.2, 110.2
11    slow    46.14, 45.81         110.4, 108.4
11    fast    46.24, 45.43         130.2, 102.1
====  ======  ===================  ===================

At code 11 and slow the chain now finds its point by Newton in the ac and
loops benches: at 25 mA the upper corner is 5.82 MHz with 7e-6 mV of drift,
and the sense loop's margin in the loops deck is 59.0 deg with 5e-6 mV of
drift. The taps cost the sense loop about 3 deg of margin at every code,
because the servo's output capacitance now sits at t01, behind 4.3 kohm of
string instead of 3.6 kohm: the loops deck gives 49.0, 50.4 and 46.9 deg at
code 00 at tt, slow and fast, and 56.1 deg at code 01 at tt.

The chain benches were run once more at the default code (``signoff sim
signoff/amrx.toml BENCH -j 1 --corner CORNER``, with ``--at temp=-20,27,85``
for noise and ``--at gain_code=N --at ipa_ma=I`` for the two extra ber
points). The table lists what they gave.

=========================  ======================  ======================  ======================
Figure                     tt                      slow                    fast
=========================  ======================  ======================  ======================
bit errors, 127 bits       0                       0                       0
bit errors, code 11 40 mA  0                       not run                 not run
bit errors, code 00 12 mA  0                       not run                 not run
supply current             1.140 mA                not judged              not judged
first bit after step       1.5 us                  2.5 us                  3.0 us
first bit, carrier-on      2.5 us                  3.5 us                  3.5 us
noise, -20/27/85 C         22.3, 24.1, 26.6 uV     22.1, 24.7, 27.7 uV     not judged
pm_sense, pm_servo         56.1, 83.7 deg          57.8, 83.5 deg          54.3, 83.8 deg
pm_cmfb                    80.8 deg                80.3 deg                81.1 deg
bias settling, 1 us ramp   0.96 us                 6.64 us                 0.18 us
=========================  ======================  ======================  ======================

The noise is about 1 uV above that of the fixed tap, because the servo's
output noise current now works into Rf2 of 25 units instead of 19.

4 Open
------

Code 00 at 15 mA lies 1.0 dB (tt) and 1.5 dB (fast) above its 37 dB, against
the 1 dB asked. Its tap stands at 0.14 to 0.16 V there, where the sink
cascode M36 has under 50 mV and the sink's output conductance reaches about
33 uS, which raises the gain through Rf2 in parallel with the string below
the tap. At code 00 the tap can never exceed 14.1 times the drop, so a sink
that works at 0.15 V with a few uS is what this needs. The attempts are in
"Servo sink at the low tap of gain code 00".
