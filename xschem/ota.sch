v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -240 0 0 {name=p5 lab=out}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {diode for 10 uA} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M5 l=2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {first stage 2.4 uA, sets the crossover} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 840 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=vss}
T {20 um2 for matching} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {20 um2, high VGS for headroom} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1360 30 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 1360 0 0 1 {name=l20 lab=vdd}
T {wide load, low VSG keeps M1 and M2 saturated up to a 0.9 V input} 1280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {matches M3} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=M6 l=1u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 1880 30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1880 0 0 1 {name=l28 lab=vdd}
T {VSG equals that of M3, so o1 sits at d1 and the pair has no systematic offset} 1800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=M7 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l29 lab=out}
C {lab_pin.sym} 2100 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 2140 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2140 0 0 1 {name=l32 lab=vss}
T {second stage about 12 uA, low VSG on M6} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RZ w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=z}
T {about 2.6 kOhm, zero above 10 MHz} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=CC model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l35 lab=z}
C {lab_pin.sym} 560 230 0 0 {name=l36 lab=out}
T {6 pF, loop crossover near 180 kHz} 500 245 0 0 0.2 0.2 {}
