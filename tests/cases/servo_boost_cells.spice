* servo with its boost switches, as the schematic netlist names them
.subckt amrx_servo vdd vss ib vcm inp inn out
XM4 a1 nl vss vss sg13_lv_nmos w=6u l=60u ng=1 m=1
XM5 a2 nl vss vss sg13_lv_nmos w=6u l=60u ng=1 m=1
XMSP1 a2 gn1 hp1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMSN1 a1 gp1 hn1 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMSP2 a1 gn2 hp2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMSN2 a2 gp2 hn2 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends
