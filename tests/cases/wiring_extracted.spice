* extracted-style biquad wiring for the wiring reader's tests
.subckt amrx_biquad vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0
X0 v1p vss cap_cmim l=7u w=7u
X1 v1n inp xa_s1 vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
Cw0 v1p vss 60f
Cw1 v1p v1n 4e-15
Cw2 vss v1p 20e-15
Cw3 v1n vss 5e-14
Cw4 outp vss 30f
Cw5 outn vss 31f
Cw6 inp v1n 3f
Cw7 v1n inp 2.5f
Cw8 b1p1 b1n1 1.5f
Cw9 inn v1p 4.5f
.ends amrx_biquad
