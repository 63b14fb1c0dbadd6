v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schematic/gen_cmp.py: change the script, then make schematics} -200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 0 {name=l1 lab=INP}
C {devices/iopin.sym} -200 -370 0 0 {name=l2 lab=INN}
C {devices/iopin.sym} -200 -340 0 0 {name=l3 lab=OUT}
C {devices/iopin.sym} -200 -310 0 0 {name=l4 lab=HYST_EN}
C {devices/iopin.sym} -200 -280 0 0 {name=l5 lab=NBIAS}
C {devices/iopin.sym} -200 -250 0 0 {name=l6 lab=PBIAS}
C {devices/iopin.sym} -200 -220 0 0 {name=l7 lab=EN}
C {devices/iopin.sym} -200 -190 0 0 {name=l8 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 220 230 0 0 {name=l11 lab=DT}
C {devices/lab_pin.sym} 180 200 0 0 {name=l12 lab=NBIAS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l13 lab=VSS}
T {tail, NMOS unit: I_B} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MTSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l14 lab=DT}
C {devices/lab_pin.sym} 520 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l16 lab=EN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l17 lab=VSS}
T {branch switch: below 1 mV} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MA l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l18 lab=D1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 780 200 0 0 {name=l20 lab=INP}
C {devices/lab_pin.sym} 820 200 0 0 {name=l21 lab=VSS}
T {pair, W/L = 20: weak inversion} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MB l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l22 lab=O1}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l24 lab=INN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=ML1 l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=D1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l28 lab=D1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l29 lab=VDD}
T {mirror load, W/L = 5: V_SG leaves the pair its V_DS} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=ML2 l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l31 lab=O1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l32 lab=D1}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MS l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l35 lab=O2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l36 lab=O1}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l37 lab=VDD}
T {as the load: I_B / 2 at balance} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MSK1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l38 lab=O2}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l39 lab=SK}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l40 lab=NBIAS}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l41 lab=VSS}
T {two NMOS units in series: I_B / 2} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MSK2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l42 lab=SK}
C {devices/lab_pin.sym} 220 490 0 0 {name=l43 lab=DS2}
C {devices/lab_pin.sym} 180 460 0 0 {name=l44 lab=NBIAS}
C {devices/lab_pin.sym} 220 460 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=MSSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l46 lab=DS2}
C {devices/lab_pin.sym} 520 490 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 480 460 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} 520 460 0 0 {name=l49 lab=VSS}
T {branch switch} 540 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MOFF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 820 490 0 0 {name=l51 lab=O2}
C {devices/lab_pin.sym} 780 460 0 0 {name=l52 lab=EN}
C {devices/lab_pin.sym} 820 460 0 0 {name=l53 lab=VDD}
T {O2 high when off, so OUT low} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=MOP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l55 lab=XP}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l56 lab=O2}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l57 lab=VDD}
T {Schmitt trigger: OUT snaps while O2 creeps} 1140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 460 0 0 {name=MOP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l58 lab=XP}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l60 lab=O2}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=MOPF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l62 lab=XP}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l64 lab=OUT}
C {devices/lab_pin.sym} 1720 460 0 0 {name=l65 lab=VDD}
T {feedback: lower trip of O2} 1740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MON1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l66 lab=OUT}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l67 lab=XN}
C {devices/lab_pin.sym} 1980 460 0 0 {name=l68 lab=O2}
C {devices/lab_pin.sym} 2020 460 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 0 {name=MON2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l70 lab=XN}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l72 lab=O2}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MONF l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 220 750 0 0 {name=l75 lab=XN}
C {devices/lab_pin.sym} 180 720 0 0 {name=l76 lab=OUT}
C {devices/lab_pin.sym} 220 720 0 0 {name=l77 lab=VSS}
T {feedback: upper trip of O2} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 720 0 0 {name=CSO2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l78 lab=O2}
C {devices/lab_pin.sym} 500 750 0 0 {name=l79 lab=VSS}
T {100 fF} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=CSXP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l80 lab=XP}
C {devices/lab_pin.sym} 800 750 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 720 0 0 {name=CSXN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l82 lab=XN}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l83 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 720 0 0 {name=CSOUT model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l84 lab=OUT}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 720 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l87 lab=OUTB}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l88 lab=OUT}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l89 lab=VDD}
T {OUT inverter} 1740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MIN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l90 lab=OUTB}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l92 lab=OUT}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 720 0 0 {name=MHA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l95 lab=HONB}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l96 lab=EN}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l97 lab=VDD}
T {NAND of EN and HYST_EN} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MHB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l99 lab=HONB}
C {devices/lab_pin.sym} 180 980 0 0 {name=l100 lab=HYST_EN}
C {devices/lab_pin.sym} 220 980 0 0 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 980 0 0 {name=MHC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 950 0 0 {name=l102 lab=HONB}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l103 lab=HM}
C {devices/lab_pin.sym} 480 980 0 0 {name=l104 lab=HYST_EN}
C {devices/lab_pin.sym} 520 980 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=MHD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 950 0 0 {name=l106 lab=HM}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 780 980 0 0 {name=l108 lab=EN}
C {devices/lab_pin.sym} 820 980 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 980 0 0 {name=MH l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1120 1010 0 0 {name=l111 lab=SHY}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l112 lab=PBIAS}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l113 lab=VDD}
T {I_H about I_B / 130: 1 mV wide} 1140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 980 0 0 {name=MHSW l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l114 lab=SHY}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l115 lab=HY}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l116 lab=HONB}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l117 lab=VDD}
T {branch switch, drain side: SHY stays at VDD when off} 1440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 980 0 0 {name=MHS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l118 lab=HY}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l119 lab=O1}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l120 lab=G1}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l121 lab=VDD}
T {into O1 while OUT high} 1740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 980 0 0 {name=MHS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l122 lab=HY}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l123 lab=D1}
C {devices/lab_pin.sym} 1980 980 0 0 {name=l124 lab=G2}
C {devices/lab_pin.sym} 2020 980 0 0 {name=l125 lab=VDD}
T {into D1 while OUT low} 2040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 980 0 0 {name=CSOUTB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l126 lab=OUTB}
C {devices/lab_pin.sym} 2300 1010 0 0 {name=l127 lab=VSS}
T {100 fF: the steering switches turn over in about 10 ns} 2340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1240 0 0 {name=CSHY model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1210 0 0 {name=l128 lab=HY}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l129 lab=VSS}
T {50 fF: HY holds while they do} 240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1240 0 0 {name=MHIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l131 lab=HON}
C {devices/lab_pin.sym} 480 1240 0 0 {name=l132 lab=HONB}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l133 lab=VDD}
T {HON inverter} 540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=MHIN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1210 0 0 {name=l134 lab=HON}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l136 lab=HONB}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1240 0 0 {name=MG1A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1210 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l139 lab=G1}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=l140 lab=OUT}
C {devices/lab_pin.sym} 1120 1240 0 0 {name=l141 lab=VDD}
T {G1 = NAND of OUT and HON} 1140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1240 0 0 {name=MG1B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1210 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l143 lab=G1}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l144 lab=HON}
C {devices/lab_pin.sym} 1420 1240 0 0 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1240 0 0 {name=MG1C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1210 0 0 {name=l146 lab=G1}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l147 lab=X1}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l148 lab=OUT}
C {devices/lab_pin.sym} 1720 1240 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1240 0 0 {name=MG1D l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1210 0 0 {name=l150 lab=X1}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1980 1240 0 0 {name=l152 lab=HON}
C {devices/lab_pin.sym} 2020 1240 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1240 0 0 {name=MG2A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1210 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l155 lab=G2}
C {devices/lab_pin.sym} 2280 1240 0 0 {name=l156 lab=OUTB}
C {devices/lab_pin.sym} 2320 1240 0 0 {name=l157 lab=VDD}
T {G2 = NAND of OUTB and HON} 2340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MG2B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l159 lab=G2}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l160 lab=HON}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l161 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MG2C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l162 lab=G2}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l163 lab=X2}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l164 lab=OUTB}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MG2D l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l166 lab=X2}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l168 lab=HON}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l169 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 1500 0 0 {name=CSG1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l170 lab=G1}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l171 lab=VSS}
T {100 fF, as OUTB} 1140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CSG2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l172 lab=G2}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l173 lab=VSS}
C {devices/capa.sym} 1700 1500 0 0 {name=CTAIL value=5f m=1}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l174 lab=TAIL}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l175 lab=VSS}
T {estimated wire load} 1740 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1500 0 0 {name=CDT value=2f m=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l176 lab=DT}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l177 lab=VSS}
C {devices/capa.sym} 2300 1500 0 0 {name=CD1 value=5f m=1}
C {devices/lab_pin.sym} 2300 1470 0 0 {name=l178 lab=D1}
C {devices/lab_pin.sym} 2300 1530 0 0 {name=l179 lab=VSS}
C {devices/capa.sym} 200 1760 0 0 {name=CO1 value=5f m=1}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l180 lab=O1}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l181 lab=VSS}
C {devices/capa.sym} 500 1760 0 0 {name=CO2 value=5f m=1}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l182 lab=O2}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l183 lab=VSS}
C {devices/capa.sym} 800 1760 0 0 {name=CDS2 value=2f m=1}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l184 lab=DS2}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l185 lab=VSS}
C {devices/capa.sym} 1100 1760 0 0 {name=CSK value=2f m=1}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l186 lab=SK}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l187 lab=VSS}
C {devices/capa.sym} 1400 1760 0 0 {name=CXP value=2f m=1}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l188 lab=XP}
C {devices/lab_pin.sym} 1400 1790 0 0 {name=l189 lab=VSS}
C {devices/capa.sym} 1700 1760 0 0 {name=CXN value=2f m=1}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l190 lab=XN}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l191 lab=VSS}
C {devices/capa.sym} 2000 1760 0 0 {name=COUT value=2f m=1}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l192 lab=OUT}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l193 lab=VSS}
C {devices/capa.sym} 2300 1760 0 0 {name=COUTB value=2f m=1}
C {devices/lab_pin.sym} 2300 1730 0 0 {name=l194 lab=OUTB}
C {devices/lab_pin.sym} 2300 1790 0 0 {name=l195 lab=VSS}
C {devices/capa.sym} 200 2020 0 0 {name=CHONB value=2f m=1}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l196 lab=HONB}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l197 lab=VSS}
C {devices/capa.sym} 500 2020 0 0 {name=CHM value=1f m=1}
C {devices/lab_pin.sym} 500 1990 0 0 {name=l198 lab=HM}
C {devices/lab_pin.sym} 500 2050 0 0 {name=l199 lab=VSS}
C {devices/capa.sym} 800 2020 0 0 {name=CSHY value=1f m=1}
C {devices/lab_pin.sym} 800 1990 0 0 {name=l200 lab=SHY}
C {devices/lab_pin.sym} 800 2050 0 0 {name=l201 lab=VSS}
C {devices/capa.sym} 1100 2020 0 0 {name=CHY value=2f m=1}
C {devices/lab_pin.sym} 1100 1990 0 0 {name=l202 lab=HY}
C {devices/lab_pin.sym} 1100 2050 0 0 {name=l203 lab=VSS}
C {devices/capa.sym} 1400 2020 0 0 {name=CHON value=2f m=1}
C {devices/lab_pin.sym} 1400 1990 0 0 {name=l204 lab=HON}
C {devices/lab_pin.sym} 1400 2050 0 0 {name=l205 lab=VSS}
C {devices/capa.sym} 1700 2020 0 0 {name=CG1 value=2f m=1}
C {devices/lab_pin.sym} 1700 1990 0 0 {name=l206 lab=G1}
C {devices/lab_pin.sym} 1700 2050 0 0 {name=l207 lab=VSS}
C {devices/capa.sym} 2000 2020 0 0 {name=CG2 value=2f m=1}
C {devices/lab_pin.sym} 2000 1990 0 0 {name=l208 lab=G2}
C {devices/lab_pin.sym} 2000 2050 0 0 {name=l209 lab=VSS}
C {devices/capa.sym} 2300 2020 0 0 {name=CX1 value=1f m=1}
C {devices/lab_pin.sym} 2300 1990 0 0 {name=l210 lab=X1}
C {devices/lab_pin.sym} 2300 2050 0 0 {name=l211 lab=VSS}
C {devices/capa.sym} 200 2280 0 0 {name=CX2 value=1f m=1}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l212 lab=X2}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l213 lab=VSS}
