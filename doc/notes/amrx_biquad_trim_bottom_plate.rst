fc trim range of the drawn biquad
=================================

The tune bench (signoff sim signoff/amrx.toml tune --corner tt,slow,fast) on
the extracted biquad gives f0 steps of -7.8, +9.0 and +15.2 % at tt for codes
00, 10 and 11, about half of the -15.1, +16.0 and +31.1 % that the same bench
gives on the schematic (--schematic). At fast, code 00 then brings f0 only to
9.1 % above its typical value, against the 10 % of the tuned_f0 row.

Two effects of the layout add up. The wiring on the integrator nodes (see
amrx_biquad_wiring_load.rst) is fixed capacitance that no code switches, so
every step is diluted. The larger effect is the bottom-plate tracks of the trim
segments. With its switch off, a segment's bottom plate still sees 30 to 82 fF
to vss and up to 80 fF to its neighbouring segments' bottom plates, which run
side by side to the switches (b1p2 to b1p3 80 fF, b1p3 to b1n1 68 fF). An off
segment therefore stays partly in circuit. A reduction of the extracted
capacitor network alone (switches as shorts or opens, devices left out) gives
-9.2, +11.8 and +20.0 % on v1p. With the bottom-plate tracks' capacitance
removed it gives -14.2, +15.3 and +24.8 %.

The fix is in the layout: each switch placed at its segment, so that the
bottom-plate track is short and is not routed beside another segment's track.
It is made in the compaction of the layout, together with a tie that holds
each off segment's bottom plate at its own top plate
(amrx_biquad_compaction.rst).
