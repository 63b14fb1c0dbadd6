v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=NBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {loads} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 20 -300 0 0 {name=RLP w=0.5e-6 l=158.74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -330 0 0 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=p10 lab=OUTP}
C {sg13g2_pr/rhigh.sym} 220 -300 0 0 {name=RLN w=0.5e-6 l=158.74e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -330 0 0 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 0 {name=p12 lab=OUTN}
T {R_L = 513 k at w = 0.5 um like R_B, so the ratio holds; with r_o of the pair 6.2 a stage in the chain} 300 -320 0 0 0.2 0.2 {}
T {pair} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=1u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p13 lab=OUTP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p14 lab=INP}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p15 lab=COMMON}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=1u w=90u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=p17 lab=OUTN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p18 lab=INN}
C {devices/lab_pin.sym} 220 -170 0 0 {name=p19 lab=COMMON}
C {devices/lab_pin.sym} 220 -200 0 0 {name=p20 lab=VSS}
T {W/L = 90: inversion coefficient 0.007 at 0.5 uA} 300 -250 0 0 0.2 0.2 {}
T {neutralisation} 600 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CNP model=cap_cmim w=4.96e-6 l=4.96e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p65 lab=INP}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p66 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CNN model=cap_cmim w=4.96e-6 l=4.96e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=p67 lab=INN}
C {devices/lab_pin.sym} 700 -170 0 0 {name=p68 lab=OUTP}
T {37 fF = C_gd of the pair: cancels its Miller load on the couplers} 760 -210 0 0 0.2 0.2 {}
T {enable} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=p21 lab=COMMON}
C {devices/lab_pin.sym} 80 -100 0 0 {name=p22 lab=EN}
C {devices/lab_pin.sym} 120 -70 0 0 {name=p23 lab=TAIL}
C {devices/lab_pin.sym} 120 -100 0 0 {name=p24 lab=VSS}
T {on the drain side, so its few mV do not degenerate the mirror} 300 -120 0 0 0.2 0.2 {}
T {tail, 4 units: 1 uA at tt} 0 -40 0 0 0.3 0.3 {}
T {NBIAS unit 2u/10u, moderate inversion: saturated from about 0.15 V} 400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p25 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=p26 lab=NBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=p29 lab=TAIL}
C {devices/lab_pin.sym} 80 0 0 0 {name=p30 lab=NBIAS}
C {devices/lab_pin.sym} 120 30 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=p32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=p33 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=p34 lab=NBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=p35 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M7 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p37 lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=p38 lab=NBIAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p40 lab=VSS}
T {estimated wire loads} 0 80 0 0 0.3 0.3 {}
C {devices/capa.sym} 20 150 0 0 {name=C1 m=1 value=10f}
C {devices/lab_pin.sym} 20 120 0 0 {name=p57 lab=OUTP}
C {devices/lab_pin.sym} 20 180 0 0 {name=p58 lab=VSS}
C {devices/capa.sym} 120 150 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 120 120 0 0 {name=p59 lab=OUTN}
C {devices/lab_pin.sym} 120 180 0 0 {name=p60 lab=VSS}
C {devices/capa.sym} 220 150 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 220 120 0 0 {name=p61 lab=COMMON}
C {devices/lab_pin.sym} 220 180 0 0 {name=p62 lab=VSS}
C {devices/capa.sym} 320 150 0 0 {name=C4 m=1 value=10f}
C {devices/lab_pin.sym} 320 120 0 0 {name=p63 lab=TAIL}
C {devices/lab_pin.sym} 320 180 0 0 {name=p64 lab=VSS}
T {10 fF on the long nets along the pair, loads and tail row} 400 140 0 0 0.2 0.2 {}
