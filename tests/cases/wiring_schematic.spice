* schematic biquad: devices only, no extracted wiring
.subckt amrx_biquad vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0
XC1p0 v1p vss cap_cmim w=7e-6 l=7e-6 m=17
XC1n0 v1n vss cap_cmim w=7e-6 l=7e-6 m=17
XC2p0 outp vss cap_cmim w=7e-6 l=7e-6 m=13
XC2n0 outn vss cap_cmim w=7e-6 l=7e-6 m=13
.ends amrx_biquad
