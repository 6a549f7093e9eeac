Resistors without EXTBlock
==========================

The first LVS run of the drawn biquad found no rppd in the layout and 24
unmatched source nets: Magic writes rppd without the EXTBlock layer (111/0),
and without it neither the kit's decks nor the extraction see a resistor.
A marker added to the top cell did not help, as the extraction reads each cell
on its own. layout/extblock.py now adds EXTBlock inside each resistor cell of
the GDS, over the resistor body and heads grown by 0.18 um, and make layout runs
it after Magic.
