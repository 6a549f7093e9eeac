Compaction of the drawn biquad
==============================

1 Floor plan
------------

The core is drawn by layout/amrx_biquad.tcl as one cell of 157.7 um by
152.9 um, mirrored about a vertical axis: the n side (inn, v1n, outn and the
b*n* segment plates) lies to the left and the p side to the right. Six device
rows fill the lower 88 um and the two integrating-capacitor arrays the upper
62 um. Each device row carries its own metal5 tracks, drawn over its devices
rather than in a channel above them, and a channel of metal4 risers on the
axis joins the rows to each other and to the arrays. A bus of five risers at
each outer edge (vdd, vss, en1, en2, en3) runs from the bottom row up past
the trim switches.

The rows are listed below from the bottom.

=====  ===========================  ==========================================
Row    Left of the axis             Right of the axis
=====  ===========================  ==========================================
1      xin1                         xin2
2      xin3                         xin4
3      xin5                         xfb
4      xq                           x12
5      xcm1 n side                  xcm1 p side
6      xd1a to xd1d, xcm2 n side    xcm2 p side, xd2a to xd3d
=====  ===========================  ==========================================

Each amrx_gm unit has its tails at the outer end, its loads at the inner end
next to the channel, and its input pair in the middle with a dummy at each
side. The pair is common-centroid: the left unit of a row is drawn M1, M2,
M1 and the right unit M2, M1, M2, so the right unit's p path is the mirror
image of the left unit's n path. The middle device has two fingers with its
drain on the inner stripe, so each integrator node sees one and a half drain
stripes a unit on average, and no drain stripe of the middle device faces a
guard ring. The degeneration resistor lies in a 2.3 um band under its unit.
Each amrx_cmfb spans one row, its n-side sense pair left of the axis and its
p-side pair right of it, both next to the channel.

The channel holds the risers below, as offsets from the axis. The p and n
groups are six risers apart, and the integrator risers stand 2.65 um from
their nearest neighbour.

=========  ======  =========  ======
Net        Offset  Net        Offset
=========  ======  =========  ======
v1n        -9.0    fc_trim1   +0.4
vss        -6.35   fc_trim0   +1.2
outn       -3.6    cm2        +2.0
inn        -2.8    inp        +2.8
cm1        -2.0    outp       +3.6
ib         -1.2    vss        +6.35
vcm        -0.4    v1p        +9.0
=========  ======  =========  ======

In a row the tracks are packed into 0.8 um slots. A p track and an n track
are at least four slots apart where their spans overlap, and neighbouring
rows fill their slots in the opposite order of sides, so the tracks that
face each other across a row boundary belong to one side. An integrator
node's track keeps two free slots on each side.

Each array side holds 51 units of 7 um x 7 um in seven rows. Units that share
a bottom-plate net share one metal5 plate at a 7.6 um pitch; plates of
different nets are 0.6 um apart. The core units (bottom plate on vss) sit at
the inner end of each row, and the row's trim segment at its outer end, with
its switch and tie directly beside the segment's last unit. The rows are
listed below from the bottom; the same holds for both sides.

===  ==========  ============  =============  ====================
Row  Integrator  Core units    Segment        Segment units
===  ==========  ============  =============  ====================
0    1           7             none           0
1    1           5             1              2
2    1           3             2              4
3    1           2             3              5
4    2           5             1              3
5    2           5             2              3
6    2           3 (1 spare)   3              4
===  ==========  ============  =============  ====================

The top plates of each integrator are joined into one metal6 plate by the
kit's own metal6 over each unit and a strip along each row. Integrator 1's
plate drops straight to its riser at 9.0 um from the axis. Integrator 2's
plate reaches its riser at 3.6 um from the axis through a 2.4 um metal6 lane
that runs down beside integrator 1, 3.0 um from its plate.

A segment's bottom plate leaves its row through a metal5 tab at the row's
outer end, one Via4 and a metal4 stub of under 5 um to the drains of its
switch and tie, all inside the row's 8.8 um band. No other segment's plate
or track lies beside it, and the stubs of the two sides are over 120 um
apart.

2 Bottom-plate tie
------------------

An off segment's bottom plate used to float on its switch's leakage. It is
now held at its own top plate by a PMOS tie (XT1p1 to XT2n3,
spice/amrx_biquad.spice) whose gate is the segment's enable: with the
segment in (enable high) the tie is off and the switch holds the plate at
vss; with the segment out the switch is off and the tie conducts. The plate
then has a DC level, and since both plates of the segment sit at the same
node the segment drops out, with only the plate's own parasitic capacitance
(under 17 fF) left on the node. A tie to vss would instead keep the segment
in circuit through the tie's resistance unless that resistance stays far
above the segment's reactance (about 50 kohm for the largest segment at
f0), and such a tie sets no usable DC level. At the slow corner the
tie's source-gate voltage is the common mode of 0.54 V, near the PMOS
threshold, but it only has to outrun the switch's leakage. The ties are
2u/0.13u like the switches (amrx_biquad_layout_tie_width.rst).

The tune bench on the schematic confirms that the steps hold with the ties.
The table gives f0 at each code, from `signoff sim signoff/amrx.toml tune
--corner tt,slow,fast --schematic` (schematic biquad).

=========================  ======  ======  ======  ======  =====================
Tie                        00      01      10      11      Steps at tt
=========================  ======  ======  ======  ======  =====================
2u/0.13u, tt               7.007   8.196   9.438   10.584  -14.5, +15.2, +29.1 %
2u/0.13u, slow             5.811   6.826   7.897   8.898
2u/0.13u, fast             8.377   9.746   11.161  12.447
0.5u/0.13u, tt             7.017   8.219   9.480   10.652  -14.6, +15.3, +29.6 %
=========================  ======  ======  ======  ======  =====================

The columns 00 to 11 give f0 in MHz. Without ties the same steps were -14.7,
+15.5 and +30.0 % (amrx_biquad_fc_trim.rst), so the ties take less than one
percent of f0 from the steps, and the tuned error on the schematic is 0,
3.66 and 2.20 % at tt, slow and fast.

3 Figures of the compacted core
-------------------------------

The table gives the core's figures from `signoff run
signoff/amrx_biquad.toml` (extracted core, signoff's netlist; the wiring and
coupling are the same at every corner). The figures before the compaction
come from amrx_biquad_wiring_load.rst, amrx_biquad_trim_bottom_plate.rst and
amrx_biquad_finger_count.rst, and the p-n figure from `signoff extract
signoff/amrx_biquad.toml amrx_biquad` on commit 647826d.

=========================================  ==================  ==================
Figure                                     Compacted           Before
=========================================  ==================  ==================
CELL.area_um2                              24103               91065
Wiring in all (CELL.wiring_fF)             1939 fF             4630 fF
Wiring on v1p / v1n                        123.2 / 136.4 fF    548 / 505 fF
Wiring on outp / outn                      69.9 / 64.3 fF      338 / 290 fF
Worst p-n coupling                         7.06 fF (inp, v1n)  70 fF (b1p3, b1n1)
Segment plates to vss                      3.7 to 7.4 fF       30 to 82 fF
Segment plates to another segment          2.7 fF at most      80 fF
Segment plates to the other side           under 0.1 fF        70 fF
cmfb_phase_margin, tt / slow / fast        77.51 / 77.22 /     81.7 deg at worst
                                           77.70 deg
Planted fault biquad_cmfb_gate             caught, 1.67 deg    caught
                                           at slow
=========================================  ==================  ==================

The worst p-n pair is inp to v1n, 7.06 fF, and the next is v1p to inn,
6.1 fF. Both lie mostly inside the input devices, between the drain stripes
and the gate of the same transistor, so they scale with the number of
input units rather than with the routing.

The extracted core holds 200 MOS devices, 28 more than before the
compaction (amrx_biquad_finger_count.rst): the 16 dummies of the input pairs
and the 12 ties. The dummies have every terminal on vss, so LVS drops them,
but each is still a device in the simulated netlist.

The chain benches on the extracted core gave the figures below.

========================================================  ==================  ===========
Figure (run)                                              Value               Row
========================================================  ==================  ===========
f_upper_mhz, 25 mA (ac, slow)                             7.59 MHz            at least 6
f_upper_mhz, 15 / 35 mA (ac, slow)                        7.84 / 7.88 MHz
gain_db, 15 / 25 / 35 mA (ac, slow)                       40.26 / 40.10 /     39 to 41
                                                          40.01 dB
atten_80m_db, 25 mA (ac, slow)                            67.59 dB            at least 40
f0 at codes 00 to 11 (tune, tt)                           6.780, 7.866,
                                                          9.000, 10.043 MHz
Steps at tt (tune, tt)                                    -13.8, +14.4,
                                                          +27.7 %
Tuned f0 error, tt / slow / fast (tune)                   0 / 4.12 / 2.89 %   at most 10
Chosen code, tt / slow / fast (tune)                      01 / 10 / 00
pm_cmfb (loops, fast)                                     76.09 deg           at least 45
pm_sense / pm_servo (loops, fast)                         54.51 / 84.34 deg   at least 45
========================================================  ==================  ===========

The runs were `signoff sim signoff/amrx.toml ac --corner slow`, `signoff sim
signoff/amrx.toml tune --corner tt,slow,fast` and `signoff sim
signoff/amrx.toml loops --corner fast`, each with the extracted core and
the other blocks' schematics. Before the compaction the tuned error at fast
was 8.85 %, and the extracted steps at tt were -7.8, +9.0 and +15.2 %
(amrx_biquad_trim_bottom_plate.rst); they are now within 1.5 % of f0 of the
schematic's.

`signoff sim signoff/amrx.toml ac --corner tt,fast` on the same core gave
f_upper_mhz of 9.36 and 11.26 MHz, gain_db of 40.00 and 39.83 dB and
atten_80m_db of 60.71 and 55.47 dB at 25 mA, and met every row of the bench
there except gain_code_00 at 15 mA (38.10 dB at tt, 38.58 dB at fast against
38 dB), which stands in signoff/pending with 38.02 and 38.47 dB from an
earlier CI run.

4 Failures met
--------------

The failures met on the way, with their causes and fixes, are noted on their
own: Magic's DRC of the new script (amrx_biquad_layout_compaction_drc.rst),
the width of the ties (amrx_biquad_layout_tie_width.rst), the wiring of the
first cut (amrx_biquad_integrator_wiring.rst) and the wiring bench's corners
(bench_wiring_corners.rst).

5 Open item
-----------

In the same ac run at slow, the point at gain code 11 and 35 mA found no
operating point (Newton, gmin and source stepping failed; source stepping
stopped at a supply of 0.20 V), so the rows f_lower_gain_codes and
gain_code_11 have no figure there. This point is the fragile Newton path of
amrx_servo_range_code11.rst: with the schematic biquad it fails on the
design before the compaction as well (`signoff sim signoff/amrx.toml ac
--corner slow --at gain_code=3 --at ipa_ma=35 --schematic` on commit
647826d), while that commit's extracted core happened to converge (45.81 dB,
5.89 MHz). In plain ngspice runs of that point's deck, the compacted core's
netlist (before the narrower resistor bands) failed with its ties or its
dummies taken out as well, and the old extracted core with the ties added
converged, so neither the ties nor the dummies decide it. No fix is made
here.

6 Finding E6
------------

The row below is written for the table of doc/design_review.rst.

.. code-block:: rst

   * - E6
     - With its switch off, a trim segment's bottom plate floated on the
       switch's leakage, and its track ran beside the other segments' tracks
       to a switch row below the arrays: 30 to 82 fF to vss, up to 80 fF to
       another segment and 70 fF from b1p3 across the sides to b1n1. An off
       segment stayed partly in circuit, so on the extracted core the fc
       trim steps at tt shrank to -7.8, +9.0 and +15.2 % (schematic -15.1,
       +16.0 and +31.1 %) and the tuned f0 error at fast reached 8.85 %
       against the 10 % row.
     - moderate
     - Each switch sits beside its own segment, with a bottom-plate stub of
       under 5 um that runs beside no other segment, and a PMOS tie driven by
       the segment's enable holds an off segment's bottom plate at its own
       top plate (doc/notes/amrx_biquad_compaction.rst). The plates see 3.7
       to 7.4 fF to vss, at most 2.7 fF to another segment and under 0.1 fF
       across the sides; the extracted steps at tt are -13.8, +14.4 and
       +27.7 %, and the tuned error is at most 4.12 % (slow).
     - locked row tuned_f0 (tune bench, every corner, extracted core); own
       rows pn_coupling (at most 10 fF between any p net and any n net) and
       integrator_wiring in signoff/amrx_biquad.toml, read by
       tools/wiring.py (tests/test_wiring.py)
