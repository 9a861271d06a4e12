v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -65 0 0 0.25 0.25 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
L 4 80 -20 100 -20 {}
T {vdd} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 80 0 100 0 {}
T {vss} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=strobe dir=in}
L 4 -100 20 -80 20 {}
T {strobe} -75 14 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=cmp dir=out}
L 4 80 20 100 20 {}
T {cmp} 75 14 0 1 0.2 0.2 {}
