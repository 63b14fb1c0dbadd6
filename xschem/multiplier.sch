v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=XP}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=XN}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=YP}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=YN}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=NBIAS}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=EN}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=VSS}
T {voltage adders, 8 matched halves} 0 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RH1A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=p100 lab=XP}
C {devices/lab_pin.sym} 0 -370 0 0 {name=p101 lab=RH1_1}
C {sg13g2_pr/rhigh.sym} 70 -400 0 0 {name=RH1B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 70 -430 0 0 {name=p102 lab=RH1_1}
C {devices/lab_pin.sym} 70 -370 0 0 {name=p103 lab=RH1_2}
C {sg13g2_pr/rhigh.sym} 140 -400 0 0 {name=RH1C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -430 0 0 {name=p104 lab=RH1_2}
C {devices/lab_pin.sym} 140 -370 0 0 {name=p105 lab=RH1_3}
C {sg13g2_pr/rhigh.sym} 210 -400 0 0 {name=RH1D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 210 -430 0 0 {name=p106 lab=RH1_3}
C {devices/lab_pin.sym} 210 -370 0 0 {name=p107 lab=G1}
T {R_h 1 Mohm: R_h/2 against the 67 kohm followers; four straight segments as drawn} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -400 0 0 {name=RH2A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=p108 lab=YP}
C {devices/lab_pin.sym} 300 -370 0 0 {name=p109 lab=RH2_1}
C {sg13g2_pr/rhigh.sym} 370 -400 0 0 {name=RH2B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 370 -430 0 0 {name=p110 lab=RH2_1}
C {devices/lab_pin.sym} 370 -370 0 0 {name=p111 lab=RH2_2}
C {sg13g2_pr/rhigh.sym} 440 -400 0 0 {name=RH2C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 440 -430 0 0 {name=p112 lab=RH2_2}
C {devices/lab_pin.sym} 440 -370 0 0 {name=p113 lab=RH2_3}
C {sg13g2_pr/rhigh.sym} 510 -400 0 0 {name=RH2D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 510 -430 0 0 {name=p114 lab=RH2_3}
C {devices/lab_pin.sym} 510 -370 0 0 {name=p115 lab=G1}
T {as RH1} 300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -400 0 0 {name=RH3A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=p116 lab=XN}
C {devices/lab_pin.sym} 600 -370 0 0 {name=p117 lab=RH3_1}
C {sg13g2_pr/rhigh.sym} 670 -400 0 0 {name=RH3B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 670 -430 0 0 {name=p118 lab=RH3_1}
C {devices/lab_pin.sym} 670 -370 0 0 {name=p119 lab=RH3_2}
C {sg13g2_pr/rhigh.sym} 740 -400 0 0 {name=RH3C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 -430 0 0 {name=p120 lab=RH3_2}
C {devices/lab_pin.sym} 740 -370 0 0 {name=p121 lab=RH3_3}
C {sg13g2_pr/rhigh.sym} 810 -400 0 0 {name=RH3D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 810 -430 0 0 {name=p122 lab=RH3_3}
C {devices/lab_pin.sym} 810 -370 0 0 {name=p123 lab=G2}
T {as RH1} 600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -400 0 0 {name=RH4A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=p124 lab=YN}
C {devices/lab_pin.sym} 900 -370 0 0 {name=p125 lab=RH4_1}
C {sg13g2_pr/rhigh.sym} 970 -400 0 0 {name=RH4B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 970 -430 0 0 {name=p126 lab=RH4_1}
C {devices/lab_pin.sym} 970 -370 0 0 {name=p127 lab=RH4_2}
C {sg13g2_pr/rhigh.sym} 1040 -400 0 0 {name=RH4C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -430 0 0 {name=p128 lab=RH4_2}
C {devices/lab_pin.sym} 1040 -370 0 0 {name=p129 lab=RH4_3}
C {sg13g2_pr/rhigh.sym} 1110 -400 0 0 {name=RH4D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1110 -430 0 0 {name=p130 lab=RH4_3}
C {devices/lab_pin.sym} 1110 -370 0 0 {name=p131 lab=G2}
T {as RH1} 900 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=RH5A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=p132 lab=XP}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=p133 lab=RH5_1}
C {sg13g2_pr/rhigh.sym} 1270 -400 0 0 {name=RH5B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1270 -430 0 0 {name=p134 lab=RH5_1}
C {devices/lab_pin.sym} 1270 -370 0 0 {name=p135 lab=RH5_2}
C {sg13g2_pr/rhigh.sym} 1340 -400 0 0 {name=RH5C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 -430 0 0 {name=p136 lab=RH5_2}
C {devices/lab_pin.sym} 1340 -370 0 0 {name=p137 lab=RH5_3}
C {sg13g2_pr/rhigh.sym} 1410 -400 0 0 {name=RH5D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1410 -430 0 0 {name=p138 lab=RH5_3}
C {devices/lab_pin.sym} 1410 -370 0 0 {name=p139 lab=G3}
T {as RH1} 1200 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -400 0 0 {name=RH6A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=p140 lab=YN}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=p141 lab=RH6_1}
C {sg13g2_pr/rhigh.sym} 1570 -400 0 0 {name=RH6B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1570 -430 0 0 {name=p142 lab=RH6_1}
C {devices/lab_pin.sym} 1570 -370 0 0 {name=p143 lab=RH6_2}
C {sg13g2_pr/rhigh.sym} 1640 -400 0 0 {name=RH6C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 -430 0 0 {name=p144 lab=RH6_2}
C {devices/lab_pin.sym} 1640 -370 0 0 {name=p145 lab=RH6_3}
C {sg13g2_pr/rhigh.sym} 1710 -400 0 0 {name=RH6D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1710 -430 0 0 {name=p146 lab=RH6_3}
C {devices/lab_pin.sym} 1710 -370 0 0 {name=p147 lab=G3}
T {as RH1} 1500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=RH7A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=p148 lab=XN}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=p149 lab=RH7_1}
C {sg13g2_pr/rhigh.sym} 1870 -400 0 0 {name=RH7B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1870 -430 0 0 {name=p150 lab=RH7_1}
C {devices/lab_pin.sym} 1870 -370 0 0 {name=p151 lab=RH7_2}
C {sg13g2_pr/rhigh.sym} 1940 -400 0 0 {name=RH7C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1940 -430 0 0 {name=p152 lab=RH7_2}
C {devices/lab_pin.sym} 1940 -370 0 0 {name=p153 lab=RH7_3}
C {sg13g2_pr/rhigh.sym} 2010 -400 0 0 {name=RH7D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2010 -430 0 0 {name=p154 lab=RH7_3}
C {devices/lab_pin.sym} 2010 -370 0 0 {name=p155 lab=G4}
T {as RH1} 1800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 -400 0 0 {name=RH8A w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=p156 lab=YP}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=p157 lab=RH8_1}
C {sg13g2_pr/rhigh.sym} 2170 -400 0 0 {name=RH8B w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2170 -430 0 0 {name=p158 lab=RH8_1}
C {devices/lab_pin.sym} 2170 -370 0 0 {name=p159 lab=RH8_2}
C {sg13g2_pr/rhigh.sym} 2240 -400 0 0 {name=RH8C w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 -430 0 0 {name=p160 lab=RH8_2}
C {devices/lab_pin.sym} 2240 -370 0 0 {name=p161 lab=RH8_3}
C {sg13g2_pr/rhigh.sym} 2310 -400 0 0 {name=RH8D w=0.5e-6 l=77.13e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2310 -430 0 0 {name=p162 lab=RH8_3}
C {devices/lab_pin.sym} 2310 -370 0 0 {name=p163 lab=G4}
T {as RH1} 2100 -470 0 0 0.2 0.2 {}
T {core, common source} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p27 lab=OUTN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p28 lab=G1}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p29 lab=S}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p30 lab=VSS}
T {WL 400 um^2: sigma VT near 0.2 mV; L 4u for IC near 0.02} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M2 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p31 lab=OUTN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p32 lab=G2}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p33 lab=S}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p34 lab=VSS}
T {as M1} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M3 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=p35 lab=OUTP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p36 lab=G3}
C {devices/lab_pin.sym} 620 -170 0 0 {name=p37 lab=S}
C {devices/lab_pin.sym} 620 -200 0 0 {name=p38 lab=VSS}
T {as M1} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M4 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=p39 lab=OUTP}
C {devices/lab_pin.sym} 880 -200 0 0 {name=p40 lab=G4}
C {devices/lab_pin.sym} 920 -170 0 0 {name=p41 lab=S}
C {devices/lab_pin.sym} 920 -200 0 0 {name=p42 lab=VSS}
T {as M1} 940 -220 0 0 0.2 0.2 {}
T {loads} 0 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RM1A w=0.5e-6 l=71.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p164 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=p165 lab=RM1_1}
C {sg13g2_pr/rhigh.sym} 70 0 0 0 {name=RM1B w=0.5e-6 l=71.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 70 -30 0 0 {name=p166 lab=RM1_1}
C {devices/lab_pin.sym} 70 30 0 0 {name=p167 lab=OUTP}
T {R_M 460 kohm: 230 mV drop at tt; two straight segments as drawn} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RM2A w=0.5e-6 l=71.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p168 lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=p169 lab=RM2_1}
C {sg13g2_pr/rhigh.sym} 370 0 0 0 {name=RM2B w=0.5e-6 l=71.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 370 -30 0 0 {name=p170 lab=RM2_1}
C {devices/lab_pin.sym} 370 30 0 0 {name=p171 lab=OUTN}
T {as RM1} 300 -70 0 0 0.2 0.2 {}
T {enable switch} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p47 lab=S}
C {devices/lab_pin.sym} -20 200 0 0 {name=p48 lab=EN}
C {devices/lab_pin.sym} 20 230 0 0 {name=p49 lab=T}
C {devices/lab_pin.sym} 20 200 0 0 {name=p50 lab=VSS}
T {10 mV at 1 uA; NBIAS also off} 40 180 0 0 0.2 0.2 {}
T {tail, 4 units of I_B: 1 uA at tt} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=p51 lab=T}
C {devices/lab_pin.sym} -20 400 0 0 {name=p52 lab=NBIAS}
C {devices/lab_pin.sym} 20 430 0 0 {name=p53 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=p54 lab=VSS}
T {bias unit: V_DS 0.47 V at slow} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MT2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=p55 lab=T}
C {devices/lab_pin.sym} 280 400 0 0 {name=p56 lab=NBIAS}
C {devices/lab_pin.sym} 320 430 0 0 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p58 lab=VSS}
T {as MT1} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MT3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=p59 lab=T}
C {devices/lab_pin.sym} 580 400 0 0 {name=p60 lab=NBIAS}
C {devices/lab_pin.sym} 620 430 0 0 {name=p61 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=p62 lab=VSS}
T {as MT1} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MT4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=p63 lab=T}
C {devices/lab_pin.sym} 880 400 0 0 {name=p64 lab=NBIAS}
C {devices/lab_pin.sym} 920 430 0 0 {name=p65 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=p66 lab=VSS}
T {as MT1} 940 380 0 0 0.2 0.2 {}
