* an extracted biquad whose capacitor value is cut off
.subckt amrx_biquad vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0
Cw0 v1p vss 60f
Cw1 v1n vss 5.2e-
Cw2 outp vss 30f
Cw3 outn vss 31f
.ends amrx_biquad
