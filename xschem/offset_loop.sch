v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=corr}
C {opin.sym} -400 -200 0 0 {name=p6 lab=cref}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -330 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter} 240 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -450 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 -330 0 1 {name=l4 lab=vss}
N 220 -390 220 -375 {}
N 220 -375 220 -360 {}
N 220 -375 320 -375 {}
C {lab_pin.sym} 320 -375 0 1 {name=l5 lab=holdb}
N 180 -420 160 -420 {}
N 160 -420 160 -375 {}
N 160 -375 160 -330 {}
N 160 -330 180 -330 {}
N 160 -375 120 -375 {}
C {lab_pin.sym} 120 -375 0 0 {name=l6 lab=hold}
C {sg13g2_pr/rppd.sym} 200 -200 3 0 {name=RFP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {51 kOhm sense, 3 MHz with CFP} 110 -250 0 0 0.2 0.2 {}
N 100 -200 170 -200 {}
C {lab_pin.sym} 100 -200 0 0 {name=l7 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 320 -170 0 0 {name=CFP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF sense filter} 260 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -140 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 100 3 0 {name=RFN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RFP} 150 60 0 0 0.2 0.2 {}
N 100 100 170 100 {}
C {lab_pin.sym} 100 100 0 0 {name=l9 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 320 130 0 0 {name=CFN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {matches CFP} 260 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 160 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -140 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 2 1 {name=MSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 0 {name=l11 lab=holdb}
C {lab_pin.sym} 540 -140 0 0 {name=l12 lab=hold}
C {lab_pin.sym} 480 -140 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 580 -140 0 1 {name=l14 lab=vdd}
N 480 -170 480 -200 {}
N 580 -170 580 -200 {}
N 480 -110 480 -80 {}
N 580 -110 580 -80 {}
T {inp from sense, run} 400 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -140 0 0 {name=MCPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 2 1 {name=MCPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -140 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 760 -140 0 0 {name=l16 lab=holdb}
C {lab_pin.sym} 700 -140 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 800 -140 0 1 {name=l18 lab=vdd}
N 700 -170 700 -200 {}
N 800 -170 800 -200 {}
N 700 -110 700 -80 {}
N 800 -110 800 -80 {}
T {inp from corr buffer, hold} 620 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 2 1 {name=MSNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 160 0 0 {name=l19 lab=holdb}
C {lab_pin.sym} 540 160 0 0 {name=l20 lab=hold}
C {lab_pin.sym} 480 160 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 580 160 0 1 {name=l22 lab=vdd}
N 480 130 480 100 {}
N 580 130 580 100 {}
N 480 190 480 220 {}
N 580 190 580 220 {}
T {inn from sense, run} 400 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 160 0 0 {name=MFBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 2 1 {name=MFBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 160 0 0 {name=l23 lab=hold}
C {lab_pin.sym} 760 160 0 0 {name=l24 lab=holdb}
C {lab_pin.sym} 700 160 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l26 lab=vdd}
N 700 130 700 100 {}
N 800 130 800 100 {}
N 700 190 700 220 {}
N 800 190 800 220 {}
T {inn from output buffer, hold} 620 205 0 0 0.2 0.2 {}
N 230 -200 320 -200 {}
N 320 -200 480 -200 {}
N 480 -200 580 -200 {}
C {lab_wire.sym} 260 -200 0 0 {name=l27 sig_type=std_logic lab=senp}
N 230 100 320 100 {}
N 320 100 480 100 {}
N 480 100 580 100 {}
C {lab_wire.sym} 260 100 0 0 {name=l28 sig_type=std_logic lab=senn}
N 700 -200 800 -200 {}
N 800 -200 860 -200 {}
C {lab_pin.sym} 860 -200 0 1 {name=l29 lab=bufc}
N 700 100 800 100 {}
N 800 100 860 100 {}
C {lab_pin.sym} 860 100 0 1 {name=l30 lab=bufo}
C {ota.sym} 1000 70 0 0 {name=XOTA}
T {offset integrator, 10 uA bias} 950 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -10 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 150 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 940 110 0 0 {name=l33 lab=ibias}
N 480 -80 580 -80 {}
N 580 -80 700 -80 {}
N 700 -80 800 -80 {}
N 800 -80 880 -80 {}
N 880 -80 880 30 {}
N 880 30 940 30 {}
C {lab_wire.sym} 840 -80 0 0 {name=l34 sig_type=std_logic lab=inp}
N 480 220 580 220 {}
N 580 220 700 220 {}
N 700 220 800 220 {}
N 800 220 900 220 {}
N 900 220 900 70 {}
N 900 70 940 70 {}
C {lab_wire.sym} 840 220 0 0 {name=l35 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 130 0 0 {name=MHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 130 2 1 {name=MHP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 130 0 0 {name=l36 lab=holdb}
C {lab_pin.sym} 1240 130 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 1180 130 0 1 {name=l38 lab=vss}
N 1280 130 1280 100 {}
N 1180 100 1180 70 {}
N 1280 100 1280 70 {}
N 1180 160 1180 190 {}
N 1280 160 1280 190 {}
T {narrow, its overlap leakage cancels that of MHP} 1040 270 0 0 0.2 0.2 {}
T {5 um, well on out, so no junction leakage in hold} 1300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {OTA output routing} 1030 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 130 0 0 {name=l39 lab=vss}
N 1060 70 1120 70 {}
N 1120 70 1180 70 {}
N 1180 70 1280 70 {}
N 1280 70 1640 70 {}
N 1640 70 1640 470 {}
C {lab_wire.sym} 1090 70 0 0 {name=l40 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1380 220 0 0 {name=CH model=cap_cmim w=116e-6 l=116e-6 m=1 spiceprefix=X}
T {20 pF hold capacitor, halves the droop of mismatched leakage, returned to vdd as CR is} 1340 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 250 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1460 220 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {corr routing} 1480 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 250 0 0 {name=l42 lab=vss}
N 1180 190 1280 190 {}
N 1280 190 1380 190 {}
N 1380 190 1460 190 {}
N 1460 190 1560 190 {}
C {lab_pin.sym} 1560 190 0 1 {name=l43 lab=corr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 380 0 0 {name=MLC l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 380 0 0 {name=MOC l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 470 0 0 {name=MAC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 470 0 0 {name=MFC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 560 0 0 {name=MTC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1220 380 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1420 350 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1420 380 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1420 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1340 560 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1340 590 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 560 0 0 {name=l52 lab=ibias}
N 1220 410 1220 425 {}
N 1220 425 1220 440 {}
N 1180 380 1180 425 {}
N 1180 425 1220 425 {}
N 1220 425 1300 425 {}
N 1300 425 1300 380 {}
N 1300 380 1380 380 {}
C {lab_wire.sym} 1260 425 0 0 {name=l53 sig_type=std_logic lab=bdc}
N 1420 410 1420 425 {}
N 1420 425 1420 440 {}
N 1380 470 1380 425 {}
N 1380 425 1420 425 {}
N 1420 425 1500 425 {}
N 1220 500 1220 530 {}
N 1220 530 1340 530 {}
N 1340 530 1420 530 {}
N 1420 530 1420 500 {}
C {lab_wire.sym} 1270 530 0 0 {name=l54 sig_type=std_logic lab=btc}
N 1140 470 1180 470 {}
T {corr buffer, 1 uA tail} 1220 610 0 0 0.2 0.2 {}
T {4 um2, offset against leakage} 1080 505 0 0 0.2 0.2 {}
T {unity feedback side} 1440 480 0 0 0.2 0.2 {}
T {mirror diode} 1120 330 0 0 0.2 0.2 {}
T {mirror output} 1440 360 0 0 0.2 0.2 {}
N 1180 190 1140 190 {}
N 1140 190 1140 470 {}
C {lab_pin.sym} 1500 425 0 1 {name=l55 lab=bufc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 380 0 0 {name=MLD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 380 0 0 {name=MOD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 470 0 0 {name=MAD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 470 0 0 {name=MFD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 560 0 0 {name=MTD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 350 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1720 380 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1920 350 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1920 380 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1720 470 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1920 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1840 560 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1840 590 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1800 560 0 0 {name=l64 lab=ibias}
N 1720 410 1720 425 {}
N 1720 425 1720 440 {}
N 1680 380 1680 425 {}
N 1680 425 1720 425 {}
N 1720 425 1800 425 {}
N 1800 425 1800 380 {}
N 1800 380 1880 380 {}
C {lab_wire.sym} 1760 425 0 0 {name=l65 sig_type=std_logic lab=bdd}
N 1920 410 1920 425 {}
N 1920 425 1920 440 {}
N 1880 470 1880 425 {}
N 1880 425 1920 425 {}
N 1920 425 2000 425 {}
N 1720 500 1720 530 {}
N 1720 530 1840 530 {}
N 1840 530 1920 530 {}
N 1920 530 1920 500 {}
C {lab_wire.sym} 1770 530 0 0 {name=l66 sig_type=std_logic lab=btd}
N 1640 470 1680 470 {}
T {output buffer, cancels the corr buffer offset, 1 uA tail} 1720 610 0 0 0.2 0.2 {}
T {4 um2, offset against leakage} 1580 505 0 0 0.2 0.2 {}
T {unity feedback side} 1940 480 0 0 0.2 0.2 {}
T {mirror diode} 1620 330 0 0 0.2 0.2 {}
T {mirror output} 1940 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 425 0 1 {name=l67 lab=bufo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 380 0 0 {name=MLR l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 380 0 0 {name=MOR l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 470 0 0 {name=MAR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 470 0 0 {name=MFR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 560 0 0 {name=MTR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 350 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2220 380 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2420 350 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2420 380 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2220 470 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2420 470 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2340 560 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2340 590 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2300 560 0 0 {name=l76 lab=ibias}
N 2220 410 2220 425 {}
N 2220 425 2220 440 {}
N 2180 380 2180 425 {}
N 2180 425 2220 425 {}
N 2220 425 2300 425 {}
N 2300 425 2300 380 {}
N 2300 380 2380 380 {}
C {lab_wire.sym} 2260 425 0 0 {name=l77 sig_type=std_logic lab=bdr}
N 2420 410 2420 425 {}
N 2420 425 2420 440 {}
N 2380 470 2380 425 {}
N 2380 425 2420 425 {}
N 2420 425 2500 425 {}
N 2220 500 2220 530 {}
N 2220 530 2340 530 {}
N 2340 530 2420 530 {}
N 2420 530 2420 500 {}
C {lab_wire.sym} 2270 530 0 0 {name=l78 sig_type=std_logic lab=btr}
N 2140 470 2180 470 {}
T {cref buffer, leakage twin of the corr buffer, 1 uA tail} 2220 610 0 0 0.2 0.2 {}
T {4 um2, offset against leakage} 2080 505 0 0 0.2 0.2 {}
T {unity feedback side} 2440 480 0 0 0.2 0.2 {}
T {mirror diode} 2120 330 0 0 0.2 0.2 {}
T {mirror output} 2440 360 0 0 0.2 0.2 {}
N 2140 470 2100 470 {}
C {lab_pin.sym} 2100 470 0 0 {name=l79 lab=cref}
C {lab_wire.sym} 2500 425 0 0 {name=l80 sig_type=std_logic lab=bufr}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RR1 w=0.5e-6 l=435e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {cref at 0.70 vdd, 100 kHz with CR} 220 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 0 {name=l81 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=RR2 w=0.5e-6 l=1015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider draws 1.6 uA} 220 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 550 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 2 1 {name=MRP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 0 {name=l83 lab=holdb}
C {lab_pin.sym} 540 520 0 0 {name=l84 lab=hold}
C {lab_pin.sym} 480 520 0 1 {name=l85 lab=vss}
N 580 520 580 490 {}
N 480 490 480 460 {}
N 580 490 580 460 {}
N 480 550 480 580 {}
N 580 550 580 580 {}
T {twin of MHN} 400 565 0 0 0.2 0.2 {}
T {twin of MHP} 520 580 0 0 0.2 0.2 {}
N 200 430 200 460 {}
N 200 460 200 490 {}
N 200 460 480 460 {}
N 480 460 580 460 {}
C {lab_wire.sym} 340 460 0 0 {name=l86 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 680 610 0 0 {name=CR model=cap_cmim w=116e-6 l=116e-6 m=1 spiceprefix=X}
T {twin of CH, so droop and ripple are common mode} 620 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 640 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 780 610 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {cref routing} 800 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 640 0 0 {name=l88 lab=vss}
N 480 580 580 580 {}
N 580 580 680 580 {}
N 680 580 780 580 {}
N 780 580 900 580 {}
C {lab_pin.sym} 900 580 0 1 {name=l89 lab=cref}
