v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} -60 55 0 0 0.25 0.25 {}
T {@name} -60 -75 0 0 0.25 0.25 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 80 -30 100 -30 {}
T {vdd} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
L 4 80 -10 100 -10 {}
T {vss} 75 -16 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=settle dir=in}
L 4 -100 -30 -80 -30 {}
T {settle} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vcm dir=out}
L 4 80 10 100 10 {}
T {vcm} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vcm_ca dir=out}
L 4 80 30 100 30 {}
T {vcm_ca} 75 24 0 1 0.2 0.2 {}
