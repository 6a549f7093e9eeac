v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
amrx_cmfb.sch
Common-mode feedback for one output pair
====================================================} -400 -700 0 0 0.35 0.35 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=ib}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=vcm}
C {ipin.sym} -360 -360 0 0 {name=p5 lab=inp}
C {ipin.sym} -360 -330 0 0 {name=p6 lab=inn}
C {opin.sym} -360 -300 0 0 {name=p7 lab=cmc}
T {----- output diodes -----} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=x}
C {lab_pin.sym} 20 -360 0 1 {name=l11 lab=vdd}
T {dummy diode, holds node x
at the cmc voltage} 110 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -360 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -390 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1100 -360 0 0 {name=l13 lab=cmc}
C {lab_pin.sym} 1140 -330 0 1 {name=l14 lab=cmc}
C {lab_pin.sym} 1140 -360 0 1 {name=l15 lab=vdd}
T {output diode, 20 uA
mirrors 1:1 into each gm load on cmc} 1230 -385 0 0 0.2 0.2 {}
T {----- sense pairs -----} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=x}
C {lab_pin.sym} -20 -140 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 20 -110 0 1 {name=l20 lab=sa1}
C {lab_pin.sym} 20 -140 0 1 {name=l21 lab=vss}
T {senses inp
W/L 16 at 10 uA for tail headroom at slow} 110 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=M2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l22 lab=cmc}
C {lab_pin.sym} 540 -140 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 580 -110 0 1 {name=l24 lab=sa2}
C {lab_pin.sym} 580 -140 0 1 {name=l25 lab=vss}
T {reference side, matched to M1} 670 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -140 0 0 {name=M5 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -170 0 1 {name=l26 lab=x}
C {lab_pin.sym} 1100 -140 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 1140 -110 0 1 {name=l28 lab=sb1}
C {lab_pin.sym} 1140 -140 0 1 {name=l29 lab=vss}
T {senses inn, matched to M1} 1230 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -140 0 0 {name=M6 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 1 {name=l30 lab=cmc}
C {lab_pin.sym} 1660 -140 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1700 -110 0 1 {name=l32 lab=sb2}
C {lab_pin.sym} 1700 -140 0 1 {name=l33 lab=vss}
T {reference side, matched to M1} 1790 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l34 lab=sa1}
C {lab_pin.sym} 300 30 0 1 {name=l35 lab=sa2}
T {degeneration, 31 kOhm
keeps the CM sense linear to 0.3 V
per side and sets the loop gain} 410 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l36 lab=sb1}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=sb2}
T {degeneration, matched to R1} 1530 -25 0 0 0.2 0.2 {}
T {----- bias -----} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l38 lab=sa1}
C {lab_pin.sym} -20 240 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 20 270 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l41 lab=vss}
T {tail, 10 uA as 2 unit fingers} 110 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l42 lab=sa2}
C {lab_pin.sym} 540 240 0 0 {name=l43 lab=ib}
C {lab_pin.sym} 580 270 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 580 240 0 1 {name=l45 lab=vss}
T {tail, matched to M3} 670 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=M7 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 1 {name=l46 lab=sb1}
C {lab_pin.sym} 1100 240 0 0 {name=l47 lab=ib}
C {lab_pin.sym} 1140 270 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1140 240 0 1 {name=l49 lab=vss}
T {tail, matched to M3} 1230 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=M8 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l50 lab=sb2}
C {lab_pin.sym} 1660 240 0 0 {name=l51 lab=ib}
C {lab_pin.sym} 1700 270 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1700 240 0 1 {name=l53 lab=vss}
T {tail, matched to M3} 1790 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=M0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 210 0 1 {name=l54 lab=ib}
C {lab_pin.sym} 2220 240 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 2260 270 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2260 240 0 1 {name=l57 lab=vss}
T {half of the ib reference diode
5 uA in one 8u/2u unit finger
the two CMFB cells share the 10 uA} 2350 215 0 0 0.2 0.2 {}
