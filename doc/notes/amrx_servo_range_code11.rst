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
10   attempt 6 and R3 at 52 um (27 kohm)             slow    ac as attempt 6, loops fallback 72.2 mV     dropped
11   tails M17, M18 at m=12, cascodes M17C, M18C     slow    code 11 converged in both benches, but      dropped
     at 48 um, R3 at 57 um (30 kohm)                         code 01 at 15 mA fell back (section 5)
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
R3 from 45 to 52 um to bring it and the lower corner back. That was still
not enough margin for the loops bench, whose Newton path differs from the
ac bench's. Attempt 11 doubles the tails (four times the reference, a
limit of about 220 to 270 uA), widens the tail cascodes to 48 um for the
density of MT0C, and lengthens R3 to 57 um, where the voltage-to-current
transconductance is within a few percent of its old value. With it both
benches find the point at code 11 and slow.

4 Signoff runs of attempts 6 and 10
-----------------------------------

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
pm_cmfb 72.7 deg, all from the fallback's unfinished point. Both commits
were therefore reverted.

5 Results of attempt 11
-----------------------

Attempt 11 is commit 40243df. It was judged by these runs (``-j 1``,
schematic cells with the extracted biquad):

- ``signoff sim signoff/amrx.toml ac --corner slow --at gain_code=3 --out /tmp/range_ac6s``
- ``signoff sim signoff/amrx.toml ac --corner fast --at gain_code=3 --out /tmp/range_ac6f3``
- ``signoff sim signoff/amrx.toml ac --corner CORNER --at gain_code=1 --out /tmp/range_ac6X1`` at tt, slow and fast
- ``signoff sim signoff/amrx.toml loops --corner slow --at gain_code=3 --out /tmp/range_loops6``
- ``signoff sim signoff/amrx.toml loops --corner CORNER --at gain_code=1 --out /tmp/range_lp6X1`` at tt, slow and fast
- ``signoff sim signoff/amrx.toml noise --corner tt --out /tmp/range_nz6t``
- ``signoff sim signoff/amrx.toml startup --corner tt --out /tmp/range_su6t``

Every operating point below came from Newton with dynamic gmin stepping
except the ac bench at slow, code 01 and 15 mA, where Newton, gmin and
source stepping failed and the fallback's point moved by 74.2 mV. The ac
bench gave these figures.

======  ====  =======  ========  ==========  ========  ========
Corner  Code  PA (mA)  Gain      f_lower     f_upper   Drift
======  ====  =======  ========  ==========  ========  ========
tt      01    15       40.06 dB  102.7 kHz   7.66 MHz  7e-6 mV
tt      01    25       39.87 dB  106.5 kHz   7.14 MHz  5e-6 mV
tt      01    35       39.76 dB  107.1 kHz   6.70 MHz  2e-6 mV
slow    01    15       40.36 dB  113.0 kHz   6.43 MHz  74.2 mV
slow    01    25       40.07 dB  108.5 kHz   5.91 MHz  3e-6 mV
slow    01    35       39.97 dB  116.0 kHz   5.51 MHz  5e-7 mV
fast    01    15       39.91 dB  113.0 kHz   8.81 MHz  2e-6 mV
fast    01    25       39.68 dB  115.2 kHz   8.38 MHz  5e-6 mV
fast    01    35       39.56 dB  112.5 kHz   8.06 MHz  2e-6 mV
slow    11    15       46.01 dB  110.5 kHz   5.54 MHz  8e-6 mV
slow    11    25       46.22 dB  133.3 kHz   5.75 MHz  1e-6 mV
fast    11    15       45.58 dB  112.4 kHz   7.88 MHz  2e-6 mV
fast    11    25       45.41 dB  101.6 kHz   7.66 MHz  2e-6 mV
======  ====  =======  ========  ==========  ========  ========

The loops bench gave these phase margins and drifts.

======  ====  =========  =========  ========  ========
Corner  Code  pm_sense   pm_servo   pm_cmfb   Drift
======  ====  =========  =========  ========  ========
tt      01    59.5 deg   84.1 deg   72.7 deg  1e-6 mV
slow    01    60.7 deg   83.4 deg   73.0 deg  5e-6 mV
fast    01    57.7 deg   84.2 deg   72.3 deg  5e-7 mV
slow    11    57.8 deg   85.0 deg   73.0 deg  1e-6 mV
======  ====  =========  =========  ========  ========

The input noise at tt was 21.7, 23.1 and 25.3 uVrms at -20, 27 and 85 C,
and the bias settled 1.11 us after a 1 us supply ramp at tt. At code 11
and 35 mA (38 mV at fast) the DC lies beyond the servo's range, where V_bq
stood at 183 mV at fast, and no row asks for that point.

6 Status after attempt 11
-------------------------

Attempt 11 holds the DC of 25 mA at code 11 at every corner, and the ac and
loops benches find their point there at slow. The lower corner at code 11
is then 101.6 kHz at fast (47 kHz before) and 133.3 kHz at slow at 25 mA;
at slow it rises with the PA current because the source cascode M33 runs
in triode above about 22 mA, and raising its headroom starved M32 at fast
(attempt 1). But the same change made the ac bench at slow, code 01 and
15 mA lose its point, which Newton found before (attempt 6 at the same
point converged). Newton's success at slow thus moves with small changes
of the servo at every gain code, and the servo's current margin only moves
the failures around. The circuit is therefore left as it was at b8a4489
(40243df is reverted), and op_point_ac, op_point_loops and
bandwidth_gain_codes stay open at code 11 and slow.

The analysis of section 2 stands: a DC solution exists at slow, the fast
corner held 25 mA with only 6 % of current margin, and attempt 11 is the
best figure so far. What it leaves is a point that Newton finds at slow at
every code, which needs the cause of the failing Newton path itself (the
fallback at slow always ends near V_bq = -120 mV with the servo still
integrating), not more servo current. The supply current was not measured
(it comes from the ber bench); the doubled tails and their mirror branches
add about 33 uA to the 1.14 mA at tt by count. The sense bench holds no
servo and was not rerun. Gain codes 00, 10 and 11 were not judged at tt,
nor 00 and 10 at slow and fast, and the noise at slow, the startup at slow
and fast and the loops bench at codes 00 and 10 were not run.

7 Attempts 12 to 14: the Newton path itself
-------------------------------------------

The decks of these attempts are the ac and loops runs of the clean-clone CI
run of commit f81f66b (schematic cells, extracted biquad in the ac bench,
the schematic biquad with opened CMFB loops in the loops bench), and the
noise, ber, step and carrier runs of the same run, 57 in all. Each was cut
to ``op`` alone with ngspice's transient fallback switched off
(``optran 1 1 1 0 1n 0``), so a run either finds its point by Newton, gmin
or source stepping or fails. Plain Newton fails at every one of the 57
points, and dynamic gmin stepping finds 55 of them; the two that fail are
the ac and loops runs at code 11 and slow.

===  =================================================  ==========================================  =======
No.  Change                                             Result at code 11, slow (57 points)         Verdict
===  =================================================  ==========================================  =======
12a  every rppd of one block replaced by an ideal       sense or servo ideal: converged, V_bq =     dropped
     resistor of its value at slow                      1.4905 mV; bias, biquad or slicer failed
12b  one resistor at a time                             servo R1 alone or the sense ladder RF1      dropped
                                                        alone converged
12c  every rppd ideal, all 57 points                    55 converged; loops at code 11 slow and     dropped
                                                        noise at tt, -20 C failed
12d  full .nodeset from the converged point             converged in 2 s; without the biquad's      dropped
                                                        nodes, or from the tt point, failed
12e  .nodeset of the idle states of the boost and       ac at code 11 slow and noise at tt, -20 C   dropped
     anti-windup comparators and the bias start-up      failed (loops runs not tried)
13a  itl1 500; itl2 100, 200 or 500; gminfactor 2, 3    code 11 slow failed under every setting     dropped
     or 30; gmin 1e-10; noopiter; abstol 1e-10 with
     vntol 1e-5; gminsteps 20
13b  a second op with other options after a failed      the run's point was found, but signoff      dropped
     first one                                          voids a run on the first op's error lines
14a  anti-windup removed (diagnosis only)               ac converged; loops at code 11 slow, ac     dropped
                                                        and loops at code 00 slow and noise at
                                                        tt, -20 C failed
14b  boost removed; boost and anti-windup removed       all 17 slow points failed; 4 others failed  dropped
14c  slicer replaced by 1 Mohm (diagnosis only)         ac at codes 00 and 11 slow failed (loops    dropped
                                                        runs not valid without it)
14d  tails M17, M18 at m=9, 10 or 12 with wider tail    at m=12 code 11 slow converged in both      dropped
     cascodes and R3 at 45 to 57 um, each with the      benches, at m=9 or 10 its loops run
     default solver settings, gminfactor 5 or itl2      failed; 11 of the 12 failed the loops run
     100 (12 variants)                                  at code 11 and tt; 1 to 5 points failed
                                                        in each
===  =================================================  ==========================================  =======

Attempts 12 and 14 replace parts of the circuit for diagnosis only; none of
them is a design. They show that no single block or device decides the
failure: whatever is taken out or changed, gmin stepping misses one to five
points of the 57, and which ones moves with every change. What stays is
that code 11 at slow fails with the circuit as drawn under every solver
setting, which points to the servo's source side near its compliance there
(M33 in triode above about 22 mA, section 2) rather than to chance, while
the doubled tails that move that point away (attempts 11 and 14d) bring a
failure of their own at code 11 and tt in the loops bench.

8 Status
--------

The chain benches (ac, loops, noise, ber, step, carrier, the mismatch decks
and the model bench's chain .ac) now switch ngspice's transient fallback
off, so a point that Newton, gmin and source stepping miss fails its run
instead of handing on an unfinished point. At code 11 and slow the ac and
loops runs therefore stop with no figure, and op_point_ac,
bandwidth_gain_codes, op_point_loops and pm_sense_gain_codes stay open there
(signoff/pending); no locked row reads those runs. A fix needs either a
servo whose source side keeps its headroom at code 11 and slow without the
failure that the larger tails bring, or a DC continuation that the deck
benches can carry (a dc sweep of the PA current reaches the point, section
2, but the ac analysis starts its own point from scratch).

9 Later fix
-----------

The tap of code 11 now sits at 11 times the drop with Rf2 of 58 units, and
the servo's input degeneration follows the code, so the servo needs at most
84 uA at 47 mV at fast and the source keeps its headroom. With it the ac and
loops benches find their point by Newton at code 11 and slow ("Servo tap and
gain at every gain code").
