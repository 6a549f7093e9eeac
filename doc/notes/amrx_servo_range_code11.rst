Servo range and operating point at gain code 11
===============================================

1 Design
--------

At gain code 11 the servo must source Vdrop/Rs1 plus (tap - out)/Rf2 into
the tap, and the tap stands at about 30.5 times the ammeter drop. At 25 mA
this is 74 uA at slow (23 mV) and 102 uA at fast (27 mV). The servo's
output limit is ten times the tail of its voltage-to-current pair (M17,
M18), 108 to 137 uA over corners. The source side is the 10x mirror M32
under the cascode M33, whose gate vcpo is set by the replica stack M40B and
M40.

2 Cause
-------

The chain's DC point was followed by a dc sweep of the PA current at code
11, each point starting from the one before. The decks were plain ngspice
runs built from the header and cells.spice of
``signoff sim signoff/amrx.toml ac --corner slow --at gain_code=3`` at
commit b8a4489 (schematic cells, extracted biquad), with a 0 V probe between
the servo output and the tap, ``op`` at the first current and then
``dc ipa 10m 26m 0.5m``. The table below gives the slow corner.

=======  =======  ========  ==========  ========  =========
PA (mA)  tap (V)  out (V)   servo out   V_bq      M33 Vsd
=======  =======  ========  ==========  ========  =========
11       0.305    0.540     -27.4 uA    -0.68 mV  0.35 V
15       0.417    0.540     1.5 uA      -0.04 mV  0.27 V
20       0.559    0.540     37.7 uA     0.71 mV   0.16 V
25       0.700    0.540     73.9 uA     1.49 mV   0.042 V
26       0.729    0.540     81.1 uA     1.66 mV   0.027 V
=======  =======  ========  ==========  ========  =========

A DC solution therefore exists at slow up to at least 26 mA. The sense
amplifier's output stays at 0.540 V and the servo uses 68 % of its limit
at 25 mA. The first device to leave saturation is the source cascode M33,
whose Vsd falls below 0.1 V near 22 mA, while M32 keeps 0.34 V and carries
the current on. Newton (dynamic gmin) found the point from scratch at
20 mA and failed at 25 mA. Every fallback at slow ended near V_bq =
-120 mV with the sense output 40 mV low and the servo still integrating,
so its point is no DC solution.

At fast the current limit is reached first. The same sweep at fast gave
101.6 uA at 25 mA against a limit of 107.9 uA, V_bq of 3.1 mV at 25 mA and
9.4 mV at 25.5 mA, and at 26 mA the loop lost the DC (V_bq = 98 mV). Code 11
thus held 25 mA at fast with 6 % of current margin, which is why its lower
corner fell to 47 kHz there.

3 Attempts
----------

Every attempt below was judged at code 11 and 25 mA. Attempts 1 to 6 edited
the servo in the cells.spice of the sweep deck above, and their op runs used
the same header with ``op`` and the ac bench's 5 us drift transient.
Attempts 7 to 9 are the loops bench's run.sp of section 4 reduced to ``op``
and the drift transient.

===  ==============================================  ======  ==========================================  =======
No.  Change                                          Corner  Result                                      Verdict
===  ==============================================  ======  ==========================================  =======
1    M40 and M40B at m=10, vcpo replica at a tenth   slow    Newton, gmin and source stepping failed,    dropped
     of the density                                          fallback at V_bq = -133 mV, M33 Vsd 0.15 V
2    .nodeset on tap, sense_out, bq_p, bq_n, a1, a2  slow    fallback, drift 54.0 mV                     dropped
     at the swept point
3    itl1=2000, gminsteps=50, srcsteps=50            slow    fallback stopped on a too small time step   dropped
4    attempt 1 and tails M17, M18 at m=9             slow    dynamic gmin converged, drift 2e-6 mV       dropped
                                                     fast    source stuck at 77.9 uA, M32 Vsd 35 mV
5    tails M17, M18 at m=9 alone                     slow    dynamic gmin converged, drift 5e-6 mV       kept
6    attempt 5 and cascodes M17C, M18C at 36 um      slow    range beyond 32 mA, 124.5 uA at 32 mA       kept
                                                     fast    op converged, 101.7 uA at 25 mA,
                                                             range to 31 mA, limit 164 uA
7    attempt 6 in the loops bench                    slow    fallback, drift 79.0 mV                     open
8    attempt 7 and rshunt=1e12                       slow    fallback, drift 79.0 mV                     dropped
9    attempt 7 and dc ipa 15m 25m 2.5m before op     slow    sweep lost the point after 15 mA, op        dropped
                                                             took the fallback, drift 79.0 mV
10   attempt 6 and R3 at 52 um (27 kohm)             all     section 4                                   open
===  ==============================================  ======  ==========================================  =======

Raising the source headroom (attempt 1) did not help Newton, and at fast
the replica at a tenth of the density put vcpo so high that M32 went into
triode, so the headroom of M33 at slow is left as it is. More iterations
and a partial nodeset did not help either. The tails at three times the
reference (attempt 5) were enough for Newton in the ac bench at slow, and
the tail cascodes were widened to 36 um in attempt 6 to keep them at the
density of the 12 um diode cascode MT0C
(amrx_servo_tail_cascode_density.rst). The larger tails raise the
voltage-to-current transconductance by about 11 %, so attempt 10 lengthens
R3 from 45 to 52 um to bring it and the lower corner back.

4 Signoff runs
--------------

Attempt 6 was committed as 45d7279 and attempt 10 as f30fc91. The runs
were these, each with ``-j 1`` or ``-j 2``:

- 45d7279: ``signoff sim signoff/amrx.toml ac --corner slow --at gain_code=3 --out /tmp/range_ac``
- 45d7279: ``signoff sim signoff/amrx.toml ac --corner slow --at gain_code=1 --out /tmp/range_ac1``
- 45d7279: ``signoff sim signoff/amrx.toml ac --corner fast --at gain_code=1 --out /tmp/range_ac1f``
- 45d7279: ``signoff sim signoff/amrx.toml loops --corner slow --at gain_code=3 --out /tmp/range_loops``
- f30fc91: ``signoff sim signoff/amrx.toml ac --corner slow --at gain_code=3 --out /tmp/range_ac5s``
- f30fc91: ``signoff sim signoff/amrx.toml ac --corner fast --at gain_code=3 --out /tmp/range_ac5f``
- f30fc91: ``signoff sim signoff/amrx.toml loops --corner slow --at gain_code=3 --out /tmp/range_loops5``
- f30fc91: ``signoff sim signoff/amrx.toml ac --corner tt --at gain_code=1 --out /tmp/range_ac5t``

The figures in the table below are from the schematic cells with the
extracted biquad. The 35 mA runs at code 11 lie beyond the servo's range
and gave no figure (no row asks for them).

=======  ======  ====  =======  ========  ==========  ========  ========  ============
Commit   Corner  Code  PA (mA)  Gain      f_lower     f_upper   Drift     Point
=======  ======  ====  =======  ========  ==========  ========  ========  ============
45d7279  slow    11    15       46.08 dB  119.5 kHz   5.50 MHz  8e-6 mV   dynamic gmin
45d7279  slow    11    25       46.21 dB  128.4 kHz   5.76 MHz  5e-6 mV   dynamic gmin
45d7279  slow    01    15       40.36 dB  112.1 kHz   6.43 MHz  3e-6 mV   dynamic gmin
45d7279  slow    01    25       40.13 dB  116.2 kHz   5.88 MHz  6e-7 mV   dynamic gmin
45d7279  slow    01    35       40.03 dB  124.0 kHz   5.46 MHz  4e-6 mV   dynamic gmin
45d7279  fast    01    15       40.00 dB  126.1 kHz   8.74 MHz  7e-6 mV   dynamic gmin
45d7279  fast    01    25       39.80 dB  131.7 kHz   8.28 MHz  2e-6 mV   dynamic gmin
45d7279  fast    01    35       39.66 dB  128.1 kHz   7.96 MHz  6e-7 mV   dynamic gmin
f30fc91  tt      01    15       40.08 dB  104.2 kHz   7.65 MHz  2e-6 mV   dynamic gmin
f30fc91  tt      01    25       39.90 dB  110.2 kHz   7.12 MHz  6e-6 mV   dynamic gmin
f30fc91  tt      01    35       39.79 dB  110.8 kHz   6.68 MHz  1e-6 mV   dynamic gmin
f30fc91  slow    11    15       45.99 dB  107.1 kHz   5.56 MHz  2e-6 mV   dynamic gmin
f30fc91  slow    11    25       46.16 dB  118.5 kHz   5.80 MHz  0 mV      dynamic gmin
f30fc91  fast    11    15       45.61 dB  115.3 kHz   7.86 MHz  1e-6 mV   dynamic gmin
f30fc91  fast    11    25       45.40 dB  96.2 kHz    7.67 MHz  8e-6 mV   dynamic gmin
=======  ======  ====  =======  ========  ==========  ========  ========  ============

The loops bench at code 11 and slow read a drift of 79.0 mV at 45d7279 and
72.2 mV at f30fc91, with pm_servo 92.0 deg, pm_sense 54.0 and 56.0 deg and
pm_cmfb 72.7 deg, all from the fallback's unfinished point.

5 Status
--------

Attempt 10 holds the DC of 25 mA at code 11 at slow and at fast, with the
fast range extended to 31 mA, the lower corner back at 96 kHz at fast
(47 kHz before) and 118 kHz at slow, keeps code 01 at 104 to 111 kHz at tt,
and it mends the ac bench at slow
(op_point_ac and bandwidth_gain_codes at code 11). The loops bench at code
11 and slow still has no DC point after three attempts on that bench alone
(7 to 9), although the same circuit converges in the ac bench and in the
sweep deck, so Newton's path there depends on the bench's breaks and node
order. The change was also not judged at tt and fast at every gain code,
nor by the loops, sense, noise, startup and ber benches. The circuit is
therefore left as it was at b8a4489 (both commits are reverted), and the
rows op_point_ac, op_point_loops and bandwidth_gain_codes stay in
signoff/pending.
