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
C {rgc.sym} 300 0 0 0 {name=XSIG}
C {lab_pin.sym} 300 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 220 -20 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 380 0 0 1 {name=l4 lab=d_sig}
C {lab_pin.sym} 220 20 0 0 {name=l5 lab=vbmb}
T {signal half on the photodiode} 240 110 0 0 0.2 0.2 {}
C {rgc.sym} 700 0 0 0 {name=XDUM}
C {lab_pin.sym} 700 -80 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 700 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 -20 0 0 {name=l8 lab=xref}
C {lab_pin.sym} 780 0 0 1 {name=l9 lab=d_ref}
C {lab_pin.sym} 620 20 0 0 {name=l10 lab=vbmb}
T {matched dummy, own X node} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CF model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=d_ref}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vdd}
T {3.2 pF, 200 MHz with RD} 940 50 0 0 0.2 0.2 {}
