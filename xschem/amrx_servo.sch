v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
amrx_servo.sch   DC servo integrator with class-AB current output
============================================================} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 40 -1160 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -1120 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -1080 0 0 {name=p3 lab=ib}
C {ipin.sym} 40 -1040 0 0 {name=p4 lab=vcm}
C {ipin.sym} 40 -1000 0 0 {name=p5 lab=inp}
C {ipin.sym} 40 -960 0 0 {name=p6 lab=inn}
C {opin.sym} 40 -920 0 0 {name=p7 lab=out}
T {---- bias ----} -60 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MB0 l=4u w=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ibk}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {W=4u L=4u x10  10 units of 1 uA, L=4 for ratio accuracy} 180 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MB0C l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=ib}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=vct}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=ibk}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {W=40u L=0.5u  holds MB0 at 0.1 V like the cascoded tails} 180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB1 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=pbk}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vss}
T {W=4u L=4u x2  2 uA into the pmos bias diode} 180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MB1C l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=pb}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vct}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=pbk}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {W=8u L=0.5u  same Vds as MB0 so pb units are 1 uA} 180 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MB2 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vdd}
T {W=2u L=2u x2  pmos unit 2/2 carries 1 uA} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=vct}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
T {W=2u L=2u  1 uA for the tail cascode bias} 180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=vct}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=vct}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=vk}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=vss}
T {W=4u L=0.5u  replica of the 6 uA cascode density} 180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R7 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l29 lab=vk}
C {lab_pin.sym} 0 730 0 1 {name=l30 lab=vss}
T {W=0.5u L=192u  100k x 1 uA = 0.1 V across the tails} 180 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=cmr}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vdd}
T {W=2u L=2u  1 uA for the common-mode reference} 180 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MB4 l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l35 lab=cmr}
C {lab_pin.sym} -20 1100 0 0 {name=l36 lab=cmr}
C {lab_pin.sym} 20 1130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l38 lab=vss}
T {W=1u L=6u  long diode puts cmr near 0.4 V and tracks Vth} 180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MB5 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 20 1330 0 1 {name=l41 lab=nl}
C {lab_pin.sym} 20 1300 0 1 {name=l42 lab=vdd}
T {W=0.5u L=16u  39 nA at tt, the share of the load bias that follows ib} 180 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MB5R l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l44 lab=rp}
C {lab_pin.sym} 20 1530 0 1 {name=l45 lab=nl}
C {lab_pin.sym} 20 1500 0 1 {name=l46 lab=vdd}
T {W=0.5u L=10u  53 nA from rp, with MB5 holds gm_in/C flat over corners} 180 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MB6 l=60u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l47 lab=nl}
C {lab_pin.sym} -20 1700 0 0 {name=l48 lab=nl}
C {lab_pin.sym} 20 1730 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l50 lab=vss}
T {W=6u L=60u  same geometry as the loads M4, M5} 180 1690 0 0 0.2 0.2 {}
T {---- input integrator ----} 840 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 880 -700 0 0 {name=l52 lab=inp}
C {lab_pin.sym} 920 -670 0 1 {name=l53 lab=a1}
C {lab_pin.sym} 920 -700 0 1 {name=l54 lab=s1}
T {W=20u L=4u  80 um2 for 0.35 mV pair mismatch, weak inversion} 1080 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 880 -500 0 0 {name=l56 lab=inn}
C {lab_pin.sym} 920 -470 0 1 {name=l57 lab=a2}
C {lab_pin.sym} 920 -500 0 1 {name=l58 lab=s2}
T {W=20u L=4u  matched to M1} 1080 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R1 w=0.5e-6 l=660e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 1 {name=l59 lab=s2}
C {lab_pin.sym} 900 -270 0 1 {name=l60 lab=s1}
T {W=0.5u L=660u  source to source, sets gm_in with M1 and M2} 1080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M3B l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l62 lab=pt}
C {lab_pin.sym} 920 -70 0 1 {name=ltail1 lab=s2}
C {lab_pin.sym} 920 -100 0 1 {name=ltail2 lab=vdd}
T {W=1u L=8u  matched to M3, 8 um2 keeps the tail mismatch offset near 0.3 mV} 1080 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l64 lab=pt}
C {lab_pin.sym} 920 130 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 920 100 0 1 {name=l66 lab=vdd}
T {W=1u L=8u  half tail, one a side, so Newton finds the point at slow} 1080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M4 l=60u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l67 lab=a1}
C {lab_pin.sym} 880 300 0 0 {name=l68 lab=nl}
C {lab_pin.sym} 920 330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l70 lab=vss}
T {W=6u L=60u  360 um2 load keeps current offset below 0.3 mV} 1080 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M5 l=60u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l71 lab=a2}
C {lab_pin.sym} 880 500 0 0 {name=l72 lab=nl}
C {lab_pin.sym} 920 530 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l74 lab=vss}
T {W=6u L=60u  matched to M4} 1080 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=C1 model=cap_cmim w=49e-6 l=49e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 900 730 0 1 {name=l76 lab=a1}
T {49u x 49u x4  14.4 pF floating, sets the 100 kHz corner with the 0.1 uA loads} 1080 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l77 lab=a1}
C {lab_pin.sym} 900 930 0 1 {name=l78 lab=vss}
T {36u x 36u  2 pF common-mode compensation} 1080 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 1 {name=l79 lab=a2}
C {lab_pin.sym} 900 1130 0 1 {name=l80 lab=vss}
T {36u x 36u  2 pF common-mode compensation} 1080 1090 0 0 0.2 0.2 {}
T {---- common-mode loop ----} 1740 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1780 -700 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1820 -670 0 1 {name=l83 lab=cs1}
C {lab_pin.sym} 1820 -700 0 1 {name=l84 lab=vdd}
T {W=2u L=2u  1 uA sense tail} 1980 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l85 lab=cs1}
C {lab_pin.sym} 1780 -500 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 1820 -470 0 1 {name=l87 lab=ca}
C {lab_pin.sym} 1820 -500 0 1 {name=l88 lab=vdd}
T {W=2u L=1u  senses a1 against cmr} 1980 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l89 lab=cs1}
C {lab_pin.sym} 1780 -300 0 0 {name=l90 lab=cmr}
C {lab_pin.sym} 1820 -270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l92 lab=vdd}
T {W=2u L=1u  reference side of the a1 sense pair} 1980 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1780 -100 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1820 -70 0 1 {name=l95 lab=cs2}
C {lab_pin.sym} 1820 -100 0 1 {name=l96 lab=vdd}
T {W=2u L=2u  1 uA sense tail} 1980 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l97 lab=cs2}
C {lab_pin.sym} 1780 100 0 0 {name=l98 lab=a2}
C {lab_pin.sym} 1820 130 0 1 {name=l99 lab=ca}
C {lab_pin.sym} 1820 100 0 1 {name=l100 lab=vdd}
T {W=2u L=1u  senses a2 against cmr} 1980 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l101 lab=cs2}
C {lab_pin.sym} 1780 300 0 0 {name=l102 lab=cmr}
C {lab_pin.sym} 1820 330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l104 lab=vdd}
T {W=2u L=1u  reference side of the a2 sense pair} 1980 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l105 lab=ca}
C {lab_pin.sym} 1780 500 0 0 {name=l106 lab=ca}
C {lab_pin.sym} 1820 530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l108 lab=vss}
T {W=1u L=2u  collects the sensed current} 1980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l109 lab=pt}
C {lab_pin.sym} 1780 700 0 0 {name=l110 lab=ca}
C {lab_pin.sym} 1820 730 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l112 lab=vss}
T {W=1u L=2u  1:1 copy into the tail diode} 1980 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M14 l=2u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l114 lab=pt}
C {lab_pin.sym} 1820 930 0 1 {name=l115 lab=pt}
C {lab_pin.sym} 1820 900 0 1 {name=l116 lab=vdd}
T {W=0.5u L=2u x4  4:1 down to the tail M3} 1980 890 0 0 0.2 0.2 {}
T {---- tail reference ----} 2640 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -700 0 0 {name=MR0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2680 -700 0 0 {name=l118 lab=pb}
C {lab_pin.sym} 2720 -670 0 1 {name=l119 lab=rd}
C {lab_pin.sym} 2720 -700 0 1 {name=l120 lab=vdd}
T {W=2u L=2u  1 uA into the Vgs device} 2880 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=MR1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l121 lab=rd}
C {lab_pin.sym} 2680 -500 0 0 {name=l122 lab=rg}
C {lab_pin.sym} 2720 -470 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2720 -500 0 1 {name=l124 lab=vss}
T {W=4u L=4u  Vgs/RR spreads 3.0 to 3.6 uA over corners, ib spreads 2x} 2880 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=MR2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l125 lab=rp}
C {lab_pin.sym} 2680 -300 0 0 {name=l126 lab=rd}
C {lab_pin.sym} 2720 -270 0 1 {name=l127 lab=rg}
C {lab_pin.sym} 2720 -300 0 1 {name=l128 lab=vss}
T {W=4u L=1u  follower closes the Vgs/R loop} 2880 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -100 0 0 {name=RR w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -130 0 1 {name=l129 lab=rg}
C {lab_pin.sym} 2700 -70 0 1 {name=l130 lab=vss}
T {W=0.5u L=150u  78k, 3.3 uA at tt, 3.0 to 3.6 uA over corners} 2880 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 100 0 0 {name=CR model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 70 0 1 {name=l131 lab=rd}
C {lab_pin.sym} 2700 130 0 1 {name=l132 lab=vss}
T {18u x 18u  0.5 pF dominant pole, loop phase margin 89 deg} 2880 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MR3 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2680 300 0 0 {name=l134 lab=rp}
C {lab_pin.sym} 2720 330 0 1 {name=l135 lab=rp}
C {lab_pin.sym} 2720 300 0 1 {name=l136 lab=vdd}
T {W=16u L=4u  takes the Vgs/R current, L=4 like M19} 2880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=MR4 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2680 500 0 0 {name=l138 lab=rp}
C {lab_pin.sym} 2720 530 0 1 {name=l139 lab=it}
C {lab_pin.sym} 2720 500 0 1 {name=l140 lab=vdd}
T {W=16u L=4u  copies it into the tail diode} 2880 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MT0C l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l141 lab=it}
C {lab_pin.sym} 2680 700 0 0 {name=l142 lab=vct}
C {lab_pin.sym} 2720 730 0 1 {name=l143 lab=itk}
C {lab_pin.sym} 2720 700 0 1 {name=l144 lab=vss}
T {W=12u L=0.5u  half of M17C for half the current, same Vds as the tails} 2880 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MT0 l=4u w=4.25u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 1 {name=l145 lab=itk}
C {lab_pin.sym} 2680 900 0 0 {name=l146 lab=it}
C {lab_pin.sym} 2720 930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2720 900 0 1 {name=l148 lab=vss}
T {W=4.25u L=4u x3  3 units of M17, tails run at twice the reference} 2880 890 0 0 0.2 0.2 {}
T {---- voltage to current ----} 3540 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -700 0 0 {name=M15 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -730 0 1 {name=l149 lab=qa}
C {lab_pin.sym} 3580 -700 0 0 {name=l150 lab=a2}
C {lab_pin.sym} 3620 -670 0 1 {name=l151 lab=sa}
C {lab_pin.sym} 3620 -700 0 1 {name=l152 lab=vss}
T {W=80u L=0.5u  wide for low Vgs, keeps the tails in saturation} 3780 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -500 0 0 {name=M16 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 3580 -500 0 0 {name=l154 lab=a1}
C {lab_pin.sym} 3620 -470 0 1 {name=l155 lab=sb}
C {lab_pin.sym} 3620 -500 0 1 {name=l156 lab=vss}
T {W=80u L=0.5u  matched to M15} 3780 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -300 0 0 {name=R3 w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -330 0 1 {name=l157 lab=sa}
C {lab_pin.sym} 3600 -270 0 1 {name=l158 lab=sb}
T {W=0.5u L=45u  23k degeneration, gm_VI about 55 uS} 3780 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=M17 l=4u w=4.25u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l159 lab=ta}
C {lab_pin.sym} 3580 -100 0 0 {name=l160 lab=it}
C {lab_pin.sym} 3620 -70 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3620 -100 0 1 {name=l162 lab=vss}
T {W=4.25u L=4u x6  6.3 to 7.0 uA tail from it, not ib, limit 108 to 137 uA} 3780 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=M18 l=4u w=4.25u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l163 lab=tb}
C {lab_pin.sym} 3580 100 0 0 {name=l164 lab=it}
C {lab_pin.sym} 3620 130 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3620 100 0 1 {name=l166 lab=vss}
T {W=4.25u L=4u x6  matched to M17} 3780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=M17C l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l167 lab=sa}
C {lab_pin.sym} 3580 300 0 0 {name=l168 lab=vct}
C {lab_pin.sym} 3620 330 0 1 {name=l169 lab=ta}
C {lab_pin.sym} 3620 300 0 1 {name=l170 lab=vss}
T {W=24u L=0.5u  cascode holds the tail Vds at 0.1 V} 3780 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=M18C l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=l171 lab=sb}
C {lab_pin.sym} 3580 500 0 0 {name=l172 lab=vct}
C {lab_pin.sym} 3620 530 0 1 {name=l173 lab=tb}
C {lab_pin.sym} 3620 500 0 1 {name=l174 lab=vss}
T {W=24u L=0.5u  cascode holds the tail Vds at 0.1 V} 3780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 700 0 0 {name=M19 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 3580 700 0 0 {name=l176 lab=qa}
C {lab_pin.sym} 3620 730 0 1 {name=l177 lab=qa}
C {lab_pin.sym} 3620 700 0 1 {name=l178 lab=vdd}
T {W=16u L=4u  L=4 keeps the copy ratio within 2 %} 3780 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 900 0 0 {name=M20 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3580 900 0 0 {name=l180 lab=qb}
C {lab_pin.sym} 3620 930 0 1 {name=l181 lab=qb}
C {lab_pin.sym} 3620 900 0 1 {name=l182 lab=vdd}
T {W=16u L=4u  L=4 keeps the copy ratio within 2 %} 3780 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1100 0 0 {name=M21 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3580 1100 0 0 {name=l184 lab=qa}
C {lab_pin.sym} 3620 1130 0 1 {name=l185 lab=na}
C {lab_pin.sym} 3620 1100 0 1 {name=l186 lab=vdd}
T {W=16u L=4u  copies I_A} 3780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=M22 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 1 {name=l187 lab=na}
C {lab_pin.sym} 3580 1300 0 0 {name=l188 lab=na}
C {lab_pin.sym} 3620 1330 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 3620 1300 0 1 {name=l190 lab=vss}
T {W=8u L=4u  folds I_A} 3780 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=M23 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=l191 lab=x}
C {lab_pin.sym} 3580 1500 0 0 {name=l192 lab=na}
C {lab_pin.sym} 3620 1530 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 3620 1500 0 1 {name=l194 lab=vss}
T {W=8u L=4u  sinks I_A from x} 3780 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1700 0 0 {name=M24 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1670 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 3580 1700 0 0 {name=l196 lab=qb}
C {lab_pin.sym} 3620 1730 0 1 {name=l197 lab=x}
C {lab_pin.sym} 3620 1700 0 1 {name=l198 lab=vdd}
T {W=16u L=4u  sources I_B into x} 3780 1690 0 0 0.2 0.2 {}
T {---- class-AB splitter ----} 4440 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -700 0 0 {name=M25 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -730 0 1 {name=l199 lab=dn}
C {lab_pin.sym} 4480 -700 0 0 {name=l200 lab=gn}
C {lab_pin.sym} 4520 -670 0 1 {name=l201 lab=x}
C {lab_pin.sym} 4520 -700 0 1 {name=l202 lab=vss}
T {W=16u L=0.5u  2x M28, 2 uA quiescent} 4680 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -500 0 0 {name=M26 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 1 {name=l203 lab=x}
C {lab_pin.sym} 4480 -500 0 0 {name=l204 lab=gp}
C {lab_pin.sym} 4520 -470 0 1 {name=l205 lab=dp}
C {lab_pin.sym} 4520 -500 0 1 {name=l206 lab=x}
T {W=32u L=0.5u  2x M29, fingers of 8 um keep the pmos model in range} 4680 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -330 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 4480 -300 0 0 {name=l208 lab=pb}
C {lab_pin.sym} 4520 -270 0 1 {name=l209 lab=gn}
C {lab_pin.sym} 4520 -300 0 1 {name=l210 lab=vdd}
T {W=2u L=2u  1 uA into the translinear replica} 4680 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -100 0 0 {name=M28 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -130 0 1 {name=l211 lab=gn}
C {lab_pin.sym} 4480 -100 0 0 {name=l212 lab=gn}
C {lab_pin.sym} 4520 -70 0 1 {name=l213 lab=xr}
C {lab_pin.sym} 4520 -100 0 1 {name=l214 lab=vss}
T {W=8u L=0.5u  replica of M25} 4680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 100 0 0 {name=M29 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l215 lab=xr}
C {lab_pin.sym} 4480 100 0 0 {name=l216 lab=gp}
C {lab_pin.sym} 4520 130 0 1 {name=l217 lab=gp}
C {lab_pin.sym} 4520 100 0 1 {name=l218 lab=xr}
T {W=16u L=0.5u  replica of M26} 4680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 300 0 0 {name=M30 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l219 lab=gp}
C {lab_pin.sym} 4480 300 0 0 {name=l220 lab=ib}
C {lab_pin.sym} 4520 330 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 4520 300 0 1 {name=l222 lab=vss}
T {W=4u L=4u  1 uA out of the replica} 4680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 500 0 0 {name=R5 w=0.5e-6 l=423e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 470 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 4500 530 0 1 {name=l224 lab=xr}
T {W=0.5u L=423u  220k, puts xr at 0.45 vdd} 4680 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 700 0 0 {name=R6 w=0.5e-6 l=346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 670 0 1 {name=l225 lab=xr}
C {lab_pin.sym} 4500 730 0 1 {name=l226 lab=vss}
T {W=0.5u L=346u  180k, absorbs the replica current mismatch} 4680 690 0 0 0.2 0.2 {}
T {---- output mirrors ----} 5340 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -700 0 0 {name=M31 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -730 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 5380 -700 0 0 {name=l228 lab=dn}
C {lab_pin.sym} 5420 -670 0 1 {name=l229 lab=dn}
C {lab_pin.sym} 5420 -700 0 1 {name=l230 lab=vdd}
T {W=40u L=0.5u  wide diode keeps dn high for M25 headroom} 5580 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -500 0 0 {name=M32 l=0.5u w=40u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -530 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 5380 -500 0 0 {name=l232 lab=dn}
C {lab_pin.sym} 5420 -470 0 1 {name=l233 lab=ho}
C {lab_pin.sym} 5420 -500 0 1 {name=l234 lab=vdd}
T {W=40u L=0.5u x10  10x mirror, 20 uA quiescent} 5580 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -300 0 0 {name=M33 l=0.3u w=40u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -330 0 1 {name=l235 lab=ho}
C {lab_pin.sym} 5380 -300 0 0 {name=l236 lab=vcpo}
C {lab_pin.sym} 5420 -270 0 1 {name=l237 lab=out}
C {lab_pin.sym} 5420 -300 0 1 {name=l238 lab=vdd}
T {W=40u L=0.3u x10  cascode, output conductance below 3 uS} 5580 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -100 0 0 {name=M40 l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -130 0 1 {name=l239 lab=pk}
C {lab_pin.sym} 5380 -100 0 0 {name=l240 lab=vcpo}
C {lab_pin.sym} 5420 -70 0 1 {name=l241 lab=vcpo}
C {lab_pin.sym} 5420 -100 0 1 {name=l242 lab=vdd}
T {W=20u L=0.3u  replica of M33 density} 5580 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 100 0 0 {name=M40B l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 70 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 5380 100 0 0 {name=l244 lab=pk}
C {lab_pin.sym} 5420 130 0 1 {name=l245 lab=pk}
C {lab_pin.sym} 5420 100 0 1 {name=l246 lab=vdd}
T {W=20u L=0.5u  replica of M32 density} 5580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 300 0 0 {name=M39 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 270 0 1 {name=l247 lab=vcpo}
C {lab_pin.sym} 5380 300 0 0 {name=l248 lab=ib}
C {lab_pin.sym} 5420 330 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 5420 300 0 1 {name=l250 lab=vss}
T {W=4u L=4u  1 uA through the replica} 5580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 500 0 0 {name=M34 l=2u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 470 0 1 {name=l251 lab=dp}
C {lab_pin.sym} 5380 500 0 0 {name=l252 lab=dp}
C {lab_pin.sym} 5420 530 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 5420 500 0 1 {name=l254 lab=vss}
T {W=120u L=2u  L=2 cuts DIBL, ratio stays near 10} 5580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 700 0 0 {name=M35 l=2u w=126u ng=13 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 670 0 1 {name=l255 lab=lo}
C {lab_pin.sym} 5380 700 0 0 {name=l256 lab=dp}
C {lab_pin.sym} 5420 730 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 5420 700 0 1 {name=l258 lab=vss}
T {W=126u L=2u x10  5 % above 10x so the sink limit clears 100 uA} 5580 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 900 0 0 {name=M36 l=0.3u w=40u ng=4 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 870 0 1 {name=l259 lab=out}
C {lab_pin.sym} 5380 900 0 0 {name=l260 lab=vcno}
C {lab_pin.sym} 5420 930 0 1 {name=l261 lab=lo}
C {lab_pin.sym} 5420 900 0 1 {name=l262 lab=vss}
T {W=40u L=0.3u x10  cascode, wide so 0.15 V still sinks 100 uA} 5580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1100 0 0 {name=M37 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1070 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 5380 1100 0 0 {name=l264 lab=pb}
C {lab_pin.sym} 5420 1130 0 1 {name=l265 lab=vcno}
C {lab_pin.sym} 5420 1100 0 1 {name=l266 lab=vdd}
T {W=2u L=2u  1 uA for the cascode bias} 5580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1300 0 0 {name=M38 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1270 0 1 {name=l267 lab=vcno}
C {lab_pin.sym} 5380 1300 0 0 {name=l268 lab=vcno}
C {lab_pin.sym} 5420 1330 0 1 {name=l269 lab=nk}
C {lab_pin.sym} 5420 1300 0 1 {name=l270 lab=vss}
T {W=4u L=0.3u  replica of M36 at the limit density} 5580 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 1500 0 0 {name=R8 w=0.5e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 1470 0 1 {name=l271 lab=nk}
C {lab_pin.sym} 5400 1530 0 1 {name=l272 lab=vss}
T {W=0.5u L=154u  80k x 1 uA leaves 80 mV for M35 at the limit} 5580 1490 0 0 0.2 0.2 {}
T {---- boost threshold ----} 6240 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -700 0 0 {name=M41 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -730 0 1 {name=l273 lab=q1}
C {lab_pin.sym} 6280 -700 0 0 {name=l274 lab=inp}
C {lab_pin.sym} 6320 -670 0 1 {name=l275 lab=t1}
C {lab_pin.sym} 6320 -700 0 1 {name=l276 lab=vss}
T {W=4u L=1u  boost pair} 6480 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -500 0 0 {name=M42 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -530 0 1 {name=l277 lab=q2}
C {lab_pin.sym} 6280 -500 0 0 {name=l278 lab=inn}
C {lab_pin.sym} 6320 -470 0 1 {name=l279 lab=t2}
C {lab_pin.sym} 6320 -500 0 1 {name=l280 lab=vss}
T {W=4u L=1u  matched to M41} 6480 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6300 -300 0 0 {name=R4 w=0.5e-6 l=290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6300 -330 0 1 {name=l281 lab=t1}
C {lab_pin.sym} 6300 -270 0 1 {name=l282 lab=t2}
T {W=0.5u L=290u  151k sets the 150 mV dead zone with 1 uA} 6480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -100 0 0 {name=M43 l=4u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -130 0 1 {name=l283 lab=t1}
C {lab_pin.sym} 6280 -100 0 0 {name=l284 lab=ib}
C {lab_pin.sym} 6320 -70 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 6320 -100 0 1 {name=l286 lab=vss}
T {W=4u L=4u x3  3 uA tail} 6480 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 100 0 0 {name=M44 l=4u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 70 0 1 {name=l287 lab=t2}
C {lab_pin.sym} 6280 100 0 0 {name=l288 lab=ib}
C {lab_pin.sym} 6320 130 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 6320 100 0 1 {name=l290 lab=vss}
T {W=4u L=4u x3  3 uA tail} 6480 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 300 0 0 {name=M45 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 270 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 6280 300 0 0 {name=l292 lab=pb}
C {lab_pin.sym} 6320 330 0 1 {name=l293 lab=q1}
C {lab_pin.sym} 6320 300 0 1 {name=l294 lab=vdd}
T {W=2u L=2u x4  4 uA subtracted, hard dead zone} 6480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 500 0 0 {name=M46 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 470 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 6280 500 0 0 {name=l296 lab=pb}
C {lab_pin.sym} 6320 530 0 1 {name=l297 lab=q2}
C {lab_pin.sym} 6320 500 0 1 {name=l298 lab=vdd}
T {W=2u L=2u x4  4 uA subtracted, hard dead zone} 6480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 700 0 0 {name=M47 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 670 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 6280 700 0 0 {name=l300 lab=q1}
C {lab_pin.sym} 6320 730 0 1 {name=l301 lab=q1}
C {lab_pin.sym} 6320 700 0 1 {name=l302 lab=vdd}
T {W=2u L=1u  takes only the excess over 4 uA} 6480 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 900 0 0 {name=M48 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 870 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 6280 900 0 0 {name=l304 lab=q2}
C {lab_pin.sym} 6320 930 0 1 {name=l305 lab=q2}
C {lab_pin.sym} 6320 900 0 1 {name=l306 lab=vdd}
T {W=2u L=1u  takes only the excess over 4 uA} 6480 890 0 0 0.2 0.2 {}
T {---- boost paths ----} 7140 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -700 0 0 {name=MP1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -730 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 7180 -700 0 0 {name=l308 lab=q1}
C {lab_pin.sym} 7220 -670 0 1 {name=l309 lab=hp1}
C {lab_pin.sym} 7220 -700 0 1 {name=l310 lab=vdd}
T {W=2u L=1u x2  2x excess, up to 4 uA push} 7380 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -500 0 0 {name=MSP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -530 0 1 {name=l311 lab=hp1}
C {lab_pin.sym} 7180 -500 0 0 {name=l312 lab=gn1}
C {lab_pin.sym} 7220 -470 0 1 {name=l313 lab=a2}
C {lab_pin.sym} 7220 -500 0 1 {name=l314 lab=vdd}
T {W=4u L=0.5u  switch, gate at vdd when idle} 7380 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -300 0 0 {name=MKP1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -330 0 1 {name=l315 lab=hp1}
C {lab_pin.sym} 7180 -300 0 0 {name=l316 lab=ib}
C {lab_pin.sym} 7220 -270 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 7220 -300 0 1 {name=l318 lab=vss}
T {W=0.5u L=4u  keeper pulls hp below the switch gate} 7380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -100 0 0 {name=MQ1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -130 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 7180 -100 0 0 {name=l320 lab=q1}
C {lab_pin.sym} 7220 -70 0 1 {name=l321 lab=b1}
C {lab_pin.sym} 7220 -100 0 1 {name=l322 lab=vdd}
T {W=2u L=1u  copy of the excess} 7380 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 100 0 0 {name=MD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 70 0 1 {name=l323 lab=b1}
C {lab_pin.sym} 7180 100 0 0 {name=l324 lab=b1}
C {lab_pin.sym} 7220 130 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 7220 100 0 1 {name=l326 lab=vss}
T {W=2u L=1u  folds the excess} 7380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 300 0 0 {name=MN1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 270 0 1 {name=l327 lab=hn1}
C {lab_pin.sym} 7180 300 0 0 {name=l328 lab=b1}
C {lab_pin.sym} 7220 330 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 7220 300 0 1 {name=l330 lab=vss}
T {W=2u L=1u x2  2x excess, up to 4 uA pull} 7380 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 500 0 0 {name=MSN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 470 0 1 {name=l331 lab=a1}
C {lab_pin.sym} 7180 500 0 0 {name=l332 lab=gp1}
C {lab_pin.sym} 7220 530 0 1 {name=l333 lab=hn1}
C {lab_pin.sym} 7220 500 0 1 {name=l334 lab=vss}
T {W=4u L=0.5u  switch, gate at 0 when idle} 7380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 700 0 0 {name=MKN1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 670 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 7180 700 0 0 {name=l336 lab=pb}
C {lab_pin.sym} 7220 730 0 1 {name=l337 lab=hn1}
C {lab_pin.sym} 7220 700 0 1 {name=l338 lab=vdd}
T {W=0.5u L=4u  keeper lifts hn above the switch gate} 7380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 900 0 0 {name=MCN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 870 0 1 {name=l339 lab=gn1}
C {lab_pin.sym} 7180 900 0 0 {name=l340 lab=b1}
C {lab_pin.sym} 7220 930 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 7220 900 0 1 {name=l342 lab=vss}
T {W=2u L=1u  comparator, closes the push switch} 7380 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1100 0 0 {name=MBN1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1070 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 7180 1100 0 0 {name=l344 lab=pb}
C {lab_pin.sym} 7220 1130 0 1 {name=l345 lab=gn1}
C {lab_pin.sym} 7220 1100 0 1 {name=l346 lab=vdd}
T {W=0.5u L=4u  60 nA comparator load} 7380 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1300 0 0 {name=MCP1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1270 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 7180 1300 0 0 {name=l348 lab=q1}
C {lab_pin.sym} 7220 1330 0 1 {name=l349 lab=gp1}
C {lab_pin.sym} 7220 1300 0 1 {name=l350 lab=vdd}
T {W=2u L=1u  comparator, closes the pull switch} 7380 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1500 0 0 {name=MBP1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1470 0 1 {name=l351 lab=gp1}
C {lab_pin.sym} 7180 1500 0 0 {name=l352 lab=ib}
C {lab_pin.sym} 7220 1530 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 7220 1500 0 1 {name=l354 lab=vss}
T {W=0.5u L=4u  125 nA comparator load} 7380 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1700 0 0 {name=MP2 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1670 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 7180 1700 0 0 {name=l356 lab=q2}
C {lab_pin.sym} 7220 1730 0 1 {name=l357 lab=hp2}
C {lab_pin.sym} 7220 1700 0 1 {name=l358 lab=vdd}
T {W=2u L=1u x2  2x excess, up to 4 uA push} 7380 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1900 0 0 {name=MSP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1870 0 1 {name=l359 lab=hp2}
C {lab_pin.sym} 7180 1900 0 0 {name=l360 lab=gn2}
C {lab_pin.sym} 7220 1930 0 1 {name=l361 lab=a1}
C {lab_pin.sym} 7220 1900 0 1 {name=l362 lab=vdd}
T {W=4u L=0.5u  switch, gate at vdd when idle} 7380 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 -700 0 0 {name=MKP2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -730 0 1 {name=l363 lab=hp2}
C {lab_pin.sym} 8080 -700 0 0 {name=l364 lab=ib}
C {lab_pin.sym} 8120 -670 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 8120 -700 0 1 {name=l366 lab=vss}
T {W=0.5u L=4u  keeper pulls hp below the switch gate} 8280 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 -500 0 0 {name=MQ2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 -530 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 8080 -500 0 0 {name=l368 lab=q2}
C {lab_pin.sym} 8120 -470 0 1 {name=l369 lab=b2}
C {lab_pin.sym} 8120 -500 0 1 {name=l370 lab=vdd}
T {W=2u L=1u  copy of the excess} 8280 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 -300 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -330 0 1 {name=l371 lab=b2}
C {lab_pin.sym} 8080 -300 0 0 {name=l372 lab=b2}
C {lab_pin.sym} 8120 -270 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 8120 -300 0 1 {name=l374 lab=vss}
T {W=2u L=1u  folds the excess} 8280 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 -100 0 0 {name=MN2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -130 0 1 {name=l375 lab=hn2}
C {lab_pin.sym} 8080 -100 0 0 {name=l376 lab=b2}
C {lab_pin.sym} 8120 -70 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 8120 -100 0 1 {name=l378 lab=vss}
T {W=2u L=1u x2  2x excess, up to 4 uA pull} 8280 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 100 0 0 {name=MSN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 70 0 1 {name=l379 lab=a2}
C {lab_pin.sym} 8080 100 0 0 {name=l380 lab=gp2}
C {lab_pin.sym} 8120 130 0 1 {name=l381 lab=hn2}
C {lab_pin.sym} 8120 100 0 1 {name=l382 lab=vss}
T {W=4u L=0.5u  switch, gate at 0 when idle} 8280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 300 0 0 {name=MKN2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 270 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 8080 300 0 0 {name=l384 lab=pb}
C {lab_pin.sym} 8120 330 0 1 {name=l385 lab=hn2}
C {lab_pin.sym} 8120 300 0 1 {name=l386 lab=vdd}
T {W=0.5u L=4u  keeper lifts hn above the switch gate} 8280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 500 0 0 {name=MCN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 470 0 1 {name=l387 lab=gn2}
C {lab_pin.sym} 8080 500 0 0 {name=l388 lab=b2}
C {lab_pin.sym} 8120 530 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 8120 500 0 1 {name=l390 lab=vss}
T {W=2u L=1u  comparator, closes the push switch} 8280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 700 0 0 {name=MBN2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 670 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 8080 700 0 0 {name=l392 lab=pb}
C {lab_pin.sym} 8120 730 0 1 {name=l393 lab=gn2}
C {lab_pin.sym} 8120 700 0 1 {name=l394 lab=vdd}
T {W=0.5u L=4u  60 nA comparator load} 8280 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 900 0 0 {name=MCP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 870 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 8080 900 0 0 {name=l396 lab=q2}
C {lab_pin.sym} 8120 930 0 1 {name=l397 lab=gp2}
C {lab_pin.sym} 8120 900 0 1 {name=l398 lab=vdd}
T {W=2u L=1u  comparator, closes the pull switch} 8280 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 1100 0 0 {name=MBP2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 1070 0 1 {name=l399 lab=gp2}
C {lab_pin.sym} 8080 1100 0 0 {name=l400 lab=ib}
C {lab_pin.sym} 8120 1130 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 8120 1100 0 1 {name=l402 lab=vss}
T {W=0.5u L=4u  125 nA comparator load} 8280 1090 0 0 0.2 0.2 {}
T {---- anti-windup ----} 8940 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 -700 0 0 {name=MSA1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -730 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 8980 -700 0 0 {name=l404 lab=qb}
C {lab_pin.sym} 9020 -670 0 1 {name=l405 lab=sat1}
C {lab_pin.sym} 9020 -700 0 1 {name=l406 lab=vdd}
T {W=8u L=4u  copies half of the V-I side that starves at full swing} 9180 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 -500 0 0 {name=MSB1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -530 0 1 {name=l407 lab=sat1}
C {lab_pin.sym} 8980 -500 0 0 {name=l408 lab=ib}
C {lab_pin.sym} 9020 -470 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 9020 -500 0 1 {name=l410 lab=vss}
T {W=1u L=8u  trips when that side falls below 0.25 uA} 9180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 -300 0 0 {name=MAP1 l=2u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -330 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 8980 -300 0 0 {name=l412 lab=pb}
C {lab_pin.sym} 9020 -270 0 1 {name=l413 lab=hw1}
C {lab_pin.sym} 9020 -300 0 1 {name=l414 lab=vdd}
T {W=2u L=2u x6  6 uA, stronger than the boost} 9180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 -100 0 0 {name=MAW1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -130 0 1 {name=l415 lab=hw1}
C {lab_pin.sym} 8980 -100 0 0 {name=l416 lab=sat1}
C {lab_pin.sym} 9020 -70 0 1 {name=l417 lab=a1}
C {lab_pin.sym} 9020 -100 0 1 {name=l418 lab=vdd}
T {W=2u L=0.5u  pushes the low node back} 9180 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 100 0 0 {name=MAV1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 70 0 1 {name=l419 lab=a2}
C {lab_pin.sym} 8980 100 0 0 {name=l420 lab=sat1}
C {lab_pin.sym} 9020 130 0 1 {name=l421 lab=hv1}
C {lab_pin.sym} 9020 100 0 1 {name=l422 lab=vdd}
T {W=4u L=0.5u  pulls the high node back, off with gate at vdd} 9180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 300 0 0 {name=MAN1 l=4u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 270 0 1 {name=l423 lab=hv1}
C {lab_pin.sym} 8980 300 0 0 {name=l424 lab=ib}
C {lab_pin.sym} 9020 330 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 9020 300 0 1 {name=l426 lab=vss}
T {W=4u L=4u x6  6 uA, stronger than the boost} 9180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 500 0 0 {name=MSA2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 470 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 8980 500 0 0 {name=l428 lab=qa}
C {lab_pin.sym} 9020 530 0 1 {name=l429 lab=sat2}
C {lab_pin.sym} 9020 500 0 1 {name=l430 lab=vdd}
T {W=8u L=4u  copies half of the V-I side that starves at full swing} 9180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 700 0 0 {name=MSB2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 670 0 1 {name=l431 lab=sat2}
C {lab_pin.sym} 8980 700 0 0 {name=l432 lab=ib}
C {lab_pin.sym} 9020 730 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 9020 700 0 1 {name=l434 lab=vss}
T {W=1u L=8u  trips when that side falls below 0.25 uA} 9180 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 900 0 0 {name=MAP2 l=2u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 870 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 8980 900 0 0 {name=l436 lab=pb}
C {lab_pin.sym} 9020 930 0 1 {name=l437 lab=hw2}
C {lab_pin.sym} 9020 900 0 1 {name=l438 lab=vdd}
T {W=2u L=2u x6  6 uA, stronger than the boost} 9180 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 1100 0 0 {name=MAW2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 1070 0 1 {name=l439 lab=hw2}
C {lab_pin.sym} 8980 1100 0 0 {name=l440 lab=sat2}
C {lab_pin.sym} 9020 1130 0 1 {name=l441 lab=a2}
C {lab_pin.sym} 9020 1100 0 1 {name=l442 lab=vdd}
T {W=2u L=0.5u  pushes the low node back} 9180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 1300 0 0 {name=MAV2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 1270 0 1 {name=l443 lab=a1}
C {lab_pin.sym} 8980 1300 0 0 {name=l444 lab=sat2}
C {lab_pin.sym} 9020 1330 0 1 {name=l445 lab=hv2}
C {lab_pin.sym} 9020 1300 0 1 {name=l446 lab=vdd}
T {W=4u L=0.5u  pulls the high node back, off with gate at vdd} 9180 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 1500 0 0 {name=MAN2 l=4u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 1470 0 1 {name=l447 lab=hv2}
C {lab_pin.sym} 8980 1500 0 0 {name=l448 lab=ib}
C {lab_pin.sym} 9020 1530 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 9020 1500 0 1 {name=l450 lab=vss}
T {W=4u L=4u x6  6 uA, stronger than the boost} 9180 1490 0 0 0.2 0.2 {}
T {---- wire loads ----} 9840 -880 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 9900 -700 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 9900 -730 0 1 {name=l451 lab=out}
C {lab_pin.sym} 9900 -670 0 1 {name=l452 lab=vss}
T {20f  route to the sense amplifier tap} 10080 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9900 -500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9900 -530 0 1 {name=l453 lab=x}
C {lab_pin.sym} 9900 -470 0 1 {name=l454 lab=vss}
T {10f  splitter node} 10080 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9900 -300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9900 -330 0 1 {name=l455 lab=inp}
C {lab_pin.sym} 9900 -270 0 1 {name=l456 lab=vss}
T {10f  route from the biquad} 10080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9900 -100 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9900 -130 0 1 {name=l457 lab=inn}
C {lab_pin.sym} 9900 -70 0 1 {name=l458 lab=vss}
T {10f  route from the biquad} 10080 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9900 100 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9900 70 0 1 {name=l459 lab=ib}
C {lab_pin.sym} 9900 130 0 1 {name=l460 lab=vss}
T {10f  route from the bias block} 10080 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9900 300 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 9900 270 0 1 {name=l461 lab=vcm}
C {lab_pin.sym} 9900 330 0 1 {name=l462 lab=vss}
T {10f  route from the bias block} 10080 290 0 0 0.2 0.2 {}
