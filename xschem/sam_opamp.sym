v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cc=@cc rc=@rc pair_w=@pair_w pair_l=@pair_l pair_nf=@pair_nf load_w=@load_w load_l=@load_l load_nf=@load_nf mirror_w=@mirror_w mirror_l=@mirror_l mirror_nf=@mirror_nf sink_w=@sink_w sink_l=@sink_l sink_nf=@sink_nf"
template="name=x1 cc=0.9p rc=10k
pair_w=24 pair_l=5 pair_nf=4 load_w=32 load_l=2 load_nf=4 mirror_w=52 mirror_l=1.2 mirror_nf=8 sink_w=8 sink_l=3 sink_nf=1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
L 7 60 -30 80 -30 {}
T {vdd} 55 -35 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
L 7 60 -10 80 -10 {}
T {vss} 55 -15 0 1 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
L 7 -80 -30 -60 -30 {}
T {inp} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
L 7 -80 -10 -60 -10 {}
T {inn} -55 -15 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
L 7 60 10 80 10 {}
T {out} 55 5 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ib dir=in}
L 7 -80 10 -60 10 {}
T {ib} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
L 7 -80 30 -60 30 {}
T {en} -55 25 0 0 0.15 0.15 {}
T {@symname} -50 -70 0 0 0.2 0.2 {}
T {@name} -50 55 0 0 0.2 0.2 {}
