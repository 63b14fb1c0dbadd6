v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schematic/gen_bias.py: change the script, then make schematics} -200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -200 -370 0 0 {name=l2 lab=VSS}
C {devices/iopin.sym} -200 -340 0 0 {name=l3 lab=EN}
C {devices/iopin.sym} -200 -310 0 0 {name=l4 lab=ENB}
C {devices/iopin.sym} -200 -280 0 0 {name=l5 lab=NBIAS}
C {devices/iopin.sym} -200 -250 0 0 {name=l6 lab=PBIAS}
C {devices/iopin.sym} -200 -220 0 0 {name=l7 lab=VCM}
C {devices/iopin.sym} -200 -190 0 0 {name=l8 lab=BIAS_OK}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MENP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=VDD}
T {ENB inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MENN1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l13 lab=ENB}
C {devices/lab_pin.sym} 520 230 0 0 {name=l14 lab=SEN}
C {devices/lab_pin.sym} 480 200 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l16 lab=VSS}
T {stack of two: 1.3 nA off at 105 C} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MENN2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l17 lab=SEN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MP1 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l23 lab=PG}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l24 lab=VDD}
T {core diode, W/L = 50: inversion coefficient 0.02} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP2_0 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=SRB}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l26 lab=DP2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l27 lab=PG}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=SRB}
T {degenerated, 1 of K = 8; n-well on its source} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MP2_1 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l29 lab=SRB}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l30 lab=DP2}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l31 lab=PG}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l32 lab=SRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP2_2 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l33 lab=SRB}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l34 lab=DP2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l35 lab=PG}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l36 lab=SRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MP2_3 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l37 lab=SRB}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l38 lab=DP2}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l39 lab=PG}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l40 lab=SRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MP2_4 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l41 lab=SRB}
C {devices/lab_pin.sym} 220 490 0 0 {name=l42 lab=DP2}
C {devices/lab_pin.sym} 180 460 0 0 {name=l43 lab=PG}
C {devices/lab_pin.sym} 220 460 0 0 {name=l44 lab=SRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 460 0 0 {name=MP2_5 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l45 lab=SRB}
C {devices/lab_pin.sym} 520 490 0 0 {name=l46 lab=DP2}
C {devices/lab_pin.sym} 480 460 0 0 {name=l47 lab=PG}
C {devices/lab_pin.sym} 520 460 0 0 {name=l48 lab=SRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MP2_6 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l49 lab=SRB}
C {devices/lab_pin.sym} 820 490 0 0 {name=l50 lab=DP2}
C {devices/lab_pin.sym} 780 460 0 0 {name=l51 lab=PG}
C {devices/lab_pin.sym} 820 460 0 0 {name=l52 lab=SRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=MP2_7 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l53 lab=SRB}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l54 lab=DP2}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l55 lab=PG}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l56 lab=SRB}
C {sg13g2_pr/rhigh.sym} 1400 460 0 0 {name=RB w=0.5u l=26.8u model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1400 490 0 0 {name=l58 lab=SRB}
T {R_B: n U_T ln 8 / 250 nA} 1440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=MSW2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l59 lab=DP2}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l60 lab=NBIAS}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 1720 460 0 0 {name=l62 lab=VDD}
T {branch switch, drain side} 1740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MN1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l63 lab=NBIAS}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1980 460 0 0 {name=l65 lab=NBIAS}
C {devices/lab_pin.sym} 2020 460 0 0 {name=l66 lab=VSS}
T {NBIAS unit, diode} 2040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 0 {name=MN2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l67 lab=DN2}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l69 lab=NBIAS}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l70 lab=VSS}
T {NMOS unit, copy into PG} 2340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MC2 l=1u w=22.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l71 lab=DC2}
C {devices/lab_pin.sym} 220 750 0 0 {name=l72 lab=DN2}
C {devices/lab_pin.sym} 180 720 0 0 {name=l73 lab=VCM}
C {devices/lab_pin.sym} 220 720 0 0 {name=l74 lab=VSS}
T {cascode: V_DS of MN2 near that of MN1} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 720 0 0 {name=MSW4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 690 0 0 {name=l75 lab=PG}
C {devices/lab_pin.sym} 520 750 0 0 {name=l76 lab=DC2}
C {devices/lab_pin.sym} 480 720 0 0 {name=l77 lab=ENB}
C {devices/lab_pin.sym} 520 720 0 0 {name=l78 lab=VDD}
T {branch switch, drain side} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=MOFFG l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 820 750 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 780 720 0 0 {name=l81 lab=EN}
C {devices/lab_pin.sym} 820 720 0 0 {name=l82 lab=VDD}
T {PG to VDD when off} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=MOFFN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 690 0 0 {name=l83 lab=NBIAS}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l85 lab=ENB}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l86 lab=VSS}
T {NBIAS to VSS when off; small gate: 0.6 nA tunnelling} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MN3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l87 lab=DN3}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l89 lab=NBIAS}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l90 lab=VSS}
T {NMOS unit, copy into PBIAS} 1440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=MC3 l=1u w=22.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l91 lab=DC3}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l92 lab=DN3}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l93 lab=VCM}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l94 lab=VSS}
T {cascode, as MC2} 1740 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=MSW5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l95 lab=PBIAS}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l96 lab=DC3}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l97 lab=ENB}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l98 lab=PBIAS}
T {branch switch, n-well on its source: passes at slow} 2040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 720 0 0 {name=MP3 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l100 lab=PBIAS}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l101 lab=PBIAS}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l102 lab=VDD}
T {PBIAS unit, diode} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MOFFP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l104 lab=PBIAS}
C {devices/lab_pin.sym} 180 980 0 0 {name=l105 lab=EN}
C {devices/lab_pin.sym} 220 980 0 0 {name=l106 lab=VDD}
T {PBIAS to VDD when off} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 980 0 0 {name=MDSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 950 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l108 lab=SDET}
C {devices/lab_pin.sym} 480 980 0 0 {name=l109 lab=ENB}
C {devices/lab_pin.sym} 520 980 0 0 {name=l110 lab=VDD}
T {branch switch} 540 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 980 0 0 {name=MDET l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 950 0 0 {name=l111 lab=SDET}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l112 lab=RUN}
C {devices/lab_pin.sym} 780 980 0 0 {name=l113 lab=PBIAS}
C {devices/lab_pin.sym} 820 980 0 0 {name=l114 lab=VDD}
T {run detector, PMOS unit} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 980 0 0 {name=MRST l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l115 lab=RUN}
C {devices/lab_pin.sym} 1120 1010 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l117 lab=ENB}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l118 lab=VSS}
T {RUN low when off} 1140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 980 0 0 {name=MHOLD l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l119 lab=RUN}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l120 lab=SHD}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l121 lab=NBIAS}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l122 lab=VSS}
T {hold, I_B / 4: RUN rises only once PBIAS carries I_B} 1440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 980 0 0 {name=MHDSW l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l123 lab=SHD}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l125 lab=KICK}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l126 lab=VSS}
T {hold off once running} 1740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 980 0 0 {name=CRUN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l127 lab=RUN}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l128 lab=VSS}
T {200 fF: RUN stays low on a supply ramp} 2040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 980 0 0 {name=MKGP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 950 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2320 1010 0 0 {name=l130 lab=SKG}
C {devices/lab_pin.sym} 2280 980 0 0 {name=l131 lab=RUN}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l132 lab=VDD}
T {KICK = not (RUN or ENB)} 2340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=MKGP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l133 lab=SKG}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l134 lab=KICK}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l135 lab=ENB}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1240 0 0 {name=MKGN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1210 0 0 {name=l137 lab=KICK}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 480 1240 0 0 {name=l139 lab=RUN}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=MKGN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1210 0 0 {name=l141 lab=KICK}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l143 lab=ENB}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1240 0 0 {name=MKSW l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1210 0 0 {name=l145 lab=PG}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l146 lab=SKICK}
C {devices/lab_pin.sym} 1080 1240 0 0 {name=l147 lab=EN}
C {devices/lab_pin.sym} 1120 1240 0 0 {name=l148 lab=VSS}
T {kick switch} 1140 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1240 0 0 {name=MKICK l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1210 0 0 {name=l149 lab=SKICK}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l151 lab=KICK}
C {devices/lab_pin.sym} 1420 1240 0 0 {name=l152 lab=VSS}
T {kick, about 1 uA} 1440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1240 0 0 {name=MCM l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1210 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l154 lab=DCM}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l155 lab=PG}
C {devices/lab_pin.sym} 1720 1240 0 0 {name=l156 lab=VDD}
T {core copy: VCM up with the kick} 1740 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1240 0 0 {name=MCMSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1210 0 0 {name=l157 lab=DCM}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l158 lab=VCM}
C {devices/lab_pin.sym} 1980 1240 0 0 {name=l159 lab=ENB}
C {devices/lab_pin.sym} 2020 1240 0 0 {name=l160 lab=VDD}
T {branch switch, drain side: no junction bias when off} 2040 1180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -160 0 0 {name=l161 lab=VCM_FOLLOWER}
C {sg13g2_pr/rhigh.sym} 2300 1240 0 0 {name=RCM1 w=0.5u l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1210 0 0 {name=l162 lab=VCM}
C {devices/lab_pin.sym} 2300 1270 0 0 {name=l163 lab=VCMR}
T {VCM step above the replica, PTAT: 0.4 of RCM2} 2340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MCMR l=1u w=22.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l164 lab=VCMR}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l165 lab=VCM_FOLLOWER}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l166 lab=VCMR}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l167 lab=VSS}
T {pair replica, source raised like the pairs: tails at the pair V_GS plus 1.4 of RCM2} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 1500 0 0 {name=RCM2 w=0.5u l=149.3u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l168 lab=VCM_FOLLOWER}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l169 lab=WCM}
T {follower input: the pair V_GS plus this step} 540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MCMD l=1u w=22.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l170 lab=WCM}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l172 lab=WCM}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l173 lab=VSS}
T {replica of the stage-1 pair: W/L 90 at 1 uA} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=MCMOFF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l174 lab=VCM}
C {devices/lab_pin.sym} 1120 1530 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l176 lab=ENB}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l177 lab=VSS}
T {VCM to VSS when off} 1140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MHSW l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l179 lab=SH}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l180 lab=ENB}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l181 lab=VDD}
T {branch switch} 1440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1500 0 0 {name=MHP l=50u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l182 lab=SH}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l183 lab=HT}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l184 lab=PBIAS}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l185 lab=VDD}
T {I_B / 5 into the stack} 1740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1500 0 0 {name=RH w=0.5u l=80u model=rhigh body=VSS spiceprefix=X b=29 m=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l186 lab=HT}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l187 lab=HN}
T {R_H: about 0.38 V at I_B / 5} 2040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1500 0 0 {name=MHN l=50u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l188 lab=HN}
C {devices/lab_pin.sym} 2320 1530 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l190 lab=HN}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l191 lab=VSS}
T {V_GS replica: unit density} 2340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=MHK l=50u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l192 lab=QH}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l194 lab=HN}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l195 lab=VSS}
T {copy of the stack current} 240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1760 0 0 {name=MQSW l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l197 lab=SQ}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l198 lab=ENB}
C {devices/lab_pin.sym} 520 1760 0 0 {name=l199 lab=VDD}
T {branch switch} 540 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1760 0 0 {name=MQP l=60u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l200 lab=SQ}
C {devices/lab_pin.sym} 820 1790 0 0 {name=l201 lab=QH}
C {devices/lab_pin.sym} 780 1760 0 0 {name=l202 lab=PBIAS}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l203 lab=VDD}
T {0.83 of I_B / 5: QH low once MHP saturates} 840 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1760 0 0 {name=MDLSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l205 lab=SDL}
C {devices/lab_pin.sym} 1080 1760 0 0 {name=l206 lab=ENB}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l207 lab=VDD}
T {branch switch} 1140 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1760 0 0 {name=MDLP l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l208 lab=SDL}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l209 lab=DLY}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l210 lab=PBIAS}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l211 lab=VDD}
T {I_B / 16 into C_DL: 25 us at tt} 1440 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1760 0 0 {name=CDL model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l212 lab=DLY}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l213 lab=VSS}
T {C_DL, 0.5 pF} 1740 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1760 0 0 {name=MDLR1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l214 lab=DLY}
C {devices/lab_pin.sym} 2020 1790 0 0 {name=l215 lab=SDR}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l216 lab=KICK}
C {devices/lab_pin.sym} 2020 1760 0 0 {name=l217 lab=VSS}
T {DLY low while kicking; stack of two: I_B / 16 is 20 nA at ff, 105 C, wcs} 2040 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1760 0 0 {name=MDLR2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l218 lab=SDR}
C {devices/lab_pin.sym} 2320 1790 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2280 1760 0 0 {name=l220 lab=KICK}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l221 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2020 0 0 {name=MDLO l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1990 0 0 {name=l222 lab=DLY}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l224 lab=ENB}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l225 lab=VSS}
T {DLY low when off} 240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2020 0 0 {name=MDIP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1990 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l227 lab=DLYB}
C {devices/lab_pin.sym} 480 2020 0 0 {name=l228 lab=DLY}
C {devices/lab_pin.sym} 520 2020 0 0 {name=l229 lab=VDD}
T {DLY inverter, switching near mid-supply} 540 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2020 0 0 {name=MDIN1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1990 0 0 {name=l230 lab=DLYB}
C {devices/lab_pin.sym} 820 2050 0 0 {name=l231 lab=SDI}
C {devices/lab_pin.sym} 780 2020 0 0 {name=l232 lab=DLY}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l233 lab=VSS}
T {stack of two: high when off} 840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2020 0 0 {name=MDIN2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1990 0 0 {name=l234 lab=SDI}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1080 2020 0 0 {name=l236 lab=DLY}
C {devices/lab_pin.sym} 1120 2020 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2020 0 0 {name=MNRP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1990 0 0 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l239 lab=NRM}
C {devices/lab_pin.sym} 1380 2020 0 0 {name=l240 lab=QH}
C {devices/lab_pin.sym} 1420 2020 0 0 {name=l241 lab=VDD}
T {NOR of QH and DLYB} 1440 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2020 0 0 {name=MNRP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1990 0 0 {name=l242 lab=NRM}
C {devices/lab_pin.sym} 1720 2050 0 0 {name=l243 lab=BIAS_OK}
C {devices/lab_pin.sym} 1680 2020 0 0 {name=l244 lab=DLYB}
C {devices/lab_pin.sym} 1720 2020 0 0 {name=l245 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2020 0 0 {name=MNRN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1990 0 0 {name=l246 lab=BIAS_OK}
C {devices/lab_pin.sym} 2020 2050 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1980 2020 0 0 {name=l248 lab=QH}
C {devices/lab_pin.sym} 2020 2020 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2020 0 0 {name=MNRN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1990 0 0 {name=l250 lab=BIAS_OK}
C {devices/lab_pin.sym} 2320 2050 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 2280 2020 0 0 {name=l252 lab=DLYB}
C {devices/lab_pin.sym} 2320 2020 0 0 {name=l253 lab=VSS}
C {devices/capa.sym} 200 2280 0 0 {name=CENB value=50f m=1}
C {devices/lab_pin.sym} 200 2250 0 0 {name=l254 lab=ENB}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l255 lab=VSS}
C {devices/capa.sym} 500 2280 0 0 {name=CSRB value=5f m=1}
C {devices/lab_pin.sym} 500 2250 0 0 {name=l256 lab=SRB}
C {devices/lab_pin.sym} 500 2310 0 0 {name=l257 lab=VSS}
T {estimated wire load} 540 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2280 0 0 {name=CDP2 value=5f m=1}
C {devices/lab_pin.sym} 800 2250 0 0 {name=l258 lab=DP2}
C {devices/lab_pin.sym} 800 2310 0 0 {name=l259 lab=VSS}
C {devices/capa.sym} 1100 2280 0 0 {name=CDN2 value=2f m=1}
C {devices/lab_pin.sym} 1100 2250 0 0 {name=l260 lab=DN2}
C {devices/lab_pin.sym} 1100 2310 0 0 {name=l261 lab=VSS}
C {devices/capa.sym} 1400 2280 0 0 {name=CDN3 value=2f m=1}
C {devices/lab_pin.sym} 1400 2250 0 0 {name=l262 lab=DN3}
C {devices/lab_pin.sym} 1400 2310 0 0 {name=l263 lab=VSS}
C {devices/capa.sym} 1700 2280 0 0 {name=CDC2 value=2f m=1}
C {devices/lab_pin.sym} 1700 2250 0 0 {name=l264 lab=DC2}
C {devices/lab_pin.sym} 1700 2310 0 0 {name=l265 lab=VSS}
C {devices/capa.sym} 2000 2280 0 0 {name=CDC3 value=2f m=1}
C {devices/lab_pin.sym} 2000 2250 0 0 {name=l266 lab=DC3}
C {devices/lab_pin.sym} 2000 2310 0 0 {name=l267 lab=VSS}
C {devices/capa.sym} 2300 2280 0 0 {name=CSEN value=1f m=1}
C {devices/lab_pin.sym} 2300 2250 0 0 {name=l268 lab=SEN}
C {devices/lab_pin.sym} 2300 2310 0 0 {name=l269 lab=VSS}
C {devices/capa.sym} 200 2540 0 0 {name=CSDET value=2f m=1}
C {devices/lab_pin.sym} 200 2510 0 0 {name=l270 lab=SDET}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l271 lab=VSS}
C {devices/capa.sym} 500 2540 0 0 {name=CRUN value=2f m=1}
C {devices/lab_pin.sym} 500 2510 0 0 {name=l272 lab=RUN}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l273 lab=VSS}
C {devices/capa.sym} 800 2540 0 0 {name=CSKG value=1f m=1}
C {devices/lab_pin.sym} 800 2510 0 0 {name=l274 lab=SKG}
C {devices/lab_pin.sym} 800 2570 0 0 {name=l275 lab=VSS}
C {devices/capa.sym} 1100 2540 0 0 {name=CKICK value=2f m=1}
C {devices/lab_pin.sym} 1100 2510 0 0 {name=l276 lab=KICK}
C {devices/lab_pin.sym} 1100 2570 0 0 {name=l277 lab=VSS}
C {devices/capa.sym} 1400 2540 0 0 {name=CSKICK value=2f m=1}
C {devices/lab_pin.sym} 1400 2510 0 0 {name=l278 lab=SKICK}
C {devices/lab_pin.sym} 1400 2570 0 0 {name=l279 lab=VSS}
C {devices/capa.sym} 1700 2540 0 0 {name=CDCM value=2f m=1}
C {devices/lab_pin.sym} 1700 2510 0 0 {name=l280 lab=DCM}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l281 lab=VSS}
C {devices/capa.sym} 2000 2540 0 0 {name=CVCMR value=2f m=1}
C {devices/lab_pin.sym} 2000 2510 0 0 {name=l282 lab=VCMR}
C {devices/lab_pin.sym} 2000 2570 0 0 {name=l283 lab=VSS}
C {devices/capa.sym} 2300 2540 0 0 {name=CWCM value=5f m=1}
C {devices/lab_pin.sym} 2300 2510 0 0 {name=l284 lab=WCM}
C {devices/lab_pin.sym} 2300 2570 0 0 {name=l285 lab=VSS}
C {devices/capa.sym} 200 2800 0 0 {name=CVCM_FOLLOWER value=5f m=1}
C {devices/lab_pin.sym} 200 2770 0 0 {name=l286 lab=VCM_FOLLOWER}
C {devices/lab_pin.sym} 200 2830 0 0 {name=l287 lab=VSS}
C {devices/capa.sym} 500 2800 0 0 {name=CSH value=2f m=1}
C {devices/lab_pin.sym} 500 2770 0 0 {name=l288 lab=SH}
C {devices/lab_pin.sym} 500 2830 0 0 {name=l289 lab=VSS}
C {devices/capa.sym} 800 2800 0 0 {name=CHT value=5f m=1}
C {devices/lab_pin.sym} 800 2770 0 0 {name=l290 lab=HT}
C {devices/lab_pin.sym} 800 2830 0 0 {name=l291 lab=VSS}
C {devices/capa.sym} 1100 2800 0 0 {name=CHN value=10f m=1}
C {devices/lab_pin.sym} 1100 2770 0 0 {name=l292 lab=HN}
C {devices/lab_pin.sym} 1100 2830 0 0 {name=l293 lab=VSS}
C {devices/capa.sym} 1400 2800 0 0 {name=CSHD value=1f m=1}
C {devices/lab_pin.sym} 1400 2770 0 0 {name=l294 lab=SHD}
C {devices/lab_pin.sym} 1400 2830 0 0 {name=l295 lab=VSS}
C {devices/capa.sym} 1700 2800 0 0 {name=CSQ value=2f m=1}
C {devices/lab_pin.sym} 1700 2770 0 0 {name=l296 lab=SQ}
C {devices/lab_pin.sym} 1700 2830 0 0 {name=l297 lab=VSS}
C {devices/capa.sym} 2000 2800 0 0 {name=CQH value=2f m=1}
C {devices/lab_pin.sym} 2000 2770 0 0 {name=l298 lab=QH}
C {devices/lab_pin.sym} 2000 2830 0 0 {name=l299 lab=VSS}
C {devices/capa.sym} 2300 2800 0 0 {name=CSDL value=2f m=1}
C {devices/lab_pin.sym} 2300 2770 0 0 {name=l300 lab=SDL}
C {devices/lab_pin.sym} 2300 2830 0 0 {name=l301 lab=VSS}
C {devices/capa.sym} 200 3060 0 0 {name=CSDR value=1f m=1}
C {devices/lab_pin.sym} 200 3030 0 0 {name=l302 lab=SDR}
C {devices/lab_pin.sym} 200 3090 0 0 {name=l303 lab=VSS}
C {devices/capa.sym} 500 3060 0 0 {name=CDLY value=2f m=1}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l304 lab=DLY}
C {devices/lab_pin.sym} 500 3090 0 0 {name=l305 lab=VSS}
C {devices/capa.sym} 800 3060 0 0 {name=CSDI value=1f m=1}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l306 lab=SDI}
C {devices/lab_pin.sym} 800 3090 0 0 {name=l307 lab=VSS}
C {devices/capa.sym} 1100 3060 0 0 {name=CDLYB value=2f m=1}
C {devices/lab_pin.sym} 1100 3030 0 0 {name=l308 lab=DLYB}
C {devices/lab_pin.sym} 1100 3090 0 0 {name=l309 lab=VSS}
C {devices/capa.sym} 1400 3060 0 0 {name=CNRM value=1f m=1}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l310 lab=NRM}
C {devices/lab_pin.sym} 1400 3090 0 0 {name=l311 lab=VSS}
