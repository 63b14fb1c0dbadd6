v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=TRIM0}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=TRIM1}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=TRIM2}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=TRIM3}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=TRIM4}
C {devices/iopin.sym} -600 -160 0 0 {name=p301 lab=TRIM5}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=THR_EN}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=NBIAS}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=EN}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -600 -180 0 0 {name=p12 lab=VSS}
T {reference: 12 bias units in series, I_B/12: twice the 24 of the 5-bit DAC, so that PU slews down as fast with the 32-unit bit on it} 0 -500 0 0 0.2 0.2 {}
T {bias unit: the ratio tracks I_B} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -400 0 0 {name=MR13 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -430 0 0 {name=p61 lab=PU}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=p62 lab=NBIAS}
C {devices/lab_pin.sym} 3620 -370 0 0 {name=p63 lab=K11}
C {devices/lab_pin.sym} 3620 -400 0 0 {name=p64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -400 0 0 {name=MR14 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -430 0 0 {name=p65 lab=K11}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=p66 lab=NBIAS}
C {devices/lab_pin.sym} 3920 -370 0 0 {name=p67 lab=K10}
C {devices/lab_pin.sym} 3920 -400 0 0 {name=p68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -400 0 0 {name=MR15 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -430 0 0 {name=p69 lab=K10}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=p70 lab=NBIAS}
C {devices/lab_pin.sym} 4220 -370 0 0 {name=p71 lab=K9}
C {devices/lab_pin.sym} 4220 -400 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -400 0 0 {name=MR16 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -430 0 0 {name=p73 lab=K9}
C {devices/lab_pin.sym} 4480 -400 0 0 {name=p74 lab=NBIAS}
C {devices/lab_pin.sym} 4520 -370 0 0 {name=p75 lab=K8}
C {devices/lab_pin.sym} 4520 -400 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -400 0 0 {name=MR17 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -430 0 0 {name=p77 lab=K8}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=p78 lab=NBIAS}
C {devices/lab_pin.sym} 4820 -370 0 0 {name=p79 lab=K7}
C {devices/lab_pin.sym} 4820 -400 0 0 {name=p80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -400 0 0 {name=MR18 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 -430 0 0 {name=p81 lab=K7}
C {devices/lab_pin.sym} 5080 -400 0 0 {name=p82 lab=NBIAS}
C {devices/lab_pin.sym} 5120 -370 0 0 {name=p83 lab=K6}
C {devices/lab_pin.sym} 5120 -400 0 0 {name=p84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -400 0 0 {name=MR19 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -430 0 0 {name=p85 lab=K6}
C {devices/lab_pin.sym} 5380 -400 0 0 {name=p86 lab=NBIAS}
C {devices/lab_pin.sym} 5420 -370 0 0 {name=p87 lab=K5}
C {devices/lab_pin.sym} 5420 -400 0 0 {name=p88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 -400 0 0 {name=MR20 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5720 -430 0 0 {name=p89 lab=K5}
C {devices/lab_pin.sym} 5680 -400 0 0 {name=p90 lab=NBIAS}
C {devices/lab_pin.sym} 5720 -370 0 0 {name=p91 lab=K4}
C {devices/lab_pin.sym} 5720 -400 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -400 0 0 {name=MR21 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -430 0 0 {name=p93 lab=K4}
C {devices/lab_pin.sym} 5980 -400 0 0 {name=p94 lab=NBIAS}
C {devices/lab_pin.sym} 6020 -370 0 0 {name=p95 lab=K3}
C {devices/lab_pin.sym} 6020 -400 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -400 0 0 {name=MR22 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6320 -430 0 0 {name=p97 lab=K3}
C {devices/lab_pin.sym} 6280 -400 0 0 {name=p98 lab=NBIAS}
C {devices/lab_pin.sym} 6320 -370 0 0 {name=p99 lab=K2}
C {devices/lab_pin.sym} 6320 -400 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -400 0 0 {name=MR23 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 -430 0 0 {name=p101 lab=K2}
C {devices/lab_pin.sym} 6580 -400 0 0 {name=p102 lab=NBIAS}
C {devices/lab_pin.sym} 6620 -370 0 0 {name=p103 lab=K1}
C {devices/lab_pin.sym} 6620 -400 0 0 {name=p104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -400 0 0 {name=MR24 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6920 -430 0 0 {name=p105 lab=K1}
C {devices/lab_pin.sym} 6880 -400 0 0 {name=p106 lab=NBIAS}
C {devices/lab_pin.sym} 6920 -370 0 0 {name=p107 lab=VSS}
C {devices/lab_pin.sym} 6920 -400 0 0 {name=p108 lab=VSS}
T {enable} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MEND l=5u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p109 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p110 lab=ENB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p111 lab=SD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p112 lab=VDD}
T {diode source; long: off leakage} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MEN l=5u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p113 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p114 lab=ENB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p115 lab=SU}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p116 lab=VDD}
T {70 units against the diode's 26: 5 fingers to 2, about equal drops} 340 -220 0 0 0.2 0.2 {}
T {gate line on the diode: a pass switch gated by ENB, 0.3 V at slow, starved PU below 1.05 V} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MOFF l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=p121 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=p122 lab=EN}
C {devices/lab_pin.sym} 920 -170 0 0 {name=p123 lab=PU}
C {devices/lab_pin.sym} 920 -200 0 0 {name=p124 lab=VDD}
T {holds PU high when off; small: gate leakage} 940 -220 0 0 0.2 0.2 {}
T {PMOS diode} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=10u w=52u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p125 lab=SD}
C {devices/lab_pin.sym} -20 0 0 0 {name=p126 lab=PU}
C {devices/lab_pin.sym} 20 30 0 0 {name=p127 lab=PU}
C {devices/lab_pin.sym} 20 0 0 0 {name=p128 lab=SD}
T {26 units: u = I_B/312, about I_T/1400; own well at SD: no junction leakage when off} 40 -20 0 0 0.2 0.2 {}
T {binary groups: bit 1 into OUTN, 0 into OUTP} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MU16 l=10u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p129 lab=SU}
C {devices/lab_pin.sym} -20 200 0 0 {name=p130 lab=PU}
C {devices/lab_pin.sym} 20 230 0 0 {name=p131 lab=D16}
C {devices/lab_pin.sym} 20 200 0 0 {name=p132 lab=VDD}
T {16 units} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MSO16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=p133 lab=D16}
C {devices/lab_pin.sym} 280 200 0 0 {name=p134 lab=TRIM4_B}
C {devices/lab_pin.sym} 320 230 0 0 {name=p135 lab=OUTN}
C {devices/lab_pin.sym} 320 200 0 0 {name=p136 lab=VDD}
T {PMOS into OUTN on the complement: an NMOS sees only 0.19 V of V_GS at slow} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MSP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=p137 lab=D16}
C {devices/lab_pin.sym} 580 200 0 0 {name=p138 lab=TRIM4}
C {devices/lab_pin.sym} 620 230 0 0 {name=p139 lab=OUTP}
C {devices/lab_pin.sym} 620 200 0 0 {name=p140 lab=VDD}
T {small: gate leakage} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MU8 l=10u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=p141 lab=SU}
C {devices/lab_pin.sym} 880 200 0 0 {name=p142 lab=PU}
C {devices/lab_pin.sym} 920 230 0 0 {name=p143 lab=D8}
C {devices/lab_pin.sym} 920 200 0 0 {name=p144 lab=VDD}
T {8 units} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MSO8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=p145 lab=D8}
C {devices/lab_pin.sym} 1180 200 0 0 {name=p146 lab=TRIM3_B}
C {devices/lab_pin.sym} 1220 230 0 0 {name=p147 lab=OUTN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=p148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MSP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=p149 lab=D8}
C {devices/lab_pin.sym} 1480 200 0 0 {name=p150 lab=TRIM3}
C {devices/lab_pin.sym} 1520 230 0 0 {name=p151 lab=OUTP}
C {devices/lab_pin.sym} 1520 200 0 0 {name=p152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MU4 l=10u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=p153 lab=SU}
C {devices/lab_pin.sym} 1780 200 0 0 {name=p154 lab=PU}
C {devices/lab_pin.sym} 1820 230 0 0 {name=p155 lab=D4}
C {devices/lab_pin.sym} 1820 200 0 0 {name=p156 lab=VDD}
T {4 units} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MSO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=p157 lab=D4}
C {devices/lab_pin.sym} 2080 200 0 0 {name=p158 lab=TRIM2_B}
C {devices/lab_pin.sym} 2120 230 0 0 {name=p159 lab=OUTN}
C {devices/lab_pin.sym} 2120 200 0 0 {name=p160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MSP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=p161 lab=D4}
C {devices/lab_pin.sym} 2380 200 0 0 {name=p162 lab=TRIM2}
C {devices/lab_pin.sym} 2420 230 0 0 {name=p163 lab=OUTP}
C {devices/lab_pin.sym} 2420 200 0 0 {name=p164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MU2 l=10u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 0 {name=p165 lab=SU}
C {devices/lab_pin.sym} 2680 200 0 0 {name=p166 lab=PU}
C {devices/lab_pin.sym} 2720 230 0 0 {name=p167 lab=D2}
C {devices/lab_pin.sym} 2720 200 0 0 {name=p168 lab=VDD}
T {2 units} 2740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MSO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=p169 lab=D2}
C {devices/lab_pin.sym} 2980 200 0 0 {name=p170 lab=TRIM1_B}
C {devices/lab_pin.sym} 3020 230 0 0 {name=p171 lab=OUTN}
C {devices/lab_pin.sym} 3020 200 0 0 {name=p172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 200 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 0 {name=p173 lab=D2}
C {devices/lab_pin.sym} 3280 200 0 0 {name=p174 lab=TRIM1}
C {devices/lab_pin.sym} 3320 230 0 0 {name=p175 lab=OUTP}
C {devices/lab_pin.sym} 3320 200 0 0 {name=p176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MU1 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 0 {name=p177 lab=SU}
C {devices/lab_pin.sym} 3580 200 0 0 {name=p178 lab=PU}
C {devices/lab_pin.sym} 3620 230 0 0 {name=p179 lab=D1}
C {devices/lab_pin.sym} 3620 200 0 0 {name=p180 lab=VDD}
T {1 unit} 3640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 200 0 0 {name=MSO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 170 0 0 {name=p181 lab=D1}
C {devices/lab_pin.sym} 3880 200 0 0 {name=p182 lab=TRIM0_B}
C {devices/lab_pin.sym} 3920 230 0 0 {name=p183 lab=OUTN}
C {devices/lab_pin.sym} 3920 200 0 0 {name=p184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 0 {name=p185 lab=D1}
C {devices/lab_pin.sym} 4180 200 0 0 {name=p186 lab=TRIM0}
C {devices/lab_pin.sym} 4220 230 0 0 {name=p187 lab=OUTP}
C {devices/lab_pin.sym} 4220 200 0 0 {name=p188 lab=VDD}
T {threshold step, 8 units: 7 and the half-step that centres the search's 0 to 2 units of residue at +-1} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MUK l=10u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=p200 lab=SU}
C {devices/lab_pin.sym} -20 600 0 0 {name=p201 lab=PU}
C {devices/lab_pin.sym} 20 630 0 0 {name=p202 lab=DK}
C {devices/lab_pin.sym} 20 600 0 0 {name=p203 lab=VDD}
T {k_th from the squarer bench; the half-step keeps DATA's fall after a 1 mV carrier within 0.9 of a half-bit in mismatch at slow} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MSK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=p204 lab=DK}
C {devices/lab_pin.sym} 280 600 0 0 {name=p205 lab=THR_B}
C {devices/lab_pin.sym} 320 630 0 0 {name=p206 lab=OUTN}
C {devices/lab_pin.sym} 320 600 0 0 {name=p207 lab=VDD}
T {on while THR_EN} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MSD l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=p211 lab=DK}
C {devices/lab_pin.sym} 880 600 0 0 {name=p212 lab=THR_EN}
C {devices/lab_pin.sym} 920 630 0 0 {name=p213 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=p214 lab=VDD}
T {dump; long: DK 0.3 V or more, MSK off at negative V_GS} 940 580 0 0 0.2 0.2 {}
T {enable inverter} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPI l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=p215 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=p216 lab=EN}
C {devices/lab_pin.sym} 20 830 0 0 {name=p217 lab=ENB}
C {devices/lab_pin.sym} 20 800 0 0 {name=p218 lab=VDD}
T {small: gate leakage} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNI l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=p219 lab=ENB}
C {devices/lab_pin.sym} 280 800 0 0 {name=p220 lab=EN}
C {devices/lab_pin.sym} 320 830 0 0 {name=p221 lab=SB}
C {devices/lab_pin.sym} 320 800 0 0 {name=p222 lab=VSS}
T {small: gate leakage at V_GS 1.3 V} 340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MSB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=p223 lab=SB}
C {devices/lab_pin.sym} 580 800 0 0 {name=p224 lab=VSS}
C {devices/lab_pin.sym} 620 830 0 0 {name=p225 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=p226 lab=VDD}
T {raises SB: MNI off at negative V_GS; ENB low 0.3 V at slow} 640 780 0 0 0.2 0.2 {}
T {estimated wire loads} 0 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 0 970 0 0 {name=p227 lab=PU}
C {devices/lab_pin.sym} 0 1030 0 0 {name=p228 lab=VSS}
C {devices/capa.sym} 120 1000 0 0 {name=CW2 m=1 value=20f}
C {devices/lab_pin.sym} 120 970 0 0 {name=p229 lab=SU}
C {devices/lab_pin.sym} 120 1030 0 0 {name=p230 lab=VSS}
C {devices/capa.sym} 240 1000 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 240 970 0 0 {name=p231 lab=SD}
C {devices/lab_pin.sym} 240 1030 0 0 {name=p232 lab=VSS}
C {devices/capa.sym} 360 1000 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 360 970 0 0 {name=p233 lab=PU}
C {devices/lab_pin.sym} 360 1030 0 0 {name=p234 lab=VSS}
C {devices/capa.sym} 480 1000 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 480 970 0 0 {name=p235 lab=ENB}
C {devices/lab_pin.sym} 480 1030 0 0 {name=p236 lab=VSS}
C {devices/capa.sym} 600 1000 0 0 {name=CW6 m=1 value=5f}
C {devices/lab_pin.sym} 600 970 0 0 {name=p237 lab=D16}
C {devices/lab_pin.sym} 600 1030 0 0 {name=p238 lab=VSS}
C {devices/capa.sym} 720 1000 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 720 970 0 0 {name=p239 lab=D8}
C {devices/lab_pin.sym} 720 1030 0 0 {name=p240 lab=VSS}
C {devices/capa.sym} 840 1000 0 0 {name=CW8 m=1 value=5f}
C {devices/lab_pin.sym} 840 970 0 0 {name=p241 lab=D4}
C {devices/lab_pin.sym} 840 1030 0 0 {name=p242 lab=VSS}
C {devices/capa.sym} 960 1000 0 0 {name=CW9 m=1 value=5f}
C {devices/lab_pin.sym} 960 970 0 0 {name=p243 lab=D2}
C {devices/lab_pin.sym} 960 1030 0 0 {name=p244 lab=VSS}
C {devices/capa.sym} 1080 1000 0 0 {name=CW10 m=1 value=5f}
C {devices/lab_pin.sym} 1080 970 0 0 {name=p245 lab=D1}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=p246 lab=VSS}
C {devices/capa.sym} 1320 1000 0 0 {name=CW12 m=1 value=2f}
C {devices/lab_pin.sym} 1320 970 0 0 {name=p249 lab=DK}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=p250 lab=VSS}
C {devices/capa.sym} 1440 1000 0 0 {name=CW13 m=1 value=1f}
C {devices/lab_pin.sym} 1440 970 0 0 {name=p251 lab=SB}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=p252 lab=VSS}
C {devices/capa.sym} 1560 1000 0 0 {name=CW14 m=1 value=1f}
C {devices/lab_pin.sym} 1560 970 0 0 {name=p253 lab=K1}
C {devices/lab_pin.sym} 1560 1030 0 0 {name=p254 lab=VSS}
C {devices/capa.sym} 1680 1000 0 0 {name=CW15 m=1 value=1f}
C {devices/lab_pin.sym} 1680 970 0 0 {name=p255 lab=K2}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=p256 lab=VSS}
C {devices/capa.sym} 1800 1000 0 0 {name=CW16 m=1 value=1f}
C {devices/lab_pin.sym} 1800 970 0 0 {name=p257 lab=K3}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=p258 lab=VSS}
C {devices/capa.sym} 1920 1000 0 0 {name=CW17 m=1 value=1f}
C {devices/lab_pin.sym} 1920 970 0 0 {name=p259 lab=K4}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=p260 lab=VSS}
C {devices/capa.sym} 2040 1000 0 0 {name=CW18 m=1 value=1f}
C {devices/lab_pin.sym} 2040 970 0 0 {name=p261 lab=K5}
C {devices/lab_pin.sym} 2040 1030 0 0 {name=p262 lab=VSS}
C {devices/capa.sym} 2160 1000 0 0 {name=CW19 m=1 value=1f}
C {devices/lab_pin.sym} 2160 970 0 0 {name=p263 lab=K6}
C {devices/lab_pin.sym} 2160 1030 0 0 {name=p264 lab=VSS}
C {devices/capa.sym} 2280 1000 0 0 {name=CW20 m=1 value=1f}
C {devices/lab_pin.sym} 2280 970 0 0 {name=p265 lab=K7}
C {devices/lab_pin.sym} 2280 1030 0 0 {name=p266 lab=VSS}
C {devices/capa.sym} 2400 1000 0 0 {name=CW21 m=1 value=1f}
C {devices/lab_pin.sym} 2400 970 0 0 {name=p267 lab=K8}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=p268 lab=VSS}
C {devices/capa.sym} 2520 1000 0 0 {name=CW22 m=1 value=1f}
C {devices/lab_pin.sym} 2520 970 0 0 {name=p269 lab=K9}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=p270 lab=VSS}
C {devices/capa.sym} 2640 1000 0 0 {name=CW23 m=1 value=1f}
C {devices/lab_pin.sym} 2640 970 0 0 {name=p271 lab=K10}
C {devices/lab_pin.sym} 2640 1030 0 0 {name=p272 lab=VSS}
C {devices/capa.sym} 2760 1000 0 0 {name=CW24 m=1 value=1f}
C {devices/lab_pin.sym} 2760 970 0 0 {name=p273 lab=K11}
C {devices/lab_pin.sym} 2760 1030 0 0 {name=p274 lab=VSS}
T {PU and SU 20 fF along the source row, stack nodes 1 fF} 0 1060 0 0 0.2 0.2 {}
T {bit complements} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPB0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=q1 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=q2 lab=TRIM4}
C {devices/lab_pin.sym} 20 1130 0 0 {name=q3 lab=TRIM4_B}
C {devices/lab_pin.sym} 20 1100 0 0 {name=q4 lab=VDD}
T {minimum inverters: off leakage a few nA at fast} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MNB0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=q5 lab=TRIM4_B}
C {devices/lab_pin.sym} 280 1100 0 0 {name=q6 lab=TRIM4}
C {devices/lab_pin.sym} 320 1130 0 0 {name=q7 lab=VSS}
C {devices/lab_pin.sym} 320 1100 0 0 {name=q8 lab=VSS}
C {devices/capa.sym} 450 1100 0 0 {name=CWB0 value=2f m=1}
C {devices/lab_pin.sym} 450 1070 0 0 {name=q9 lab=TRIM4_B}
C {devices/lab_pin.sym} 450 1130 0 0 {name=q10 lab=VSS}
T {estimated wire load} 470 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPB1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=q11 lab=VDD}
C {devices/lab_pin.sym} 580 1100 0 0 {name=q12 lab=TRIM3}
C {devices/lab_pin.sym} 620 1130 0 0 {name=q13 lab=TRIM3_B}
C {devices/lab_pin.sym} 620 1100 0 0 {name=q14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MNB1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 0 {name=q15 lab=TRIM3_B}
C {devices/lab_pin.sym} 880 1100 0 0 {name=q16 lab=TRIM3}
C {devices/lab_pin.sym} 920 1130 0 0 {name=q17 lab=VSS}
C {devices/lab_pin.sym} 920 1100 0 0 {name=q18 lab=VSS}
C {devices/capa.sym} 1050 1100 0 0 {name=CWB1 value=2f m=1}
C {devices/lab_pin.sym} 1050 1070 0 0 {name=q19 lab=TRIM3_B}
C {devices/lab_pin.sym} 1050 1130 0 0 {name=q20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPB2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=q21 lab=VDD}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=q22 lab=TRIM2}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=q23 lab=TRIM2_B}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=q24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MNB2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=q25 lab=TRIM2_B}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=q26 lab=TRIM2}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=q27 lab=VSS}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=q28 lab=VSS}
C {devices/capa.sym} 1650 1100 0 0 {name=CWB2 value=2f m=1}
C {devices/lab_pin.sym} 1650 1070 0 0 {name=q29 lab=TRIM2_B}
C {devices/lab_pin.sym} 1650 1130 0 0 {name=q30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPB3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=q31 lab=VDD}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=q32 lab=TRIM1}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=q33 lab=TRIM1_B}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=q34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MNB3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=q35 lab=TRIM1_B}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=q36 lab=TRIM1}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=q37 lab=VSS}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=q38 lab=VSS}
C {devices/capa.sym} 2250 1100 0 0 {name=CWB3 value=2f m=1}
C {devices/lab_pin.sym} 2250 1070 0 0 {name=q39 lab=TRIM1_B}
C {devices/lab_pin.sym} 2250 1130 0 0 {name=q40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MPB4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=q41 lab=VDD}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=q42 lab=TRIM0}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=q43 lab=TRIM0_B}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=q44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=MNB4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=q45 lab=TRIM0_B}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=q46 lab=TRIM0}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=q47 lab=VSS}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=q48 lab=VSS}
C {devices/capa.sym} 2850 1100 0 0 {name=CWB4 value=2f m=1}
C {devices/lab_pin.sym} 2850 1070 0 0 {name=q49 lab=TRIM0_B}
C {devices/lab_pin.sym} 2850 1130 0 0 {name=q50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=MPB5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1070 0 0 {name=q51 lab=VDD}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=q52 lab=THR_EN}
C {devices/lab_pin.sym} 3020 1130 0 0 {name=q53 lab=THR_B}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=q54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1100 0 0 {name=MNB5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1070 0 0 {name=q55 lab=THR_B}
C {devices/lab_pin.sym} 3280 1100 0 0 {name=q56 lab=THR_EN}
C {devices/lab_pin.sym} 3320 1130 0 0 {name=q57 lab=VSS}
C {devices/lab_pin.sym} 3320 1100 0 0 {name=q58 lab=VSS}
C {devices/capa.sym} 3450 1100 0 0 {name=CWB5 value=2f m=1}
C {devices/lab_pin.sym} 3450 1070 0 0 {name=q59 lab=THR_B}
C {devices/lab_pin.sym} 3450 1130 0 0 {name=q60 lab=VSS}
T {32 units: the sixth bit doubles the range for the offset at -40 C} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MU32 l=10u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=r1 lab=SU}
C {devices/lab_pin.sym} -20 350 0 0 {name=r2 lab=PU}
C {devices/lab_pin.sym} 20 380 0 0 {name=r3 lab=D32}
C {devices/lab_pin.sym} 20 350 0 0 {name=r4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MSO32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=r5 lab=D32}
C {devices/lab_pin.sym} 280 350 0 0 {name=r6 lab=TRIM5_B}
C {devices/lab_pin.sym} 320 380 0 0 {name=r7 lab=OUTN}
C {devices/lab_pin.sym} 320 350 0 0 {name=r8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MSP32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=r9 lab=D32}
C {devices/lab_pin.sym} 580 350 0 0 {name=r10 lab=TRIM5}
C {devices/lab_pin.sym} 620 380 0 0 {name=r11 lab=OUTP}
C {devices/lab_pin.sym} 620 350 0 0 {name=r12 lab=VDD}
C {devices/capa.sym} 4320 1000 0 0 {name=CW37 m=1 value=5f}
C {devices/lab_pin.sym} 4320 970 0 0 {name=r13 lab=D32}
C {devices/lab_pin.sym} 4320 1030 0 0 {name=r14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1100 0 0 {name=MPB6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1070 0 0 {name=r15 lab=VDD}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=r16 lab=TRIM5}
C {devices/lab_pin.sym} 3620 1130 0 0 {name=r17 lab=TRIM5_B}
C {devices/lab_pin.sym} 3620 1100 0 0 {name=r18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1100 0 0 {name=MNB6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 1070 0 0 {name=r19 lab=TRIM5_B}
C {devices/lab_pin.sym} 3880 1100 0 0 {name=r20 lab=TRIM5}
C {devices/lab_pin.sym} 3920 1130 0 0 {name=r21 lab=VSS}
C {devices/lab_pin.sym} 3920 1100 0 0 {name=r22 lab=VSS}
C {devices/capa.sym} 4050 1100 0 0 {name=CWB6 value=2f m=1}
C {devices/lab_pin.sym} 4050 1070 0 0 {name=r23 lab=TRIM5_B}
C {devices/lab_pin.sym} 4050 1130 0 0 {name=r24 lab=VSS}
