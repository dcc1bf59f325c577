v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1400 460 0 1 {name=p2 lab=vss}
C {ipin.sym} 200 -160 0 0 {name=p3 lab=dsig}
C {ipin.sym} 1200 -160 0 1 {name=p4 lab=dref}
C {opin.sym} 1520 -380 0 0 {name=p5 lab=outp}
C {opin.sym} 1940 -420 0 0 {name=p6 lab=outn}
C {ipin.sym} 1420 -300 0 0 {name=p7 lab=corr}
C {ipin.sym} 1860 -300 0 1 {name=p8 lab=cref}
C {ipin.sym} -1300 380 0 0 {name=p9 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 200 0 0 {name=MB11 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 300 0 0 {name=MB12 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 200 0 0 {name=MB21 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 300 0 0 {name=MB22 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 200 0 0 {name=MB31 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 300 0 0 {name=MB32 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 200 0 0 {name=MB41 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 300 0 0 {name=MB42 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -600 0 0 {name=MPD11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -480 0 0 {name=MPD12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 200 0 0 {name=MBR11 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 300 0 0 {name=MBR12 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -600 0 0 {name=MPD21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -480 0 0 {name=MPD22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 200 0 0 {name=MBR21 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 300 0 0 {name=MBR22 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -600 0 0 {name=MPD31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -480 0 0 {name=MPD32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 200 0 0 {name=MBR31 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 300 0 0 {name=MBR32 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MPD41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -480 0 0 {name=MPD42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MBR41 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MBR42 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -160 -780 0 0 {name=RPD w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 -800 0 0 {name=RPP w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -680 0 0 {name=MPP l=0.13u w=76u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=RL1 w=4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1240 -800 0 0 {name=RPN w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -680 0 1 {name=MPN l=0.13u w=76u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 -700 0 0 {name=RL2 w=4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -300 0 0 {name=M1C l=0.16u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -160 0 0 {name=M1 l=0.13u w=84u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -300 0 1 {name=M2C l=0.16u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -160 0 1 {name=M2 l=0.13u w=84u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 40 0 0 {name=MT l=0.3u w=1056u ng=132 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=MXP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -300 0 1 {name=MXN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -240 3 0 {name=CX model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=MSXP l=0.3u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -140 0 1 {name=MSXN l=0.3u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M3 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 1 {name=M4 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1640 0 3 0 {name=RS w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MS3 l=0.3u w=104u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 1 {name=MS4 l=0.3u w=104u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1180 230 -1180 270 {}
N -1180 170 -1180 120 {}
N -1180 120 -1220 120 {}
N -1220 120 -1220 200 {}
N -1220 200 -1220 300 {}
N -1220 300 -1220 380 {}
N -1060 230 -1060 270 {}
N -1060 170 -1060 120 {}
N -1060 120 -1100 120 {}
N -1100 120 -1100 200 {}
N -1100 200 -1100 300 {}
N -1100 300 -1100 380 {}
N -940 230 -940 270 {}
N -940 170 -940 120 {}
N -940 120 -980 120 {}
N -980 120 -980 200 {}
N -980 200 -980 300 {}
N -980 300 -980 380 {}
N -820 230 -820 270 {}
N -820 170 -820 120 {}
N -820 120 -860 120 {}
N -860 120 -860 200 {}
N -860 200 -860 300 {}
N -860 300 -860 380 {}
N -640 -630 -640 -700 {}
N -640 -570 -640 -510 {}
N -640 -450 -640 -300 {}
N -640 -300 -640 170 {}
N -680 -600 -680 -480 {}
N -680 -480 -680 -300 {}
N -640 230 -640 270 {}
N -680 200 -680 300 {}
N -680 300 -680 380 {}
N -520 -630 -520 -700 {}
N -520 -570 -520 -510 {}
N -520 -450 -520 -300 {}
N -520 -300 -520 170 {}
N -560 -600 -560 -480 {}
N -560 -480 -560 -300 {}
N -520 230 -520 270 {}
N -560 200 -560 300 {}
N -560 300 -560 380 {}
N -400 -630 -400 -700 {}
N -400 -570 -400 -510 {}
N -400 -450 -400 -300 {}
N -400 -300 -400 170 {}
N -440 -600 -440 -480 {}
N -440 -480 -440 -300 {}
N -400 230 -400 270 {}
N -440 200 -440 300 {}
N -440 300 -440 380 {}
N -280 -630 -280 -700 {}
N -280 -570 -280 -510 {}
N -280 -450 -280 -300 {}
N -280 -300 -280 170 {}
N -320 -600 -320 -480 {}
N -320 -480 -320 -300 {}
N -280 230 -280 270 {}
N -320 200 -320 300 {}
N -320 300 -320 380 {}
N -160 -900 -160 -810 {}
N -160 -750 -160 -700 {}
N -640 -700 -520 -700 {}
N -520 -700 -400 -700 {}
N -400 -700 -280 -700 {}
N -280 -700 -160 -700 {}
N -680 -300 -640 -300 {}
N -640 -300 -560 -300 {}
N -560 -300 -520 -300 {}
N -520 -300 -440 -300 {}
N -440 -300 -400 -300 {}
N -400 -300 -320 -300 {}
N -320 -300 -280 -300 {}
N -280 -300 20 -300 {}
N -240 -900 -160 -900 {}
N -160 -900 160 -900 {}
N 160 -900 300 -900 {}
N 300 -900 1100 -900 {}
N 1100 -900 1240 -900 {}
N 160 -900 160 -830 {}
N 160 -770 160 -710 {}
N 300 -900 300 -730 {}
N 1240 -900 1240 -830 {}
N 1240 -770 1240 -710 {}
N 1100 -900 1100 -730 {}
N 20 -300 20 -680 {}
N 20 -680 120 -680 {}
N 300 -670 300 -420 {}
N 300 -420 300 -330 {}
N 160 -650 160 -420 {}
N 300 -270 300 -190 {}
N 200 -160 260 -160 {}
N 1100 -670 1100 -420 {}
N 1100 -420 1100 -330 {}
N 1240 -650 1240 -420 {}
N 1100 -270 1100 -190 {}
N 1200 -160 1140 -160 {}
N 300 -130 300 -60 {}
N 1100 -130 1100 -60 {}
N 300 -60 700 -60 {}
N 700 -60 1100 -60 {}
N 700 -60 700 10 {}
N 660 40 660 380 {}
N 160 -420 300 -420 {}
N 300 -420 540 -420 {}
N 540 -420 580 -420 {}
N 820 -420 860 -420 {}
N 860 -420 1100 -420 {}
N 1100 -420 1240 -420 {}
N 1240 -420 1760 -420 {}
N 1760 -420 1940 -420 {}
N 540 -420 540 -330 {}
N 860 -420 860 -330 {}
N 500 -300 460 -300 {}
N 460 -300 460 -380 {}
N 460 -380 820 -380 {}
N 820 -380 820 -420 {}
N 900 -300 940 -300 {}
N 940 -300 940 -360 {}
N 940 -360 580 -360 {}
N 580 -360 580 -420 {}
N 540 -270 540 -240 {}
N 540 -240 540 -170 {}
N 540 -240 670 -240 {}
N 860 -270 860 -240 {}
N 860 -240 860 -170 {}
N 730 -240 860 -240 {}
N 1520 -330 1520 -380 {}
N 1760 -420 1760 -330 {}
N 1420 -300 1480 -300 {}
N 1860 -300 1800 -300 {}
N 1520 -270 1520 0 {}
N 1520 0 1520 170 {}
N 1760 -270 1760 0 {}
N 1760 0 1760 170 {}
N 1520 0 1610 0 {}
N 1670 0 1760 0 {}
N 1480 200 1480 380 {}
N 1800 200 1800 380 {}
N -1300 380 -1220 380 {}
N -1220 380 -1100 380 {}
N -1100 380 -980 380 {}
N -980 380 -860 380 {}
N -860 380 -680 380 {}
N -680 380 -560 380 {}
N -560 380 -440 380 {}
N -440 380 -320 380 {}
N -320 380 660 380 {}
N 660 380 1480 380 {}
N 1480 380 1800 380 {}
C {lab_pin.sym} -1180 330 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -1180 200 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -1180 300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1060 330 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -1060 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -1060 300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -940 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -940 200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -940 300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -820 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -820 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -820 300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -640 -600 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -640 -480 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -640 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -640 300 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -640 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -520 -600 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -520 -480 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -520 200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -520 300 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -520 330 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -400 -600 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -400 -480 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -400 200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -400 300 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -400 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -280 -600 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -280 -480 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -280 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -280 330 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 -680 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1280 -680 0 1 {name=l34 lab=pbias}
C {lab_pin.sym} 160 -680 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1240 -680 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 260 -300 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1140 -300 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 300 -300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 300 -160 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1100 -300 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1100 -160 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 700 70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 700 40 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 160 -420 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 540 -300 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 540 -140 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 860 -300 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 860 -140 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 540 -110 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 860 -110 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 500 -140 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 900 -140 0 1 {name=l56 lab=ibias}
C {lab_pin.sym} 1520 -300 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1760 -300 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1760 200 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1760 230 0 0 {name=l62 lab=vss}
T {BIAS} -1260 -60 0 0 0.4 0.4 {}
T {diode for 44 uA, W/L of 2 units of MT,} -1260 -20 0 0 0.2 0.2 {}
T {4 stacks of 2 so each unit draws apart} -1260 0 0 0 0.2 0.2 {}
T {BLEED REFERENCE} -700 -1000 0 0 0.4 0.4 {}
T {MPD: W/L of 2 units of MPP, 4 stacks of 2} -700 -960 0 0 0.2 0.2 {}
T {MBR: mirror of MB, 44 uA into MPD} -700 420 0 0 0.2 0.2 {}
T {RPD: about 1.4 kOhm, 20 times RPP,} -640 -870 0 0 0.2 0.2 {}
T {so MPD drops what the bleeds drop} -640 -850 0 0 0.2 0.2 {}
T {LOADS AND BLEEDS} 100 -1000 0 0 0.4 0.4 {}
T {RPP: about 66 Ohm, 54 mV at ss_hot,} -150 -870 0 0 0.2 0.2 {}
T {degenerates MPP against its noise} -150 -850 0 0 0.2 0.2 {}
T {38 units of 2 um, 0.8 mA,} -150 -770 0 0 0.2 0.2 {}
T {L 0.13 um for the least drain C} -150 -750 0 0 0.2 0.2 {}
T {about 205 Ohm} 320 -720 0 0 0.2 0.2 {}
T {matches RPP} 1260 -820 0 0 0.2 0.2 {}
T {matches MPP} 1300 -680 0 0 0.2 0.2 {}
T {matches RL1} 1000 -760 0 0 0.2 0.2 {}
T {PAIR AND TAIL} 100 120 0 0 0.4 0.4 {}
T {cascode on vdd, L 0.16 um} -120 -320 0 0 0.2 0.2 {}
T {leaves the pair its drain room} -120 -300 0 0 0.2 0.2 {}
T {gm 17 mS at 1.6 mA,} -120 -190 0 0 0.2 0.2 {}
T {six fingers of 14 um} -120 -170 0 0 0.2 0.2 {}
T {matches M1C} 1160 -250 0 0 0.2 0.2 {}
T {matches M1} 1160 -110 0 0 0.2 0.2 {}
T {132 units of 8 um, about 3.2 mA} 720 120 0 0 0.2 0.2 {}
T {VDSAT of MT hardly falls with width, so the room comes from the pair} 720 140 0 0 0.2 0.2 {}
T {CROSS PAIR} 560 -560 0 0 0.4 0.4 {}
T {negative C at the outputs, 24 um for about 4 mS} 560 -520 0 0 0.2 0.2 {}
T {127 fF, sets the negative C} 640 -200 0 0 0.2 0.2 {}
T {matches MXP} 920 -250 0 0 0.2 0.2 {}
T {16 units, 0.4 mA each, separate sinks, so no latch} 560 -80 0 0 0.2 0.2 {}
T {STEERING} 1460 -560 0 0 0.4 0.4 {}
T {corr up pulls outp down} 1400 -500 0 0 0.2 0.2 {}
T {30 um, so the full sink switches within the corr swing} 1400 -480 0 0 0.2 0.2 {}
T {steering gain 0.5} 1560 40 0 0 0.2 0.2 {}
T {matches M3} 1800 -250 0 0 0.2 0.2 {}
T {13 units, 0.31 mA each, sets the +-80 mV range} 1440 420 0 0 0.2 0.2 {}
C {lab_wire.sym} 900 -60 0 0 {name=l90 sig_type=std_logic lab=tail}
C {lab_wire.sym} 300 -230 0 0 {name=l91 sig_type=std_logic lab=drain_p}
C {lab_wire.sym} 1100 -230 0 0 {name=l92 sig_type=std_logic lab=drain_n}
C {lab_wire.sym} 160 -740 0 0 {name=l93 sig_type=std_logic lab=bleed_p}
C {lab_wire.sym} 1240 -740 0 0 {name=l94 sig_type=std_logic lab=bleed_n}
