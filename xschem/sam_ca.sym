v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname "
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
B 5 77.5 -122.5 82.5 -117.5 {name=vdd dir=inout}
L 7 60 -120 80 -120 {}
T {vdd} 55 -125 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vss dir=inout}
L 7 60 -100 80 -100 {}
T {vss} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=sens dir=inout}
L 7 60 -80 80 -80 {}
T {sens} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=ca_out dir=out}
L 7 60 -60 80 -60 {}
T {ca_out} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=amp_out dir=out}
L 7 60 -40 80 -40 {}
T {amp_out} 55 -45 0 1 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vcm_ca dir=in}
L 7 -80 -120 -60 -120 {}
T {vcm_ca} -55 -125 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ib dir=in}
L 7 -80 -100 -60 -100 {}
T {ib} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=phi dir=in}
L 7 -80 -80 -60 -80 {}
T {phi} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=phib dir=in}
L 7 -80 -60 -60 -60 {}
T {phib} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=half dir=in}
L 7 -80 -40 -60 -40 {}
T {half} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim5 dir=in}
L 7 -80 -20 -60 -20 {}
T {trim5} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim4 dir=in}
L 7 -80 0 -60 0 {}
T {trim4} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim3 dir=in}
L 7 -80 20 -60 20 {}
T {trim3} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim2 dir=in}
L 7 -80 40 -60 40 {}
T {trim2} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim1 dir=in}
L 7 -80 60 -60 60 {}
T {trim1} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=trim0 dir=in}
L 7 -80 80 -60 80 {}
T {trim0} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ca_rst dir=in}
L 7 -80 100 -60 100 {}
T {ca_rst} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=en dir=in}
L 7 -80 120 -60 120 {}
T {en} -55 115 0 0 0.15 0.15 {}
T {@symname} -50 -160 0 0 0.2 0.2 {}
T {@name} -50 145 0 0 0.2 0.2 {}
