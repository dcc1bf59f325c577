v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=x}
C {opin.sym} 0 -280 0 0 {name=p4 lab=d}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=vbmb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {x near 6 at Cgd limit of d pole} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {24 replica fingers, 1.2 mA} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RD w=4e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=d}
T {260 Ohm, d at 0.86 V} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RS w=4e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 1100 30 0 0 {name=l12 lab=vss}
T {340 Ohm, sets 1.3 mA} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RB w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=a}
T {0.6 kOhm, doubles auxiliary bandwidth} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RB1 w=0.5e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=g}
T {19 kOhm, G at 1.01 V} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RB2 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l17 lab=g}
C {lab_pin.sym} 500 330 0 0 {name=l18 lab=vss}
T {103 kOhm, above 10 RB} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RBB w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 0 {name=l19 lab=vbmb}
C {lab_pin.sym} 700 330 0 0 {name=l20 lab=b}
T {41 kOhm, 4 MHz with Cb} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l21 lab=g}
C {lab_pin.sym} 900 330 0 0 {name=l22 lab=a}
T {3.7 pF, 2.6 MHz with divider} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l23 lab=x}
C {lab_pin.sym} 1100 330 0 0 {name=l24 lab=b}
T {1 pF, bottom plate on b} 1040 350 0 0 0.2 0.2 {}
