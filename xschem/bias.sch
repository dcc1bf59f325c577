v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -1120 0 0 {name=p3 lab=vbmb}
C {opin.sym} -400 -1080 0 0 {name=p4 lab=ib_post}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=ib_ota}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=ib_dac}
N 20 -400 100 -400 {}
N 100 -400 140 -400 {}
N 140 -400 180 -400 {}
N 220 -370 220 -340 {}
N 220 -340 220 -300 {}
N 220 -300 220 -230 {}
N 100 -400 100 -300 {}
N 100 -300 220 -300 {}
N 220 -340 340 -340 {}
N 140 -400 140 -480 {}
N -20 -370 -20 -300 {}
N -20 -300 -20 -260 {}
N -20 -260 -20 -230 {}
N 20 -200 100 -200 {}
N 100 -200 180 -200 {}
N 100 -200 100 -260 {}
N 100 -260 -20 -260 {}
N -20 -300 -140 -300 {}
N 220 -170 220 -110 {}
N 620 -370 620 -320 {}
N 620 -320 620 -280 {}
N 620 -320 720 -320 {}
N 720 -320 720 -400 {}
N 720 -400 800 -400 {}
N 620 -220 620 -150 {}
N 580 -400 580 -480 {}
N 1080 -400 1080 -480 {}
N 1330 -400 1330 -480 {}
N 1580 -400 1580 -480 {}
N 1830 -400 1830 -480 {}
N 140 -480 580 -480 {}
N 580 -480 1080 -480 {}
N 1080 -480 1330 -480 {}
N 1330 -480 1580 -480 {}
N 1580 -480 1830 -480 {}
N 1870 -370 1870 -340 {}
N 2120 -250 2120 -210 {}
N 2080 -280 2080 -180 {}
N 2120 -150 2120 -110 {}
N 2080 -180 2080 -80 {}
N 2120 -50 2120 -10 {}
N 2080 -80 2080 20 {}
N 2080 -280 2080 -340 {}
N 2120 -310 2120 -340 {}
N 2370 -250 2370 -210 {}
N 2330 -280 2330 -180 {}
N 2370 -150 2370 -110 {}
N 2330 -180 2330 -80 {}
N 2370 -50 2370 -10 {}
N 2330 -80 2330 20 {}
N 2330 -280 2330 -340 {}
N 2370 -310 2370 -340 {}
N 2620 -250 2620 -210 {}
N 2580 -280 2580 -180 {}
N 2620 -150 2620 -110 {}
N 2580 -180 2580 -80 {}
N 2620 -50 2620 -10 {}
N 2580 -80 2580 20 {}
N 2580 -280 2580 -340 {}
N 2620 -310 2620 -340 {}
N 2870 -250 2870 -210 {}
N 2830 -280 2830 -180 {}
N 2870 -150 2870 -110 {}
N 2830 -180 2830 -80 {}
N 2870 -50 2870 -10 {}
N 2830 -80 2830 20 {}
N 2830 -280 2830 -340 {}
N 2870 -310 2870 -340 {}
N 1870 -340 2080 -340 {}
N 2080 -340 2120 -340 {}
N 2120 -340 2330 -340 {}
N 2330 -340 2370 -340 {}
N 2370 -340 2580 -340 {}
N 2580 -340 2620 -340 {}
N 2620 -340 2830 -340 {}
N 2830 -340 2870 -340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 1 {name=Mpl l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=Mpr l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 1 {name=Mnl l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mnr l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -80 0 0 {name=Rcore w=1e-6 l=89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 340 -310 0 0 {name=Cw_pgate model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -140 -270 0 0 {name=Cw_ngate model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Msense l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=Mpull1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=Mpull2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -400 0 0 {name=Minject l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=Mpost l=2u w=44u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -400 0 0 {name=Mota l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mdac l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -400 0 0 {name=Mfeed l=2u w=41u ng=41 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -280 0 0 {name=Mrep11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=Mrep12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=Mrep13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 20 0 0 {name=Mrep14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -280 0 0 {name=Mrep21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -180 0 0 {name=Mrep22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -80 0 0 {name=Mrep23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 20 0 0 {name=Mrep24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -280 0 0 {name=Mrep31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -180 0 0 {name=Mrep32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -80 0 0 {name=Mrep33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20 0 0 {name=Mrep34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -280 0 0 {name=Mrep41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -180 0 0 {name=Mrep42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -80 0 0 {name=Mrep43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 20 0 0 {name=Mrep44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 -170 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -50 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 340 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -140 -240 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -140 -300 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 620 -430 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 -120 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 620 -90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 840 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 840 -400 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 840 -370 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 1120 -430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 -370 0 1 {name=l24 lab=ib_post}
C {lab_pin.sym} 1370 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1370 -400 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1370 -370 0 1 {name=l27 lab=ib_ota}
C {lab_pin.sym} 1620 -430 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1620 -370 0 1 {name=l30 lab=ib_dac}
C {lab_pin.sym} 1870 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1870 -400 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1830 -480 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 2120 -280 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 2120 -180 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2120 -80 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2120 20 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2120 50 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2370 -280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2370 -180 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2370 -80 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2370 20 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2370 50 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2620 -280 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2620 -180 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2620 -80 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2620 20 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 50 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2870 -280 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2870 -180 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2870 -80 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2870 20 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2870 50 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1870 -340 0 0 {name=l54 lab=vbmb}
T {BETA MULTIPLIER} -80 -560 0 0 0.4 0.4 {}
T {5 units of 1 uA} -60 -350 0 0 0.2 0.2 {}
T {diode, 5 units of 1 uA} 140 -350 0 0 0.2 0.2 {}
T {short L, higher VT than Mnr} -60 -150 0 0 0.2 0.2 {}
T {W/L 4x Mnl, long L} 140 -150 0 0 0.2 0.2 {}
T {sets 5.2 uA core current at tt} 240 -60 0 0 0.2 0.2 {}
T {wire, mirror gate line} 360 -290 0 0 0.2 0.2 {}
T {wire} -260 -230 0 0 0.2 0.2 {}
T {START-UP} 520 -560 0 0 0.4 0.4 {}
T {sense copy, beats pull-down} 540 -350 0 0 0.2 0.2 {}
T {weak pull-down, about 1 uA} 660 -240 0 0 0.2 0.2 {}
T {weak pull-down, about 1 uA} 660 -110 0 0 0.2 0.2 {}
T {injects until core runs} 760 -350 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 1020 -560 0 0 0.4 0.4 {}
T {44 uA to postamp, its composite diode draws less per unit} 1040 -350 0 0 0.2 0.2 {}
T {10 uA to offset loop} 1290 -350 0 0 0.2 0.2 {}
T {8 uA to test DAC} 1540 -350 0 0 0.2 0.2 {}
T {41 uA into the MB replica} 1790 -350 0 0 0.2 0.2 {}
T {MB REPLICA} 2020 -560 0 0 0.4 0.4 {}
T {4 stacks of 4 of MB's own 2 um finger, so each finger is a separate draw;} 2020 -530 0 0 0.2 0.2 {}
T {stacking lowers its current about 18% at a given gate voltage, hence 41 uA} 2020 -510 0 0 0.2 0.2 {}
T {stack of four, W/L of one finger, 50 uA a finger in MB} 2080 100 0 0 0.2 0.2 {}
