v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ina dir=in}
L 7 -100 40 -80 40 {}
T {ina} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inb dir=in}
L 7 -100 60 -80 60 {}
T {inb} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=in}
L 7 -100 80 -80 80 {}
T {vcm} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=amp_out dir=out}
L 7 80 100 100 100 {}
T {amp_out} 75 94 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib dir=in}
L 7 80 20 100 20 {}
T {ib} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=cal dir=in}
L 7 80 40 100 40 {}
T {cal} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=int_rst dir=in}
L 7 80 60 100 60 {}
T {int_rst} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=en dir=in}
L 7 80 80 100 80 {}
T {en} 75 74 0 1 0.2 0.2 {}
