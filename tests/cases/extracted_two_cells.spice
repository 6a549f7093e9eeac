* hand-written test input: a flat Magic extraction with merged fingers
.subckt flat probe vdd out in vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u M=3
X1 out in vdd vdd sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=4u l=0.5u M=2
X2 vdd vdd vdd vdd sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=4u l=0.5u M=2
X3 probe out cap_cmim l=8u w=8u
X4 probe vss vss rppd l=2u w=1u
C0 out vss 1.5f
C1 in out 0.25p
C2 in vss 0
C3 a_10_20# vss 0.4f
C4 a_10_20# out 7f
C5 probe vdd 30a
.ends
* hand-written test input: a flat Magic extraction with merged fingers
.subckt flat probe vdd out in vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u M=3
X1 out in vdd vdd sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=4u l=0.5u M=2
X2 vdd vdd vdd vdd sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=4u l=0.5u M=2
X3 probe out cap_cmim l=8u w=8u
X4 probe vss vss rppd l=2u w=1u
C0 out vss 1.5f
C1 in out 0.25p
C2 in vss 0
C3 a_10_20# vss 0.4f
C4 a_10_20# out 7f
C5 probe vdd 30a
.ends
