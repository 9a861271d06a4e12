v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_demod.sch   transmission-gate demodulator} 20 -760 0 0 0.4 0.4 {}
C {ipin.sym} 40 -680 0 0 {name=p1 lab=ca_out}
C {ipin.sym} 40 -660 0 0 {name=p2 lab=vcm}
C {ipin.sym} 40 -640 0 0 {name=p3 lab=dm}
C {ipin.sym} 40 -620 0 0 {name=p4 lab=dmb}
C {opin.sym} 40 -600 0 0 {name=p5 lab=ina}
C {opin.sym} 40 -580 0 0 {name=p6 lab=inb}
C {iopin.sym} 40 -560 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -540 0 0 {name=p8 lab=vss}
T {dm high: ca_out to ina and vcm to inb; dm low: swapped} 300 -680 0 0 0.2 0.2 {}
T {ca_out to ina} 300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -420 0 0 {name=M1 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l1 lab=ina}
C {lab_pin.sym} 280 -420 0 1 {name=l2 lab=dm}
C {lab_pin.sym} 320 -390 0 1 {name=l3 lab=ca_out}
C {lab_pin.sym} 320 -420 0 1 {name=l4 lab=vss}
T {LVT W/L 8/0.35: mid-rail conduction at ss, 1.62 V, -40 C} 340 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 0 {name=M2 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=ina}
C {lab_pin.sym} 280 -260 0 1 {name=l6 lab=dmb}
C {lab_pin.sym} 320 -290 0 1 {name=l7 lab=ca_out}
C {lab_pin.sym} 320 -260 0 1 {name=l8 lab=vdd}
T {LVT W/L 16/0.35: mobility ratio, flat Ron over the swing} 340 -270 0 0 0.15 0.15 {}
T {vcm to inb} 720 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -420 0 0 {name=M3 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -450 0 1 {name=l9 lab=inb}
C {lab_pin.sym} 700 -420 0 1 {name=l10 lab=dm}
C {lab_pin.sym} 740 -390 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 740 -420 0 1 {name=l12 lab=vss}
T {LVT W/L 8/0.35: mid-rail conduction at ss, 1.62 V, -40 C} 760 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -260 0 0 {name=M4 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l13 lab=inb}
C {lab_pin.sym} 700 -260 0 1 {name=l14 lab=dmb}
C {lab_pin.sym} 740 -290 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 740 -260 0 1 {name=l16 lab=vdd}
T {LVT W/L 16/0.35: mobility ratio, flat Ron over the swing} 760 -270 0 0 0.15 0.15 {}
T {ca_out to inb} 1140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -420 0 0 {name=M5 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -450 0 1 {name=l17 lab=inb}
C {lab_pin.sym} 1120 -420 0 1 {name=l18 lab=dmb}
C {lab_pin.sym} 1160 -390 0 1 {name=l19 lab=ca_out}
C {lab_pin.sym} 1160 -420 0 1 {name=l20 lab=vss}
T {LVT W/L 8/0.35: mid-rail conduction at ss, 1.62 V, -40 C} 1180 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -260 0 0 {name=M6 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -230 0 1 {name=l21 lab=inb}
C {lab_pin.sym} 1120 -260 0 1 {name=l22 lab=dm}
C {lab_pin.sym} 1160 -290 0 1 {name=l23 lab=ca_out}
C {lab_pin.sym} 1160 -260 0 1 {name=l24 lab=vdd}
T {LVT W/L 16/0.35: mobility ratio, flat Ron over the swing} 1180 -270 0 0 0.15 0.15 {}
T {vcm to ina} 1560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -420 0 0 {name=M7 L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 1 {name=l25 lab=ina}
C {lab_pin.sym} 1540 -420 0 1 {name=l26 lab=dmb}
C {lab_pin.sym} 1580 -390 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1580 -420 0 1 {name=l28 lab=vss}
T {LVT W/L 8/0.35: mid-rail conduction at ss, 1.62 V, -40 C} 1600 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -260 0 0 {name=M8 L=0.35 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 1 {name=l29 lab=ina}
C {lab_pin.sym} 1540 -260 0 1 {name=l30 lab=dm}
C {lab_pin.sym} 1580 -290 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1580 -260 0 1 {name=l32 lab=vdd}
T {LVT W/L 16/0.35: mobility ratio, flat Ron over the swing} 1600 -270 0 0 0.15 0.15 {}
C {capa.sym} 300 -100 0 0 {name=C1 value=15f m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l33 lab=ina}
C {lab_pin.sym} 300 -70 0 1 {name=l34 lab=vss}
T {wire-load estimate} 340 -110 0 0 0.15 0.15 {}
C {capa.sym} 500 -100 0 0 {name=C2 value=15f m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l35 lab=inb}
C {lab_pin.sym} 500 -70 0 1 {name=l36 lab=vss}
T {wire-load estimate} 540 -110 0 0 0.15 0.15 {}
