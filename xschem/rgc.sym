v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=x dir=inout}
L 4 -80 -20 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=d dir=out}
L 4 60 0 80 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbmb dir=in}
L 4 -80 20 -60 20 {}
B 5 37.5 -82.5 42.5 -77.5 {name=vq dir=inout}
L 4 40 -80 40 -60 {}
T {vq} 33 -57 0 0 0.15 0.15 {}
T {x} -55 -27 0 0 0.15 0.15 {}
T {vbmb} -55 13 0 0 0.15 0.15 {}
T {d} 45 -7 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
