* hand-written test input: the schematic of the same cell
.subckt cellx in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XM2 out in vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends cellx
