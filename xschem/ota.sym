v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inn dir=in}
L 4 -60 0 -40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
L 4 40 0 60 0 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ibias dir=in}
L 4 -60 40 -40 40 {}
T {+} -35 -50 0 0 0.2 0.2 {}
T {-} -35 -10 0 0 0.2 0.2 {}
T {@symname} -30 15 0 0 0.2 0.2 {}
T {@name} 45 -70 0 0 0.2 0.2 {}
