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
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RH1_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l11 lab=XP}
C {devices/lab_pin.sym} 200 230 0 0 {name=l12 lab=RH1_NODE1}
T {R_h 1 Mohm in 16 straight segments as drawn: R_h/2 against the 67 kohm followers} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=RH1_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l13 lab=RH1_NODE1}
C {devices/lab_pin.sym} 500 230 0 0 {name=l14 lab=RH1_NODE2}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RH1_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l15 lab=RH1_NODE2}
C {devices/lab_pin.sym} 800 230 0 0 {name=l16 lab=RH1_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=RH1_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l17 lab=RH1_NODE3}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l18 lab=RH1_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 200 0 0 {name=RH1_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l19 lab=RH1_NODE4}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l20 lab=RH1_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=RH1_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l21 lab=RH1_NODE5}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l22 lab=RH1_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 200 0 0 {name=RH1_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l23 lab=RH1_NODE6}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l24 lab=RH1_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 200 0 0 {name=RH1_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l25 lab=RH1_NODE7}
C {devices/lab_pin.sym} 2300 230 0 0 {name=l26 lab=RH1_NODE8}
C {sg13g2_pr/rhigh.sym} 200 460 0 0 {name=RH1_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l27 lab=RH1_NODE8}
C {devices/lab_pin.sym} 200 490 0 0 {name=l28 lab=RH1_NODE9}
C {sg13g2_pr/rhigh.sym} 500 460 0 0 {name=RH1_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 430 0 0 {name=l29 lab=RH1_NODE9}
C {devices/lab_pin.sym} 500 490 0 0 {name=l30 lab=RH1_NODE10}
C {sg13g2_pr/rhigh.sym} 800 460 0 0 {name=RH1_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l31 lab=RH1_NODE10}
C {devices/lab_pin.sym} 800 490 0 0 {name=l32 lab=RH1_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 460 0 0 {name=RH1_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l33 lab=RH1_NODE11}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l34 lab=RH1_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 460 0 0 {name=RH1_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l35 lab=RH1_NODE12}
C {devices/lab_pin.sym} 1400 490 0 0 {name=l36 lab=RH1_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 460 0 0 {name=RH1_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l37 lab=RH1_NODE13}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l38 lab=RH1_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 460 0 0 {name=RH1_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l39 lab=RH1_NODE14}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l40 lab=RH1_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 460 0 0 {name=RH1_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l41 lab=RH1_NODE15}
C {devices/lab_pin.sym} 2300 490 0 0 {name=l42 lab=G1}
C {sg13g2_pr/rhigh.sym} 200 720 0 0 {name=RH2_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 690 0 0 {name=l43 lab=YP}
C {devices/lab_pin.sym} 200 750 0 0 {name=l44 lab=RH2_NODE1}
T {as RH1} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 720 0 0 {name=RH2_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 690 0 0 {name=l45 lab=RH2_NODE1}
C {devices/lab_pin.sym} 500 750 0 0 {name=l46 lab=RH2_NODE2}
C {sg13g2_pr/rhigh.sym} 800 720 0 0 {name=RH2_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 690 0 0 {name=l47 lab=RH2_NODE2}
C {devices/lab_pin.sym} 800 750 0 0 {name=l48 lab=RH2_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 720 0 0 {name=RH2_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l49 lab=RH2_NODE3}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l50 lab=RH2_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 720 0 0 {name=RH2_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l51 lab=RH2_NODE4}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l52 lab=RH2_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 720 0 0 {name=RH2_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l53 lab=RH2_NODE5}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l54 lab=RH2_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 720 0 0 {name=RH2_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l55 lab=RH2_NODE6}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l56 lab=RH2_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 720 0 0 {name=RH2_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 690 0 0 {name=l57 lab=RH2_NODE7}
C {devices/lab_pin.sym} 2300 750 0 0 {name=l58 lab=RH2_NODE8}
C {sg13g2_pr/rhigh.sym} 200 980 0 0 {name=RH2_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l59 lab=RH2_NODE8}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l60 lab=RH2_NODE9}
C {sg13g2_pr/rhigh.sym} 500 980 0 0 {name=RH2_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l61 lab=RH2_NODE9}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l62 lab=RH2_NODE10}
C {sg13g2_pr/rhigh.sym} 800 980 0 0 {name=RH2_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 950 0 0 {name=l63 lab=RH2_NODE10}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l64 lab=RH2_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 980 0 0 {name=RH2_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 950 0 0 {name=l65 lab=RH2_NODE11}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=l66 lab=RH2_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 980 0 0 {name=RH2_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l67 lab=RH2_NODE12}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l68 lab=RH2_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 980 0 0 {name=RH2_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l69 lab=RH2_NODE13}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l70 lab=RH2_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 980 0 0 {name=RH2_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l71 lab=RH2_NODE14}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l72 lab=RH2_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 980 0 0 {name=RH2_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l73 lab=RH2_NODE15}
C {devices/lab_pin.sym} 2300 1010 0 0 {name=l74 lab=G1}
C {sg13g2_pr/rhigh.sym} 200 1240 0 0 {name=RH3_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1210 0 0 {name=l75 lab=XN}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l76 lab=RH3_NODE1}
T {as RH1} 240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 1240 0 0 {name=RH3_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1210 0 0 {name=l77 lab=RH3_NODE1}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l78 lab=RH3_NODE2}
C {sg13g2_pr/rhigh.sym} 800 1240 0 0 {name=RH3_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1210 0 0 {name=l79 lab=RH3_NODE2}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l80 lab=RH3_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 1240 0 0 {name=RH3_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1210 0 0 {name=l81 lab=RH3_NODE3}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l82 lab=RH3_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 1240 0 0 {name=RH3_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1210 0 0 {name=l83 lab=RH3_NODE4}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l84 lab=RH3_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 1240 0 0 {name=RH3_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1210 0 0 {name=l85 lab=RH3_NODE5}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l86 lab=RH3_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 1240 0 0 {name=RH3_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1210 0 0 {name=l87 lab=RH3_NODE6}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l88 lab=RH3_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 1240 0 0 {name=RH3_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1210 0 0 {name=l89 lab=RH3_NODE7}
C {devices/lab_pin.sym} 2300 1270 0 0 {name=l90 lab=RH3_NODE8}
C {sg13g2_pr/rhigh.sym} 200 1500 0 0 {name=RH3_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l91 lab=RH3_NODE8}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l92 lab=RH3_NODE9}
C {sg13g2_pr/rhigh.sym} 500 1500 0 0 {name=RH3_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l93 lab=RH3_NODE9}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l94 lab=RH3_NODE10}
C {sg13g2_pr/rhigh.sym} 800 1500 0 0 {name=RH3_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l95 lab=RH3_NODE10}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l96 lab=RH3_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 1500 0 0 {name=RH3_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l97 lab=RH3_NODE11}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l98 lab=RH3_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 1500 0 0 {name=RH3_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l99 lab=RH3_NODE12}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l100 lab=RH3_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 1500 0 0 {name=RH3_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l101 lab=RH3_NODE13}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l102 lab=RH3_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 1500 0 0 {name=RH3_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l103 lab=RH3_NODE14}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l104 lab=RH3_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 1500 0 0 {name=RH3_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1470 0 0 {name=l105 lab=RH3_NODE15}
C {devices/lab_pin.sym} 2300 1530 0 0 {name=l106 lab=G2}
C {sg13g2_pr/rhigh.sym} 200 1760 0 0 {name=RH4_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l107 lab=YN}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l108 lab=RH4_NODE1}
T {as RH1} 240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 1760 0 0 {name=RH4_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l109 lab=RH4_NODE1}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l110 lab=RH4_NODE2}
C {sg13g2_pr/rhigh.sym} 800 1760 0 0 {name=RH4_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l111 lab=RH4_NODE2}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l112 lab=RH4_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 1760 0 0 {name=RH4_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l113 lab=RH4_NODE3}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l114 lab=RH4_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 1760 0 0 {name=RH4_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l115 lab=RH4_NODE4}
C {devices/lab_pin.sym} 1400 1790 0 0 {name=l116 lab=RH4_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 1760 0 0 {name=RH4_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l117 lab=RH4_NODE5}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l118 lab=RH4_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 1760 0 0 {name=RH4_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l119 lab=RH4_NODE6}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l120 lab=RH4_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 1760 0 0 {name=RH4_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1730 0 0 {name=l121 lab=RH4_NODE7}
C {devices/lab_pin.sym} 2300 1790 0 0 {name=l122 lab=RH4_NODE8}
C {sg13g2_pr/rhigh.sym} 200 2020 0 0 {name=RH4_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l123 lab=RH4_NODE8}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l124 lab=RH4_NODE9}
C {sg13g2_pr/rhigh.sym} 500 2020 0 0 {name=RH4_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1990 0 0 {name=l125 lab=RH4_NODE9}
C {devices/lab_pin.sym} 500 2050 0 0 {name=l126 lab=RH4_NODE10}
C {sg13g2_pr/rhigh.sym} 800 2020 0 0 {name=RH4_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1990 0 0 {name=l127 lab=RH4_NODE10}
C {devices/lab_pin.sym} 800 2050 0 0 {name=l128 lab=RH4_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 2020 0 0 {name=RH4_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 1990 0 0 {name=l129 lab=RH4_NODE11}
C {devices/lab_pin.sym} 1100 2050 0 0 {name=l130 lab=RH4_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 2020 0 0 {name=RH4_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1990 0 0 {name=l131 lab=RH4_NODE12}
C {devices/lab_pin.sym} 1400 2050 0 0 {name=l132 lab=RH4_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 2020 0 0 {name=RH4_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1990 0 0 {name=l133 lab=RH4_NODE13}
C {devices/lab_pin.sym} 1700 2050 0 0 {name=l134 lab=RH4_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 2020 0 0 {name=RH4_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1990 0 0 {name=l135 lab=RH4_NODE14}
C {devices/lab_pin.sym} 2000 2050 0 0 {name=l136 lab=RH4_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 2020 0 0 {name=RH4_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1990 0 0 {name=l137 lab=RH4_NODE15}
C {devices/lab_pin.sym} 2300 2050 0 0 {name=l138 lab=G2}
C {sg13g2_pr/rhigh.sym} 200 2280 0 0 {name=RH5_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l139 lab=XP}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l140 lab=RH5_NODE1}
T {as RH1} 240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 2280 0 0 {name=RH5_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 2250 0 0 {name=l141 lab=RH5_NODE1}
C {devices/lab_pin.sym} 500 2310 0 0 {name=l142 lab=RH5_NODE2}
C {sg13g2_pr/rhigh.sym} 800 2280 0 0 {name=RH5_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2250 0 0 {name=l143 lab=RH5_NODE2}
C {devices/lab_pin.sym} 800 2310 0 0 {name=l144 lab=RH5_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 2280 0 0 {name=RH5_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2250 0 0 {name=l145 lab=RH5_NODE3}
C {devices/lab_pin.sym} 1100 2310 0 0 {name=l146 lab=RH5_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 2280 0 0 {name=RH5_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2250 0 0 {name=l147 lab=RH5_NODE4}
C {devices/lab_pin.sym} 1400 2310 0 0 {name=l148 lab=RH5_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 2280 0 0 {name=RH5_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2250 0 0 {name=l149 lab=RH5_NODE5}
C {devices/lab_pin.sym} 1700 2310 0 0 {name=l150 lab=RH5_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 2280 0 0 {name=RH5_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 2250 0 0 {name=l151 lab=RH5_NODE6}
C {devices/lab_pin.sym} 2000 2310 0 0 {name=l152 lab=RH5_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 2280 0 0 {name=RH5_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 2250 0 0 {name=l153 lab=RH5_NODE7}
C {devices/lab_pin.sym} 2300 2310 0 0 {name=l154 lab=RH5_NODE8}
C {sg13g2_pr/rhigh.sym} 200 2540 0 0 {name=RH5_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2510 0 0 {name=l155 lab=RH5_NODE8}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l156 lab=RH5_NODE9}
C {sg13g2_pr/rhigh.sym} 500 2540 0 0 {name=RH5_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 2510 0 0 {name=l157 lab=RH5_NODE9}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l158 lab=RH5_NODE10}
C {sg13g2_pr/rhigh.sym} 800 2540 0 0 {name=RH5_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2510 0 0 {name=l159 lab=RH5_NODE10}
C {devices/lab_pin.sym} 800 2570 0 0 {name=l160 lab=RH5_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 2540 0 0 {name=RH5_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2510 0 0 {name=l161 lab=RH5_NODE11}
C {devices/lab_pin.sym} 1100 2570 0 0 {name=l162 lab=RH5_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 2540 0 0 {name=RH5_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2510 0 0 {name=l163 lab=RH5_NODE12}
C {devices/lab_pin.sym} 1400 2570 0 0 {name=l164 lab=RH5_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 2540 0 0 {name=RH5_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2510 0 0 {name=l165 lab=RH5_NODE13}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l166 lab=RH5_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 2540 0 0 {name=RH5_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 2510 0 0 {name=l167 lab=RH5_NODE14}
C {devices/lab_pin.sym} 2000 2570 0 0 {name=l168 lab=RH5_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 2540 0 0 {name=RH5_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 2510 0 0 {name=l169 lab=RH5_NODE15}
C {devices/lab_pin.sym} 2300 2570 0 0 {name=l170 lab=G3}
C {sg13g2_pr/rhigh.sym} 200 2800 0 0 {name=RH6_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2770 0 0 {name=l171 lab=YN}
C {devices/lab_pin.sym} 200 2830 0 0 {name=l172 lab=RH6_NODE1}
T {as RH1} 240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 2800 0 0 {name=RH6_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 2770 0 0 {name=l173 lab=RH6_NODE1}
C {devices/lab_pin.sym} 500 2830 0 0 {name=l174 lab=RH6_NODE2}
C {sg13g2_pr/rhigh.sym} 800 2800 0 0 {name=RH6_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2770 0 0 {name=l175 lab=RH6_NODE2}
C {devices/lab_pin.sym} 800 2830 0 0 {name=l176 lab=RH6_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 2800 0 0 {name=RH6_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2770 0 0 {name=l177 lab=RH6_NODE3}
C {devices/lab_pin.sym} 1100 2830 0 0 {name=l178 lab=RH6_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 2800 0 0 {name=RH6_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2770 0 0 {name=l179 lab=RH6_NODE4}
C {devices/lab_pin.sym} 1400 2830 0 0 {name=l180 lab=RH6_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 2800 0 0 {name=RH6_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2770 0 0 {name=l181 lab=RH6_NODE5}
C {devices/lab_pin.sym} 1700 2830 0 0 {name=l182 lab=RH6_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 2800 0 0 {name=RH6_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 2770 0 0 {name=l183 lab=RH6_NODE6}
C {devices/lab_pin.sym} 2000 2830 0 0 {name=l184 lab=RH6_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 2800 0 0 {name=RH6_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 2770 0 0 {name=l185 lab=RH6_NODE7}
C {devices/lab_pin.sym} 2300 2830 0 0 {name=l186 lab=RH6_NODE8}
C {sg13g2_pr/rhigh.sym} 200 3060 0 0 {name=RH6_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 3030 0 0 {name=l187 lab=RH6_NODE8}
C {devices/lab_pin.sym} 200 3090 0 0 {name=l188 lab=RH6_NODE9}
C {sg13g2_pr/rhigh.sym} 500 3060 0 0 {name=RH6_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l189 lab=RH6_NODE9}
C {devices/lab_pin.sym} 500 3090 0 0 {name=l190 lab=RH6_NODE10}
C {sg13g2_pr/rhigh.sym} 800 3060 0 0 {name=RH6_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l191 lab=RH6_NODE10}
C {devices/lab_pin.sym} 800 3090 0 0 {name=l192 lab=RH6_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 3060 0 0 {name=RH6_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 3030 0 0 {name=l193 lab=RH6_NODE11}
C {devices/lab_pin.sym} 1100 3090 0 0 {name=l194 lab=RH6_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 3060 0 0 {name=RH6_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l195 lab=RH6_NODE12}
C {devices/lab_pin.sym} 1400 3090 0 0 {name=l196 lab=RH6_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 3060 0 0 {name=RH6_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 3030 0 0 {name=l197 lab=RH6_NODE13}
C {devices/lab_pin.sym} 1700 3090 0 0 {name=l198 lab=RH6_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 3060 0 0 {name=RH6_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 3030 0 0 {name=l199 lab=RH6_NODE14}
C {devices/lab_pin.sym} 2000 3090 0 0 {name=l200 lab=RH6_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 3060 0 0 {name=RH6_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 3030 0 0 {name=l201 lab=RH6_NODE15}
C {devices/lab_pin.sym} 2300 3090 0 0 {name=l202 lab=G3}
C {sg13g2_pr/rhigh.sym} 200 3320 0 0 {name=RH7_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 3290 0 0 {name=l203 lab=XN}
C {devices/lab_pin.sym} 200 3350 0 0 {name=l204 lab=RH7_NODE1}
T {as RH1} 240 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 3320 0 0 {name=RH7_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 3290 0 0 {name=l205 lab=RH7_NODE1}
C {devices/lab_pin.sym} 500 3350 0 0 {name=l206 lab=RH7_NODE2}
C {sg13g2_pr/rhigh.sym} 800 3320 0 0 {name=RH7_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3290 0 0 {name=l207 lab=RH7_NODE2}
C {devices/lab_pin.sym} 800 3350 0 0 {name=l208 lab=RH7_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 3320 0 0 {name=RH7_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 3290 0 0 {name=l209 lab=RH7_NODE3}
C {devices/lab_pin.sym} 1100 3350 0 0 {name=l210 lab=RH7_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 3320 0 0 {name=RH7_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3290 0 0 {name=l211 lab=RH7_NODE4}
C {devices/lab_pin.sym} 1400 3350 0 0 {name=l212 lab=RH7_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 3320 0 0 {name=RH7_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 3290 0 0 {name=l213 lab=RH7_NODE5}
C {devices/lab_pin.sym} 1700 3350 0 0 {name=l214 lab=RH7_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 3320 0 0 {name=RH7_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 3290 0 0 {name=l215 lab=RH7_NODE6}
C {devices/lab_pin.sym} 2000 3350 0 0 {name=l216 lab=RH7_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 3320 0 0 {name=RH7_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 3290 0 0 {name=l217 lab=RH7_NODE7}
C {devices/lab_pin.sym} 2300 3350 0 0 {name=l218 lab=RH7_NODE8}
C {sg13g2_pr/rhigh.sym} 200 3580 0 0 {name=RH7_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 3550 0 0 {name=l219 lab=RH7_NODE8}
C {devices/lab_pin.sym} 200 3610 0 0 {name=l220 lab=RH7_NODE9}
C {sg13g2_pr/rhigh.sym} 500 3580 0 0 {name=RH7_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 3550 0 0 {name=l221 lab=RH7_NODE9}
C {devices/lab_pin.sym} 500 3610 0 0 {name=l222 lab=RH7_NODE10}
C {sg13g2_pr/rhigh.sym} 800 3580 0 0 {name=RH7_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3550 0 0 {name=l223 lab=RH7_NODE10}
C {devices/lab_pin.sym} 800 3610 0 0 {name=l224 lab=RH7_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 3580 0 0 {name=RH7_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 3550 0 0 {name=l225 lab=RH7_NODE11}
C {devices/lab_pin.sym} 1100 3610 0 0 {name=l226 lab=RH7_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 3580 0 0 {name=RH7_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3550 0 0 {name=l227 lab=RH7_NODE12}
C {devices/lab_pin.sym} 1400 3610 0 0 {name=l228 lab=RH7_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 3580 0 0 {name=RH7_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 3550 0 0 {name=l229 lab=RH7_NODE13}
C {devices/lab_pin.sym} 1700 3610 0 0 {name=l230 lab=RH7_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 3580 0 0 {name=RH7_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 3550 0 0 {name=l231 lab=RH7_NODE14}
C {devices/lab_pin.sym} 2000 3610 0 0 {name=l232 lab=RH7_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 3580 0 0 {name=RH7_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 3550 0 0 {name=l233 lab=RH7_NODE15}
C {devices/lab_pin.sym} 2300 3610 0 0 {name=l234 lab=G4}
C {sg13g2_pr/rhigh.sym} 200 3840 0 0 {name=RH8_1 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 3810 0 0 {name=l235 lab=YP}
C {devices/lab_pin.sym} 200 3870 0 0 {name=l236 lab=RH8_NODE1}
T {as RH1} 240 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 3840 0 0 {name=RH8_2 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 3810 0 0 {name=l237 lab=RH8_NODE1}
C {devices/lab_pin.sym} 500 3870 0 0 {name=l238 lab=RH8_NODE2}
C {sg13g2_pr/rhigh.sym} 800 3840 0 0 {name=RH8_3 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3810 0 0 {name=l239 lab=RH8_NODE2}
C {devices/lab_pin.sym} 800 3870 0 0 {name=l240 lab=RH8_NODE3}
C {sg13g2_pr/rhigh.sym} 1100 3840 0 0 {name=RH8_4 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 3810 0 0 {name=l241 lab=RH8_NODE3}
C {devices/lab_pin.sym} 1100 3870 0 0 {name=l242 lab=RH8_NODE4}
C {sg13g2_pr/rhigh.sym} 1400 3840 0 0 {name=RH8_5 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3810 0 0 {name=l243 lab=RH8_NODE4}
C {devices/lab_pin.sym} 1400 3870 0 0 {name=l244 lab=RH8_NODE5}
C {sg13g2_pr/rhigh.sym} 1700 3840 0 0 {name=RH8_6 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 3810 0 0 {name=l245 lab=RH8_NODE5}
C {devices/lab_pin.sym} 1700 3870 0 0 {name=l246 lab=RH8_NODE6}
C {sg13g2_pr/rhigh.sym} 2000 3840 0 0 {name=RH8_7 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 3810 0 0 {name=l247 lab=RH8_NODE6}
C {devices/lab_pin.sym} 2000 3870 0 0 {name=l248 lab=RH8_NODE7}
C {sg13g2_pr/rhigh.sym} 2300 3840 0 0 {name=RH8_8 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 3810 0 0 {name=l249 lab=RH8_NODE7}
C {devices/lab_pin.sym} 2300 3870 0 0 {name=l250 lab=RH8_NODE8}
C {sg13g2_pr/rhigh.sym} 200 4100 0 0 {name=RH8_9 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 4070 0 0 {name=l251 lab=RH8_NODE8}
C {devices/lab_pin.sym} 200 4130 0 0 {name=l252 lab=RH8_NODE9}
C {sg13g2_pr/rhigh.sym} 500 4100 0 0 {name=RH8_10 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 4070 0 0 {name=l253 lab=RH8_NODE9}
C {devices/lab_pin.sym} 500 4130 0 0 {name=l254 lab=RH8_NODE10}
C {sg13g2_pr/rhigh.sym} 800 4100 0 0 {name=RH8_11 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 4070 0 0 {name=l255 lab=RH8_NODE10}
C {devices/lab_pin.sym} 800 4130 0 0 {name=l256 lab=RH8_NODE11}
C {sg13g2_pr/rhigh.sym} 1100 4100 0 0 {name=RH8_12 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 4070 0 0 {name=l257 lab=RH8_NODE11}
C {devices/lab_pin.sym} 1100 4130 0 0 {name=l258 lab=RH8_NODE12}
C {sg13g2_pr/rhigh.sym} 1400 4100 0 0 {name=RH8_13 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 4070 0 0 {name=l259 lab=RH8_NODE12}
C {devices/lab_pin.sym} 1400 4130 0 0 {name=l260 lab=RH8_NODE13}
C {sg13g2_pr/rhigh.sym} 1700 4100 0 0 {name=RH8_14 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 4070 0 0 {name=l261 lab=RH8_NODE13}
C {devices/lab_pin.sym} 1700 4130 0 0 {name=l262 lab=RH8_NODE14}
C {sg13g2_pr/rhigh.sym} 2000 4100 0 0 {name=RH8_15 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 4070 0 0 {name=l263 lab=RH8_NODE14}
C {devices/lab_pin.sym} 2000 4130 0 0 {name=l264 lab=RH8_NODE15}
C {sg13g2_pr/rhigh.sym} 2300 4100 0 0 {name=RH8_16 w=0.5u l=19.205u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 4070 0 0 {name=l265 lab=RH8_NODE15}
C {devices/lab_pin.sym} 2300 4130 0 0 {name=l266 lab=G4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4360 0 0 {name=M1 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 4330 0 0 {name=l267 lab=OUTN}
C {devices/lab_pin.sym} 220 4390 0 0 {name=l268 lab=S}
C {devices/lab_pin.sym} 180 4360 0 0 {name=l269 lab=G1}
C {devices/lab_pin.sym} 220 4360 0 0 {name=l270 lab=VSS}
T {WL 400 um^2: sigma VT near 0.2 mV; L 4u for IC near 0.02} 240 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4360 0 0 {name=M2 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 4330 0 0 {name=l271 lab=OUTN}
C {devices/lab_pin.sym} 520 4390 0 0 {name=l272 lab=S}
C {devices/lab_pin.sym} 480 4360 0 0 {name=l273 lab=G2}
C {devices/lab_pin.sym} 520 4360 0 0 {name=l274 lab=VSS}
T {as M1} 540 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4360 0 0 {name=M3 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4330 0 0 {name=l275 lab=OUTP}
C {devices/lab_pin.sym} 820 4390 0 0 {name=l276 lab=S}
C {devices/lab_pin.sym} 780 4360 0 0 {name=l277 lab=G3}
C {devices/lab_pin.sym} 820 4360 0 0 {name=l278 lab=VSS}
T {as M1} 840 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4360 0 0 {name=M4 l=4.0u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 4330 0 0 {name=l279 lab=OUTP}
C {devices/lab_pin.sym} 1120 4390 0 0 {name=l280 lab=S}
C {devices/lab_pin.sym} 1080 4360 0 0 {name=l281 lab=G4}
C {devices/lab_pin.sym} 1120 4360 0 0 {name=l282 lab=VSS}
T {as M1} 1140 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 4360 0 0 {name=RM1_1 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 4330 0 0 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 1400 4390 0 0 {name=l284 lab=RM1_NODE1}
T {R_M 460 kohm in 8 straight segments as drawn: 230 mV drop at tt} 1440 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 4360 0 0 {name=RM1_2 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 4330 0 0 {name=l285 lab=RM1_NODE1}
C {devices/lab_pin.sym} 1700 4390 0 0 {name=l286 lab=RM1_NODE2}
C {sg13g2_pr/rhigh.sym} 2000 4360 0 0 {name=RM1_3 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 4330 0 0 {name=l287 lab=RM1_NODE2}
C {devices/lab_pin.sym} 2000 4390 0 0 {name=l288 lab=RM1_NODE3}
C {sg13g2_pr/rhigh.sym} 2300 4360 0 0 {name=RM1_4 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 4330 0 0 {name=l289 lab=RM1_NODE3}
C {devices/lab_pin.sym} 2300 4390 0 0 {name=l290 lab=RM1_NODE4}
C {sg13g2_pr/rhigh.sym} 200 4620 0 0 {name=RM1_5 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 4590 0 0 {name=l291 lab=RM1_NODE4}
C {devices/lab_pin.sym} 200 4650 0 0 {name=l292 lab=RM1_NODE5}
C {sg13g2_pr/rhigh.sym} 500 4620 0 0 {name=RM1_6 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 4590 0 0 {name=l293 lab=RM1_NODE5}
C {devices/lab_pin.sym} 500 4650 0 0 {name=l294 lab=RM1_NODE6}
C {sg13g2_pr/rhigh.sym} 800 4620 0 0 {name=RM1_7 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 4590 0 0 {name=l295 lab=RM1_NODE6}
C {devices/lab_pin.sym} 800 4650 0 0 {name=l296 lab=RM1_NODE7}
C {sg13g2_pr/rhigh.sym} 1100 4620 0 0 {name=RM1_8 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 4590 0 0 {name=l297 lab=RM1_NODE7}
C {devices/lab_pin.sym} 1100 4650 0 0 {name=l298 lab=OUTP}
C {sg13g2_pr/rhigh.sym} 1400 4620 0 0 {name=RM2_1 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 4590 0 0 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 1400 4650 0 0 {name=l300 lab=RM2_NODE1}
T {as RM1} 1440 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 4620 0 0 {name=RM2_2 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 4590 0 0 {name=l301 lab=RM2_NODE1}
C {devices/lab_pin.sym} 1700 4650 0 0 {name=l302 lab=RM2_NODE2}
C {sg13g2_pr/rhigh.sym} 2000 4620 0 0 {name=RM2_3 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 4590 0 0 {name=l303 lab=RM2_NODE2}
C {devices/lab_pin.sym} 2000 4650 0 0 {name=l304 lab=RM2_NODE3}
C {sg13g2_pr/rhigh.sym} 2300 4620 0 0 {name=RM2_4 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 4590 0 0 {name=l305 lab=RM2_NODE3}
C {devices/lab_pin.sym} 2300 4650 0 0 {name=l306 lab=RM2_NODE4}
C {sg13g2_pr/rhigh.sym} 200 4880 0 0 {name=RM2_5 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 4850 0 0 {name=l307 lab=RM2_NODE4}
C {devices/lab_pin.sym} 200 4910 0 0 {name=l308 lab=RM2_NODE5}
C {sg13g2_pr/rhigh.sym} 500 4880 0 0 {name=RM2_6 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 4850 0 0 {name=l309 lab=RM2_NODE5}
C {devices/lab_pin.sym} 500 4910 0 0 {name=l310 lab=RM2_NODE6}
C {sg13g2_pr/rhigh.sym} 800 4880 0 0 {name=RM2_7 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 4850 0 0 {name=l311 lab=RM2_NODE6}
C {devices/lab_pin.sym} 800 4910 0 0 {name=l312 lab=RM2_NODE7}
C {sg13g2_pr/rhigh.sym} 1100 4880 0 0 {name=RM2_8 w=0.5u l=17.67u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 4850 0 0 {name=l313 lab=RM2_NODE7}
C {devices/lab_pin.sym} 1100 4910 0 0 {name=l314 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4880 0 0 {name=MEN l=1.0u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 4850 0 0 {name=l315 lab=S}
C {devices/lab_pin.sym} 1420 4910 0 0 {name=l316 lab=T}
C {devices/lab_pin.sym} 1380 4880 0 0 {name=l317 lab=EN}
C {devices/lab_pin.sym} 1420 4880 0 0 {name=l318 lab=VSS}
T {enable switch: 10 mV at 1 uA; NBIAS also off} 1440 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 4880 0 0 {name=MT1 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 4850 0 0 {name=l319 lab=T}
C {devices/lab_pin.sym} 1720 4910 0 0 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 1680 4880 0 0 {name=l321 lab=NBIAS}
C {devices/lab_pin.sym} 1720 4880 0 0 {name=l322 lab=VSS}
T {tail, 4 units of I_B: 1 uA at tt; bias unit: V_DS 0.47 V at slow} 1740 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4880 0 0 {name=MT2 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 4850 0 0 {name=l323 lab=T}
C {devices/lab_pin.sym} 2020 4910 0 0 {name=l324 lab=VSS}
C {devices/lab_pin.sym} 1980 4880 0 0 {name=l325 lab=NBIAS}
C {devices/lab_pin.sym} 2020 4880 0 0 {name=l326 lab=VSS}
T {as MT1} 2040 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4880 0 0 {name=MT3 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 4850 0 0 {name=l327 lab=T}
C {devices/lab_pin.sym} 2320 4910 0 0 {name=l328 lab=VSS}
C {devices/lab_pin.sym} 2280 4880 0 0 {name=l329 lab=NBIAS}
C {devices/lab_pin.sym} 2320 4880 0 0 {name=l330 lab=VSS}
T {as MT1} 2340 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5140 0 0 {name=MT4 l=10.0u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 5110 0 0 {name=l331 lab=T}
C {devices/lab_pin.sym} 220 5170 0 0 {name=l332 lab=VSS}
C {devices/lab_pin.sym} 180 5140 0 0 {name=l333 lab=NBIAS}
C {devices/lab_pin.sym} 220 5140 0 0 {name=l334 lab=VSS}
T {as MT1} 240 5080 0 0 0.2 0.2 {}
T {no estimated wire loads: the drawn cell is simulated from its extraction} 200 -100 0 0 0.2 0.2 {}
