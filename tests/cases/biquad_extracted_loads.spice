* extracted-style biquad for the loop opener's tests
.subckt amrx_biquad vdd vss ib vcm inp inn outp outn fc_trim1 fc_trim0
X0 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X1 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X2 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X3 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X4 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X5 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X6 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X7 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X8 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X9 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X10 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X11 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X12 v1n cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X13 v1p cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X14 outn cm2 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X15 outp cm2 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X16 cm1 cm1 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X17 cm2 cm2 vdd vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=1u
X18 cm1 v1p net_1 vss sg13_lv_nmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=8u l=1u
C0 cm1 vss 12.5f
C1 cm2 vss 8.1f
.ends amrx_biquad
