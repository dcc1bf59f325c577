v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=inp}
C {opin.sym} 0 -280 0 0 {name=p4 lab=d_sig}
C {opin.sym} 0 -240 0 0 {name=p5 lab=d_ref}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=vbmb}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=range}
C {rgc.sym} 300 0 0 0 {name=XSIG}
T {signal half on the photodiode} 240 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -80 0 0 {name=l1 lab=vdd}
N 340 -80 340 -160 {}
C {lab_pin.sym} 300 80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 260 80 0 0 {name=l17 lab=range}
C {lab_pin.sym} 340 80 0 1 {name=l18 lab=range_n}
N 220 -20 140 -20 {}
C {lab_pin.sym} 140 -20 0 0 {name=l3 lab=inp}
N 220 20 140 20 {}
C {lab_pin.sym} 140 20 0 0 {name=l4 lab=vbmb}
N 380 0 480 0 {}
C {lab_pin.sym} 480 0 0 1 {name=l5 lab=d_sig}
C {rgc.sym} 700 0 0 0 {name=XDUM}
T {matched dummy, own X node} 640 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -80 0 0 {name=l6 lab=vdd}
N 740 -80 740 -160 {}
C {lab_pin.sym} 700 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 660 80 0 0 {name=l20 lab=range}
C {lab_pin.sym} 740 80 0 1 {name=l21 lab=range_n}
N 620 -20 560 -20 {}
C {lab_wire.sym} 560 -20 0 0 {name=l8 sig_type=std_logic lab=xref}
N 620 20 560 20 {}
C {lab_pin.sym} 560 20 0 0 {name=l9 lab=vbmb}
C {sg13g2_pr/cap_cmim.sym} 880 30 2 0 {name=CG model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
T {0.35 pF, bottom plate on d_ref} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 90 0 0 {name=RG w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.2 kOhm, CG leaves d_ref above 0.3 GHz as X quiets} 760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 30 0 0 {name=CV model=cap_cmim w=16.9e-6 l=16.9e-6 m=1 spiceprefix=X}
T {0.43 pF, what the pair's Cgd brings d_sig from its cascodes} 690 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 60 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 930 30 0 0 {name=CH model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
T {0.17 pF, sets d_ref's share of ripple near 2.3 GHz on the drawn core} 900 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 930 60 0 0 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 30 0 0 {name=CF model=cap_cmim w=52.5e-6 l=52.5e-6 m=1 spiceprefix=X}
T {4.1 pF, 130 MHz with RD} 1000 20 0 0 0.2 0.2 {}
N 780 0 820 0 {}
N 820 0 880 0 {}
N 880 0 930 0 {}
N 930 0 980 0 {}
N 980 0 1060 0 {}
C {lab_pin.sym} 1060 0 0 1 {name=l11 lab=d_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 150 0 0 {name=MR l=1u w=515u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 pF of gate, so RR MR tracks RD Cd of d_sig} 1120 160 0 0 0.2 0.2 {}
N 1060 90 1060 150 {}
N 1100 120 1100 150 {}
N 1100 150 1100 180 {}
C {lab_pin.sym} 1100 180 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1160 60 0 0 {name=RR w=146e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {7 Ohm, RD over 37, so it tracks RD} 1180 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 30 0 0 {name=l13 lab=vdd}
N 980 60 980 90 {}
N 980 90 1060 90 {}
N 1060 90 1160 90 {}
C {lab_wire.sym} 1020 90 0 0 {name=l14 sig_type=std_logic lab=ripple}
T {RANGE INVERTER} 1300 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static, drives two MPR gates} 1440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -280 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1420 -250 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static} 1440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -150 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1420 -120 0 1 {name=l25 lab=vss}
N 1420 -220 1420 -200 {}
N 1420 -200 1420 -180 {}
N 1420 -200 1500 -200 {}
C {lab_pin.sym} 1500 -200 0 1 {name=l26 lab=range_n}
N 1380 -250 1340 -250 {}
N 1340 -250 1340 -200 {}
N 1340 -200 1340 -150 {}
N 1340 -150 1380 -150 {}
N 1340 -200 1280 -200 {}
C {lab_pin.sym} 1280 -200 0 0 {name=l27 lab=range}
C {sg13g2_pr/rppd.sym} 460 -190 0 0 {name=RQ w=196e-6 l=3.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 Ohm, 12 mV at 2.4 mA, drawn at RD's length} 280 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -90 0 0 {name=MQ l=2u w=3950u ng=395 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 90 pF of gate, 0.35 GHz with RQ, quiets A and G of both halves} 600 -240 0 0 0.2 0.2 {}
N 580 -120 580 -90 {}
N 580 -90 580 -60 {}
C {lab_pin.sym} 580 -60 0 0 {name=l41 lab=vss}
N 340 -160 460 -160 {}
N 460 -160 540 -160 {}
N 540 -160 740 -160 {}
N 540 -160 540 -90 {}
C {lab_wire.sym} 660 -160 0 0 {name=l42 sig_type=std_logic lab=vq}
