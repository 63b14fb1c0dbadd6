v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schematic/gen_multiplier.py: change the script, then make schematics} -200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 0 {name=l1 lab=XP}
C {devices/iopin.sym} -200 -370 0 0 {name=l2 lab=XN}
C {devices/iopin.sym} -200 -340 0 0 {name=l3 lab=YP}
C {devices/iopin.sym} -200 -310 0 0 {name=l4 lab=YN}
C {devices/iopin.sym} -200 -280 0 0 {name=l5 lab=OUTP}
C {devices/iopin.sym} -200 -250 0 0 {name=l6 lab=OUTN}
C {devices/iopin.sym} -200 -220 0 0 {name=l7 lab=NBIAS}
C {devices/iopin.sym} -200 -190 0 0 {name=l8 lab=EN}
C {devices/iopin.sym} -200 -160 0 0 {name=l9 lab=VDD}
C {devices/iopin.sym} -200 -130 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RH1_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l11 lab=XP}
C {devices/lab_pin.sym} 200 230 0 0 {name=l12 lab=RH1_NODE1}
T {R_h 1 Mohm in 4 straight segments as drawn: R_h/2 against the 67 kohm followers} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=RH1_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l13 lab=RH1_NODE1}
C {devices/lab_pin.sym} 500 230 0 0 {name=l14 lab=RH1_NODE2}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RH1_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l15 lab=RH1_NODE2}
C {devices/lab_pin.sym} 800 230 0 0 {name=l16 lab=RH1_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=RH1_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l17 lab=RH1_NODE3}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l18 lab=G1}
C {sg13g2_pr/rhigh.sym} 1400 200 0 0 {name=RH2_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l19 lab=YP}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l20 lab=RH2_NODE1}
T {as RH1} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=RH2_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l21 lab=RH2_NODE1}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l22 lab=RH2_NODE2}
C {sg13g2_pr/rhigh.sym} 2000 200 0 0 {name=RH2_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l23 lab=RH2_NODE2}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l24 lab=RH2_NODE3}
C {sg13g2_pr/rhigh.sym} 2300 200 0 0 {name=RH2_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l25 lab=RH2_NODE3}
C {devices/lab_pin.sym} 2300 230 0 0 {name=l26 lab=G1}
C {sg13g2_pr/rhigh.sym} 200 460 0 0 {name=RH3_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l27 lab=XN}
C {devices/lab_pin.sym} 200 490 0 0 {name=l28 lab=RH3_NODE1}
T {as RH1} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 460 0 0 {name=RH3_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 430 0 0 {name=l29 lab=RH3_NODE1}
C {devices/lab_pin.sym} 500 490 0 0 {name=l30 lab=RH3_NODE2}
C {sg13g2_pr/rhigh.sym} 800 460 0 0 {name=RH3_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l31 lab=RH3_NODE2}
C {devices/lab_pin.sym} 800 490 0 0 {name=l32 lab=RH3_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 460 0 0 {name=RH3_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l33 lab=RH3_NODE3}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l34 lab=G2}
C {sg13g2_pr/rhigh.sym} 1400 460 0 0 {name=RH4_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l35 lab=YN}
C {devices/lab_pin.sym} 1400 490 0 0 {name=l36 lab=RH4_NODE1}
T {as RH1} 1440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 460 0 0 {name=RH4_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l37 lab=RH4_NODE1}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l38 lab=RH4_NODE2}
C {sg13g2_pr/rhigh.sym} 2000 460 0 0 {name=RH4_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l39 lab=RH4_NODE2}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l40 lab=RH4_NODE3}
C {sg13g2_pr/rhigh.sym} 2300 460 0 0 {name=RH4_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l41 lab=RH4_NODE3}
C {devices/lab_pin.sym} 2300 490 0 0 {name=l42 lab=G2}
C {sg13g2_pr/rhigh.sym} 200 720 0 0 {name=RH5_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 690 0 0 {name=l43 lab=XP}
C {devices/lab_pin.sym} 200 750 0 0 {name=l44 lab=RH5_NODE1}
T {as RH1} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 720 0 0 {name=RH5_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 690 0 0 {name=l45 lab=RH5_NODE1}
C {devices/lab_pin.sym} 500 750 0 0 {name=l46 lab=RH5_NODE2}
C {sg13g2_pr/rhigh.sym} 800 720 0 0 {name=RH5_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 690 0 0 {name=l47 lab=RH5_NODE2}
C {devices/lab_pin.sym} 800 750 0 0 {name=l48 lab=RH5_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 720 0 0 {name=RH5_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l49 lab=RH5_NODE3}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l50 lab=G3}
C {sg13g2_pr/rhigh.sym} 1400 720 0 0 {name=RH6_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l51 lab=YN}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l52 lab=RH6_NODE1}
T {as RH1} 1440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 720 0 0 {name=RH6_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l53 lab=RH6_NODE1}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l54 lab=RH6_NODE2}
C {sg13g2_pr/rhigh.sym} 2000 720 0 0 {name=RH6_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l55 lab=RH6_NODE2}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l56 lab=RH6_NODE3}
C {sg13g2_pr/rhigh.sym} 2300 720 0 0 {name=RH6_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 690 0 0 {name=l57 lab=RH6_NODE3}
C {devices/lab_pin.sym} 2300 750 0 0 {name=l58 lab=G3}
C {sg13g2_pr/rhigh.sym} 200 980 0 0 {name=RH7_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l59 lab=XN}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l60 lab=RH7_NODE1}
T {as RH1} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 980 0 0 {name=RH7_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l61 lab=RH7_NODE1}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l62 lab=RH7_NODE2}
C {sg13g2_pr/rhigh.sym} 800 980 0 0 {name=RH7_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 950 0 0 {name=l63 lab=RH7_NODE2}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l64 lab=RH7_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 980 0 0 {name=RH7_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 950 0 0 {name=l65 lab=RH7_NODE3}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=l66 lab=G4}
C {sg13g2_pr/rhigh.sym} 1400 980 0 0 {name=RH8_1 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l67 lab=YP}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l68 lab=RH8_NODE1}
T {as RH1} 1440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 980 0 0 {name=RH8_2 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l69 lab=RH8_NODE1}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l70 lab=RH8_NODE2}
C {sg13g2_pr/rhigh.sym} 2000 980 0 0 {name=RH8_3 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l71 lab=RH8_NODE2}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l72 lab=RH8_NODE3}
C {sg13g2_pr/rhigh.sym} 2300 980 0 0 {name=RH8_4 w=0.5u l=77.13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l73 lab=RH8_NODE3}
C {devices/lab_pin.sym} 2300 1010 0 0 {name=l74 lab=G4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1240 0 0 {name=M1 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l76 lab=S}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l77 lab=G1}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l78 lab=VSS}
T {WL 400 um^2: sigma VT near 0.2 mV; L 4u for IC near 0.02} 240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1240 0 0 {name=M2 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l80 lab=S}
C {devices/lab_pin.sym} 480 1240 0 0 {name=l81 lab=G2}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l82 lab=VSS}
T {as M1} 540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=M3 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1210 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l84 lab=S}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l85 lab=G3}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l86 lab=VSS}
T {as M1} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1240 0 0 {name=M4 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1210 0 0 {name=l87 lab=OUTP}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l88 lab=S}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=l89 lab=G4}
C {devices/lab_pin.sym} 1120 1240 0 0 {name=l90 lab=VSS}
T {as M1} 1140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1240 0 0 {name=RM1_1 w=0.5u l=71.0u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1210 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l92 lab=RM1_NODE1}
T {R_M 460 kohm in 2 straight segments as drawn: 230 mV drop at tt} 1440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 1240 0 0 {name=RM1_2 w=0.5u l=71.0u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1210 0 0 {name=l93 lab=RM1_NODE1}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l94 lab=OUTP}
C {sg13g2_pr/rhigh.sym} 2000 1240 0 0 {name=RM2_1 w=0.5u l=71.0u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1210 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l96 lab=RM2_NODE1}
T {as RM1} 2040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 1240 0 0 {name=RM2_2 w=0.5u l=71.0u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1210 0 0 {name=l97 lab=RM2_NODE1}
C {devices/lab_pin.sym} 2300 1270 0 0 {name=l98 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MEN l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l99 lab=S}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l100 lab=T}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l101 lab=EN}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l102 lab=VSS}
T {enable switch: 10 mV at 1 uA; NBIAS also off} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MT1 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l103 lab=T}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l105 lab=NBIAS}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l106 lab=VSS}
T {tail, 4 units of I_B: 1 uA at tt; bias unit: V_DS 0.47 V at slow} 540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MT2 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l107 lab=T}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l109 lab=NBIAS}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l110 lab=VSS}
T {as MT1} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=MT3 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l111 lab=T}
C {devices/lab_pin.sym} 1120 1530 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l113 lab=NBIAS}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l114 lab=VSS}
T {as MT1} 1140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MT4 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l115 lab=T}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l117 lab=NBIAS}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l118 lab=VSS}
T {as MT1} 1440 1440 0 0 0.2 0.2 {}
T {no estimated wire loads: the drawn cell is simulated from its extraction} 200 -100 0 0 0.2 0.2 {}
