Integrator wiring of the compacted biquad
=========================================

The first cut of the compacted layout (mirrored halves, tracks over the
rows) put 189.6 fF of wiring on v1p and 211.3 fF on v1n, against 150 fF
(tools/wiring.py on the netlist of `signoff extract signoff/amrx_biquad.toml
amrx_biquad`). Of v1n's wiring, 71 fF went to vss, 25 fF to inn and 20 fF to
outn. A flat Magic extraction of the same layout without its capacitor
arrays left 124 fF on v1n, so the rows and the channel carried three
quarters of it.

Lines of 100 um in a Magic extraction with the kit's rules give the scale:
a 0.4 um metal5 line has 0.058 fF/um to the substrate alone, two of them
0.4 um apart couple by 0.126 fF/um and 1.2 um apart by 0.044 fF/um. v1n had
about 370 um of metal5 track, much of it beside other tracks at 0.4 um. In
the Magic extraction after change 1 below, its net also held 390 um of
metal1 edge and 360 um of metal2 edge, nearly all in the drain stripes of
the input and load devices.

The changes below were made in turn; the table gives the wiring after each,
from the same extraction and reader.

==  ======================================================  ======  ======  ========
No  Change                                                  v1p fF  v1n fF  p-n fF
==  ======================================================  ======  ======  ========
0   first cut                                               189.6   211.3   9.30
1   integrator tracks with a free slot on each side, loads  149.2   159.9   8.40
    at the units' inner ends
2   two free slots on each side                             143.4   156.4   8.05
3   metal2 of the source and drain stripes over the middle  137.6   150.5   7.64
    70 % of the finger
4   metal2 over the middle 40 %, strap vias at an eighth    131.6   145.7   7.28
    of the width from the centre
5   middle device of each input pair with its drain on the  124.1   136.4   6.95
    inner stripe, pairs M1 M2 M1 and M2 M1 M2 by turns
6   CMFB sense devices next to the integrator risers        123.4   135.7   6.95
7   resistor bands 2.3 um instead of 2.8 um                 123.2   136.4   7.06
==  ======================================================  ======  ======  ========

Row 7 is the committed layout. Of its wiring on v1n, the array holds about
36 fF (the kit's metal6 over each unit's bottom plate and the strips between
the units, from the extraction without arrays after change 1), and by the
line figures above its 360 um of metal5 track about 30 fF. The rest lies in
the devices' own stripes, gate bars and guard rings, and in the risers.
