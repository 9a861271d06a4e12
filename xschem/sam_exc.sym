v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 7 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 7 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
L 7 -100 -60 -80 -60 {}
T {clk} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cal dir=in}
L 7 -100 -40 -80 -40 {}
T {cal} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=exp dir=out}
L 7 80 -100 100 -100 {}
T {exp} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=exn dir=out}
L 7 80 -80 100 -80 {}
T {exn} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=cp dir=out}
L 7 80 -60 100 -60 {}
T {cp} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=cn dir=out}
L 7 80 -40 100 -40 {}
T {cn} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=phi dir=out}
L 7 80 -20 100 -20 {}
T {phi} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=phib dir=out}
L 7 80 0 100 0 {}
T {phib} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=half dir=out}
L 7 80 20 100 20 {}
T {half} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=dm dir=out}
L 7 80 40 100 40 {}
T {dm} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=dmb dir=out}
L 7 80 60 100 60 {}
T {dmb} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=clk_int dir=out}
L 7 80 80 100 80 {}
T {clk_int} 75 74 0 1 0.2 0.2 {}
T {@symname} -40 90 0 0 0.25 0.25 {}
T {@name} 80 -140 0 1 0.2 0.2 {}
