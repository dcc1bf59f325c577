v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=outp}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=outn}
C {opin.sym} 0 -240 0 0 {name=p5 lab=corr}
C {opin.sym} 0 -200 0 0 {name=p6 lab=cref}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=hold}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RFP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=senp}
T {51 kOhm sense, 3 MHz with CFP} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RFN w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 560 30 0 0 {name=l4 lab=senn}
T {matches RFP} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CFP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=senp}
C {lab_pin.sym} 820 30 0 0 {name=l6 lab=vss}
T {1 pF sense filter} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CFN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 lab=senn}
C {lab_pin.sym} 1080 30 0 0 {name=l8 lab=vss}
T {matches CFP} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l9 lab=holdb}
C {lab_pin.sym} 1320 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 1360 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l12 lab=vss}
T {hold inverter} 1280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=holdb}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=vdd}
T {hold inverter} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l17 lab=senp}
C {lab_pin.sym} 1840 0 0 0 {name=l18 lab=holdb}
C {lab_pin.sym} 1880 30 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 1880 0 0 1 {name=l20 lab=vss}
T {inp from sense, run} 1800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=MSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 2100 0 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 2140 30 0 1 {name=l23 lab=senp}
C {lab_pin.sym} 2140 0 0 1 {name=l24 lab=vdd}
T {inp from sense, run} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MCPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=bufc}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=vss}
T {inp from corr buffer, hold} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MCPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=holdb}
C {lab_pin.sym} 580 230 0 1 {name=l31 lab=bufc}
C {lab_pin.sym} 580 200 0 1 {name=l32 lab=vdd}
T {inp from corr buffer, hold} 500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l33 lab=senn}
C {lab_pin.sym} 800 200 0 0 {name=l34 lab=holdb}
C {lab_pin.sym} 840 230 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 840 200 0 1 {name=l36 lab=vss}
T {inn from sense, run} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MSNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1100 230 0 1 {name=l39 lab=senn}
C {lab_pin.sym} 1100 200 0 1 {name=l40 lab=vdd}
T {inn from sense, run} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MFBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l41 lab=bufo}
C {lab_pin.sym} 1320 200 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1360 230 0 1 {name=l43 lab=inn}
C {lab_pin.sym} 1360 200 0 1 {name=l44 lab=vss}
T {inn from output buffer, hold} 1280 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MFBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=holdb}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=bufo}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=vdd}
T {inn from output buffer, hold} 1540 245 0 0 0.2 0.2 {}
C {ota.sym} 1900 200 0 0 {name=XOTA}
C {lab_pin.sym} 1900 120 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1900 280 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1840 160 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 1840 200 0 0 {name=l52 lab=inn}
C {lab_pin.sym} 1960 200 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1840 240 0 0 {name=l54 lab=ibias}
T {offset integrator, 10 uA bias} 1840 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=MTC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l55 lab=btc}
C {lab_pin.sym} 2100 200 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 2140 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2140 200 0 1 {name=l58 lab=vss}
T {corr buffer, 1 uA tail} 2060 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MAC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l59 lab=bdc}
C {lab_pin.sym} 280 400 0 0 {name=l60 lab=corr}
C {lab_pin.sym} 320 430 0 1 {name=l61 lab=btc}
C {lab_pin.sym} 320 400 0 1 {name=l62 lab=vss}
T {small gate, low leakage} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MFC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l63 lab=bufc}
C {lab_pin.sym} 540 400 0 0 {name=l64 lab=bufc}
C {lab_pin.sym} 580 430 0 1 {name=l65 lab=btc}
C {lab_pin.sym} 580 400 0 1 {name=l66 lab=vss}
T {unity feedback side} 500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 0 {name=MLC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l68 lab=bdc}
C {lab_pin.sym} 840 430 0 1 {name=l69 lab=bdc}
C {lab_pin.sym} 840 400 0 1 {name=l70 lab=vdd}
T {mirror diode} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MOC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l72 lab=bdc}
C {lab_pin.sym} 1100 430 0 1 {name=l73 lab=bufc}
C {lab_pin.sym} 1100 400 0 1 {name=l74 lab=vdd}
T {mirror output} 1020 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 400 0 0 {name=MTD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 370 0 1 {name=l75 lab=btd}
C {lab_pin.sym} 1320 400 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 1360 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1360 400 0 1 {name=l78 lab=vss}
T {out buffer, cancels the corr buffer offset, 1 uA tail} 1280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MAD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l79 lab=bdd}
C {lab_pin.sym} 1580 400 0 0 {name=l80 lab=out}
C {lab_pin.sym} 1620 430 0 1 {name=l81 lab=btd}
C {lab_pin.sym} 1620 400 0 1 {name=l82 lab=vss}
T {small gate, low leakage} 1540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 400 0 0 {name=MFD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 370 0 1 {name=l83 lab=bufo}
C {lab_pin.sym} 1840 400 0 0 {name=l84 lab=bufo}
C {lab_pin.sym} 1880 430 0 1 {name=l85 lab=btd}
C {lab_pin.sym} 1880 400 0 1 {name=l86 lab=vss}
T {unity feedback side} 1800 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 400 0 0 {name=MLD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2100 400 0 0 {name=l88 lab=bdd}
C {lab_pin.sym} 2140 430 0 1 {name=l89 lab=bdd}
C {lab_pin.sym} 2140 400 0 1 {name=l90 lab=vdd}
T {mirror diode} 2060 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MOD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l92 lab=bdd}
C {lab_pin.sym} 320 630 0 1 {name=l93 lab=bufo}
C {lab_pin.sym} 320 600 0 1 {name=l94 lab=vdd}
T {mirror output} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MTR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l95 lab=btr}
C {lab_pin.sym} 540 600 0 0 {name=l96 lab=ibias}
C {lab_pin.sym} 580 630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l98 lab=vss}
T {cref buffer, leakage twin of the corr buffer, 1 uA tail} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=MAR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l99 lab=bdr}
C {lab_pin.sym} 800 600 0 0 {name=l100 lab=cref}
C {lab_pin.sym} 840 630 0 1 {name=l101 lab=btr}
C {lab_pin.sym} 840 600 0 1 {name=l102 lab=vss}
T {small gate, low leakage} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MFR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l103 lab=bufr}
C {lab_pin.sym} 1060 600 0 0 {name=l104 lab=bufr}
C {lab_pin.sym} 1100 630 0 1 {name=l105 lab=btr}
C {lab_pin.sym} 1100 600 0 1 {name=l106 lab=vss}
T {unity feedback side} 1020 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 600 0 0 {name=MLR l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l108 lab=bdr}
C {lab_pin.sym} 1360 630 0 1 {name=l109 lab=bdr}
C {lab_pin.sym} 1360 600 0 1 {name=l110 lab=vdd}
T {mirror diode} 1280 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MOR l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l112 lab=bdr}
C {lab_pin.sym} 1620 630 0 1 {name=l113 lab=bufr}
C {lab_pin.sym} 1620 600 0 1 {name=l114 lab=vdd}
T {mirror output} 1540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 600 0 0 {name=MHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 570 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1840 600 0 0 {name=l116 lab=holdb}
C {lab_pin.sym} 1880 630 0 1 {name=l117 lab=corr}
C {lab_pin.sym} 1880 600 0 1 {name=l118 lab=vss}
T {narrow, its overlap leakage cancels that of MHP} 1800 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 600 0 0 {name=MHP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 570 0 1 {name=l119 lab=corr}
C {lab_pin.sym} 2100 600 0 0 {name=l120 lab=hold}
C {lab_pin.sym} 2140 630 0 1 {name=l121 lab=out}
C {lab_pin.sym} 2140 600 0 1 {name=l122 lab=out}
T {5 um, well on out, so no junction leakage in hold} 2060 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CH model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l123 lab=corr}
C {lab_pin.sym} 300 830 0 0 {name=l124 lab=vss}
T {10 pF hold capacitor} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l125 lab=vref}
C {lab_pin.sym} 540 800 0 0 {name=l126 lab=holdb}
C {lab_pin.sym} 580 830 0 1 {name=l127 lab=cref}
C {lab_pin.sym} 580 800 0 1 {name=l128 lab=vss}
T {twin of MHN} 500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 800 0 0 {name=MRP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l129 lab=cref}
C {lab_pin.sym} 800 800 0 0 {name=l130 lab=hold}
C {lab_pin.sym} 840 830 0 1 {name=l131 lab=vref}
C {lab_pin.sym} 840 800 0 1 {name=l132 lab=vref}
T {twin of MHP} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=CR model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l133 lab=cref}
C {lab_pin.sym} 1080 830 0 0 {name=l134 lab=vss}
T {twin of CH, so droop is common mode} 1020 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 800 0 0 {name=RR1 w=0.5e-6 l=43.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1340 830 0 0 {name=l136 lab=vref}
T {cref at 0.70 vdd, centres the correction range} 1280 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RR2 w=0.5e-6 l=101.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l137 lab=vref}
C {lab_pin.sym} 1600 830 0 0 {name=l138 lab=vss}
T {divider draws 16 uA} 1540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1860 800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1860 770 0 0 {name=l139 lab=out}
C {lab_pin.sym} 1860 830 0 0 {name=l140 lab=vss}
T {OTA output routing} 1800 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2120 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l141 lab=corr}
C {lab_pin.sym} 2120 830 0 0 {name=l142 lab=vss}
T {corr routing} 2060 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l143 lab=cref}
C {lab_pin.sym} 300 1030 0 0 {name=l144 lab=vss}
T {cref routing} 240 1045 0 0 0.2 0.2 {}
