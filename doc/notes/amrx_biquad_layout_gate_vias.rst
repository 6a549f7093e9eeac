Gate vias of the joined-gate transistors
========================================

The first Magic run of layout/amrx_biquad.tcl drew every transistor with the
kit generator's gate vias and joined gates (conn_gates 1). Magic's DRC found
1896 Metal2 spacing errors (M2.b) inside the generated devices: the joined gate
pads' Metal2 comes within 0.105 um of the source and drain stripes' Metal2.
Turning off the bottom gate contacts instead put the guard ring too close to
the gates (pSD.i, pSD.j). The devices are now drawn with both gate contact rows,
no kit gate vias (viagate 0), and one Via1 and Metal2 pad of the script's own
on the first finger's gate bar. The short 0.13 um single-finger devices keep
the kit's gate vias, whose Metal2 is grown to the 0.144 um2 minimum area
(M2.d), as are the end pads of the 0.5 um wide rppd.
