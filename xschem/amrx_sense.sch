v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
amrx_sense.sch
Ammeter sense amplifier, trimmed gain 14 to 40
====================================================} -700 -1800 0 0 0.35 0.35 {}
T {----- bias -----} -100 -1340 0 0 0.3 0.3 {}
T {----- folded-cascode input stage -----} 2100 -1340 0 0 0.3 0.3 {}
T {----- class-AB output stage -----} 3700 -1340 0 0 0.3 0.3 {}
T {----- feedback string, 250 ohm units -----} 4500 -1340 0 0 0.3 0.3 {}
T {----- gain select -----} 6600 -1340 0 0 0.3 0.3 {}
T {----- code decoder -----} 7500 -1340 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1540 0 0 {name=p3 lab=ib}
C {ipin.sym} -600 -1510 0 0 {name=p4 lab=amm_p}
C {ipin.sym} -600 -1480 0 0 {name=p5 lab=amm_n}
C {iopin.sym} -600 -1450 0 0 {name=p6 lab=tap}
C {iopin.sym} -600 -1420 0 0 {name=p7 lab=fb}
C {opin.sym} -600 -1390 0 0 {name=p8 lab=out}
C {ipin.sym} -600 -1360 0 0 {name=p8a lab=gain_trim1}
C {ipin.sym} -600 -1330 0 0 {name=p8b lab=gain_trim0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=MB2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -1070 20 -1030 {lab=vbp}
C {lab_pin.sym} 20 -1030 0 1 {name=p9 lab=vbp}
N -20 -1100 -60 -1100 {lab=vbp}
C {lab_pin.sym} -60 -1100 0 0 {name=p10 lab=vbp}
N 20 -1130 20 -1170 {lab=vdd}
C {lab_pin.sym} 20 -1170 0 1 {name=p11 lab=vdd}
N 20 -1100 110 -1100 {lab=vdd}
C {lab_pin.sym} 110 -1100 0 1 {name=p12 lab=vdd}
T {pmos unit 5u/1u at 10 uA, reference of every pmos source} 170 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MB3 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -870 20 -830 {lab=vbn2}
C {lab_pin.sym} 20 -830 0 1 {name=p13 lab=vbn2}
N -20 -900 -60 -900 {lab=vbp}
C {lab_pin.sym} -60 -900 0 0 {name=p14 lab=vbp}
N 20 -930 20 -970 {lab=vdd}
C {lab_pin.sym} 20 -970 0 1 {name=p15 lab=vdd}
N 20 -900 110 -900 {lab=vdd}
C {lab_pin.sym} 110 -900 0 1 {name=p16 lab=vdd}
T {one pmos unit, 10 uA for the nmos cascode bias} 170 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MB4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -680 20 -720 {lab=vbn2}
C {lab_pin.sym} 20 -720 0 1 {name=p17 lab=vbn2}
N -20 -650 -60 -650 {lab=vbn2}
C {lab_pin.sym} -60 -650 0 0 {name=p18 lab=vbn2}
N 20 -620 20 -580 {lab=nr1}
C {lab_pin.sym} 20 -580 0 1 {name=p19 lab=nr1}
N 20 -650 110 -650 {lab=vss}
C {lab_pin.sym} 110 -650 0 1 {name=p20 lab=vss}
T {one finger of M5 at a third of its current} 170 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=RB1 w=1e-6 l=72.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -480 0 -510 {lab=nr1}
C {lab_pin.sym} 0 -510 0 1 {name=p21 lab=nr1}
N 0 -420 0 -390 {lab=vss}
C {lab_pin.sym} 0 -390 0 1 {name=p22 lab=vss}
T {19 kohm, sets the fold nodes near 0.24 V} 200 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MB0 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -180 20 -220 {lab=ib}
C {lab_pin.sym} 20 -220 0 1 {name=p23 lab=ib}
N -20 -150 -60 -150 {lab=ib}
C {lab_pin.sym} -60 -150 0 0 {name=p24 lab=ib}
N 20 -120 20 -80 {lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=p25 lab=vss}
N 20 -150 110 -150 {lab=vss}
C {lab_pin.sym} 110 -150 0 1 {name=p26 lab=vss}
T {ib diode, nmos unit 10u/2u, long for mirror accuracy} 170 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 20 20 -20 {lab=vbp}
C {lab_pin.sym} 20 -20 0 1 {name=p27 lab=vbp}
N -20 50 -60 50 {lab=ib}
C {lab_pin.sym} -60 50 0 0 {name=p28 lab=ib}
N 20 80 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=p29 lab=vss}
N 20 50 110 50 {lab=vss}
C {lab_pin.sym} 110 50 0 1 {name=p30 lab=vss}
T {one unit, 10 uA into MB2} 170 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -1100 0 0 {name=RB2 w=1e-6 l=84.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 -1130 700 -1160 {lab=vdd}
C {lab_pin.sym} 700 -1160 0 1 {name=p31 lab=vdd}
N 700 -1070 700 -1040 {lab=pr1}
C {lab_pin.sym} 700 -1040 0 1 {name=p32 lab=pr1}
T {22 kohm, leaves about 0.22 V across M6} 900 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=MB6 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -870 720 -830 {lab=vbpc}
C {lab_pin.sym} 720 -830 0 1 {name=p33 lab=vbpc}
N 680 -900 640 -900 {lab=vbpc}
C {lab_pin.sym} 640 -900 0 0 {name=p34 lab=vbpc}
N 720 -930 720 -970 {lab=pr1}
C {lab_pin.sym} 720 -970 0 1 {name=p35 lab=pr1}
N 720 -900 810 -900 {lab=vdd}
C {lab_pin.sym} 810 -900 0 1 {name=p36 lab=vdd}
T {one finger of M7 at a third of its current} 870 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -650 0 0 {name=MB5 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -680 720 -720 {lab=vbpc}
C {lab_pin.sym} 720 -720 0 1 {name=p37 lab=vbpc}
N 680 -650 640 -650 {lab=ib}
C {lab_pin.sym} 640 -650 0 0 {name=p38 lab=ib}
N 720 -620 720 -580 {lab=vss}
C {lab_pin.sym} 720 -580 0 1 {name=p39 lab=vss}
N 720 -650 810 -650 {lab=vss}
C {lab_pin.sym} 810 -650 0 1 {name=p40 lab=vss}
T {one unit, 10 uA for the pmos cascode bias} 870 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MB13 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -370 720 -330 {lab=vbn}
C {lab_pin.sym} 720 -330 0 1 {name=p41 lab=vbn}
N 680 -400 640 -400 {lab=vbp}
C {lab_pin.sym} 640 -400 0 0 {name=p42 lab=vbp}
N 720 -430 720 -470 {lab=vdd}
C {lab_pin.sym} 720 -470 0 1 {name=p43 lab=vdd}
N 720 -400 810 -400 {lab=vdd}
C {lab_pin.sym} 810 -400 0 1 {name=p44 lab=vdd}
T {pmos unit, so the sinks follow the tail current} 870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MB14 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -180 720 -220 {lab=vbn}
C {lab_pin.sym} 720 -220 0 1 {name=p45 lab=vbn}
N 680 -150 640 -150 {lab=vbn}
C {lab_pin.sym} 640 -150 0 0 {name=p46 lab=vbn}
N 720 -120 720 -80 {lab=vss}
C {lab_pin.sym} 720 -80 0 1 {name=p47 lab=vss}
N 720 -150 810 -150 {lab=vss}
C {lab_pin.sym} 810 -150 0 1 {name=p48 lab=vss}
T {sink reference diode, one finger of M4} 870 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1100 0 0 {name=MB7 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -1070 1420 -1030 {lab=vabn}
C {lab_pin.sym} 1420 -1030 0 1 {name=p49 lab=vabn}
N 1380 -1100 1340 -1100 {lab=vbp}
C {lab_pin.sym} 1340 -1100 0 0 {name=p50 lab=vbp}
N 1420 -1130 1420 -1170 {lab=vdd}
C {lab_pin.sym} 1420 -1170 0 1 {name=p51 lab=vdd}
N 1420 -1100 1510 -1100 {lab=vdd}
C {lab_pin.sym} 1510 -1100 0 1 {name=p52 lab=vdd}
T {pmos unit, 10 uA into the nmos class-AB replica} 1570 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -900 0 0 {name=MB8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -930 1420 -970 {lab=vabn}
C {lab_pin.sym} 1420 -970 0 1 {name=p53 lab=vabn}
N 1380 -900 1340 -900 {lab=vabn}
C {lab_pin.sym} 1340 -900 0 0 {name=p54 lab=vabn}
N 1420 -870 1420 -830 {lab=rnm}
C {lab_pin.sym} 1420 -830 0 1 {name=p55 lab=rnm}
N 1420 -900 1510 -900 {lab=vss}
C {lab_pin.sym} 1510 -900 0 1 {name=p56 lab=vss}
T {half of M11, replica of the floating nmos} 1570 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=MB9 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -730 1420 -770 {lab=rnm}
C {lab_pin.sym} 1420 -770 0 1 {name=p57 lab=rnm}
N 1380 -700 1340 -700 {lab=rnm}
C {lab_pin.sym} 1340 -700 0 0 {name=p58 lab=rnm}
N 1420 -670 1420 -630 {lab=vss}
C {lab_pin.sym} 1420 -630 0 1 {name=p59 lab=vss}
N 1420 -700 1510 -700 {lab=vss}
C {lab_pin.sym} 1510 -700 0 1 {name=p60 lab=vss}
T {one finger of M13, quiescent of M13 near 60 uA} 1570 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -450 0 0 {name=MB10 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -420 1420 -380 {lab=rpm}
C {lab_pin.sym} 1420 -380 0 1 {name=p61 lab=rpm}
N 1380 -450 1340 -450 {lab=rpm}
C {lab_pin.sym} 1340 -450 0 0 {name=p62 lab=rpm}
N 1420 -480 1420 -520 {lab=vdd}
C {lab_pin.sym} 1420 -520 0 1 {name=p63 lab=vdd}
N 1420 -450 1510 -450 {lab=vdd}
C {lab_pin.sym} 1510 -450 0 1 {name=p64 lab=vdd}
T {two fingers of M12, a sixth of it} 1570 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MB11 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -220 1420 -180 {lab=vabp}
C {lab_pin.sym} 1420 -180 0 1 {name=p65 lab=vabp}
N 1380 -250 1340 -250 {lab=vabp}
C {lab_pin.sym} 1340 -250 0 0 {name=p66 lab=vabp}
N 1420 -280 1420 -320 {lab=rpm}
C {lab_pin.sym} 1420 -320 0 1 {name=p67 lab=rpm}
N 1420 -250 1510 -250 {lab=rpm}
C {lab_pin.sym} 1510 -250 0 1 {name=p68 lab=rpm}
T {half of M10, bulk on source for headroom at slow} 1570 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MB12 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -80 1420 -120 {lab=vabp}
C {lab_pin.sym} 1420 -120 0 1 {name=p69 lab=vabp}
N 1380 -50 1340 -50 {lab=ib}
C {lab_pin.sym} 1340 -50 0 0 {name=p70 lab=ib}
N 1420 -20 1420 20 {lab=vss}
C {lab_pin.sym} 1420 20 0 1 {name=p71 lab=vss}
N 1420 -50 1510 -50 {lab=vss}
C {lab_pin.sym} 1510 -50 0 1 {name=p72 lab=vss}
T {one unit, 10 uA through the pmos replica} 1570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1200 0 0 {name=M3 l=1u w=135u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 -1170 2520 -1130 {lab=cs}
C {lab_pin.sym} 2520 -1130 0 1 {name=p73 lab=cs}
N 2480 -1200 2440 -1200 {lab=vbp}
C {lab_pin.sym} 2440 -1200 0 0 {name=p74 lab=vbp}
N 2520 -1230 2520 -1270 {lab=vdd}
C {lab_pin.sym} 2520 -1270 0 1 {name=p75 lab=vdd}
N 2520 -1200 2610 -1200 {lab=vdd}
C {lab_pin.sym} 2610 -1200 0 1 {name=p76 lab=vdd}
T {27 units, 300 uA tail gives 2.2 mS in M1 and M2} 2670 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1000 0 0 {name=M2 l=1u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -970 2220 -930 {lab=fl}
C {lab_pin.sym} 2220 -930 0 1 {name=p77 lab=fl}
N 2180 -1000 2140 -1000 {lab=inn}
C {lab_pin.sym} 2140 -1000 0 0 {name=p78 lab=inn}
N 2220 -1030 2220 -1070 {lab=cs}
C {lab_pin.sym} 2220 -1070 0 1 {name=p79 lab=cs}
N 2220 -1000 2310 -1000 {lab=vdd}
C {lab_pin.sym} 2310 -1000 0 1 {name=p80 lab=vdd}
T {matched to M1} 2370 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -1000 0 0 {name=M1 l=1u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -970 2920 -930 {lab=fr}
C {lab_pin.sym} 2920 -930 0 1 {name=p81 lab=fr}
N 2880 -1000 2840 -1000 {lab=amm_p}
C {lab_pin.sym} 2840 -1000 0 0 {name=p82 lab=amm_p}
N 2920 -1030 2920 -1070 {lab=cs}
C {lab_pin.sym} 2920 -1070 0 1 {name=p83 lab=cs}
N 2920 -1000 3010 -1000 {lab=vdd}
C {lab_pin.sym} 3010 -1000 0 1 {name=p84 lab=vdd}
T {30 x 10u/1u, weak inversion for noise, large area for
flicker, bulk on vdd for fold headroom} 3070 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -800 0 0 {name=M6L l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -770 2220 -730 {lab=pl}
C {lab_pin.sym} 2220 -730 0 1 {name=p85 lab=pl}
N 2180 -800 2140 -800 {lab=dl}
C {lab_pin.sym} 2140 -800 0 0 {name=p86 lab=dl}
N 2220 -830 2220 -870 {lab=vdd}
C {lab_pin.sym} 2220 -870 0 1 {name=p87 lab=vdd}
N 2220 -800 2310 -800 {lab=vdd}
C {lab_pin.sym} 2310 -800 0 1 {name=p88 lab=vdd}
T {2 x 10u/0.5u, small gate area keeps the mirror pole high} 2370 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -800 0 0 {name=M6R l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -770 2920 -730 {lab=pr}
C {lab_pin.sym} 2920 -730 0 1 {name=p89 lab=pr}
N 2880 -800 2840 -800 {lab=dl}
C {lab_pin.sym} 2840 -800 0 0 {name=p90 lab=dl}
N 2920 -830 2920 -870 {lab=vdd}
C {lab_pin.sym} 2920 -870 0 1 {name=p91 lab=vdd}
N 2920 -800 3010 -800 {lab=vdd}
C {lab_pin.sym} 3010 -800 0 1 {name=p92 lab=vdd}
T {matched to M6L} 3070 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=M7L l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -570 2220 -530 {lab=dl}
C {lab_pin.sym} 2220 -530 0 1 {name=p93 lab=dl}
N 2180 -600 2140 -600 {lab=vbpc}
C {lab_pin.sym} 2140 -600 0 0 {name=p94 lab=vbpc}
N 2220 -630 2220 -670 {lab=pl}
C {lab_pin.sym} 2220 -670 0 1 {name=p95 lab=pl}
N 2220 -600 2310 -600 {lab=vdd}
C {lab_pin.sym} 2310 -600 0 1 {name=p96 lab=vdd}
T {4 x 10u/0.5u, low vdsat at fast} 2370 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -600 0 0 {name=M7R l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -570 2920 -530 {lab=gp}
C {lab_pin.sym} 2920 -530 0 1 {name=p97 lab=gp}
N 2880 -600 2840 -600 {lab=vbpc}
C {lab_pin.sym} 2840 -600 0 0 {name=p98 lab=vbpc}
N 2920 -630 2920 -670 {lab=pr}
C {lab_pin.sym} 2920 -670 0 1 {name=p99 lab=pr}
N 2920 -600 3010 -600 {lab=vdd}
C {lab_pin.sym} 3010 -600 0 1 {name=p100 lab=vdd}
T {matched to M7L} 3070 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=M8 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -370 2220 -330 {lab=sl}
C {lab_pin.sym} 2220 -330 0 1 {name=p101 lab=sl}
N 2180 -400 2140 -400 {lab=vabp}
C {lab_pin.sym} 2140 -400 0 0 {name=p102 lab=vabp}
N 2220 -430 2220 -470 {lab=dl}
C {lab_pin.sym} 2220 -470 0 1 {name=p103 lab=dl}
N 2220 -400 2310 -400 {lab=dl}
C {lab_pin.sym} 2310 -400 0 1 {name=p104 lab=dl}
T {floating source, copy of M10} 2370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -250 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -280 2220 -320 {lab=dl}
C {lab_pin.sym} 2220 -320 0 1 {name=p105 lab=dl}
N 2180 -250 2140 -250 {lab=vabn}
C {lab_pin.sym} 2140 -250 0 0 {name=p106 lab=vabn}
N 2220 -220 2220 -180 {lab=sl}
C {lab_pin.sym} 2220 -180 0 1 {name=p107 lab=sl}
N 2220 -250 2310 -250 {lab=vss}
C {lab_pin.sym} 2310 -250 0 1 {name=p108 lab=vss}
T {floating source, copy of M11} 2370 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=M10 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -370 2920 -330 {lab=gn}
C {lab_pin.sym} 2920 -330 0 1 {name=p109 lab=gn}
N 2880 -400 2840 -400 {lab=vabp}
C {lab_pin.sym} 2840 -400 0 0 {name=p110 lab=vabp}
N 2920 -430 2920 -470 {lab=gp}
C {lab_pin.sym} 2920 -470 0 1 {name=p111 lab=gp}
N 2920 -400 3010 -400 {lab=gp}
C {lab_pin.sym} 3010 -400 0 1 {name=p112 lab=gp}
T {8 x 10u/0.5u class-AB control, bulk on source} 3070 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -250 0 0 {name=M11 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 -280 2920 -320 {lab=gp}
C {lab_pin.sym} 2920 -320 0 1 {name=p113 lab=gp}
N 2880 -250 2840 -250 {lab=vabn}
C {lab_pin.sym} 2840 -250 0 0 {name=p114 lab=vabn}
N 2920 -220 2920 -180 {lab=gn}
C {lab_pin.sym} 2920 -180 0 1 {name=p115 lab=gn}
N 2920 -250 3010 -250 {lab=vss}
C {lab_pin.sym} 3010 -250 0 1 {name=p116 lab=vss}
T {2 x 2u/0.5u class-AB control} 3070 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -50 0 0 {name=M5L l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -80 2220 -120 {lab=sl}
C {lab_pin.sym} 2220 -120 0 1 {name=p117 lab=sl}
N 2180 -50 2140 -50 {lab=vbn2}
C {lab_pin.sym} 2140 -50 0 0 {name=p118 lab=vbn2}
N 2220 -20 2220 20 {lab=fl}
C {lab_pin.sym} 2220 20 0 1 {name=p119 lab=fl}
N 2220 -50 2310 -50 {lab=vss}
C {lab_pin.sym} 2310 -50 0 1 {name=p120 lab=vss}
T {4 x 10u/0.5u, short so the fold pole stays high} 2370 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -50 0 0 {name=M5R l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 -80 2920 -120 {lab=gn}
C {lab_pin.sym} 2920 -120 0 1 {name=p121 lab=gn}
N 2880 -50 2840 -50 {lab=vbn2}
C {lab_pin.sym} 2840 -50 0 0 {name=p122 lab=vbn2}
N 2920 -20 2920 20 {lab=fr}
C {lab_pin.sym} 2920 20 0 1 {name=p123 lab=fr}
N 2920 -50 3010 -50 {lab=vss}
C {lab_pin.sym} 3010 -50 0 1 {name=p124 lab=vss}
T {matched to M5L} 3070 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=M4L l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 120 2220 80 {lab=fl}
C {lab_pin.sym} 2220 80 0 1 {name=p125 lab=fl}
N 2180 150 2140 150 {lab=vbn}
C {lab_pin.sym} 2140 150 0 0 {name=p126 lab=vbn}
N 2220 180 2220 220 {lab=vss}
C {lab_pin.sym} 2220 220 0 1 {name=p127 lab=vss}
N 2220 150 2310 150 {lab=vss}
C {lab_pin.sym} 2310 150 0 1 {name=p128 lab=vss}
T {16 units, pair current plus 25 uA of cascode} 2370 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 150 0 0 {name=M4R l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 120 2920 80 {lab=fr}
C {lab_pin.sym} 2920 80 0 1 {name=p129 lab=fr}
N 2880 150 2840 150 {lab=vbn}
C {lab_pin.sym} 2840 150 0 0 {name=p130 lab=vbn}
N 2920 180 2920 220 {lab=vss}
C {lab_pin.sym} 2920 220 0 1 {name=p131 lab=vss}
N 2920 150 3010 150 {lab=vss}
C {lab_pin.sym} 3010 150 0 1 {name=p132 lab=vss}
T {matched to M4L} 3070 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -1000 0 0 {name=M12 l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 -970 3820 -930 {lab=out}
C {lab_pin.sym} 3820 -930 0 1 {name=p133 lab=out}
N 3780 -1000 3740 -1000 {lab=gp}
C {lab_pin.sym} 3740 -1000 0 0 {name=p134 lab=gp}
N 3820 -1030 3820 -1070 {lab=vdd}
C {lab_pin.sym} 3820 -1070 0 1 {name=p135 lab=vdd}
N 3820 -1000 3910 -1000 {lab=vdd}
C {lab_pin.sym} 3910 -1000 0 1 {name=p136 lab=vdd}
T {12 x 4u/0.3u, sources 240 uA at out 0.9 V at slow} 3970 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -750 0 0 {name=CC1 model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
N 3800 -780 3800 -810 {lab=gp}
C {lab_pin.sym} 3800 -810 0 1 {name=p137 lab=gp}
N 3800 -720 3800 -690 {lab=out}
C {lab_pin.sym} 3800 -690 0 1 {name=p138 lab=out}
T {0.28 pF, half of the 0.556 pF of codes 00 and 01,
all that stays at code 11} 4000 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -550 0 0 {name=CC2 model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
N 3800 -580 3800 -610 {lab=gn}
C {lab_pin.sym} 3800 -610 0 1 {name=p139 lab=gn}
N 3800 -520 3800 -490 {lab=out}
C {lab_pin.sym} 3800 -490 0 1 {name=p140 lab=out}
T {matched to CC1} 4000 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -300 0 0 {name=M13 l=0.3u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3820 -330 3820 -370 {lab=out}
C {lab_pin.sym} 3820 -370 0 1 {name=p141 lab=out}
N 3780 -300 3740 -300 {lab=gn}
C {lab_pin.sym} 3740 -300 0 0 {name=p142 lab=gn}
N 3820 -270 3820 -230 {lab=vss}
C {lab_pin.sym} 3820 -230 0 1 {name=p143 lab=vss}
N 3820 -300 3910 -300 {lab=vss}
C {lab_pin.sym} 3910 -300 0 1 {name=p144 lab=vss}
T {6 x 1u/0.3u, sinks 280 uA at out 0.3 V at slow} 3970 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 -1000 0 0 {name=RF2[24:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 4600 -1030 4600 -1060 {lab=fb,rf2[23:0]}
C {lab_pin.sym} 4600 -1060 0 1 {name=p1001 lab=fb,rf2[23:0]}
N 4600 -970 4600 -940 {lab=rf2[23:0],t01}
C {lab_pin.sym} 4600 -940 0 1 {name=p1002 lab=rf2[23:0],t01}
T {Rf2 at codes 00 and 01, 25 units} 4800 -1020 0 0 0.2 0.2 {}
T {Gain is 80 units over the units below the selected node: 80/(17/3),
20, 80/(17/6) and 40 for codes 00 to 11. Fractions are units in
parallel, so every ratio rests on the one 250 ohm unit. The servo enters
at t01 for codes 00 and 01, t10 for 10 and t11 for 11, 13.75, 14.1 and
11 times the drop at codes 01, 10 and 11, so the servo's source and sink
see about the same tap voltage at these codes. Code 00 puts t01 at
9.7 times the drop.} 4500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 -750 0 0 {name=RF1A[14:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 -780 5000 -810 {lab=t01,rf1a[13:0]}
C {lab_pin.sym} 5000 -810 0 1 {name=p1003 lab=t01,rf1a[13:0]}
N 5000 -720 5000 -690 {lab=rf1a[13:0],t10}
C {lab_pin.sym} 5000 -690 0 1 {name=p1004 lab=rf1a[13:0],t10}
T {15 units, t01 at 55 units above amm_n} 5200 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 450 0 0 {name=RF1B[17:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 420 5000 390 {lab=t10,rf1b[16:0]}
C {lab_pin.sym} 5000 390 0 1 {name=p1005 lab=t10,rf1b[16:0]}
N 5000 480 5000 510 {lab=rf1b[16:0],t11}
C {lab_pin.sym} 5000 510 0 1 {name=p1006 lab=rf1b[16:0],t11}
T {18 units, t10 at 40 units} 5200 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 650 0 0 {name=RF1C[15:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 620 5000 590 {lab=t11,rf1c[14:0]}
C {lab_pin.sym} 5000 590 0 1 {name=p1007 lab=t11,rf1c[14:0]}
N 5000 680 5000 710 {lab=rf1c[14:0],g00m}
C {lab_pin.sym} 5000 710 0 1 {name=p1008 lab=rf1c[14:0],g00m}
T {16 units, t11 at 22 units} 5200 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 -550 0 0 {name=RS5[2:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 -580 5000 -610 {lab=g00m}
C {lab_pin.sym} 5000 -610 0 1 {name=p159 lab=g00m}
N 5000 -520 5000 -490 {lab=g00}
C {lab_pin.sym} 5000 -490 0 1 {name=p160 lab=g00}
T {1/3 unit, three in parallel} 5200 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 -350 0 0 {name=RS4A w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 -380 5000 -410 {lab=g01m}
C {lab_pin.sym} 5000 -410 0 1 {name=p161 lab=g01m}
N 5000 -320 5000 -290 {lab=g00}
C {lab_pin.sym} 5000 -290 0 1 {name=p162 lab=g00}
T {with RS4B and RS4C, g01 to g00 is 5/3 unit} 5200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 -150 0 0 {name=RS4B w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 -180 5000 -210 {lab=g01m}
C {lab_pin.sym} 5000 -210 0 1 {name=p163 lab=g01m}
N 5000 -120 5000 -90 {lab=g01}
C {lab_pin.sym} 5000 -90 0 1 {name=p164 lab=g01}
T {with RS4C, 2/3 unit} 5200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 50 0 0 {name=RS4C[1:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5000 20 5000 -10 {lab=g01m,rs4c}
C {lab_pin.sym} 5000 -10 0 1 {name=p165 lab=g01m,rs4c}
N 5000 80 5000 110 {lab=rs4c,g01}
C {lab_pin.sym} 5000 110 0 1 {name=p166 lab=rs4c,g01}
T {2 units} 5200 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 -1000 0 0 {name=RS3A[1:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5800 -1030 5800 -1060 {lab=g01}
C {lab_pin.sym} 5800 -1060 0 1 {name=p167 lab=g01}
N 5800 -970 5800 -940 {lab=g10m}
C {lab_pin.sym} 5800 -940 0 1 {name=p168 lab=g10m}
T {1/2 unit, g10 to g01 is 7/6 unit} 6000 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 -800 0 0 {name=RS3B w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5800 -830 5800 -860 {lab=g10m}
C {lab_pin.sym} 5800 -860 0 1 {name=p169 lab=g10m}
N 5800 -770 5800 -740 {lab=g10}
C {lab_pin.sym} 5800 -740 0 1 {name=p170 lab=g10}
T {with RS3C, 2/3 unit} 6000 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 -600 0 0 {name=RS3C[1:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5800 -630 5800 -660 {lab=g10m,rs3c}
C {lab_pin.sym} 5800 -660 0 1 {name=p171 lab=g10m,rs3c}
N 5800 -570 5800 -540 {lab=rs3c,g10}
C {lab_pin.sym} 5800 -540 0 1 {name=p172 lab=rs3c,g10}
T {2 units} 6000 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 -400 0 0 {name=RS2A w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5800 -430 5800 -460 {lab=g10}
C {lab_pin.sym} 5800 -460 0 1 {name=p173 lab=g10}
N 5800 -370 5800 -340 {lab=g11}
C {lab_pin.sym} 5800 -340 0 1 {name=p174 lab=g11}
T {with RS2B, 5/6 unit} 6000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 -200 0 0 {name=RS2B[4:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5800 -230 5800 -260 {lab=g10,rs2b[3:0]}
C {lab_pin.sym} 5800 -260 0 1 {name=p175 lab=g10,rs2b[3:0]}
N 5800 -170 5800 -140 {lab=rs2b[3:0],g11}
C {lab_pin.sym} 5800 -140 0 1 {name=p176 lab=rs2b[3:0],g11}
T {5 units} 6000 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 0 0 0 {name=RS1[1:0] w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5800 -30 5800 -60 {lab=g11,rs1}
C {lab_pin.sym} 5800 -60 0 1 {name=p177 lab=g11,rs1}
N 5800 30 5800 60 {lab=rs1,amm_n}
C {lab_pin.sym} 5800 60 0 1 {name=p178 lab=rs1,amm_n}
T {2 units, amm_n to g11} 6000 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -1000 0 0 {name=MS00 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6720 -1030 6720 -1070 {lab=g00}
C {lab_pin.sym} 6720 -1070 0 1 {name=p179 lab=g00}
N 6680 -1000 6640 -1000 {lab=sel00}
C {lab_pin.sym} 6640 -1000 0 0 {name=p180 lab=sel00}
N 6720 -970 6720 -930 {lab=inn}
C {lab_pin.sym} 6720 -930 0 1 {name=p181 lab=inn}
N 6720 -1000 6810 -1000 {lab=vss}
C {lab_pin.sym} 6810 -1000 0 1 {name=p182 lab=vss}
T {2 x 5u/0.13u, 63 to 74 ohm in series with the gate of M2 only} 6870 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -800 0 0 {name=MS01 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6720 -830 6720 -870 {lab=g01}
C {lab_pin.sym} 6720 -870 0 1 {name=p183 lab=g01}
N 6680 -800 6640 -800 {lab=sel01}
C {lab_pin.sym} 6640 -800 0 0 {name=p184 lab=sel01}
N 6720 -770 6720 -730 {lab=inn}
C {lab_pin.sym} 6720 -730 0 1 {name=p185 lab=inn}
N 6720 -800 6810 -800 {lab=vss}
C {lab_pin.sym} 6810 -800 0 1 {name=p186 lab=vss}
T {matched to MS00} 6870 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -600 0 0 {name=MS10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6720 -630 6720 -670 {lab=g10}
C {lab_pin.sym} 6720 -670 0 1 {name=p187 lab=g10}
N 6680 -600 6640 -600 {lab=sel10}
C {lab_pin.sym} 6640 -600 0 0 {name=p188 lab=sel10}
N 6720 -570 6720 -530 {lab=inn}
C {lab_pin.sym} 6720 -530 0 1 {name=p189 lab=inn}
N 6720 -600 6810 -600 {lab=vss}
C {lab_pin.sym} 6810 -600 0 1 {name=p190 lab=vss}
T {matched to MS00} 6870 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -400 0 0 {name=MS11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6720 -430 6720 -470 {lab=g11}
C {lab_pin.sym} 6720 -470 0 1 {name=p191 lab=g11}
N 6680 -400 6640 -400 {lab=sel11}
C {lab_pin.sym} 6640 -400 0 0 {name=p192 lab=sel11}
N 6720 -370 6720 -330 {lab=inn}
C {lab_pin.sym} 6720 -330 0 1 {name=p193 lab=inn}
N 6720 -400 6810 -400 {lab=vss}
C {lab_pin.sym} 6810 -400 0 1 {name=p194 lab=vss}
T {matched to MS00} 6870 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -1000 0 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7620 -1030 7620 -1070 {lab=vdd}
C {lab_pin.sym} 7620 -1070 0 1 {name=p197 lab=vdd}
N 7580 -1000 7540 -1000 {lab=gain_trim1}
C {lab_pin.sym} 7540 -1000 0 0 {name=p198 lab=gain_trim1}
N 7620 -970 7620 -930 {lab=trim1_n}
C {lab_pin.sym} 7620 -930 0 1 {name=p199 lab=trim1_n}
N 7620 -1000 7710 -1000 {lab=vdd}
C {lab_pin.sym} 7710 -1000 0 1 {name=p200 lab=vdd}
T {static inverter, minimum size} 7770 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -800 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7620 -830 7620 -870 {lab=trim1_n}
C {lab_pin.sym} 7620 -870 0 1 {name=p201 lab=trim1_n}
N 7580 -800 7540 -800 {lab=gain_trim1}
C {lab_pin.sym} 7540 -800 0 0 {name=p202 lab=gain_trim1}
N 7620 -770 7620 -730 {lab=vss}
C {lab_pin.sym} 7620 -730 0 1 {name=p203 lab=vss}
N 7620 -800 7710 -800 {lab=vss}
C {lab_pin.sym} 7710 -800 0 1 {name=p204 lab=vss}
T {static inverter, minimum size} 7770 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -600 0 0 {name=MD0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 7620 -630 7620 -670 {lab=vdd}
C {lab_pin.sym} 7620 -670 0 1 {name=p205 lab=vdd}
N 7580 -600 7540 -600 {lab=gain_trim0}
C {lab_pin.sym} 7540 -600 0 0 {name=p206 lab=gain_trim0}
N 7620 -570 7620 -530 {lab=trim0_n}
C {lab_pin.sym} 7620 -530 0 1 {name=p207 lab=trim0_n}
N 7620 -600 7710 -600 {lab=vdd}
C {lab_pin.sym} 7710 -600 0 1 {name=p208 lab=vdd}
T {static inverter, minimum size} 7770 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -400 0 0 {name=MD0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7620 -430 7620 -470 {lab=trim0_n}
C {lab_pin.sym} 7620 -470 0 1 {name=p209 lab=trim0_n}
N 7580 -400 7540 -400 {lab=gain_trim0}
C {lab_pin.sym} 7540 -400 0 0 {name=p210 lab=gain_trim0}
N 7620 -370 7620 -330 {lab=vss}
C {lab_pin.sym} 7620 -330 0 1 {name=p211 lab=vss}
N 7620 -400 7710 -400 {lab=vss}
C {lab_pin.sym} 7710 -400 0 1 {name=p212 lab=vss}
T {static inverter, minimum size} 7770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -1000 0 0 {name=MN00PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 -1030 8520 -1070 {lab=vdd}
C {lab_pin.sym} 8520 -1070 0 1 {name=p213 lab=vdd}
N 8480 -1000 8440 -1000 {lab=gain_trim1}
C {lab_pin.sym} 8440 -1000 0 0 {name=p214 lab=gain_trim1}
N 8520 -970 8520 -930 {lab=np00}
C {lab_pin.sym} 8520 -930 0 1 {name=p215 lab=np00}
N 8520 -1000 8610 -1000 {lab=vdd}
C {lab_pin.sym} 8610 -1000 0 1 {name=p216 lab=vdd}
T {NOR2 for sel00, minimum size} 8670 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -800 0 0 {name=MN00PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 -830 8520 -870 {lab=np00}
C {lab_pin.sym} 8520 -870 0 1 {name=p217 lab=np00}
N 8480 -800 8440 -800 {lab=gain_trim0}
C {lab_pin.sym} 8440 -800 0 0 {name=p218 lab=gain_trim0}
N 8520 -770 8520 -730 {lab=sel00}
C {lab_pin.sym} 8520 -730 0 1 {name=p219 lab=sel00}
N 8520 -800 8610 -800 {lab=vdd}
C {lab_pin.sym} 8610 -800 0 1 {name=p220 lab=vdd}
T {series pmos, minimum size} 8670 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 -1000 0 0 {name=MN00NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 -1030 9420 -1070 {lab=sel00}
C {lab_pin.sym} 9420 -1070 0 1 {name=p221 lab=sel00}
N 9380 -1000 9340 -1000 {lab=gain_trim1}
C {lab_pin.sym} 9340 -1000 0 0 {name=p222 lab=gain_trim1}
N 9420 -970 9420 -930 {lab=vss}
C {lab_pin.sym} 9420 -930 0 1 {name=p223 lab=vss}
N 9420 -1000 9510 -1000 {lab=vss}
C {lab_pin.sym} 9510 -1000 0 1 {name=p224 lab=vss}
T {pull-down, minimum size} 9570 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 -800 0 0 {name=MN00NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 -830 9420 -870 {lab=sel00}
C {lab_pin.sym} 9420 -870 0 1 {name=p225 lab=sel00}
N 9380 -800 9340 -800 {lab=gain_trim0}
C {lab_pin.sym} 9340 -800 0 0 {name=p226 lab=gain_trim0}
N 9420 -770 9420 -730 {lab=vss}
C {lab_pin.sym} 9420 -730 0 1 {name=p227 lab=vss}
N 9420 -800 9510 -800 {lab=vss}
C {lab_pin.sym} 9510 -800 0 1 {name=p228 lab=vss}
T {pull-down, minimum size} 9570 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -550 0 0 {name=MN01PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 -580 8520 -620 {lab=vdd}
C {lab_pin.sym} 8520 -620 0 1 {name=p229 lab=vdd}
N 8480 -550 8440 -550 {lab=gain_trim1}
C {lab_pin.sym} 8440 -550 0 0 {name=p230 lab=gain_trim1}
N 8520 -520 8520 -480 {lab=np01}
C {lab_pin.sym} 8520 -480 0 1 {name=p231 lab=np01}
N 8520 -550 8610 -550 {lab=vdd}
C {lab_pin.sym} 8610 -550 0 1 {name=p232 lab=vdd}
T {NOR2 for sel01, minimum size} 8670 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -350 0 0 {name=MN01PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 -380 8520 -420 {lab=np01}
C {lab_pin.sym} 8520 -420 0 1 {name=p233 lab=np01}
N 8480 -350 8440 -350 {lab=trim0_n}
C {lab_pin.sym} 8440 -350 0 0 {name=p234 lab=trim0_n}
N 8520 -320 8520 -280 {lab=sel01}
C {lab_pin.sym} 8520 -280 0 1 {name=p235 lab=sel01}
N 8520 -350 8610 -350 {lab=vdd}
C {lab_pin.sym} 8610 -350 0 1 {name=p236 lab=vdd}
T {series pmos, minimum size} 8670 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 -550 0 0 {name=MN01NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 -580 9420 -620 {lab=sel01}
C {lab_pin.sym} 9420 -620 0 1 {name=p237 lab=sel01}
N 9380 -550 9340 -550 {lab=gain_trim1}
C {lab_pin.sym} 9340 -550 0 0 {name=p238 lab=gain_trim1}
N 9420 -520 9420 -480 {lab=vss}
C {lab_pin.sym} 9420 -480 0 1 {name=p239 lab=vss}
N 9420 -550 9510 -550 {lab=vss}
C {lab_pin.sym} 9510 -550 0 1 {name=p240 lab=vss}
T {pull-down, minimum size} 9570 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 -350 0 0 {name=MN01NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 -380 9420 -420 {lab=sel01}
C {lab_pin.sym} 9420 -420 0 1 {name=p241 lab=sel01}
N 9380 -350 9340 -350 {lab=trim0_n}
C {lab_pin.sym} 9340 -350 0 0 {name=p242 lab=trim0_n}
N 9420 -320 9420 -280 {lab=vss}
C {lab_pin.sym} 9420 -280 0 1 {name=p243 lab=vss}
N 9420 -350 9510 -350 {lab=vss}
C {lab_pin.sym} 9510 -350 0 1 {name=p244 lab=vss}
T {pull-down, minimum size} 9570 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 -100 0 0 {name=MN10PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 -130 8520 -170 {lab=vdd}
C {lab_pin.sym} 8520 -170 0 1 {name=p245 lab=vdd}
N 8480 -100 8440 -100 {lab=trim1_n}
C {lab_pin.sym} 8440 -100 0 0 {name=p246 lab=trim1_n}
N 8520 -70 8520 -30 {lab=np10}
C {lab_pin.sym} 8520 -30 0 1 {name=p247 lab=np10}
N 8520 -100 8610 -100 {lab=vdd}
C {lab_pin.sym} 8610 -100 0 1 {name=p248 lab=vdd}
T {NOR2 for sel10, minimum size} 8670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 100 0 0 {name=MN10PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 70 8520 30 {lab=np10}
C {lab_pin.sym} 8520 30 0 1 {name=p249 lab=np10}
N 8480 100 8440 100 {lab=gain_trim0}
C {lab_pin.sym} 8440 100 0 0 {name=p250 lab=gain_trim0}
N 8520 130 8520 170 {lab=sel10}
C {lab_pin.sym} 8520 170 0 1 {name=p251 lab=sel10}
N 8520 100 8610 100 {lab=vdd}
C {lab_pin.sym} 8610 100 0 1 {name=p252 lab=vdd}
T {series pmos, minimum size} 8670 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 -100 0 0 {name=MN10NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 -130 9420 -170 {lab=sel10}
C {lab_pin.sym} 9420 -170 0 1 {name=p253 lab=sel10}
N 9380 -100 9340 -100 {lab=trim1_n}
C {lab_pin.sym} 9340 -100 0 0 {name=p254 lab=trim1_n}
N 9420 -70 9420 -30 {lab=vss}
C {lab_pin.sym} 9420 -30 0 1 {name=p255 lab=vss}
N 9420 -100 9510 -100 {lab=vss}
C {lab_pin.sym} 9510 -100 0 1 {name=p256 lab=vss}
T {pull-down, minimum size} 9570 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 100 0 0 {name=MN10NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 70 9420 30 {lab=sel10}
C {lab_pin.sym} 9420 30 0 1 {name=p257 lab=sel10}
N 9380 100 9340 100 {lab=gain_trim0}
C {lab_pin.sym} 9340 100 0 0 {name=p258 lab=gain_trim0}
N 9420 130 9420 170 {lab=vss}
C {lab_pin.sym} 9420 170 0 1 {name=p259 lab=vss}
N 9420 100 9510 100 {lab=vss}
C {lab_pin.sym} 9510 100 0 1 {name=p260 lab=vss}
T {pull-down, minimum size} 9570 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 350 0 0 {name=MN11PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 320 8520 280 {lab=vdd}
C {lab_pin.sym} 8520 280 0 1 {name=p261 lab=vdd}
N 8480 350 8440 350 {lab=trim1_n}
C {lab_pin.sym} 8440 350 0 0 {name=p262 lab=trim1_n}
N 8520 380 8520 420 {lab=np11}
C {lab_pin.sym} 8520 420 0 1 {name=p263 lab=np11}
N 8520 350 8610 350 {lab=vdd}
C {lab_pin.sym} 8610 350 0 1 {name=p264 lab=vdd}
T {NOR2 for sel11, minimum size} 8670 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 550 0 0 {name=MN11PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 8520 520 8520 480 {lab=np11}
C {lab_pin.sym} 8520 480 0 1 {name=p265 lab=np11}
N 8480 550 8440 550 {lab=trim0_n}
C {lab_pin.sym} 8440 550 0 0 {name=p266 lab=trim0_n}
N 8520 580 8520 620 {lab=sel11}
C {lab_pin.sym} 8520 620 0 1 {name=p267 lab=sel11}
N 8520 550 8610 550 {lab=vdd}
C {lab_pin.sym} 8610 550 0 1 {name=p268 lab=vdd}
T {series pmos, minimum size} 8670 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 350 0 0 {name=MN11NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 320 9420 280 {lab=sel11}
C {lab_pin.sym} 9420 280 0 1 {name=p269 lab=sel11}
N 9380 350 9340 350 {lab=trim1_n}
C {lab_pin.sym} 9340 350 0 0 {name=p270 lab=trim1_n}
N 9420 380 9420 420 {lab=vss}
C {lab_pin.sym} 9420 420 0 1 {name=p271 lab=vss}
N 9420 350 9510 350 {lab=vss}
C {lab_pin.sym} 9510 350 0 1 {name=p272 lab=vss}
T {pull-down, minimum size} 9570 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 550 0 0 {name=MN11NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 9420 520 9420 480 {lab=sel11}
C {lab_pin.sym} 9420 480 0 1 {name=p273 lab=sel11}
N 9380 550 9340 550 {lab=trim0_n}
C {lab_pin.sym} 9340 550 0 0 {name=p274 lab=trim0_n}
N 9420 580 9420 620 {lab=vss}
C {lab_pin.sym} 9420 620 0 1 {name=p275 lab=vss}
N 9420 550 9510 550 {lab=vss}
C {lab_pin.sym} 9510 550 0 1 {name=p276 lab=vss}
T {pull-down, minimum size} 9570 530 0 0 0.2 0.2 {}
T {----- compensation select -----} 10300 -1340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 10400 -1000 0 0 {name=CC1A model=cap_cmim w=10.3e-6 l=10.35e-6 m=1 spiceprefix=X}
N 10400 -1030 10400 -1060 {lab=c1a}
C {lab_pin.sym} 10400 -1060 0 1 {name=p277 lab=c1a}
N 10400 -970 10400 -940 {lab=out}
C {lab_pin.sym} 10400 -940 0 1 {name=p278 lab=out}
T {0.16 pF, out at codes 10 and 11,
brings codes 00 and 01 back to 0.556 pF} 10600 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10400 -800 0 0 {name=CC1B model=cap_cmim w=8.7e-6 l=8.7e-6 m=1 spiceprefix=X}
N 10400 -830 10400 -860 {lab=c1b}
C {lab_pin.sym} 10400 -860 0 1 {name=p279 lab=c1b}
N 10400 -770 10400 -740 {lab=out}
C {lab_pin.sym} 10400 -740 0 1 {name=p280 lab=out}
T {0.115 pF, out at code 11,
with CC1 the 0.71 of 0.556 pF kept at code 10} 10600 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10400 -600 0 0 {name=CC2A model=cap_cmim w=10.3e-6 l=10.35e-6 m=1 spiceprefix=X}
N 10400 -630 10400 -660 {lab=c2a}
C {lab_pin.sym} 10400 -660 0 1 {name=p281 lab=c2a}
N 10400 -570 10400 -540 {lab=out}
C {lab_pin.sym} 10400 -540 0 1 {name=p282 lab=out}
T {matched to CC1A} 10600 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10400 -400 0 0 {name=CC2B model=cap_cmim w=8.7e-6 l=8.7e-6 m=1 spiceprefix=X}
N 10400 -430 10400 -460 {lab=c2b}
C {lab_pin.sym} 10400 -460 0 1 {name=p283 lab=c2b}
N 10400 -370 10400 -340 {lab=out}
C {lab_pin.sym} 10400 -340 0 1 {name=p284 lab=out}
T {matched to CC1B} 10600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11200 -1000 0 0 {name=MT1AN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 11220 -1030 11220 -1070 {lab=gp}
C {lab_pin.sym} 11220 -1070 0 1 {name=p285 lab=gp}
N 11180 -1000 11140 -1000 {lab=trim1_n}
C {lab_pin.sym} 11140 -1000 0 0 {name=p286 lab=trim1_n}
N 11220 -970 11220 -930 {lab=c1a}
C {lab_pin.sym} 11220 -930 0 1 {name=p287 lab=c1a}
N 11220 -1000 11310 -1000 {lab=vss}
C {lab_pin.sym} 11310 -1000 0 1 {name=p288 lab=vss}
T {2 x 5u/0.13u, with MT1AP 4.8 kohm at 0.55 V at slow,
0.8 ns with CC1A} 11370 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11200 -800 0 0 {name=MT1AP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 11220 -830 11220 -870 {lab=gp}
C {lab_pin.sym} 11220 -870 0 1 {name=p289 lab=gp}
N 11180 -800 11140 -800 {lab=gain_trim1}
C {lab_pin.sym} 11140 -800 0 0 {name=p290 lab=gain_trim1}
N 11220 -770 11220 -730 {lab=c1a}
C {lab_pin.sym} 11220 -730 0 1 {name=p291 lab=c1a}
N 11220 -800 11310 -800 {lab=vdd}
C {lab_pin.sym} 11310 -800 0 1 {name=p292 lab=vdd}
T {4 x 5u/0.13u, pmos half of the gate near mid-rail} 11370 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11200 -600 0 0 {name=MT1BN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 11220 -630 11220 -670 {lab=gp}
C {lab_pin.sym} 11220 -670 0 1 {name=p293 lab=gp}
N 11180 -600 11140 -600 {lab=sel11_n}
C {lab_pin.sym} 11140 -600 0 0 {name=p294 lab=sel11_n}
N 11220 -570 11220 -530 {lab=c1b}
C {lab_pin.sym} 11220 -530 0 1 {name=p295 lab=c1b}
N 11220 -600 11310 -600 {lab=vss}
C {lab_pin.sym} 11310 -600 0 1 {name=p296 lab=vss}
T {matched to MT1AN} 11370 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11200 -400 0 0 {name=MT1BP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 11220 -430 11220 -470 {lab=gp}
C {lab_pin.sym} 11220 -470 0 1 {name=p297 lab=gp}
N 11180 -400 11140 -400 {lab=sel11}
C {lab_pin.sym} 11140 -400 0 0 {name=p298 lab=sel11}
N 11220 -370 11220 -330 {lab=c1b}
C {lab_pin.sym} 11220 -330 0 1 {name=p299 lab=c1b}
N 11220 -400 11310 -400 {lab=vdd}
C {lab_pin.sym} 11310 -400 0 1 {name=p300 lab=vdd}
T {matched to MT1AP} 11370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12200 -1000 0 0 {name=MT2AN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 12220 -1030 12220 -1070 {lab=gn}
C {lab_pin.sym} 12220 -1070 0 1 {name=p301 lab=gn}
N 12180 -1000 12140 -1000 {lab=trim1_n}
C {lab_pin.sym} 12140 -1000 0 0 {name=p302 lab=trim1_n}
N 12220 -970 12220 -930 {lab=c2a}
C {lab_pin.sym} 12220 -930 0 1 {name=p303 lab=c2a}
N 12220 -1000 12310 -1000 {lab=vss}
C {lab_pin.sym} 12310 -1000 0 1 {name=p304 lab=vss}
T {matched to MT1AN} 12370 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 12200 -800 0 0 {name=MT2AP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 12220 -830 12220 -870 {lab=gn}
C {lab_pin.sym} 12220 -870 0 1 {name=p305 lab=gn}
N 12180 -800 12140 -800 {lab=gain_trim1}
C {lab_pin.sym} 12140 -800 0 0 {name=p306 lab=gain_trim1}
N 12220 -770 12220 -730 {lab=c2a}
C {lab_pin.sym} 12220 -730 0 1 {name=p307 lab=c2a}
N 12220 -800 12310 -800 {lab=vdd}
C {lab_pin.sym} 12310 -800 0 1 {name=p308 lab=vdd}
T {matched to MT1AP} 12370 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12200 -600 0 0 {name=MT2BN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 12220 -630 12220 -670 {lab=gn}
C {lab_pin.sym} 12220 -670 0 1 {name=p309 lab=gn}
N 12180 -600 12140 -600 {lab=sel11_n}
C {lab_pin.sym} 12140 -600 0 0 {name=p310 lab=sel11_n}
N 12220 -570 12220 -530 {lab=c2b}
C {lab_pin.sym} 12220 -530 0 1 {name=p311 lab=c2b}
N 12220 -600 12310 -600 {lab=vss}
C {lab_pin.sym} 12310 -600 0 1 {name=p312 lab=vss}
T {matched to MT1AN} 12370 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 12200 -400 0 0 {name=MT2BP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 12220 -430 12220 -470 {lab=gn}
C {lab_pin.sym} 12220 -470 0 1 {name=p313 lab=gn}
N 12180 -400 12140 -400 {lab=sel11}
C {lab_pin.sym} 12140 -400 0 0 {name=p314 lab=sel11}
N 12220 -370 12220 -330 {lab=c2b}
C {lab_pin.sym} 12220 -330 0 1 {name=p315 lab=c2b}
N 12220 -400 12310 -400 {lab=vdd}
C {lab_pin.sym} 12310 -400 0 1 {name=p316 lab=vdd}
T {matched to MT1AP} 12370 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13200 -1000 0 0 {name=MD11P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 13220 -1030 13220 -1070 {lab=vdd}
C {lab_pin.sym} 13220 -1070 0 1 {name=p317 lab=vdd}
N 13180 -1000 13140 -1000 {lab=sel11}
C {lab_pin.sym} 13140 -1000 0 0 {name=p318 lab=sel11}
N 13220 -970 13220 -930 {lab=sel11_n}
C {lab_pin.sym} 13220 -930 0 1 {name=p319 lab=sel11_n}
N 13220 -1000 13310 -1000 {lab=vdd}
C {lab_pin.sym} 13310 -1000 0 1 {name=p320 lab=vdd}
T {static inverter, minimum size} 13370 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13200 -800 0 0 {name=MD11N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 13220 -830 13220 -870 {lab=sel11_n}
C {lab_pin.sym} 13220 -870 0 1 {name=p321 lab=sel11_n}
N 13180 -800 13140 -800 {lab=sel11}
C {lab_pin.sym} 13140 -800 0 0 {name=p322 lab=sel11}
N 13220 -770 13220 -730 {lab=vss}
C {lab_pin.sym} 13220 -730 0 1 {name=p323 lab=vss}
N 13220 -800 13310 -800 {lab=vss}
C {lab_pin.sym} 13310 -800 0 1 {name=p324 lab=vss}
T {static inverter, minimum size} 13370 -820 0 0 0.2 0.2 {}
T {The Miller capacitance follows the gain code, so GBW over the noise gain,
the closed-loop pole, stays near its code 01 value. The switches sit in
series on the gp and gn side, whose swing is a few millivolts, so their
resistance only adds a zero above 150 MHz. Transmission gates are used
because gp and gn sit near mid-rail, where one device alone has tens of
kilohms at slow.} 10300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14100 -1000 0 0 {name=MH1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 14120 -1030 14120 -1070 {lab=c1a}
C {lab_pin.sym} 14120 -1070 0 1 {name=p337 lab=c1a}
N 14080 -1000 14040 -1000 {lab=gain_trim1}
C {lab_pin.sym} 14040 -1000 0 0 {name=p338 lab=gain_trim1}
N 14120 -970 14120 -930 {lab=out}
C {lab_pin.sym} 14120 -930 0 1 {name=p339 lab=out}
N 14120 -1000 14210 -1000 {lab=vss}
C {lab_pin.sym} 14210 -1000 0 1 {name=p340 lab=vss}
T {holds an idle segment at the DC of out,
which it has no other path to; minimum size} 14270 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14100 -800 0 0 {name=MH1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 14120 -830 14120 -870 {lab=c1b}
C {lab_pin.sym} 14120 -870 0 1 {name=p341 lab=c1b}
N 14080 -800 14040 -800 {lab=sel11}
C {lab_pin.sym} 14040 -800 0 0 {name=p342 lab=sel11}
N 14120 -770 14120 -730 {lab=out}
C {lab_pin.sym} 14120 -730 0 1 {name=p343 lab=out}
N 14120 -800 14210 -800 {lab=vss}
C {lab_pin.sym} 14210 -800 0 1 {name=p344 lab=vss}
T {matched to MH1A} 14270 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14100 -600 0 0 {name=MH2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 14120 -630 14120 -670 {lab=c2a}
C {lab_pin.sym} 14120 -670 0 1 {name=p345 lab=c2a}
N 14080 -600 14040 -600 {lab=gain_trim1}
C {lab_pin.sym} 14040 -600 0 0 {name=p346 lab=gain_trim1}
N 14120 -570 14120 -530 {lab=out}
C {lab_pin.sym} 14120 -530 0 1 {name=p347 lab=out}
N 14120 -600 14210 -600 {lab=vss}
C {lab_pin.sym} 14210 -600 0 1 {name=p348 lab=vss}
T {matched to MH1A} 14270 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14100 -400 0 0 {name=MH2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 14120 -430 14120 -470 {lab=c2b}
C {lab_pin.sym} 14120 -470 0 1 {name=p349 lab=c2b}
N 14080 -400 14040 -400 {lab=sel11}
C {lab_pin.sym} 14040 -400 0 0 {name=p350 lab=sel11}
N 14120 -370 14120 -330 {lab=out}
C {lab_pin.sym} 14120 -330 0 1 {name=p351 lab=out}
N 14120 -400 14210 -400 {lab=vss}
C {lab_pin.sym} 14210 -400 0 1 {name=p352 lab=vss}
T {matched to MH1A} 14270 -420 0 0 0.2 0.2 {}
T {----- tap select -----} 15000 -1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15100 -1000 0 0 {name=MTAN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 15120 -1030 15120 -1070 {lab=tap}
C {lab_pin.sym} 15120 -1070 0 1 {name=p1009 lab=tap}
N 15080 -1000 15040 -1000 {lab=trim1_n}
C {lab_pin.sym} 15040 -1000 0 0 {name=p1010 lab=trim1_n}
N 15120 -970 15120 -930 {lab=t01}
C {lab_pin.sym} 15120 -930 0 1 {name=p1011 lab=t01}
N 15120 -1000 15210 -1000 {lab=vss}
C {lab_pin.sym} 15210 -1000 0 1 {name=p1012 lab=vss}
T {2 x 5u/0.13u, carries the sink current at low taps} 15270 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15100 -800 0 0 {name=MTAP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 15120 -830 15120 -870 {lab=t01}
C {lab_pin.sym} 15120 -870 0 1 {name=p1013 lab=t01}
N 15080 -800 15040 -800 {lab=gain_trim1}
C {lab_pin.sym} 15040 -800 0 0 {name=p1014 lab=gain_trim1}
N 15120 -770 15120 -730 {lab=tap}
C {lab_pin.sym} 15120 -730 0 1 {name=p1015 lab=tap}
N 15120 -800 15210 -800 {lab=vdd}
C {lab_pin.sym} 15210 -800 0 1 {name=p1016 lab=vdd}
T {8 x 5u/0.13u, carries the source current up to 0.72 V} 15270 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15100 -600 0 0 {name=MTBN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 15120 -630 15120 -670 {lab=tap}
C {lab_pin.sym} 15120 -670 0 1 {name=p1017 lab=tap}
N 15080 -600 15040 -600 {lab=sel10}
C {lab_pin.sym} 15040 -600 0 0 {name=p1018 lab=sel10}
N 15120 -570 15120 -530 {lab=t10}
C {lab_pin.sym} 15120 -530 0 1 {name=p1019 lab=t10}
N 15120 -600 15210 -600 {lab=vss}
C {lab_pin.sym} 15210 -600 0 1 {name=p1020 lab=vss}
T {matched to MTAN} 15270 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15100 -400 0 0 {name=MTBP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 15120 -430 15120 -470 {lab=t10}
C {lab_pin.sym} 15120 -470 0 1 {name=p1021 lab=t10}
N 15080 -400 15040 -400 {lab=sel10_n}
C {lab_pin.sym} 15040 -400 0 0 {name=p1022 lab=sel10_n}
N 15120 -370 15120 -330 {lab=tap}
C {lab_pin.sym} 15120 -330 0 1 {name=p1023 lab=tap}
N 15120 -400 15210 -400 {lab=vdd}
C {lab_pin.sym} 15210 -400 0 1 {name=p1024 lab=vdd}
T {matched to MTAP} 15270 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15100 -200 0 0 {name=MTCN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 15120 -230 15120 -270 {lab=tap}
C {lab_pin.sym} 15120 -270 0 1 {name=p1025 lab=tap}
N 15080 -200 15040 -200 {lab=sel11}
C {lab_pin.sym} 15040 -200 0 0 {name=p1026 lab=sel11}
N 15120 -170 15120 -130 {lab=t11}
C {lab_pin.sym} 15120 -130 0 1 {name=p1027 lab=t11}
N 15120 -200 15210 -200 {lab=vss}
C {lab_pin.sym} 15210 -200 0 1 {name=p1028 lab=vss}
T {matched to MTAN} 15270 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15100 0 0 0 {name=MTCP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 15120 -30 15120 -70 {lab=t11}
C {lab_pin.sym} 15120 -70 0 1 {name=p1029 lab=t11}
N 15080 0 15040 0 {lab=sel11_n}
C {lab_pin.sym} 15040 0 0 0 {name=p1030 lab=sel11_n}
N 15120 30 15120 70 {lab=tap}
C {lab_pin.sym} 15120 70 0 1 {name=p1031 lab=tap}
N 15120 0 15210 0 {lab=vdd}
C {lab_pin.sym} 15210 0 0 1 {name=p1032 lab=vdd}
T {matched to MTAP} 15270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15900 -1000 0 0 {name=MD10P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 15920 -1030 15920 -1070 {lab=vdd}
C {lab_pin.sym} 15920 -1070 0 1 {name=p1033 lab=vdd}
N 15880 -1000 15840 -1000 {lab=sel10}
C {lab_pin.sym} 15840 -1000 0 0 {name=p1034 lab=sel10}
N 15920 -970 15920 -930 {lab=sel10_n}
C {lab_pin.sym} 15920 -930 0 1 {name=p1035 lab=sel10_n}
N 15920 -1000 16010 -1000 {lab=vdd}
C {lab_pin.sym} 16010 -1000 0 1 {name=p1036 lab=vdd}
T {static inverter, minimum size} 16070 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15900 -800 0 0 {name=MD10N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 15920 -830 15920 -870 {lab=sel10_n}
C {lab_pin.sym} 15920 -870 0 1 {name=p1037 lab=sel10_n}
N 15880 -800 15840 -800 {lab=sel10}
C {lab_pin.sym} 15840 -800 0 0 {name=p1038 lab=sel10}
N 15920 -770 15920 -730 {lab=vss}
C {lab_pin.sym} 15920 -730 0 1 {name=p1039 lab=vss}
N 15920 -800 16010 -800 {lab=vss}
C {lab_pin.sym} 16010 -800 0 1 {name=p1040 lab=vss}
T {static inverter, minimum size} 16070 -820 0 0 0.2 0.2 {}
T {The servo current passes one transmission gate, whose drop of a few
millivolts the servo's output absorbs.} 15000 300 0 0 0.2 0.2 {}
