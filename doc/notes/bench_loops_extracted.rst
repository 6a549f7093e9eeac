Loops deck on the extracted biquad
==================================

The loops deck opens the CMFB loops of the biquad to read the sense, servo and
CMFB phase margins in the whole chain. It included a copy of the schematic
biquad made by sed at build time, with its wire loads removed, whatever
netlist signoff supplied. The margins that README and the datasheet marked as
extracted were therefore the schematic biquad's.

The loops and loops_codes benches are now a command, benches/loops.py, that
takes the netlist signoff supplies and opens the CMFB loops in it. In an
extracted netlist the loop is broken by tools/open_cmfb.sed, as benches/cmfb.sh
does for the biquad's own bench, and in a schematic netlist at the Xcm
instance. A netlist where neither rule finds the loop fails the bench. Run by
`signoff sim signoff/amrx.toml loops --corner tt` on commit 47318a5 with the
extracted biquad, the deck gave 59.18 deg for the sense loop, 82.85 deg for
the servo loop and 80.83 deg for the CMFB loop, and the point moved V_bq by
1.7e-6 mV.
