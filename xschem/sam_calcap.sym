v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname "
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=sens dir=inout}
L 7 60 -20 80 -20 {}
T {sens} 55 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=cp dir=inout}
L 7 60 0 80 0 {}
T {cp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=cn dir=inout}
L 7 60 20 80 20 {}
T {cn} 55 15 0 1 0.15 0.15 {}
T {@symname} -50 -60 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
