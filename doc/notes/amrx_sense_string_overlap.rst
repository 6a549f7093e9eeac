Feedback string drawn over the wire loads
=========================================

The first drawing of the tapped feedback string placed its new units in the column that holds the wire-load capacitors, so the end of one unit landed on the pin of CP1 and joined out to a string node. xschem then exited with status 10 and wrote no netlist, without a message. The string now has columns of its own, and the Makefile's check for a written .subckt catches such a run.
