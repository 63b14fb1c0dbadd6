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
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=PBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=ENB}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {sources, 2 units each: 0.5 uA at tt} 0 -80 0 0 0.3 0.3 {}
T {PBIAS unit 2u/10u, moderate inversion: 0.25 V across it at slow} 600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p9 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=PBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=p11 lab=MIRROR_P}
C {devices/lab_pin.sym} 20 0 0 0 {name=p12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=p14 lab=PBIAS}
C {devices/lab_pin.sym} 120 30 0 0 {name=p15 lab=MIRROR_P}
C {devices/lab_pin.sym} 120 0 0 0 {name=p16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=p17 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=p18 lab=PBIAS}
C {devices/lab_pin.sym} 420 30 0 0 {name=p19 lab=MIRROR_N}
C {devices/lab_pin.sym} 420 0 0 0 {name=p20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=p21 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=p22 lab=PBIAS}
C {devices/lab_pin.sym} 520 30 0 0 {name=p23 lab=MIRROR_N}
C {devices/lab_pin.sym} 520 0 0 0 {name=p24 lab=VDD}
T {enable} 0 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=p25 lab=MIRROR_P}
C {devices/lab_pin.sym} -20 150 0 0 {name=p26 lab=ENB}
C {devices/lab_pin.sym} 20 180 0 0 {name=p27 lab=OUTP}
C {devices/lab_pin.sym} 20 150 0 0 {name=p28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=p29 lab=MIRROR_N}
C {devices/lab_pin.sym} 380 150 0 0 {name=p30 lab=ENB}
C {devices/lab_pin.sym} 420 180 0 0 {name=p31 lab=OUTN}
C {devices/lab_pin.sym} 420 150 0 0 {name=p32 lab=VDD}
T {followers, each in its own well tied to its source} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=p33 lab=OUTP}
C {devices/lab_pin.sym} -20 300 0 0 {name=p34 lab=INP}
C {devices/lab_pin.sym} 20 330 0 0 {name=p35 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=p36 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=p37 lab=OUTN}
C {devices/lab_pin.sym} 380 300 0 0 {name=p38 lab=INN}
C {devices/lab_pin.sym} 420 330 0 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=p40 lab=OUTN}
T {V_SG = 0.33 V at 0.5 uA, tt: outputs near 0.75 V} 480 290 0 0 0.2 0.2 {}
T {estimated wire loads} 0 380 0 0 0.3 0.3 {}
C {devices/capa.sym} 20 450 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 20 420 0 0 {name=p41 lab=MIRROR_P}
C {devices/lab_pin.sym} 20 480 0 0 {name=p42 lab=VSS}
C {devices/capa.sym} 120 450 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 120 420 0 0 {name=p43 lab=MIRROR_N}
C {devices/lab_pin.sym} 120 480 0 0 {name=p44 lab=VSS}
C {devices/capa.sym} 220 450 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 220 420 0 0 {name=p45 lab=OUTP}
C {devices/lab_pin.sym} 220 480 0 0 {name=p46 lab=VSS}
C {devices/capa.sym} 320 450 0 0 {name=C4 m=1 value=10f}
C {devices/lab_pin.sym} 320 420 0 0 {name=p47 lab=OUTN}
C {devices/lab_pin.sym} 320 480 0 0 {name=p48 lab=VSS}
