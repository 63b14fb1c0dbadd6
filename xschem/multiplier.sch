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
T {voltage adders, 8 matched halves} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RH1 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=p11 lab=XP}
C {devices/lab_pin.sym} 0 -370 0 0 {name=p12 lab=G1}
T {R_h 1 Mohm: R_h/2 against the 67 kohm followers} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -400 0 0 {name=RH2 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=p13 lab=YP}
C {devices/lab_pin.sym} 300 -370 0 0 {name=p14 lab=G1}
T {as RH1} 340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -400 0 0 {name=RH3 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=p15 lab=XN}
C {devices/lab_pin.sym} 600 -370 0 0 {name=p16 lab=G2}
T {as RH1} 640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -400 0 0 {name=RH4 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=p17 lab=YN}
C {devices/lab_pin.sym} 900 -370 0 0 {name=p18 lab=G2}
T {as RH1} 940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=RH5 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=p19 lab=XP}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=p20 lab=G3}
T {as RH1} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -400 0 0 {name=RH6 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=p21 lab=YN}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=p22 lab=G3}
T {as RH1} 1540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=RH7 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=p23 lab=XN}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=p24 lab=G4}
T {as RH1} 1840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 -400 0 0 {name=RH8 w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=p25 lab=YP}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=p26 lab=G4}
T {as RH1} 2140 -420 0 0 0.2 0.2 {}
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
T {loads} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RM1 w=0.5e-6 l=70.7e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p43 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=p44 lab=OUTP}
T {R_M 460 kohm: 230 mV drop at tt} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RM2 w=0.5e-6 l=70.7e-6 model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p45 lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=p46 lab=OUTN}
T {as RM1} 340 -20 0 0 0.2 0.2 {}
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
T {estimated wire loads} 0 500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 0 570 0 0 {name=p67 lab=G1}
C {devices/lab_pin.sym} 0 630 0 0 {name=p68 lab=VSS}
C {devices/capa.sym} 120 600 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 120 570 0 0 {name=p69 lab=G2}
C {devices/lab_pin.sym} 120 630 0 0 {name=p70 lab=VSS}
C {devices/capa.sym} 240 600 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 240 570 0 0 {name=p71 lab=G3}
C {devices/lab_pin.sym} 240 630 0 0 {name=p72 lab=VSS}
C {devices/capa.sym} 360 600 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 360 570 0 0 {name=p73 lab=G4}
C {devices/lab_pin.sym} 360 630 0 0 {name=p74 lab=VSS}
C {devices/capa.sym} 480 600 0 0 {name=CW5 m=1 value=10f}
C {devices/lab_pin.sym} 480 570 0 0 {name=p75 lab=S}
C {devices/lab_pin.sym} 480 630 0 0 {name=p76 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=CW6 m=1 value=5f}
C {devices/lab_pin.sym} 600 570 0 0 {name=p77 lab=T}
C {devices/lab_pin.sym} 600 630 0 0 {name=p78 lab=VSS}
T {gate nets 5 fF, common source 10 fF: spans the core array} 0 660 0 0 0.2 0.2 {}
