v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=VSS}
T {first pole with R_M: 1/(2 pi R_eff 2 C1)} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1A model=cap_cmim w=46.65e-6 l=46.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=p7 lab=INP}
C {devices/lab_pin.sym} 0 -370 0 0 {name=p8 lab=INN}
T {C1 6.5 pF differential, two halves with their bottom plates on opposite sides} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C1B model=cap_cmim w=46.65e-6 l=46.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=p17 lab=INN}
C {devices/lab_pin.sym} 300 -370 0 0 {name=p18 lab=INP}
T {second section per side} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R2P w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=p9 lab=INP}
C {devices/lab_pin.sym} 0 -170 0 0 {name=p10 lab=OUTP}
T {R2 2 Mohm} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=R2N w=0.5e-6 l=76.7e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=p11 lab=INN}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p12 lab=OUTN}
T {as R2P} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C2P model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p13 lab=OUTP}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p14 lab=VDD}
T {C2 3.0 pF to VDD, where R_M returns} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=C2N model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=p15 lab=OUTN}
C {devices/lab_pin.sym} 900 -170 0 0 {name=p16 lab=VDD}
T {as C2P} 940 -220 0 0 0.2 0.2 {}
