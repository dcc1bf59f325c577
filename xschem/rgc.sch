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
C {iopin.sym} 0 -200 0 0 {name=p6 lab=vq}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=range}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=range_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x near 6 at Cgd limit of d pole} 800 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/rppd.sym} 780 -110 0 0 {name=RD w=4e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {260 Ohm, d at 0.86 V} 800 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -140 0 0 {name=l2 lab=vdd}
N 780 -80 780 -55 {}
N 780 -55 780 -30 {}
N 780 -55 900 -55 {}
N 900 -55 1000 -55 {}
C {lab_pin.sym} 1000 -55 0 1 {name=l4 lab=d}
N 780 30 780 200 {}
C {sg13g2_pr/rppd.sym} 900 230 0 0 {name=RS w=4e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {400 Ohm, 1.2 mA, d_sig above 0.77 V at ffhl} 920 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 260 0 0 {name=l5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 230 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, bottom plate on b} 420 240 0 0 0.2 0.2 {}
N 900 200 780 200 {}
N 780 200 700 200 {}
N 700 200 400 200 {}
N 400 200 200 200 {}
C {lab_pin.sym} 200 200 0 0 {name=l7 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MB l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {24 replica fingers, 1.2 mA} 540 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 350 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 520 320 0 1 {name=l9 lab=vss}
C {sg13g2_pr/rppd.sym} 370 320 3 0 {name=RBB w=0.5e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {29 kOhm, 5.5 MHz with Cb} 230 350 0 0 0.2 0.2 {}
N 400 260 400 320 {}
N 400 320 480 320 {}
N 340 320 200 320 {}
C {lab_pin.sym} 200 320 0 0 {name=l10 lab=vbmb}
C {sg13g2_pr/rppd.sym} 520 -90 0 0 {name=RB w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.6 kOhm, doubles auxiliary bandwidth} 360 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -120 0 0 {name=l11 lab=vq}
N 520 -60 520 0 {}
N 520 0 520 30 {}
N 520 30 520 120 {}
N 520 120 520 290 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 3 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.7 pF, 8 MHz with the divider, bottom plate on g} 500 -50 0 0 0.2 0.2 {}
N 520 0 530 0 {}
C {sg13g2_pr/rppd.sym} 620 -60 0 0 {name=RB1 w=0.5e-6 l=11.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.7 kOhm from vq, G where it sat on vdd, couplings near 8 MHz} 560 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -90 0 0 {name=l13 lab=vq}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=RB2 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {46 kOhm, G at 0.87 vdd, X above 0.32 V at ss_cold} 560 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 90 0 0 {name=l14 lab=vss}
N 590 0 620 0 {}
N 620 0 680 0 {}
N 680 0 740 0 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
C {lab_wire.sym} 520 150 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_wire.sym} 400 290 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_wire.sym} 710 0 0 0 {name=l18 sig_type=std_logic lab=g}
T {RANGE HIGH} 1180 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MPR l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch at the rail end, 70 Ohm at ss_hot} 1340 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -190 0 0 {name=l20 lab=vq}
C {lab_pin.sym} 1320 -160 0 1 {name=l21 lab=vq}
C {lab_pin.sym} 1280 -160 0 0 {name=l22 lab=range_n}
N 1320 -130 1320 -90 {}
C {lab_wire.sym} 1320 -110 0 0 {name=l37 sig_type=std_logic lab=leg}
C {sg13g2_pr/rppd.sym} 1320 -60 0 0 {name=RBR w=1.3e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.54 kOhm, lifts A by MDR's drop} 1340 -70 0 0 0.2 0.2 {}
N 1320 -30 1320 120 {}
N 520 120 1220 120 {}
N 1220 120 1320 120 {}
N 1220 120 1220 150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MDR l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes dr off A, 80 mV at ss_hot} 1000 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 180 0 0 {name=l23 lab=range}
C {lab_pin.sym} 1220 180 0 1 {name=l24 lab=vss}
N 1220 210 1220 290 {}
C {lab_wire.sym} 1220 250 0 0 {name=l25 sig_type=std_logic lab=dr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPD l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, holds dr at vdd} 1440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l28 lab=range}
N 1420 290 1220 290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MBR l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 MB fingers, 18 fF at X when off} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 320 0 1 {name=l29 lab=vss}
N 480 320 480 420 {}
N 480 420 1180 420 {}
N 1180 420 1180 320 {}
N 1220 350 1220 450 {}
C {lab_wire.sym} 1220 400 0 0 {name=l30 sig_type=std_logic lab=sr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPS l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, turns MBR's channel off} 1440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l33 lab=range}
N 1420 430 1420 450 {}
N 1420 450 1220 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MSR l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 mV, small junction on sr} 1240 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 480 0 0 {name=l34 lab=range}
C {lab_pin.sym} 1220 480 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 510 0 1 {name=l36 lab=vss}
