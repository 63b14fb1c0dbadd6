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
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=CAL}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {series capacitors, bottom plate on the driven side} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CP model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p9 lab=OUTP}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p10 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CN model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p11 lab=OUTN}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p12 lab=INN}
T {C_c = 6.0 pF against 0.37 pF of stage input and R_b parasitic} 260 -210 0 0 0.2 0.2 {}
T {bias resistors} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -60 0 0 {name=RBP w=0.5e-6 l=3088e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=p13 lab=OUTP}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p14 lab=VCM}
C {sg13g2_pr/rhigh.sym} 200 -60 0 0 {name=RBN w=0.5e-6 l=3088e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=p15 lab=OUTN}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p16 lab=VCM}
T {pin bias} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RPP w=0.5e-6 l=3400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=p39 lab=INP}
C {devices/lab_pin.sym} 0 330 0 0 {name=p40 lab=VCM}
C {sg13g2_pr/rhigh.sym} 200 300 0 0 {name=RPN w=0.5e-6 l=3400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=p41 lab=INN}
C {devices/lab_pin.sym} 200 330 0 0 {name=p42 lab=VCM}
T {11 M, so a floating coil sits at VCM; its noise is shunted by the coil} 260 290 0 0 0.2 0.2 {}
T {calibration short} 500 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=p17 lab=OUTP}
C {devices/lab_pin.sym} 480 -200 0 0 {name=p18 lab=CAL}
C {devices/lab_pin.sym} 520 -170 0 0 {name=p19 lab=OUTN}
C {devices/lab_pin.sym} 520 -200 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=p21 lab=OUTP}
C {devices/lab_pin.sym} 680 -200 0 0 {name=p22 lab=CAL_B}
C {devices/lab_pin.sym} 720 -170 0 0 {name=p23 lab=OUTN}
C {devices/lab_pin.sym} 720 -200 0 0 {name=p24 lab=VDD}
T {3.5 k at ss, 1.08 V, -40 C with both ends at VCM, against 318 k of C_c} 780 -210 0 0 0.2 0.2 {}
T {CAL inverter} 500 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=p25 lab=CAL_B}
C {devices/lab_pin.sym} 480 0 0 0 {name=p26 lab=CAL}
C {devices/lab_pin.sym} 520 30 0 0 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=p29 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=p30 lab=CAL}
C {devices/lab_pin.sym} 720 30 0 0 {name=p31 lab=CAL_B}
C {devices/lab_pin.sym} 720 0 0 0 {name=p32 lab=VDD}
T {estimated wire loads} 0 80 0 0 0.3 0.3 {}
C {devices/capa.sym} 20 150 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 20 120 0 0 {name=p33 lab=OUTP}
C {devices/lab_pin.sym} 20 180 0 0 {name=p34 lab=VSS}
C {devices/capa.sym} 120 150 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 120 120 0 0 {name=p35 lab=OUTN}
C {devices/lab_pin.sym} 120 180 0 0 {name=p36 lab=VSS}
C {devices/capa.sym} 220 150 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 220 120 0 0 {name=p37 lab=CAL_B}
C {devices/lab_pin.sym} 220 180 0 0 {name=p38 lab=VSS}
