v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_bias.sch   beta-multiplier bias with start-up and enable} 20 -820 0 0 0.4 0.4 {}
T {en low pulls pbias to vdd, nbias and startup to vss, and stops every current} 20 -780 0 0 0.25 0.25 {}
T {M9 pulls pbias to vss until the copy M8 of the core current holds startup low} 20 -755 0 0 0.25 0.25 {}
T {ib_ca sources about 23 uA and ib_int 10 uA at typical, each into a diode-connected NMOS} 20 -730 0 0 0.25 0.25 {}
C {iopin.sym} 80 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -540 0 0 {name=p3 lab=en}
C {opin.sym} 80 -510 0 0 {name=p4 lab=ib_ca}
C {opin.sym} 80 -480 0 0 {name=p5 lab=ib_int}
C {sky130_fd_pr/pfet_01v8.sym} 360 -560 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 340 -560 0 0 {name=l2 lab=en}
C {lab_pin.sym} 380 -590 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 380 -560 0 1 {name=l4 lab=vdd}
T {minimum inverter, static only} 300 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -560 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -590 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 600 -560 0 0 {name=l6 lab=en}
C {lab_pin.sym} 640 -530 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 -560 0 1 {name=l8 lab=vss}
T {minimum inverter, static only} 560 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -560 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -590 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 860 -560 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 900 -530 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 900 -560 0 1 {name=l12 lab=vss}
T {unit of the 1:4 pair, L 2 um for matching} 820 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -560 0 0 {name=M4 L=2 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -590 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 1120 -560 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1160 -530 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 1160 -560 0 1 {name=l16 lab=vss}
T {four units, ln 4 sets Vgs difference} 1080 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -560 0 0 {name=R1 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -590 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 1400 -530 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1380 -560 0 0 {name=l19 lab=vss}
T {about 17 kOhm: 5 uA per branch at typical} 1340 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -560 0 0 {name=M5 L=3 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -530 0 1 {name=l20 lab=nbias}
C {lab_pin.sym} 1640 -560 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1680 -590 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1680 -560 0 1 {name=l23 lab=vdd}
T {L 3 um: ro for the mirror} 1600 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -320 0 0 {name=M6 L=3 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -290 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 340 -320 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 380 -350 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 380 -320 0 1 {name=l27 lab=vdd}
T {diode of the PMOS mirror} 300 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -320 0 0 {name=M7 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -290 0 1 {name=l28 lab=startup}
C {lab_pin.sym} 600 -320 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 640 -350 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 640 -320 0 1 {name=l31 lab=vdd}
T {L 8 um: weak pull-up, about 1 uA} 560 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -320 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -350 0 1 {name=l32 lab=startup}
C {lab_pin.sym} 860 -320 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 900 -290 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 900 -320 0 1 {name=l35 lab=vss}
T {copy of M3 sinks far more than M7 gives} 820 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -320 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -350 0 1 {name=l36 lab=pbias}
C {lab_pin.sym} 1120 -320 0 0 {name=l37 lab=startup}
C {lab_pin.sym} 1160 -290 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1160 -320 0 1 {name=l39 lab=vss}
T {injector pulls pbias down until M8 takes over} 1080 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -320 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 1 {name=l40 lab=startup}
C {lab_pin.sym} 1380 -320 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1420 -290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 -320 0 1 {name=l43 lab=vss}
T {holds the injector off when disabled} 1340 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -320 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -290 0 1 {name=l44 lab=pbias}
C {lab_pin.sym} 1640 -320 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1680 -350 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1680 -320 0 1 {name=l47 lab=vdd}
T {pulls pbias to vdd when disabled} 1600 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -110 0 1 {name=l48 lab=nbias}
C {lab_pin.sym} 340 -80 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 380 -50 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 380 -80 0 1 {name=l51 lab=vss}
T {pulls nbias to vss when disabled} 300 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -80 0 0 {name=M13 L=3 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -50 0 1 {name=l52 lab=ib_ca}
C {lab_pin.sym} 600 -80 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 640 -110 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 640 -80 0 1 {name=l55 lab=vdd}
T {4.7 times M6: about 23 uA, so the charge amplifier slews at 40 V/us cold, L 3 um for compliance} 560 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -80 0 0 {name=M14 L=3 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -50 0 1 {name=l56 lab=ib_int}
C {lab_pin.sym} 860 -80 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 900 -110 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 900 -80 0 1 {name=l59 lab=vdd}
T {twice M6: 10 uA, L 3 um for compliance} 820 -30 0 0 0.18 0.18 {}
C {capa.sym} 1140 -80 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1140 -110 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 1140 -50 0 0 {name=l61 lab=vss}
T {wire-load estimate, pbias to both output mirrors, 200 um} 1080 -30 0 0 0.18 0.18 {}
C {capa.sym} 1400 -80 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -110 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1400 -50 0 0 {name=l63 lab=vss}
T {wire-load estimate, nbias in the core, 50 um} 1340 -30 0 0 0.18 0.18 {}
