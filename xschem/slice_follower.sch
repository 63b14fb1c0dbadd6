v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/schematic/gen_follower.py: change the script, then make schematics} -200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 0 {name=l1 lab=FILTP}
C {devices/iopin.sym} -200 -370 0 0 {name=l2 lab=FILTN}
C {devices/iopin.sym} -200 -340 0 0 {name=l3 lab=HYST_EN}
C {devices/iopin.sym} -200 -310 0 0 {name=l4 lab=NBIAS}
C {devices/iopin.sym} -200 -280 0 0 {name=l5 lab=PBIAS}
C {devices/iopin.sym} -200 -250 0 0 {name=l6 lab=EN}
C {devices/iopin.sym} -200 -220 0 0 {name=l7 lab=VDD}
C {devices/iopin.sym} -200 -190 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MTA l=80u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=SA}
C {devices/lab_pin.sym} 220 230 0 0 {name=l10 lab=DT}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=VSS}
T {tail, 55 nA at tt: NMOS current does not scale with 1/L} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MTB l=80u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l13 lab=SB}
C {devices/lab_pin.sym} 520 230 0 0 {name=l14 lab=DT}
C {devices/lab_pin.sym} 480 200 0 0 {name=l15 lab=NBIAS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MTSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l17 lab=DT}
C {devices/lab_pin.sym} 820 230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 lab=VSS}
T {branch switch} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MA l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l21 lab=DA}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l22 lab=SA}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l23 lab=FILTP}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l24 lab=VSS}
T {one finger, weak inversion} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MB l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=DC}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l26 lab=SB}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l27 lab=FILTN}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=VSS}
T {six fingers of MA: dead zone} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=RS w=0.5u l=76.7u model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l29 lab=SA}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l30 lab=SB}
T {R_S 2 Mohm: loop gain near 1 with MSHARE as MOUT} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPA l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l32 lab=DA}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l33 lab=DA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l34 lab=VDD}
T {mirror of I_A} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l36 lab=DB}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l37 lab=DA}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNA l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l39 lab=DB}
C {devices/lab_pin.sym} 220 490 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 180 460 0 0 {name=l41 lab=DB}
C {devices/lab_pin.sym} 220 460 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=MNB l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l43 lab=A}
C {devices/lab_pin.sym} 520 490 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 480 460 0 0 {name=l45 lab=DB}
C {devices/lab_pin.sym} 520 460 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MPC l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 490 0 0 {name=l48 lab=DC}
C {devices/lab_pin.sym} 780 460 0 0 {name=l49 lab=DC}
C {devices/lab_pin.sym} 820 460 0 0 {name=l50 lab=VDD}
T {mirror of I_B} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=MPD l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l52 lab=A}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l53 lab=DC}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 460 0 0 {name=MOUT l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l56 lab=A}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l57 lab=HOLD}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l58 lab=VDD}
T {held current} 1440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=MF l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l59 lab=HOLD}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l60 lab=DF}
C {devices/lab_pin.sym} 1680 460 0 0 {name=l61 lab=A}
C {devices/lab_pin.sym} 1720 460 0 0 {name=l62 lab=VDD}
T {charges the hold; long: its leakage at rest would hold HOLD below VDD} 1740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MFL l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l63 lab=DF}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l64 lab=DFS}
C {devices/lab_pin.sym} 1980 460 0 0 {name=l65 lab=NBIAS}
C {devices/lab_pin.sym} 2020 460 0 0 {name=l66 lab=VSS}
T {slew limit, I_B} 2040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 0 {name=MFSW l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l67 lab=DFS}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l69 lab=EN}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l70 lab=VSS}
T {branch switch} 2340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 720 0 0 {name=CH1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 690 0 0 {name=l71 lab=HOLD}
C {devices/lab_pin.sym} 200 750 0 0 {name=l72 lab=VDD}
T {hold, 6 pF with CH2} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 720 0 0 {name=CH2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l73 lab=HOLD}
C {devices/lab_pin.sym} 500 750 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=MDEC l=160u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 820 750 0 0 {name=l76 lab=HOLD}
C {devices/lab_pin.sym} 780 720 0 0 {name=l77 lab=PBIAS}
C {devices/lab_pin.sym} 820 720 0 0 {name=l78 lab=VDD}
T {decay, about I_B / 200: the held current falls with n U_T C_H / I_DEC, 220 us at tt} 840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 720 0 0 {name=MRST l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 690 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l80 lab=HOLD}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l81 lab=HYST_EN}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l82 lab=VDD}
T {reset until HYST_EN; long: off leakage} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=MSHARE l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l84 lab=FILTN}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l85 lab=HOLD}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l86 lab=VDD}
T {as MOUT} 1440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 720 0 0 {name=MDUMMY l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l88 lab=FILTP}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l90 lab=VDD}
T {as MSHARE, off: leakage and junction on FILTP too} 1740 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 720 0 0 {name=CSA value=5f m=1}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l91 lab=SA}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l92 lab=VSS}
T {estimated wire load} 2040 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 720 0 0 {name=CSB value=5f m=1}
C {devices/lab_pin.sym} 2300 690 0 0 {name=l93 lab=SB}
C {devices/lab_pin.sym} 2300 750 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 200 980 0 0 {name=CDT value=2f m=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l95 lab=DT}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 500 980 0 0 {name=CDA value=5f m=1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l97 lab=DA}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 800 980 0 0 {name=CDB value=5f m=1}
C {devices/lab_pin.sym} 800 950 0 0 {name=l99 lab=DB}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l100 lab=VSS}
C {devices/capa.sym} 1100 980 0 0 {name=CDC value=5f m=1}
C {devices/lab_pin.sym} 1100 950 0 0 {name=l101 lab=DC}
C {devices/lab_pin.sym} 1100 1010 0 0 {name=l102 lab=VSS}
C {devices/capa.sym} 1400 980 0 0 {name=CA value=5f m=1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l103 lab=A}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l104 lab=VSS}
C {devices/capa.sym} 1700 980 0 0 {name=CDF value=2f m=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l105 lab=DF}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 2000 980 0 0 {name=CDFS value=1f m=1}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l107 lab=DFS}
C {devices/lab_pin.sym} 2000 1010 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 2300 980 0 0 {name=CHOLD value=10f m=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l109 lab=HOLD}
C {devices/lab_pin.sym} 2300 1010 0 0 {name=l110 lab=VSS}
