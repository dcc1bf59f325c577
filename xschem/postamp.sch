v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=dsig}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=dref}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=corr}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=cref}
C {ipin.sym} -400 -880 0 0 {name=p9 lab=ibias}
N 20 -470 20 -430 {}
N -20 -500 -20 -400 {}
N -20 -400 -20 -320 {}
N 20 -370 20 -320 {}
N 20 -220 20 -180 {}
N 20 -280 20 -320 {}
N -20 -250 -20 -150 {}
N -20 -150 -20 -90 {}
N 220 -470 220 -430 {}
N 180 -500 180 -400 {}
N 180 -400 180 -320 {}
N 220 -370 220 -320 {}
N 220 -220 220 -180 {}
N 220 -280 220 -320 {}
N 180 -250 180 -150 {}
N 180 -150 180 -90 {}
N 420 -470 420 -430 {}
N 380 -500 380 -400 {}
N 380 -400 380 -320 {}
N 420 -370 420 -320 {}
N 420 -220 420 -180 {}
N 420 -280 420 -320 {}
N 380 -250 380 -150 {}
N 380 -150 380 -90 {}
N 620 -470 620 -430 {}
N 580 -500 580 -400 {}
N 580 -400 580 -320 {}
N 620 -370 620 -320 {}
N 620 -220 620 -180 {}
N 620 -280 620 -320 {}
N 580 -250 580 -150 {}
N 580 -150 580 -90 {}
N -20 -320 20 -320 {}
N 20 -320 180 -320 {}
N 180 -320 220 -320 {}
N 220 -320 380 -320 {}
N 380 -320 420 -320 {}
N 420 -320 580 -320 {}
N 580 -320 620 -320 {}
N 620 -320 1000 -320 {}
N 1000 -320 1000 -330 {}
N 1000 -330 1040 -330 {}
N -60 -90 -20 -90 {}
N -20 -90 180 -90 {}
N 180 -90 380 -90 {}
N 380 -90 580 -90 {}
N -60 -90 -60 40 {}
N -60 40 -20 40 {}
N 20 130 20 170 {}
N 20 70 20 40 {}
N -20 200 -20 100 {}
N -20 100 -20 40 {}
N 220 130 220 170 {}
N 220 70 220 40 {}
N 180 200 180 100 {}
N 180 100 180 40 {}
N 420 130 420 170 {}
N 420 70 420 40 {}
N 380 200 380 100 {}
N 380 100 380 40 {}
N 620 130 620 170 {}
N 620 70 620 40 {}
N 580 200 580 100 {}
N 580 100 580 40 {}
N -20 40 20 40 {}
N 20 40 180 40 {}
N 180 40 220 40 {}
N 220 40 380 40 {}
N 380 40 420 40 {}
N 420 40 580 40 {}
N 580 40 620 40 {}
N 1220 -300 1220 -260 {}
N 1220 -260 1220 -220 {}
N 1220 -220 1220 -180 {}
N 1080 -300 1080 -260 {}
N 1080 -260 1220 -260 {}
N 1220 -220 1300 -220 {}
N 1220 -120 1220 -30 {}
N 1480 -300 1480 -260 {}
N 1480 -260 1480 -220 {}
N 1480 -220 1480 -180 {}
N 1600 -300 1600 -260 {}
N 1600 -260 1480 -260 {}
N 1480 -220 1400 -220 {}
N 1480 -120 1480 -30 {}
N 1220 30 1220 60 {}
N 1220 60 1370 60 {}
N 1370 60 1480 60 {}
N 1480 30 1480 60 {}
N 1370 60 1370 120 {}
N 1920 -70 1920 -30 {}
N 1920 -30 1920 70 {}
N 1920 -30 2050 -30 {}
N 2180 -70 2180 30 {}
N 2180 30 2180 70 {}
N 2050 30 2180 30 {}
N 2520 -70 2520 -30 {}
N 2520 -30 2520 70 {}
N 2520 -30 2650 -30 {}
N 2780 -70 2780 30 {}
N 2780 30 2780 70 {}
N 2650 30 2780 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPD11 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPD12 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MBR11 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MBR12 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPD21 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPD22 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MBR21 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MBR22 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPD31 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPD32 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MBR31 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MBR32 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPD41 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPD42 l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MBR41 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MBR42 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MB11 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB12 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MB21 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB22 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MB31 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MB32 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MB41 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MB42 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 -330 0 0 {name=RL1 w=4e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -330 0 0 {name=MPP l=0.18u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M1C l=0.14u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=61u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1480 -330 0 0 {name=RL2 w=4e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -330 0 1 {name=MPN l=0.18u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 1 {name=M2C l=0.14u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 1 {name=M2 l=0.13u w=61u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 150 0 0 {name=MT l=0.3u w=848u ng=106 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=M3 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 1 {name=M4 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2050 0 0 0 {name=RS w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MS3 l=0.3u w=72u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 1 {name=MS4 l=0.3u w=72u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=MXP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 1 {name=MXN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2650 0 0 0 {name=CX model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MSXP l=0.3u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 1 {name=MSXN l=0.3u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -500 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -250 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 -500 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -530 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 -500 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 -530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1000 -320 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 20 100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 40 0 1 {name=l38 lab=ibias}
C {lab_pin.sym} 1220 -360 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1080 -360 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1080 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l44 lab=dsig}
C {lab_pin.sym} 1220 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1300 -220 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 1480 -360 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1600 -360 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1600 -330 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1640 -330 0 1 {name=l51 lab=pbias}
C {lab_pin.sym} 1520 -150 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1480 -150 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l54 lab=dref}
C {lab_pin.sym} 1480 0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1400 -220 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 1330 150 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1370 180 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1370 150 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1920 -130 0 1 {name=l62 lab=outp}
C {lab_pin.sym} 1880 -100 0 0 {name=l63 lab=corr}
C {lab_pin.sym} 1920 -100 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2180 -130 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 2220 -100 0 1 {name=l66 lab=cref}
C {lab_pin.sym} 2180 -100 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 1920 130 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2220 100 0 1 {name=l71 lab=ibias}
C {lab_pin.sym} 2180 130 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2520 -130 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 2480 -100 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 2520 -100 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2780 -130 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 2820 -100 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 2780 -100 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 2520 130 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l83 lab=ibias}
C {lab_pin.sym} 2780 130 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 2780 100 0 0 {name=l85 lab=vss}
T {BLEED REFERENCE} -80 -620 0 0 0.4 0.4 {}
T {MPD and MBR are 4 stacks of 2 of the units of MPP and MT, so each unit is a separate draw} -80 -590 0 0 0.2 0.2 {}
T {PMOS diode, W/L of 2 units of MPP} 660 -480 0 0 0.2 0.2 {}
T {mirror of MB, 44 uA into the diode} 660 -220 0 0 0.2 0.2 {}
T {BIAS} -80 300 0 0 0.4 0.4 {}
T {diode for 44 uA, W/L of 2 units of MT, 4 stacks of 2} -80 330 0 0 0.2 0.2 {}
T {PAIR AND LOADS} 1080 -620 0 0 0.4 0.4 {}
T {about 320 Ohm} 1240 -340 0 0 0.2 0.2 {}
T {40 units bleed 0.95 mA, CM 0.795 V at ss_hot} 900 -400 0 0 0.2 0.2 {}
T {cascode, low VGS for the pair} 1140 -100 0 0 0.2 0.2 {}
T {gm 13 mS, wide fingers, low VT} 1140 50 0 0 0.2 0.2 {}
T {matches RL1} 1380 -340 0 0 0.2 0.2 {}
T {matches MPP} 1660 -300 0 0 0.2 0.2 {}
T {matches M1C} 1560 -130 0 0 0.2 0.2 {}
T {matches M1} 1560 20 0 0 0.2 0.2 {}
T {tail, 106 units of 8 um, about 2.5 mA} 1290 200 0 0 0.2 0.2 {}
T {VDSAT of MT hardly falls with width, so the room comes from the pair} 1290 230 0 0 0.2 0.2 {}
T {STEERING} 1880 -320 0 0 0.4 0.4 {}
T {corr up pulls outp down} 1840 -250 0 0 0.2 0.2 {}
T {reference side} 2140 -250 0 0 0.2 0.2 {}
T {steering gain 0.49} 2070 10 0 0 0.2 0.2 {}
T {200 uA each, sets correction range} 1840 170 0 0 0.2 0.2 {}
T {CROSS PAIR} 2480 -320 0 0 0.4 0.4 {}
T {negative C at the outputs} 2440 -250 0 0 0.2 0.2 {}
T {matches MXP} 2740 -250 0 0 0.2 0.2 {}
T {85 fF, sets the negative C} 2670 10 0 0 0.2 0.2 {}
T {350 uA each, separate sinks, so no latch} 2440 170 0 0 0.2 0.2 {}
