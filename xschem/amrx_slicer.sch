v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
amrx_slicer.sch   preamplifier and hysteresis comparator
============================================================} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 40 -1160 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1120 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1080 0 0 {name=p3 lab=ib}
C {ipin.sym} 40 -1040 0 0 {name=p4 lab=inp}
C {ipin.sym} 40 -1000 0 0 {name=p5 lab=inn}
C {opin.sym} 40 -960 0 0 {name=p6 lab=out}
T {---- bias ----} -60 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {W=4u L=2u  ib diode, nmos unit 10 uA} 180 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {W=4u L=2u  one unit, 10 uA into MB2} 180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MB2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {W=4u L=1u  pmos reference, 2 x 2u/1u} 180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=vcas}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vdd}
T {W=2u L=1u  half of MB2, 5 uA for vcas} 180 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=vcas}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {W=1u L=2u  strong inversion, vcas rides on tail} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=vcasp}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {W=2u L=1u  half of MB2, 5 uA for vcasp} 180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=vcasp}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=vcasp}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=ptail}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=vss}
T {W=1u L=1u  vcasp rides on ptail, leaves 0.11 to 0.18 V on MP1 and MP2} 180 490 0 0 0.2 0.2 {}
T {---- preamplifier ----} 840 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MP1 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l29 lab=pn1}
C {lab_pin.sym} 880 -700 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 920 -670 0 1 {name=l31 lab=ptail}
C {lab_pin.sym} 920 -700 0 1 {name=l32 lab=vss}
T {W=48u L=1u  8 x 6u/1u, 48 um2 for offset, weak inversion} 1080 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=MP2 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l33 lab=pp1}
C {lab_pin.sym} 880 -500 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 920 -470 0 1 {name=l35 lab=ptail}
C {lab_pin.sym} 920 -500 0 1 {name=l36 lab=vss}
T {W=48u L=1u  matched to MP1} 1080 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MP1C l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l37 lab=pn}
C {lab_pin.sym} 880 -300 0 0 {name=l38 lab=vcasp}
C {lab_pin.sym} 920 -270 0 1 {name=l39 lab=pn1}
C {lab_pin.sym} 920 -300 0 1 {name=l40 lab=vss}
T {W=16u L=0.5u  cascode, keeps Miller gain off the input} 1080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MP2C l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l41 lab=pp}
C {lab_pin.sym} 880 -100 0 0 {name=l42 lab=vcasp}
C {lab_pin.sym} 920 -70 0 1 {name=l43 lab=pp1}
C {lab_pin.sym} 920 -100 0 1 {name=l44 lab=vss}
T {W=16u L=0.5u  matched to MP1C} 1080 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MP5 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l45 lab=ptail}
C {lab_pin.sym} 880 100 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 920 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l48 lab=vss}
T {W=10u L=2u  2.5 units, 25 uA, 20 uA of it in the pair} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RP1 w=1e-6 l=158e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 900 330 0 1 {name=l50 lab=pn}
T {W=1u L=158u  42k, gain about 10 and 0.42 V drop at tt} 1080 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=RP2 w=1e-6 l=158e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 530 0 1 {name=l52 lab=pp}
T {W=1u L=158u  matched to RP1} 1080 490 0 0 0.2 0.2 {}
T {---- hysteresis stage ----} 1740 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1820 -670 0 1 {name=l55 lab=a}
C {lab_pin.sym} 1820 -700 0 1 {name=l56 lab=vdd}
T {W=8u L=0.5u  diode load} 1980 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1820 -470 0 1 {name=l59 lab=b}
C {lab_pin.sym} 1820 -500 0 1 {name=l60 lab=vdd}
T {W=8u L=0.5u  matched to M3} 1980 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M6 l=0.5u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1820 -270 0 1 {name=l63 lab=a}
C {lab_pin.sym} 1820 -300 0 1 {name=l64 lab=vdd}
T {W=9.6u L=0.5u  1.2 x M3, trips at +-8.5 mV here, +-0.85 mV at inp} 1980 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M7 l=0.5u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1780 -100 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1820 -70 0 1 {name=l67 lab=b}
C {lab_pin.sym} 1820 -100 0 1 {name=l68 lab=vdd}
T {W=9.6u L=0.5u  matched to M6} 1980 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M1C l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l69 lab=a}
C {lab_pin.sym} 1780 100 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 1820 130 0 1 {name=l71 lab=a1}
C {lab_pin.sym} 1820 100 0 1 {name=l72 lab=vss}
T {W=4u L=0.5u  cascode, holds the pair drains together against DIBL} 1980 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M2C l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l73 lab=b}
C {lab_pin.sym} 1780 300 0 0 {name=l74 lab=vcas}
C {lab_pin.sym} 1820 330 0 1 {name=l75 lab=b1}
C {lab_pin.sym} 1820 300 0 1 {name=l76 lab=vss}
T {W=4u L=0.5u  matched to M1C} 1980 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l77 lab=a1}
C {lab_pin.sym} 1780 500 0 0 {name=l78 lab=pp}
C {lab_pin.sym} 1820 530 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1820 500 0 1 {name=l80 lab=vss}
T {W=8u L=1u  offset divided by the preamplifier gain} 1980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l81 lab=b1}
C {lab_pin.sym} 1780 700 0 0 {name=l82 lab=pn}
C {lab_pin.sym} 1820 730 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1820 700 0 1 {name=l84 lab=vss}
T {W=8u L=1u  matched to M1} 1980 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M5 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 1780 900 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1820 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l88 lab=vss}
T {W=12u L=2u  3 units, 30 uA, 25 uA of it in the pair} 1980 890 0 0 0.2 0.2 {}
T {---- decision and output buffer ----} 2640 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -700 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2680 -700 0 0 {name=l90 lab=a}
C {lab_pin.sym} 2720 -670 0 1 {name=l91 lab=o2}
C {lab_pin.sym} 2720 -700 0 1 {name=l92 lab=vdd}
T {W=4u L=0.5u  half of M3, sources o2 high} 2880 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l94 lab=b}
C {lab_pin.sym} 2720 -470 0 1 {name=l95 lab=m}
C {lab_pin.sym} 2720 -500 0 1 {name=l96 lab=vdd}
T {W=4u L=0.5u  half of M4} 2880 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l97 lab=m}
C {lab_pin.sym} 2680 -300 0 0 {name=l98 lab=m}
C {lab_pin.sym} 2720 -270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2720 -300 0 1 {name=l100 lab=vss}
T {W=2u L=0.5u  mirror diode} 2880 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l101 lab=o2}
C {lab_pin.sym} 2680 -100 0 0 {name=l102 lab=m}
C {lab_pin.sym} 2720 -70 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2720 -100 0 1 {name=l104 lab=vss}
T {W=2u L=0.5u  matched to M10, pulls o2 low} 2880 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2680 100 0 0 {name=l106 lab=o2}
C {lab_pin.sym} 2720 130 0 1 {name=l107 lab=o3}
C {lab_pin.sym} 2720 100 0 1 {name=l108 lab=vdd}
T {W=1u L=0.13u  first inverter} 2880 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l109 lab=o3}
C {lab_pin.sym} 2680 300 0 0 {name=l110 lab=o2}
C {lab_pin.sym} 2720 330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2720 300 0 1 {name=l112 lab=vss}
T {W=0.5u L=0.13u  first inverter} 2880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2680 500 0 0 {name=l114 lab=o3}
C {lab_pin.sym} 2720 530 0 1 {name=l115 lab=out}
C {lab_pin.sym} 2720 500 0 1 {name=l116 lab=vdd}
T {W=2u L=0.13u  drives 50 fF} 2880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l117 lab=out}
C {lab_pin.sym} 2680 700 0 0 {name=l118 lab=o3}
C {lab_pin.sym} 2720 730 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2720 700 0 1 {name=l120 lab=vss}
T {W=1u L=0.13u  drives 50 fF} 2880 690 0 0 0.2 0.2 {}
T {---- wire loads ----} 3540 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 3600 -700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -730 0 1 {name=l121 lab=pn}
C {lab_pin.sym} 3600 -670 0 1 {name=l122 lab=vss}
T {5f  route to M2} 3780 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 -500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -530 0 1 {name=l123 lab=pp}
C {lab_pin.sym} 3600 -470 0 1 {name=l124 lab=vss}
T {5f  route to M1} 3780 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 -300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -330 0 1 {name=l125 lab=out}
C {lab_pin.sym} 3600 -270 0 1 {name=l126 lab=vss}
T {5f  out wire} 3780 -310 0 0 0.2 0.2 {}
