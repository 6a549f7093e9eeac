Operating point of the noise bench at tt and -20 C
==================================================

With the biquad drawn in wider fingers (commit 63ba495) the noise bench at tt
and -20 C found no operating point in the clean-clone CI run of commit
814938d. Newton, dynamic and true gmin stepping and source stepping all
failed, the last on a singular matrix between two segments of the sense
amplifier's feedback string. The same deck at 27 C, and the deck before the
layout change, converged. Raising itl1 to 500, gminsteps to 30 or srcsteps to
30 did not help, nor did a .nodeset of the eleven bias, servo and output nodes
taken from the 27 C point.

A .nodeset of the sense amplifier's output alone at vdd/2 lets Newton find the
point. At the servo's null the sense output sits at the biquad's input common
mode, which the bias block sets to vdd/2, so the start value is the designed
value wherever the servo holds the DC. The point found is the same DC
solution: V_bq is -0.827 mV, as in the transient that followed the failed op
in the CI run, and a 5 us transient from it moves V_bq by 2e-6 mV
(`signoff sim signoff/amrx.toml noise --corner tt --at temp=-20`, noise
19.65 uVrms). The noise bench now carries this .nodeset.

The ac bench carried it too in the clean-clone CI run of commit 5c3c8ec.
There all nine noise points converged, but the ac bench lost its point at
slow with 15 mA and at slow with gain code 00, two points it finds without
the .nodeset. The ac bench is back to a plain start. The start value is a
remedy for one deck, not a cure for the chain's narrow Newton basin.
