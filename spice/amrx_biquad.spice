* ============================================================================
* amrx_biquad.spice    Gm-C biquad lowpass, gain 5, f0 9 MHz
* ============================================================================

.subckt amrx_biquad vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0

* ----------------------------------------------------------------------------
* Integrator 1 (v1p, v1n)
* ----------------------------------------------------------------------------

* input, five units against one feedback unit
Xin1   vdd vss ib cm1 inp  inn  v1p  v1n  amrx_gm
Xin2   vdd vss ib cm1 inp  inn  v1p  v1n  amrx_gm
Xin3   vdd vss ib cm1 inp  inn  v1p  v1n  amrx_gm
Xin4   vdd vss ib cm1 inp  inn  v1p  v1n  amrx_gm
Xin5   vdd vss ib cm1 inp  inn  v1p  v1n  amrx_gm

* feedback from the output
Xfb    vdd vss ib cm1 outn outp v1p  v1n  amrx_gm

* damping
Xq     vdd vss ib cm1 v1n  v1p  v1p  v1n  amrx_gm

* common-mode feedback
* Each amrx_cmfb holds half of the reference diode on ib, so both must stay
* connected to ib. Every amrx_gm tail mirrors from the same line.
Xcm1   vdd vss ib vcm v1p  v1n  cm1  amrx_cmfb

* integrating capacitors, 23 units per side at code 01
* Grounded to vss so that the CMFB loops see a dominant pole at the outputs.
* A core of 17 units and three trim segments of 2, 4 and 5 units per side,
* all 7 um x 7 um; each segment reaches vss through its own switch.
XC1p0  v1p  vss  cap_cmim  w=7e-6 l=7e-6 m=17
XC1p1  v1p  b1p1 cap_cmim  w=7e-6 l=7e-6 m=2
XC1p2  v1p  b1p2 cap_cmim  w=7e-6 l=7e-6 m=4
XC1p3  v1p  b1p3 cap_cmim  w=7e-6 l=7e-6 m=5
XC1n0  v1n  vss  cap_cmim  w=7e-6 l=7e-6 m=17
XC1n1  v1n  b1n1 cap_cmim  w=7e-6 l=7e-6 m=2
XC1n2  v1n  b1n2 cap_cmim  w=7e-6 l=7e-6 m=4
XC1n3  v1n  b1n3 cap_cmim  w=7e-6 l=7e-6 m=5

* ----------------------------------------------------------------------------
* Integrator 2 (outp, outn)
* ----------------------------------------------------------------------------

X12    vdd vss ib cm2 v1p  v1n  outp outn amrx_gm
Xcm2   vdd vss ib vcm outp outn cm2  amrx_cmfb

* integrating capacitors, 19 units per side at code 01
* A core of 13 units and segments of 3, 3 and 4, so the ratio of the two
* integrators' node capacitances, and with it Q, holds over the codes.
XC2p0  outp vss  cap_cmim  w=7e-6 l=7e-6 m=13
XC2p1  outp b2p1 cap_cmim  w=7e-6 l=7e-6 m=3
XC2p2  outp b2p2 cap_cmim  w=7e-6 l=7e-6 m=3
XC2p3  outp b2p3 cap_cmim  w=7e-6 l=7e-6 m=4
XC2n0  outn vss  cap_cmim  w=7e-6 l=7e-6 m=13
XC2n1  outn b2n1 cap_cmim  w=7e-6 l=7e-6 m=3
XC2n2  outn b2n2 cap_cmim  w=7e-6 l=7e-6 m=3
XC2n3  outn b2n3 cap_cmim  w=7e-6 l=7e-6 m=4

* ----------------------------------------------------------------------------
* fc trim
* ----------------------------------------------------------------------------

* thermometer decode of fc_trim1, fc_trim0
* Segment 1 is in for codes 00 to 10, segment 2 for 00 and 01, segment 3 for
* 00 alone, so the capacitance falls by one segment for each code step.
* Every gate device is 2u/0.13u like the switches: speed is of no concern,
* and the width leaves room for separate drain and source straps.
XD1a   en1  fc_trim1 vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD1b   en1  fc_trim0 vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD1c   en1  fc_trim1 d1   vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD1d   d1   fc_trim0 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD2a   en2  fc_trim1 vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD2b   en2  fc_trim1 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD3a   d3   fc_trim1 vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD3b   en3  fc_trim0 d3   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD3c   en3  fc_trim1 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD3d   en3  fc_trim0 vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* segment switches, 2u/0.13u: under 0.5 kohm at slow, so the segment's own
* pole stays above 1 GHz
XS1p1  b1p1 en1  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS1n1  b1n1 en1  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS1p2  b1p2 en2  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS1n2  b1n2 en2  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS1p3  b1p3 en3  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS1n3  b1n3 en3  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2p1  b2p1 en1  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2n1  b2n1 en1  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2p2  b2p2 en2  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2n2  b2n2 en2  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2p3  b2p3 en3  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2n3  b2n3 en3  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* bottom-plate ties, on while their segment is off
* An off segment's bottom plate is held at its own top plate, so it has a DC
* level and the segment drops out; a tie to vss would leave it in circuit.
* 2u/0.13u like the switches: the tie only sets DC, and the width leaves room
* for separate drain and source straps.
XT1p1  b1p1 en1  v1p  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT1n1  b1n1 en1  v1n  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT1p2  b1p2 en2  v1p  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT1n2  b1n2 en2  v1n  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT1p3  b1p3 en3  v1p  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT1n3  b1n3 en3  v1n  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT2p1  b2p1 en1  outp vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT2n1  b2n1 en1  outn vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT2p2  b2p2 en2  outp vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT2n2  b2n2 en2  outn vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT2p3  b2p3 en3  outp vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XT2n3  b2n3 en3  outn vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.ends amrx_biquad
