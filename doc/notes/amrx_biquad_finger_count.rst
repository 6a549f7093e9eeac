Finger count of the drawn biquad
================================

Magic extracts every gate finger of the drawn biquad as a device of its own,
so the extracted amrx_biquad held 302 MOS devices where its schematic holds
92 instances with ng set. Each finger is a PSP evaluation at every Newton
iteration, and the biquad's fingers made up 302 of the chain's 528 MOS
devices. On 3 us of the ber record at tt (plain ngspice runs of the deck of
the clean-clone CI run of commit 3d8022a, ngspice's rusage), one transient
iteration cost 8.4 ms with the extracted biquad and 4.3 ms with its schematic,
and the extracted netlist had 2731 equations against 1883.

The tails, the transconductors' input pairs and the CMFB pairs were drawn in
4 um and 5 um fingers. They are now drawn in fewer, wider fingers on one
8 um/2 um mirror unit, so every tail keeps a whole number of the reference
diode's fingers.

============================  ==========  ==========
Device                        Before      After
============================  ==========  ==========
amrx_gm tail M3, M4           8 x 4u/2u   4 x 8u/2u
amrx_gm input pair M1, M2     4 x 5u/1u   2 x 10u/1u
amrx_cmfb tails M3, M4, M7,   4 x 4u/2u   2 x 8u/2u
M8
amrx_cmfb reference M0        2 x 4u/2u   1 x 8u/2u
amrx_cmfb pairs M1, M2, M5,   4 x 4u/1u   2 x 8u/1u
M6
============================  ==========  ==========

The extracted biquad now has 172 MOS devices, and the same 3 us of the ber
deck took 19.7 s of transient analysis against 29.2 s (two runs side by side
on an otherwise idle machine), with 2341 equations. The layout stays DRC clean
and matches its schematic (`signoff run signoff/amrx_biquad.toml --only
lock,drc,lvs,pex,spec` on the changed tree), the CMFB loops keep 81.7 deg of
phase margin at the worst corner, and the wiring capacitance fell from 4.86
to 4.63 pF. The taller rows grow the cell from 0.082 to 0.091 mm2, which the
compaction of the layout must win back.
