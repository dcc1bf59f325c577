v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -920 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -880 0 0 {name=p3 lab=vbmb}
C {opin.sym} -400 -840 0 0 {name=p4 lab=ib_post}
C {opin.sym} -400 -800 0 0 {name=p5 lab=ib_ota}
C {opin.sym} -400 -760 0 0 {name=p6 lab=ib_dac}
T {BETA MULTIPLIER} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=Mpl l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
T {5 units of 1 uA} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=Mpr l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -360 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} 320 -360 0 1 {name=l8 lab=vdd}
T {diode, 5 units of 1 uA} 350 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mnl l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
T {short L, higher VT than Mnr} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mnr l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=nsrc}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=vss}
T {W/L 4x Mnl, long L} 350 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=Rcore w=1e-6 l=89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l17 lab=nsrc}
C {lab_pin.sym} 300 -30 0 0 {name=l18 lab=vss}
T {sets 5.2 uA core current at tt} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -360 0 0 {name=Cw_pgate model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 -390 0 0 {name=l19 lab=pgate}
C {lab_pin.sym} 600 -330 0 0 {name=l20 lab=vdd}
T {wire, mirror gate line} 650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=Cw_ngate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l21 lab=ngate}
C {lab_pin.sym} 600 -170 0 0 {name=l22 lab=vss}
T {wire} 650 -160 0 0 0.2 0.2 {}
T {START-UP} 900 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -360 0 0 {name=Msense l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -360 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 920 -330 0 1 {name=l25 lab=start}
C {lab_pin.sym} 920 -360 0 1 {name=l26 lab=vdd}
T {sense copy, beats pull-down} 950 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=Mpull1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l27 lab=start}
C {lab_pin.sym} 880 -200 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l29 lab=pull}
C {lab_pin.sym} 920 -200 0 1 {name=l30 lab=vss}
T {weak pull-down, about 1 uA} 950 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=Mpull2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l31 lab=pull}
C {lab_pin.sym} 880 -80 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 920 -80 0 1 {name=l34 lab=vss}
T {weak pull-down, about 1 uA} 950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=Minject l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 -360 0 0 {name=l36 lab=start}
C {lab_pin.sym} 1220 -330 0 1 {name=l37 lab=ngate}
C {lab_pin.sym} 1220 -360 0 1 {name=l38 lab=vdd}
T {injects until core runs} 1250 -320 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 1500 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -360 0 0 {name=Mpost l=2u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 -360 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 1520 -330 0 1 {name=l41 lab=ib_post}
C {lab_pin.sym} 1520 -360 0 1 {name=l42 lab=vdd}
T {50 uA to postamp} 1550 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=Mota l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1780 -360 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 1820 -330 0 1 {name=l45 lab=ib_ota}
C {lab_pin.sym} 1820 -360 0 1 {name=l46 lab=vdd}
T {10 uA to offset loop} 1850 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=Mdac l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2080 -360 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 2120 -330 0 1 {name=l49 lab=ib_dac}
C {lab_pin.sym} 2120 -360 0 1 {name=l50 lab=vdd}
T {8 uA to test DAC} 2150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -360 0 0 {name=Mfeed l=2u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -390 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2380 -360 0 0 {name=l52 lab=pgate}
C {lab_pin.sym} 2420 -330 0 1 {name=l53 lab=vbmb}
C {lab_pin.sym} 2420 -360 0 1 {name=l54 lab=vdd}
T {50 uA into MB replica} 2450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=Mrep l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l55 lab=vbmb}
C {lab_pin.sym} 2380 -200 0 0 {name=l56 lab=vbmb}
C {lab_pin.sym} 2420 -170 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2420 -200 0 1 {name=l58 lab=vss}
T {one finger of MB} 2450 -160 0 0 0.2 0.2 {}
