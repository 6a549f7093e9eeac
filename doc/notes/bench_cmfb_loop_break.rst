CMFB loop break in the extracted biquad
=======================================

The extracted biquad is one flat subcircuit, so the loops bench's break (the
sed in the Makefile that renames each amrx_cmfb output) finds no Xcm1 or Xcm2
line there. A deck that included its own opened copy of the extracted netlist
was refused by signoff, which needs each deck to instantiate its cell. The cmfb
bench is therefore a command (benches/cmfb.sh): it opens the netlist that
signoff hands over with tools/open_cmfb.sed, where the gm load gates (PMOS whose
gate alone is on cmN) go to b_cmfbN and the rest of cmN to a_cmfbN, checks that
14 loads moved for cm1 and 2 for cm2, and runs benches/cmfb.sp.

The first run gave a loop gain below one at 100 Hz. The servo, a load at the
biquad output, worked into a 4.75 kohm resistor returned to vcm, and its output
current pulled vcm to 1.07 V. The resistor now returns to vss, vcm sits at its
nominal level, and the loops show 81.8 to 83.3 degrees.
