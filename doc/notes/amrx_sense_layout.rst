Sense amplifier layout
======================

amrx_sense is drawn by layout/amrx_sense.tcl, a Magic script that places the
kit's PCells and routes the nets itself with the primitives of
layout/draw.tcl. make layout writes build/layout/amrx_sense.gds and adds
EXTBlock over the rppd bodies with layout/extblock.py, and make picture writes
doc/amrx_sense_layout.png. signoff/amrx_sense.toml runs DRC, LVS, the
capacitance extraction and the sense_loop bench on the drawn cell, and
signoff/amrx.toml simulates the extracted cell in every chain bench.

1 Floor plan
------------

The devices sit in 19 rows, stacked from the code decoder at the bottom to
the bias at the top. Table 1 lists the rows from the bottom.

===== ================================================ ==============================================
Row   Devices                                          Arrangement
===== ================================================ ==============================================
1, 2  code decoder, gain switches MS00 to MS11         decoder beside the switches it drives
3     tap switches MTAN to MTCP                        one NMOS and PMOS pair a tap
4     RF1C, RS5 to RS1                                 string from t11 to amm_n, dummy unit each end
5     RF1A, RF1B                                       string from t01 to t11, dummy unit each end
6     RF2                                              string from fb to t01, dummy unit each end
7 - 9 M1, M2 (5-finger pieces), M3 (9-finger pieces)   rows ABBA, BAAB, ABBA, dummy each end, tail at
                                                       the right
10    M4L, M4R (8-finger pieces)                       ABBA, dummy each end
11    M5L, M5R (2-finger pieces), M9, M11              ABBA, class-AB pair side by side
12    M6L, M6R (1 finger), M7L, M7R (2 fingers)        ABBA each
13    M8, M10, M12, M13                                M8 and M10 in wells of their own, output pair
14    CC1, CC1A, CC1B, CC2B, CC2A, CC2                 mirrored about the row centre, over row 13
15    MT1AN to MT2AN, MH1A to MH2B                     compensation switches over their capacitors
16    MB0, MB1, MB5, MB12, MB14, MB4, MB8, MB9         bias NMOS
17    MB2, MB3, MB13, MB7, MB6, MB10, MB11             bias PMOS, MB11 in its own well
18    RB1                                              rppd 1 um x 72.8 um along the row
19    RB2                                              rppd 1 um x 84.3 um along the row
===== ================================================ ==============================================

Inside a row each terminal has a Metal3 strap to a Metal4 drop, and every drop
ends on its net's Metal5 track above the row. The script walks the floor plan
twice. The first pass only records the nets of each row, and every net met in
two rows, and every port, gets a Metal4 riser in a channel on the left (45
risers at a 0.9 um pitch). The second pass draws.

The feedback string has 94 units of 2 um x 1.65 um rppd, standing upright at
a 3 um pitch in three rows, with a dummy unit on vss at both ends of each row.
Neighbouring units that share a net at the same end are joined by a Metal2
bridge, so a series chain is a meander and a parallel group (RS5, RS3A) is
bridged at both ends. The taps t01, t10, t11, g00, g01, g10 and g11 and the
string ends drop to their tracks. The groups that put a series pair beside a
single unit (RS4B with RS4C, RS3B with RS3C, RS2A with RS2B) join their second
end through the net's track.

Each Miller capacitor's top plate (gp, gn or its segment node) rises on a
TopMetal1 strap to a TopVia1 pad above it, and its bottom plate (out) leaves
through a Metal5 tab on its right with the Via4 1.4 um from the MiM.

2 Ports
-------

Every port is labelled on its Metal4 riser at the bottom edge of the cell, in
the order of the schematic's .subckt line. Table 2 lists the labels.

============ ======== =====================================================
Label        Port     Drawn net
============ ======== =====================================================
vdd          yes      supply, PMOS rings and wells
vss          yes      ground, NMOS rings, string dummies
ib           yes      bias input, MB0 diode
amm_p        yes      gates of M1
amm_n        yes      cold end of the string (RS1)
tap          yes      tap switches MTAN to MTCP
fb           yes      top of the string (RF2)
out          yes      M12 and M13 drains, Miller capacitor bottom plates
gain_trim1   yes      decoder inputs and compensation switches
gain_trim0   yes      decoder inputs
inn          no       gates of M2, gain switches
gp, gn       no       output gates, Miller capacitor top plates
t01          no       servo tap of codes 00 and 01
============ ======== =====================================================

fb and out are separate nets inside the cell, and the chain joins them
outside it.

3 Extracted figures
-------------------

The cell is 156.6 um x 323.1 um. Table 3 gives the figures of the sign-off run
of the drawn cell (signoff run signoff/amrx_sense.toml), with the sense_loop
bench on the extracted cell at the default gain code.

=========================== =========== ===========
Figure                      Extracted   Schematic
=========================== =========== ===========
amrx_sense.area_um2         50661
amrx_sense.wiring_fF        3012
sense_loop.pm_deg, tt       62.85       67.25
sense_loop.pm_deg, slow     64.18       68.79
sense_loop.pm_deg, fast     60.95       65.07
=========================== =========== ===========

The schematic column is the same bench on the schematic without wire loads
(signoff sim signoff/amrx_sense.toml sense_loop --corner tt,slow,fast
--schematic). The largest wiring loads are on the fold nodes fl and fr (202 fF
and 201 fF), cs (223 fF), inn (187 fF), gp and gn (175 fF and 158 fF) and out
(142 fF). The planted fault
tests/faults/sense_gain_switch_tap.patch drops the margin to -12.28 to
-10.85 deg in the same run.

Table 4 gives the chain benches on the extracted sense amplifier and the
extracted biquad, each run alone on one core (signoff sim -j 1
signoff/amrx.toml BENCH --corner C), beside the same runs with the sense
amplifier's schematic and the extracted biquad.

============================= ====== ========= ======== ========= ========
Figure                        Corner Extracted Run time Schematic Run time
============================= ====== ========= ======== ========= ========
ac gain_db (25 mA)            slow   40.05     713 s    40.03     251 s
ac f_upper_mhz                slow   6.49               6.28
loops pm_sense_deg            fast   51.71     163 s    54.43     56 s
noise noise_uv (row, 85 C)    slow   27.74     175 s    27.75     71 s
============================= ====== ========= ======== ========= ========

The ac bench gives 39.97 to 40.20 dB from 15 to 35 mA on the extracted cell.
The extracted netlist holds one transistor a finger, 294 against the
schematic's 78, and 1628 wiring capacitors, so the chain benches take 2.5 to
3 times as long. The ber bench at tt (signoff sim signoff/amrx.toml ber
--corner tt, its three records side by side, on the layout before the output
sink moved beside the output source) took 1198 s against 441 s with the
schematic, with no bit errors in either.

The loops_codes bench at fast (signoff sim -j 3 signoff/amrx.toml loops_codes
--corner fast) gives the sense loop 43.79, 51.71, 53.92 and 57.53 deg at gain
codes 00 to 11 on the extracted cell, against 47.00, 54.43, 54.45 and
58.27 deg with the sense amplifier's schematic. The project's row
pm_sense_gain_codes (45 deg) is therefore missed at code 00, where the noise
gain is lowest. At tt and slow the extracted cell keeps 45.46 and 46.23 deg
at code 00 (signoff sim -j 3 signoff/amrx.toml loops_codes --corner
tt,slow). The same deck, rerun with the wiring capacitors of one group
of nets taken out of the extracted netlist, gives 45.22 deg at code 00
without those of fl and fr, 44.84 deg without those of inn and 44.21 deg
without those of dl. The largest couplings are fl to cs (58 fF), fr to cs
(28 fF), fl to fr (52 fF) and inn to fl and fr (21 fF and 24 fF). A free
track and riser place beside every signal net raised code 00 only to
44.23 deg for 30 % more area, and was not kept.

4 Failures met
--------------

Two drawing failures were met and are recorded in their own notes: the straps
on the 1 um and 0.5 um fingers (amrx_sense_layout_narrow_fingers.rst) and the
TopMetal1 end over the capacitor pads (amrx_sense_layout_topvia.rst). LVS
matched and the kit's KLayout deck passed at the first sign-off run.

The operating point of the sense_loop bench at slow needs source stepping,
on the schematic as on the extracted cell, because Newton and gmin stepping
stop on a singular matrix at nodes inside the string. A first planted fault,
the capacitor bottom plates dropped to the top-plate net, found no operating
point at slow once the output sink stood beside the output source, and its
transient fallback ran for more than 13 minutes. The planted fault is now the
gain switch slip, whose run converges at every corner.
