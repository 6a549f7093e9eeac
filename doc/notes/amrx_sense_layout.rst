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

The devices sit in 17 rows, stacked from the code decoder at the bottom to
the bias at the top. Table 1 lists the rows from the bottom.

===== ================================================ ==============================================
Row   Devices                                          Arrangement
===== ================================================ ==============================================
1, 2  code decoder and its inverters                   sel11 gate, MD10 and MD11 in row 2
3     tap switches MTAN to MTCP                        one NMOS and PMOS pair a tap
4     RF1C, RS5 to RS1                                 string from t11 to amm_n, dummy unit each end
5     RF1A, RF1B                                       string from t01 to t11, dummy unit each end
6     RF2                                              string from fb to t01, dummy unit each end
7 - 9 M1, M2 (5-finger pieces), M3 (9-finger pieces)   rows ABBA, BAAB, ABBA, dummy each end, tail at
                                                       the right, gain switches MS00 to MS11 at the
                                                       start of row 7
10    M4L, M4R (8-finger pieces)                       ABBA, dummy each end
11    M5L, M5R (2-finger pieces), M9, M11,             ABBA each, class-AB pair between them
      M6L, M6R (1 finger), M7L, M7R (2 fingers)
12    M8, M10, M12, M13                                M8 and M10 in wells of their own, output pair
13    CC1, CC1A, CC1B, CC1C, CC2C, CC2B, CC2A, CC2     mirrored about the row centre, over row 12
14    MT1AN to MT2AN, MH1A to MH2A                     compensation switches over their capacitors
15    MB0 to MB14                                      bias NMOS, then PMOS, MB11 in its own well
16    RB1                                              rppd 1 um x 72.8 um along the row
17    RB2                                              rppd 1 um x 84.3 um along the row
===== ================================================ ==============================================

Every finger is 10 um wide at most, and a mirrored device has the finger
width of its reference (amrx_sense_finger_width.rst). The gain, tap and
compensation switches have one NMOS finger of 10 um and PMOS fingers of
10 um.

Inside a row each terminal has a Metal3 strap to a Metal4 drop, and every drop
ends on its net's Metal5 track above the row. The script walks the floor plan
twice. The first pass only records the nets of each row, and every net met in
two rows, every port and every probed net gets a Metal4 riser in a channel on
the left (48 risers at a 0.9 um pitch). A riser runs only between its lowest
and highest track. The second pass draws.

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
through a Metal5 tab on its right with the Via4 1.4 um from the MiM. The
segments CC1C and CC2C are switched in at gain code 00 only
(amrx_sense_code00_margin.rst).

2 Ports
-------

Every port is labelled on its Metal4 riser just below the riser's lowest
track, in the order of the schematic's .subckt line. Table 2 lists the
labels.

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

The cell is 161.9 um x 298.9 um. Table 3 gives the figures of the sign-off run
of the drawn cell (signoff run signoff/amrx_sense.toml), with the sense_loop
bench on the extracted cell at the default gain code.

=========================== =========== ===========
Figure                      Extracted   Schematic
=========================== =========== ===========
amrx_sense.area_um2         48397
amrx_sense.wiring_fF        3264
sense_loop.pm_deg, tt       65.47       66.67
sense_loop.pm_deg, slow     65.18       68.02
sense_loop.pm_deg, fast     63.52       64.45
=========================== =========== ===========

The schematic column is the same bench on the schematic without wire loads
(signoff sim signoff/amrx_sense.toml sense_loop --corner tt,slow,fast
--schematic). The largest wiring loads are on cs (231 fF), the fold nodes fl
and fr (211 fF and 204 fF), gp and gn (185 fF and 184 fF), inn (172 fF) and
out (137 fF). Most of the load of fl, fr and cs is the coupling between the
input pair's drain and source stripes and between the fold sinks' stripes
(fl to cs 61 fF, fl to fr 56 fF), which does not shrink with shorter
tracks. The planted fault tests/faults/sense_miller_caps.patch drops the
margin to 23.08 to 24.59 deg in the same run.

The extracted netlist holds one transistor a finger, 273 against the
schematic's 86, and 1704 wiring capacitors. Table 4 gives the chain benches
on the extracted sense amplifier and the extracted biquad.

============================= ====== ========= ============ ============================
Figure                        Corner Extracted Run time     Command
============================= ====== ========= ============ ============================
ac gain_db (25 mA, code 01)   slow   40.11     437 s        signoff sim -j 2
                                               (858 s CPU)  signoff/amrx.toml ac
                                                            --corner slow
ac f_upper_mhz (code 01)      slow   7.65
loops pm_sense_deg            fast   54.49     184 s        signoff sim -j 1
                                                            signoff/amrx.toml loops
                                                            --corner fast
loops_codes pm_sense_deg,     fast   47.96     147 s        signoff sim -j 2
code 00                                        (282 s CPU)  signoff/amrx.toml
                                                            loops_codes --corner fast
noise noise_uv (row, 85 C),   slow   26.67     750 s        signoff sim -j 1
before the row merge                                        signoff/amrx.toml noise
                                                            --corner slow
============================= ====== ========= ============ ============================

The ac bench at slow gives 40.03 to 40.26 dB from 15 to 35 mA at code 01,
37.10 to 37.90 dB at code 00, 42.93 to 43.10 dB at code 10 and 45.89 to
46.22 dB at code 11, with upper corners at 25 mA from 7.15 MHz (code 11) to
8.80 MHz (code 00) and 69.2 to 70.9 dB of attenuation at 80 MHz. The
noise bench's highest figure over the PA range is 28.42 uV rms (35 mA,
85 C). The noise run was made on the drawing before the class-AB pair joined
the mirror row and the two bias rows became one, which left the input pair
and the string where they were.

The same ac command with --schematic (every block from its schematic) took
358 s (712 s CPU) and found no operating point in any of its 16 runs, in
the point deck that sweeps the chain from 25 mA. The schematic netlist of
the sense amplifier before the code 00 segment fails there in the same
way.

The loops_codes bench at fast gives the sense loop 47.96, 54.49, 56.59 and
59.24 deg at gain codes 00 to 11 on the extracted cell. Code 00, where the
noise gain is lowest, has its own Miller segment (amrx_sense_code00_margin.rst).
Before it, code 00 had 43.79 deg on the extracted cell and 47.00 deg with the
sense amplifier's schematic. Wiring capacitors of single groups of nets taken
out of that extracted netlist gave 45.22 deg without those of fl and fr,
44.84 deg without those of inn and 44.21 deg without those of dl, and a free
track and riser place beside every signal net gave 44.23 deg for 30 % more
area.

4 Failures met
--------------

Two drawing failures were met at the first drawing and are recorded in their
own notes: the straps on the 1 um and 0.5 um fingers
(amrx_sense_layout_narrow_fingers.rst) and the TopMetal1 end over the
capacitor pads (amrx_sense_layout_topvia.rst). A redraw in fingers of 20 to
50 um, to cut the device count, lost the loop gain on the schematic because
the PMOS model fails above 15 um a finger (amrx_sense_finger_width.rst), and
was not kept. The gain switch slip, the planted fault before, no longer
converged at slow and was replaced (amrx_sense_layout_fault.rst).

The operating point of the sense_loop bench at slow needs source stepping,
on the schematic as on the extracted cell, because Newton and gmin stepping
stop on a singular matrix at nodes inside the string.
