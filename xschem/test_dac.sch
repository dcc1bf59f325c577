v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -920 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -880 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -840 0 0 {name=p4 lab=itest}
C {ipin.sym} -400 -800 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 -760 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 -720 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 -680 0 0 {name=p8 lab=dac_on}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=ibias}
T {CONTROL INVERTERS} 0 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -680 0 0 {name=Mdacon_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -680 0 0 {name=l2 lab=dac_on}
C {lab_pin.sym} 20 -650 0 1 {name=l3 lab=dac_off}
C {lab_pin.sym} 20 -680 0 1 {name=l4 lab=vdd}
T {logic inverter, minimum} 50 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=Mdacon_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=dac_off}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=dac_on}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -560 0 1 {name=l8 lab=vss}
T {logic inverter, minimum} 50 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -680 0 0 {name=Mcode0_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -710 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -680 0 0 {name=l10 lab=code0}
C {lab_pin.sym} 320 -650 0 1 {name=l11 lab=code0_n}
C {lab_pin.sym} 320 -680 0 1 {name=l12 lab=vdd}
T {logic inverter, minimum} 350 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=Mcode0_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l13 lab=code0_n}
C {lab_pin.sym} 280 -560 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 320 -530 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -560 0 1 {name=l16 lab=vss}
T {logic inverter, minimum} 350 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -680 0 0 {name=Mcode1_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -710 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -680 0 0 {name=l18 lab=code1}
C {lab_pin.sym} 620 -650 0 1 {name=l19 lab=code1_n}
C {lab_pin.sym} 620 -680 0 1 {name=l20 lab=vdd}
T {logic inverter, minimum} 650 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=Mcode1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l21 lab=code1_n}
C {lab_pin.sym} 580 -560 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 620 -530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -560 0 1 {name=l24 lab=vss}
T {logic inverter, minimum} 650 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -680 0 0 {name=Mcode2_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -710 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -680 0 0 {name=l26 lab=code2}
C {lab_pin.sym} 920 -650 0 1 {name=l27 lab=code2_n}
C {lab_pin.sym} 920 -680 0 1 {name=l28 lab=vdd}
T {logic inverter, minimum} 950 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -560 0 0 {name=Mcode2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l29 lab=code2_n}
C {lab_pin.sym} 880 -560 0 0 {name=l30 lab=code2}
C {lab_pin.sym} 920 -530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -560 0 1 {name=l32 lab=vss}
T {logic inverter, minimum} 950 -520 0 0 0.2 0.2 {}
T {BIAS, GATED BY DAC_ON} 1300 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1300 -660 0 0 {name=Rcas w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -690 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1300 -630 0 0 {name=l34 lab=nbias}
T {I R sets unit VDS near 0.16 V} 1350 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=Mref_c l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -690 0 1 {name=l35 lab=nbias}
C {lab_pin.sym} 1580 -660 0 0 {name=l36 lab=ncas}
C {lab_pin.sym} 1620 -630 0 1 {name=l37 lab=nref}
C {lab_pin.sym} 1620 -660 0 1 {name=l38 lab=vss}
T {copy of unit cascode} 1650 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -540 0 0 {name=Mref_u l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l39 lab=nref}
C {lab_pin.sym} 1580 -540 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 1620 -510 0 1 {name=l41 lab=nfoot}
C {lab_pin.sym} 1620 -540 0 1 {name=l42 lab=vss}
T {copy of unit sink} 1650 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -420 0 0 {name=Mref_foot l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l43 lab=nfoot}
C {lab_pin.sym} 1580 -420 0 0 {name=l44 lab=dac_on}
C {lab_pin.sym} 1620 -390 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1620 -420 0 1 {name=l46 lab=vss}
T {off stack cuts leakage, 0.5 mV drop} 1650 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -660 0 0 {name=Mpass_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -690 0 1 {name=l47 lab=ncas}
C {lab_pin.sym} 1880 -660 0 0 {name=l48 lab=dac_on}
C {lab_pin.sym} 1920 -630 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} 1920 -660 0 1 {name=l50 lab=vss}
T {gate pass, no DC current} 1950 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -540 0 0 {name=Mpass_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -570 0 1 {name=l51 lab=ncas}
C {lab_pin.sym} 1880 -540 0 0 {name=l52 lab=dac_off}
C {lab_pin.sym} 1920 -510 0 1 {name=l53 lab=ibias}
C {lab_pin.sym} 1920 -540 0 1 {name=l54 lab=vdd}
T {gate pass, no DC current} 1950 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -660 0 0 {name=Mcas_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -690 0 1 {name=l55 lab=ncas}
C {lab_pin.sym} 2180 -660 0 0 {name=l56 lab=dac_off}
C {lab_pin.sym} 2220 -630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2220 -660 0 1 {name=l58 lab=vss}
T {cascodes off, mirror breaks} 2250 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -540 0 0 {name=Msink_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l59 lab=nsink}
C {lab_pin.sym} 2180 -540 0 0 {name=l60 lab=dac_on}
C {lab_pin.sym} 2220 -510 0 1 {name=l61 lab=nbias}
C {lab_pin.sym} 2220 -540 0 1 {name=l62 lab=vss}
T {gate pass, no DC current} 2250 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -420 0 0 {name=Msink_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -450 0 1 {name=l63 lab=nsink}
C {lab_pin.sym} 2180 -420 0 0 {name=l64 lab=dac_off}
C {lab_pin.sym} 2220 -390 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2220 -420 0 1 {name=l66 lab=vss}
T {sinks off, no leakage} 2250 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -660 0 0 {name=Cw_nsink model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 -690 0 0 {name=l67 lab=nsink}
C {lab_pin.sym} 2500 -630 0 0 {name=l68 lab=vss}
T {wire, bias line} 2550 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -660 0 0 {name=Cw_ncas model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -690 0 0 {name=l69 lab=ncas}
C {lab_pin.sym} 2700 -630 0 0 {name=l70 lab=vss}
T {wire, bias line} 2750 -620 0 0 0.2 0.2 {}
T {MAIN DAC} 0 -390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mcasc0 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l71 lab=group0}
C {lab_pin.sym} -20 -300 0 0 {name=l72 lab=ncas}
C {lab_pin.sym} 20 -270 0 1 {name=l73 lab=unit0}
C {lab_pin.sym} 20 -300 0 1 {name=l74 lab=vss}
T {cascode, weak inversion for headroom} 50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=Msink0 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l75 lab=unit0}
C {lab_pin.sym} -20 -180 0 0 {name=l76 lab=nsink}
C {lab_pin.sym} 20 -150 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l78 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 50 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=Mcasc1 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l79 lab=group1}
C {lab_pin.sym} 280 -300 0 0 {name=l80 lab=ncas}
C {lab_pin.sym} 320 -270 0 1 {name=l81 lab=unit1}
C {lab_pin.sym} 320 -300 0 1 {name=l82 lab=vss}
T {cascode, weak inversion for headroom} 350 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=Msink1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l83 lab=unit1}
C {lab_pin.sym} 280 -180 0 0 {name=l84 lab=nsink}
C {lab_pin.sym} 320 -150 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 320 -180 0 1 {name=l86 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=Mcasc2 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l87 lab=group1}
C {lab_pin.sym} 580 -300 0 0 {name=l88 lab=ncas}
C {lab_pin.sym} 620 -270 0 1 {name=l89 lab=unit2}
C {lab_pin.sym} 620 -300 0 1 {name=l90 lab=vss}
T {cascode, weak inversion for headroom} 650 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=Msink2 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l91 lab=unit2}
C {lab_pin.sym} 580 -180 0 0 {name=l92 lab=nsink}
C {lab_pin.sym} 620 -150 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 620 -180 0 1 {name=l94 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Mcasc3 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l95 lab=group2}
C {lab_pin.sym} 880 -300 0 0 {name=l96 lab=ncas}
C {lab_pin.sym} 920 -270 0 1 {name=l97 lab=unit3}
C {lab_pin.sym} 920 -300 0 1 {name=l98 lab=vss}
T {cascode, weak inversion for headroom} 950 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=Msink3 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -210 0 1 {name=l99 lab=unit3}
C {lab_pin.sym} 880 -180 0 0 {name=l100 lab=nsink}
C {lab_pin.sym} 920 -150 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 920 -180 0 1 {name=l102 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 950 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=Mcasc4 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l103 lab=group2}
C {lab_pin.sym} 1180 -300 0 0 {name=l104 lab=ncas}
C {lab_pin.sym} 1220 -270 0 1 {name=l105 lab=unit4}
C {lab_pin.sym} 1220 -300 0 1 {name=l106 lab=vss}
T {cascode, weak inversion for headroom} 1250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -180 0 0 {name=Msink4 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 1 {name=l107 lab=unit4}
C {lab_pin.sym} 1180 -180 0 0 {name=l108 lab=nsink}
C {lab_pin.sym} 1220 -150 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1220 -180 0 1 {name=l110 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 1250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=Mcasc5 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l111 lab=group2}
C {lab_pin.sym} 1480 -300 0 0 {name=l112 lab=ncas}
C {lab_pin.sym} 1520 -270 0 1 {name=l113 lab=unit5}
C {lab_pin.sym} 1520 -300 0 1 {name=l114 lab=vss}
T {cascode, weak inversion for headroom} 1550 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -180 0 0 {name=Msink5 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 1 {name=l115 lab=unit5}
C {lab_pin.sym} 1480 -180 0 0 {name=l116 lab=nsink}
C {lab_pin.sym} 1520 -150 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1520 -180 0 1 {name=l118 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 1550 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=Mcasc6 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l119 lab=group2}
C {lab_pin.sym} 1780 -300 0 0 {name=l120 lab=ncas}
C {lab_pin.sym} 1820 -270 0 1 {name=l121 lab=unit6}
C {lab_pin.sym} 1820 -300 0 1 {name=l122 lab=vss}
T {cascode, weak inversion for headroom} 1850 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=Msink6 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 1 {name=l123 lab=unit6}
C {lab_pin.sym} 1780 -180 0 0 {name=l124 lab=nsink}
C {lab_pin.sym} 1820 -150 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1820 -180 0 1 {name=l126 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 1850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=Msteer0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l127 lab=sum}
C {lab_pin.sym} 2180 -300 0 0 {name=l128 lab=code0}
C {lab_pin.sym} 2220 -270 0 1 {name=l129 lab=group0}
C {lab_pin.sym} 2220 -300 0 1 {name=l130 lab=vss}
T {1 unit switch, drop near 5 mV} 2250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -180 0 0 {name=Mdump0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -210 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2180 -180 0 0 {name=l132 lab=code0_n}
C {lab_pin.sym} 2220 -150 0 1 {name=l133 lab=group0}
C {lab_pin.sym} 2220 -180 0 1 {name=l134 lab=vss}
T {1 unit dump to vdd} 2250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=Msteer1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l135 lab=sum}
C {lab_pin.sym} 2480 -300 0 0 {name=l136 lab=code1}
C {lab_pin.sym} 2520 -270 0 1 {name=l137 lab=group1}
C {lab_pin.sym} 2520 -300 0 1 {name=l138 lab=vss}
T {2 unit switch, drop near 5 mV} 2550 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -180 0 0 {name=Mdump1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2480 -180 0 0 {name=l140 lab=code1_n}
C {lab_pin.sym} 2520 -150 0 1 {name=l141 lab=group1}
C {lab_pin.sym} 2520 -180 0 1 {name=l142 lab=vss}
T {2 unit dump to vdd} 2550 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=Msteer2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l143 lab=sum}
C {lab_pin.sym} 2780 -300 0 0 {name=l144 lab=code2}
C {lab_pin.sym} 2820 -270 0 1 {name=l145 lab=group2}
C {lab_pin.sym} 2820 -300 0 1 {name=l146 lab=vss}
T {4 unit switch, drop near 5 mV} 2850 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -180 0 0 {name=Mdump2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -210 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2780 -180 0 0 {name=l148 lab=code2_n}
C {lab_pin.sym} 2820 -150 0 1 {name=l149 lab=group2}
C {lab_pin.sym} 2820 -180 0 1 {name=l150 lab=vss}
T {4 unit dump to vdd} 2850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 0 {name=Moutsw l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l151 lab=out}
C {lab_pin.sym} 3180 -300 0 0 {name=l152 lab=dac_on}
C {lab_pin.sym} 3220 -270 0 1 {name=l153 lab=sum}
C {lab_pin.sym} 3220 -300 0 1 {name=l154 lab=vss}
T {open when off, 8 mV at 56 uA} 3250 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 -300 0 0 {name=Cw_sum model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 -330 0 0 {name=l155 lab=sum}
C {lab_pin.sym} 3500 -270 0 0 {name=l156 lab=vss}
T {wire, summing node} 3550 -260 0 0 0.2 0.2 {}
T {REPLICA DAC FOR ITEST} 0 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mrcasc0 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l157 lab=rgroup0}
C {lab_pin.sym} -20 100 0 0 {name=l158 lab=ncas}
C {lab_pin.sym} 20 130 0 1 {name=l159 lab=runit0}
C {lab_pin.sym} 20 100 0 1 {name=l160 lab=vss}
T {cascode, weak inversion for headroom} 50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mrsink0 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l161 lab=runit0}
C {lab_pin.sym} -20 220 0 0 {name=l162 lab=nsink}
C {lab_pin.sym} 20 250 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l164 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 50 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mrcasc1 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l165 lab=rgroup1}
C {lab_pin.sym} 280 100 0 0 {name=l166 lab=ncas}
C {lab_pin.sym} 320 130 0 1 {name=l167 lab=runit1}
C {lab_pin.sym} 320 100 0 1 {name=l168 lab=vss}
T {cascode, weak inversion for headroom} 350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=Mrsink1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l169 lab=runit1}
C {lab_pin.sym} 280 220 0 0 {name=l170 lab=nsink}
C {lab_pin.sym} 320 250 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l172 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 350 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mrcasc2 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l173 lab=rgroup1}
C {lab_pin.sym} 580 100 0 0 {name=l174 lab=ncas}
C {lab_pin.sym} 620 130 0 1 {name=l175 lab=runit2}
C {lab_pin.sym} 620 100 0 1 {name=l176 lab=vss}
T {cascode, weak inversion for headroom} 650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=Mrsink2 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l177 lab=runit2}
C {lab_pin.sym} 580 220 0 0 {name=l178 lab=nsink}
C {lab_pin.sym} 620 250 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l180 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mrcasc3 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l181 lab=rgroup2}
C {lab_pin.sym} 880 100 0 0 {name=l182 lab=ncas}
C {lab_pin.sym} 920 130 0 1 {name=l183 lab=runit3}
C {lab_pin.sym} 920 100 0 1 {name=l184 lab=vss}
T {cascode, weak inversion for headroom} 950 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=Mrsink3 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l185 lab=runit3}
C {lab_pin.sym} 880 220 0 0 {name=l186 lab=nsink}
C {lab_pin.sym} 920 250 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l188 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 950 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mrcasc4 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l189 lab=rgroup2}
C {lab_pin.sym} 1180 100 0 0 {name=l190 lab=ncas}
C {lab_pin.sym} 1220 130 0 1 {name=l191 lab=runit4}
C {lab_pin.sym} 1220 100 0 1 {name=l192 lab=vss}
T {cascode, weak inversion for headroom} 1250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=Mrsink4 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l193 lab=runit4}
C {lab_pin.sym} 1180 220 0 0 {name=l194 lab=nsink}
C {lab_pin.sym} 1220 250 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1220 220 0 1 {name=l196 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 1250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Mrcasc5 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l197 lab=rgroup2}
C {lab_pin.sym} 1480 100 0 0 {name=l198 lab=ncas}
C {lab_pin.sym} 1520 130 0 1 {name=l199 lab=runit5}
C {lab_pin.sym} 1520 100 0 1 {name=l200 lab=vss}
T {cascode, weak inversion for headroom} 1550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=Mrsink5 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l201 lab=runit5}
C {lab_pin.sym} 1480 220 0 0 {name=l202 lab=nsink}
C {lab_pin.sym} 1520 250 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1520 220 0 1 {name=l204 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 1550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=Mrcasc6 l=1u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l205 lab=rgroup2}
C {lab_pin.sym} 1780 100 0 0 {name=l206 lab=ncas}
C {lab_pin.sym} 1820 130 0 1 {name=l207 lab=runit6}
C {lab_pin.sym} 1820 100 0 1 {name=l208 lab=vss}
T {cascode, weak inversion for headroom} 1850 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=Mrsink6 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l209 lab=runit6}
C {lab_pin.sym} 1780 220 0 0 {name=l210 lab=nsink}
C {lab_pin.sym} 1820 250 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l212 lab=vss}
T {8 uA unit, weak inversion, 64 um2} 1850 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=Mrsteer0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l213 lab=rsum}
C {lab_pin.sym} 2180 100 0 0 {name=l214 lab=code0}
C {lab_pin.sym} 2220 130 0 1 {name=l215 lab=rgroup0}
C {lab_pin.sym} 2220 100 0 1 {name=l216 lab=vss}
T {1 unit switch, drop near 5 mV} 2250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 220 0 0 {name=Mrdump0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2180 220 0 0 {name=l218 lab=code0_n}
C {lab_pin.sym} 2220 250 0 1 {name=l219 lab=rgroup0}
C {lab_pin.sym} 2220 220 0 1 {name=l220 lab=vss}
T {1 unit dump to vdd} 2250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=Mrsteer1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l221 lab=rsum}
C {lab_pin.sym} 2480 100 0 0 {name=l222 lab=code1}
C {lab_pin.sym} 2520 130 0 1 {name=l223 lab=rgroup1}
C {lab_pin.sym} 2520 100 0 1 {name=l224 lab=vss}
T {2 unit switch, drop near 5 mV} 2550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 220 0 0 {name=Mrdump1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2480 220 0 0 {name=l226 lab=code1_n}
C {lab_pin.sym} 2520 250 0 1 {name=l227 lab=rgroup1}
C {lab_pin.sym} 2520 220 0 1 {name=l228 lab=vss}
T {2 unit dump to vdd} 2550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=Mrsteer2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l229 lab=rsum}
C {lab_pin.sym} 2780 100 0 0 {name=l230 lab=code2}
C {lab_pin.sym} 2820 130 0 1 {name=l231 lab=rgroup2}
C {lab_pin.sym} 2820 100 0 1 {name=l232 lab=vss}
T {4 unit switch, drop near 5 mV} 2850 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=Mrdump2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2780 220 0 0 {name=l234 lab=code2_n}
C {lab_pin.sym} 2820 250 0 1 {name=l235 lab=rgroup2}
C {lab_pin.sym} 2820 220 0 1 {name=l236 lab=vss}
T {4 unit dump to vdd} 2850 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=Mroutsw l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l237 lab=itest}
C {lab_pin.sym} 3180 100 0 0 {name=l238 lab=dac_on}
C {lab_pin.sym} 3220 130 0 1 {name=l239 lab=rsum}
C {lab_pin.sym} 3220 100 0 1 {name=l240 lab=vss}
T {open when off, 8 mV at 56 uA} 3250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 100 0 0 {name=Cw_rsum model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 70 0 0 {name=l241 lab=rsum}
C {lab_pin.sym} 3500 130 0 0 {name=l242 lab=vss}
T {wire, summing node} 3550 140 0 0 0.2 0.2 {}
