Miller capacitance at the slicer input
======================================

The first preamplifier had its 48u/1u pair loaded directly by the rppd
resistors. Its gain of about 10 multiplied the gate-drain capacitance of the
wide pair, and each slicer pin presented 352 fF at 1 MHz against 77 fF for
the former slicer, a quarter of the biquad's integrating capacitance. The pair
now has cascodes (MP1C, MP2C) whose gate rides on the preamplifier's tail
through MB6, and the input capacitance is 190 to 234 fF over the three corners.
