* the same reader test with the worst node and the worst p-n pair swapped
.subckt amrx_biquad vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0
Cw0 v1n vss 60f
Cw1 v1n v1p 4e-15
Cw2 vss v1n 20e-15
Cw3 v1p vss 5e-14
Cw4 outn vss 30f
Cw5 outp vss 31f
Cw6 inn v1p 3f
Cw7 v1p inn 2.5f
Cw8 b1n1 b1p1 1.5f
Cw9 inp v1n 4.5f
.ends amrx_biquad
