TopMetal1 end over the MiM pads
===============================

The first drawing of the Miller capacitors ran each top plate up on a 2 um
TopMetal1 strap that ended 0.5 um past the centre of its TopVia1 pad. Magic
flagged the six pads (TV1.d): TopMetal1 must cover a TopVia1 by 0.42 um, and
the strap's end covered it by only 0.19 um. The strap now ends 0.8 um past the
pad centre.
