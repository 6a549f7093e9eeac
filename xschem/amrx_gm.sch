v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
amrx_gm.sch
Source-degenerated transconductor unit
====================================================} -400 -700 0 0 0.35 0.35 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=bias}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=cmc}
C {ipin.sym} -360 -360 0 0 {name=p5 lab=inp}
C {ipin.sym} -360 -330 0 0 {name=p6 lab=inn}
C {opin.sym} -360 -300 0 0 {name=p7 lab=outp}
C {opin.sym} -360 -270 0 0 {name=p8 lab=outn}
T {----- loads -----} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=cmc}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=vdd}
T {load, 20 uA from the CMFB
4u/1u keeps the gate load on cmc
small, so the CMFB mirror pole stays high} 110 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -390 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 540 -360 0 0 {name=l14 lab=cmc}
C {lab_pin.sym} 580 -330 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 580 -360 0 1 {name=l16 lab=vdd}
T {load, matched to M5} 670 -385 0 0 0.2 0.2 {}
T {----- input pair and degeneration -----} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=outn}
C {lab_pin.sym} -20 -140 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 -110 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 20 -140 0 1 {name=l20 lab=vss}
T {input pair, W/L 20 at 20 uA keeps Vgs
near 0.37 V so the tails stay
saturated at ss, 1.08 V, -20 C} 110 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -140 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 540 -140 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 580 -110 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 580 -140 0 1 {name=l24 lab=vss}
T {input pair, matched to M1} 670 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=1e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 300 30 0 1 {name=l26 lab=s2}
T {degeneration, 14.5 kOhm
with 2/gm it sets Gm to 48 uS} 410 -25 0 0 0.2 0.2 {}
T {----- tails -----} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l31 lab=s1}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=bias}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l34 lab=vss}
T {tail, 20 uA as 4 fingers of the
8u/2u unit of the reference diode
wide for a 115 mV Vdsat at slow} 110 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=M4 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 540 240 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 580 270 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 580 240 0 1 {name=l38 lab=vss}
T {tail, matched to M3} 670 215 0 0 0.2 0.2 {}
