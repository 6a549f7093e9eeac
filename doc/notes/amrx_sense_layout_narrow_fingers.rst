Straps on the narrow fingers
============================

The biquad's transistors have fingers of 2 um and more, with a 0.4 um drain
strap a quarter of the finger width above the centre and a source strap a
quarter below it. The sense amplifier's code decoder, hold switches and output
sink have 1 um and 0.5 um fingers. The first Magic run of
layout/amrx_sense.tcl drew the 1 um fingers with 0.2 um straps 0.3 um either
side of the centre, and the 0.5 um fingers with both stripes' Via2 at the
centre and the kit's gate vias. Magic's DRC found 992 Metal2 spacing errors
(M2.b), 176 Via1 spacing errors, 80 Metal2 area errors (M2.d) and 354 Via2
enclosure errors (V2.c1, M3.c1). On a 1 um finger a Via2 0.3 um off the
centre stands out of the kit's 0.73 um Metal2 stripe, and each strap ended at
its outer Via2. On a 0.5 um finger the kit's own gate vias come within
0.21 um of the stripes' Via1 even in a lone device, and the stripes' Metal2 is
under the minimum area.

The 1 um fingers now have their straps 0.215 um either side of the centre,
each reaching 0.15 um past its outer Via2. The 0.5 um fingers are drawn
without the kit's stripe and gate vias. Each stripe has a Via1 of the
script's own, 0.03 um below the centre, and a Metal2 tab grown to the minimum
area, and the source leaves on Metal2 under the drain's Metal3 strap. The gate
Via1 sits on the gate bar with a 0.29 um Metal2 pad, 0.3 um clear of the
stripes. Short fingers of 1 um and wider keep the kit's gate vias. The next
run was clean in Magic, and the kit's KLayout deck then passed (signoff run
signoff/amrx_sense.toml).
