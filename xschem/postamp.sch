v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=dsig}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=dref}
C {opin.sym} 0 -240 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=corr}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=cref}
C {ipin.sym} 0 -80 0 0 {name=p9 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {diode for 50 uA, 25 uA a finger} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MT l=0.3u w=960u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {tail 60x, about 2.9 mA} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=cp}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=dsig}
C {lab_pin.sym} 840 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=vss}
T {gm 14 mS, small load on d_sig} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=cn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=dref}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {matches M1} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 0 0 0 {name=RL1 w=4e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1340 30 0 0 {name=l18 lab=outp}
T {about 320 Ohm, CM 0.89 V at tt} 1280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RL2 w=4e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l20 lab=outn}
T {matches RL1} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=M3 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1840 0 0 0 {name=l22 lab=corr}
C {lab_pin.sym} 1880 30 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 1880 0 0 1 {name=l24 lab=vss}
T {steering, corr up pulls outp down} 1800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=M4 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 2100 0 0 0 {name=l26 lab=cref}
C {lab_pin.sym} 2140 30 0 1 {name=l27 lab=sn}
C {lab_pin.sym} 2140 0 0 1 {name=l28 lab=vss}
T {steering reference side} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RS w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 300 230 0 0 {name=l30 lab=sn}
T {degeneration, steering gain 0.49} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MS3 l=0.3u w=72u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 580 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l34 lab=vss}
T {208 uA, sets correction range} 500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MS4 l=0.3u w=72u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 800 200 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 840 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 840 200 0 1 {name=l38 lab=vss}
T {matches MS3} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1080 230 0 0 {name=l40 lab=vss}
T {outp routing} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1340 230 0 0 {name=l42 lab=vss}
T {outn routing} 1280 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1600 230 0 0 {name=l44 lab=vss}
T {tail routing} 1540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=M1C l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 800 400 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 840 430 0 1 {name=l47 lab=cp}
C {lab_pin.sym} 840 400 0 1 {name=l48 lab=vss}
T {cascode, lifts output resistance} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=M2C l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1060 400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1100 430 0 1 {name=l51 lab=cn}
C {lab_pin.sym} 1100 400 0 1 {name=l52 lab=vss}
T {matches M1C} 1020 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MBR l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vss}
T {50 uA into PMOS diode} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=MPD l=0.18u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 580 630 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 580 600 0 1 {name=l60 lab=vdd}
T {bleed reference diode} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=MPP l=0.18u w=74u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 840 630 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 840 600 0 1 {name=l64 lab=vdd}
T {bleeds 1.0 mA past RL1} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MPN l=0.18u w=74u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 1100 630 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 1100 600 0 1 {name=l68 lab=vdd}
T {matches MPP} 1020 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=MXP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 800 800 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 840 830 0 1 {name=l71 lab=sxp}
C {lab_pin.sym} 840 800 0 1 {name=l72 lab=vss}
T {cross pair, negative C at outputs} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MXN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 1060 800 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1100 830 0 1 {name=l75 lab=sxn}
C {lab_pin.sym} 1100 800 0 1 {name=l76 lab=vss}
T {matches MXP} 1020 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=MSXP l=0.3u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l77 lab=sxp}
C {lab_pin.sym} 1320 800 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 1360 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1360 800 0 1 {name=l80 lab=vss}
T {350 uA, separate sinks so no latch} 1280 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MSXN l=0.3u w=112u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l81 lab=sxn}
C {lab_pin.sym} 1580 800 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1620 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l84 lab=vss}
T {matches MSXP} 1540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 800 0 0 {name=CX model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 770 0 0 {name=l85 lab=sxp}
C {lab_pin.sym} 1860 830 0 0 {name=l86 lab=sxn}
T {85 fF, sets the negative C} 1800 845 0 0 0.2 0.2 {}
