v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_opamp.sch   two-stage op-amp, symmetrical OTA and class-AB output} 60 -830 0 0 0.4 0.4 {}
T {Output drains meet at out without cascodes, so slew current is set by the gate drive alone} 60 -792 0 0 0.25 0.25 {}
T {The replica stacks take their current from copies of the B mirror, so the quiescent current tracks B It} 60 -768 0 0 0.25 0.25 {}
T {M22 and M24 sit in wells tied to their sources, which leaves M15 at least 0.17 V at 1.62 V and -40 C} 60 -744 0 0 0.25 0.25 {}
T {Pair, load, mirror and sink sizes are instance parameters. Keep the defaults, because the drawn sam_ca uses them} 60 -720 0 0 0.25 0.25 {}
T {mirror_w/mirror_l, W/L at
B = 2.7 times the load's} 170 -546 0 1 0.2 0.2 {}
T {sink_w/sink_l, keep W/L 8/3
so M8 stays saturated
at fast_hot} 170 -186 0 1 0.2 0.2 {}
T {load_w/load_l, 32/2 gives
0.7 mV a device, lower W/L
takes headroom from M1
at slow_cold} 410 -546 0 0 0.2 0.2 {}
T {pair_w/pair_l, 24/5 gives
0.5 mV sigma a device} 410 -380 0 0 0.2 0.2 {}
T {matched to M3} 650 -546 0 1 0.2 0.2 {}
T {matched to M1} 650 -380 0 1 0.2 0.2 {}
T {W/L 10/1: ib diode, 0.15 V
saturation at 10 uA} 350 -186 0 1 0.2 0.2 {}
T {tail at 1.5 ib, low
Vdsat for 0.69 V input} 540 -186 0 0 0.2 0.2 {}
T {matched to M5} 910 -546 0 0 0.2 0.2 {}
T {floating control,
4 fingers of M25} 910 -380 0 0 0.2 0.2 {}
T {floating control,
4 fingers of M24,
own well on y} 1120 -396 0 0 0.2 0.2 {}
T {matched to M7} 910 -186 0 0 0.2 0.2 {}
T {pull-up,
10 fingers of M23} 1650 -546 0 0 0.2 0.2 {}
T {pull-down, 10 fingers
of M26, L 0.5 for gain} 1650 -186 0 0 0.2 0.2 {}
T {Rc, L from rc} 1450 -372 0 0 0.2 0.2 {}
T {Cc, W and L from cc} 1450 -452 0 0 0.2 0.2 {}
T {copy of M5 at 1/14 of its current,
sized from mirror_w and mirror_l} 230 34 0 0 0.2 0.2 {}
T {copy of M6, signal
cancels with M16} 490 34 0 0 0.2 0.2 {}
T {M21 replica,
one finger} 170 174 0 1 0.2 0.2 {}
T {M14 replica,
one finger} 210 314 0 1 0.2 0.2 {}
T {M11 replica,
one finger} 710 34 0 0 0.2 0.2 {}
T {M22 replica, one
finger, own well on pr} 710 194 0 0 0.2 0.2 {}
T {copy of M26 into
the PMOS stack} 710 314 0 0 0.2 0.2 {}
T {enable inverter} 950 34 0 0 0.2 0.2 {}
T {enable inverter} 950 314 0 0 0.2 0.2 {}
T {off clamp} 1100 34 0 0 0.2 0.2 {}
T {off clamp} 1230 34 0 0 0.2 0.2 {}
T {off clamp} 1360 34 0 0 0.2 0.2 {}
T {off clamp} 1490 34 0 0 0.2 0.2 {}
T {off clamp} 1620 34 0 0 0.2 0.2 {}
T {off clamp} 1100 314 0 0 0.2 0.2 {}
T {off clamp} 1230 314 0 0 0.2 0.2 {}
T {off clamp} 1360 314 0 0 0.2 0.2 {}
T {off clamp} 1490 314 0 0 0.2 0.2 {}
T {off clamp} 1620 314 0 0 0.2 0.2 {}
T {off clamp} 1750 314 0 0 0.2 0.2 {}
T {class-AB bias replicas} 100 -110 0 0 0.25 0.25 {}
T {enable and power-down clamps} 840 -110 0 0 0.25 0.25 {}
C {iopin.sym} 60 -650 0 1 {name=p7 lab=vdd}
C {iopin.sym} 60 -140 0 1 {name=p8 lab=vss}
C {ipin.sym} 320 -430 0 0 {name=p9 lab=inp}
C {ipin.sym} 740 -430 0 1 {name=p10 lab=inn}
C {opin.sym} 1700 -400 0 0 {name=p11 lab=out}
C {ipin.sym} 320 -270 0 0 {name=p12 lab=ib}
C {ipin.sym} 860 160 0 0 {name=p13 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 200 -580 0 1 {name=M5 L=mirror_l W=mirror_w nf=mirror_nf mult=1 ad='int((mirror_nf+1)/2)*mirror_w/mirror_nf*0.29' as='int((mirror_nf+2)/2)*mirror_w/mirror_nf*0.29' pd='2*int((mirror_nf+1)/2)*(mirror_w/mirror_nf+0.29)' ps='2*int((mirror_nf+2)/2)*(mirror_w/mirror_nf+0.29)' nrd='0.29/mirror_w' nrs='0.29/mirror_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 1 {name=M7 L=sink_l W=sink_w nf=sink_nf mult=1 ad='int((sink_nf+1)/2)*sink_w/sink_nf*0.29' as='int((sink_nf+2)/2)*sink_w/sink_nf*0.29' pd='2*int((sink_nf+1)/2)*(sink_w/sink_nf+0.29)' ps='2*int((sink_nf+2)/2)*(sink_w/sink_nf+0.29)' nrd='0.29/sink_w' nrs='0.29/sink_w' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -580 0 0 {name=M3 L=load_l W=load_w nf=load_nf mult=1 ad='int((load_nf+1)/2)*load_w/load_nf*0.29' as='int((load_nf+2)/2)*load_w/load_nf*0.29' pd='2*int((load_nf+1)/2)*(load_w/load_nf+0.29)' ps='2*int((load_nf+2)/2)*(load_w/load_nf+0.29)' nrd='0.29/load_w' nrs='0.29/load_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -430 0 0 {name=M1 L=pair_l W=pair_w nf=pair_nf mult=1 ad='int((pair_nf+1)/2)*pair_w/pair_nf*0.29' as='int((pair_nf+2)/2)*pair_w/pair_nf*0.29' pd='2*int((pair_nf+1)/2)*(pair_w/pair_nf+0.29)' ps='2*int((pair_nf+2)/2)*(pair_w/pair_nf+0.29)' nrd='0.29/pair_w' nrs='0.29/pair_w' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -580 0 1 {name=M4 L=load_l W=load_w nf=load_nf mult=1 ad='int((load_nf+1)/2)*load_w/load_nf*0.29' as='int((load_nf+2)/2)*load_w/load_nf*0.29' pd='2*int((load_nf+1)/2)*(load_w/load_nf+0.29)' ps='2*int((load_nf+2)/2)*(load_w/load_nf+0.29)' nrd='0.29/load_w' nrs='0.29/load_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -430 0 1 {name=M2 L=pair_l W=pair_w nf=pair_nf mult=1 ad='int((pair_nf+1)/2)*pair_w/pair_nf*0.29' as='int((pair_nf+2)/2)*pair_w/pair_nf*0.29' pd='2*int((pair_nf+1)/2)*(pair_w/pair_nf+0.29)' ps='2*int((pair_nf+2)/2)*(pair_w/pair_nf+0.29)' nrd='0.29/pair_w' nrs='0.29/pair_w' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -220 0 1 {name=M9 L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 510 -220 0 0 {name=M10 L=1 W=15 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -580 0 0 {name=M6 L=mirror_l W=mirror_w nf=mirror_nf mult=1 ad='int((mirror_nf+1)/2)*mirror_w/mirror_nf*0.29' as='int((mirror_nf+2)/2)*mirror_w/mirror_nf*0.29' pd='2*int((mirror_nf+1)/2)*(mirror_w/mirror_nf+0.29)' ps='2*int((mirror_nf+2)/2)*(mirror_w/mirror_nf+0.29)' nrd='0.29/mirror_w' nrs='0.29/mirror_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -430 0 0 {name=M21 L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1090 -430 0 0 {name=M22 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=M8 L=sink_l W=sink_w nf=sink_nf mult=1 ad='int((sink_nf+1)/2)*sink_w/sink_nf*0.29' as='int((sink_nf+2)/2)*sink_w/sink_nf*0.29' pd='2*int((sink_nf+1)/2)*(sink_w/sink_nf+0.29)' ps='2*int((sink_nf+2)/2)*(sink_w/sink_nf+0.29)' nrd='0.29/sink_w' nrs='0.29/sink_w' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -580 0 0 {name=M11 L=0.5 W=30 nf=10 mult=1 ad=4.35 as=5.22 pd=32.9 ps=39.48 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -220 0 0 {name=M14 L=0.5 W=10 nf=10 mult=1 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 406 -394 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 654 -394 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 906 -394 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 300 -580 0 0 {name=l4 lab=n1}
C {lab_wire.sym} 800 -580 0 0 {name=l5 lab=n2}
C {lab_wire.sym} 470 -330 0 0 {name=l6 lab=tail}
C {lab_wire.sym} 180 -420 0 0 {name=l7 lab=n3}
C {lab_wire.sym} 1000 -520 0 0 {name=l8 lab=y}
C {lab_pin.sym} 860 -430 0 0 {name=l9 lab=vbn2}
C {lab_pin.sym} 1070 -430 0 0 {name=l10 lab=vbp2}
C {lab_wire.sym} 1000 -330 0 0 {name=l11 lab=x}
C {sky130_fd_pr/res_high_po_0p69.sym} 1330 -385 2 1 {name=R1 L='(rc-526)/471' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1290 -385 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 -465 2 1 {name=C1 model=cap_mim_m3_1 W='sqrt(cc/2e-15)' L='sqrt(cc/2e-15)' MF=1 spiceprefix=X}
C {lab_wire.sym} 1330 -425 0 0 {name=l13 lab=xc}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M16 L='mirror_l*8/3' W='mirror_w/4' nf=2 mult=1 ad='(mirror_w/4)*0.145' as='(mirror_w/4)*0.29' pd='(mirror_w/4)+0.58' ps='2*(mirror_w/4)+1.16' nrd='0.29/(mirror_w/4)' nrs='0.29/(mirror_w/4)' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M17 L='mirror_l*8/3' W='mirror_w/4' nf=2 mult=1 ad='(mirror_w/4)*0.145' as='(mirror_w/4)*0.29' pd='(mirror_w/4)+0.58' ps='2*(mirror_w/4)+1.16' nrd='0.29/(mirror_w/4)' nrs='0.29/(mirror_w/4)' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 280 0 1 {name=M26 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=M23 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 160 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 280 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 226 196 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=n2}
C {lab_wire.sym} 360 80 0 0 {name=l17 lab=vbn2}
C {lab_wire.sym} 400 280 0 0 {name=l18 lab=r1}
C {lab_wire.sym} 700 100 0 0 {name=l19 lab=pr}
C {lab_wire.sym} 700 240 0 0 {name=l20 lab=vbp2}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.34524 nrs=0.34524 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 280 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 160 0 1 {name=l21 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1070 0 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1090 70 0 1 {name=l23 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 1330 0 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1310 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1350 70 0 1 {name=l27 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 0 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1480 70 0 1 {name=l29 lab=pr}
C {sky130_fd_pr/pfet_01v8.sym} 1590 0 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1610 70 0 1 {name=l31 lab=vbp2}
C {sky130_fd_pr/nfet_01v8.sym} 1070 280 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 280 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 1090 210 0 1 {name=l33 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 280 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1220 210 0 1 {name=l35 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1330 280 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1310 280 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 1350 210 0 1 {name=l37 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 1460 280 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 280 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1480 210 0 1 {name=l39 lab=r1}
C {sky130_fd_pr/nfet_01v8.sym} 1590 280 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 280 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1610 210 0 1 {name=l41 lab=vbn2}
C {sky130_fd_pr/nfet_01v8.sym} 1720 280 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 280 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1740 210 0 1 {name=l43 lab=out}
C {lab_pin.sym} 100 -40 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 100 360 0 0 {name=l45 lab=vss}
N 174 -580 180 -580 {}
N 174 -610 174 -580 {}
N 174 -610 180 -610 {}
N 400 -580 406 -580 {}
N 406 -610 406 -580 {}
N 400 -610 406 -610 {}
N 654 -580 660 -580 {}
N 654 -610 654 -580 {}
N 654 -610 660 -610 {}
N 900 -580 906 -580 {}
N 906 -610 906 -580 {}
N 900 -610 906 -610 {}
N 1640 -580 1646 -580 {}
N 1646 -610 1646 -580 {}
N 1640 -610 1646 -610 {}
N 174 -220 180 -220 {}
N 174 -220 174 -190 {}
N 174 -190 180 -190 {}
N 354 -220 360 -220 {}
N 354 -220 354 -190 {}
N 354 -190 360 -190 {}
N 530 -220 536 -220 {}
N 536 -220 536 -190 {}
N 530 -190 536 -190 {}
N 900 -220 906 -220 {}
N 906 -220 906 -190 {}
N 900 -190 906 -190 {}
N 1640 -220 1646 -220 {}
N 1646 -220 1646 -190 {}
N 1640 -190 1646 -190 {}
N 1110 -430 1116 -430 {}
N 1116 -460 1116 -430 {}
N 1110 -460 1116 -460 {}
N 400 -430 406 -430 {}
N 406 -430 406 -394 {}
N 654 -430 660 -430 {}
N 654 -430 654 -394 {}
N 900 -430 906 -430 {}
N 906 -430 906 -394 {}
N 180 -650 180 -610 {}
N 400 -650 400 -610 {}
N 660 -650 660 -610 {}
N 900 -650 900 -610 {}
N 1640 -650 1640 -610 {}
N 180 -190 180 -140 {}
N 360 -190 360 -140 {}
N 530 -190 530 -140 {}
N 900 -190 900 -140 {}
N 1640 -190 1640 -140 {}
N 60 -650 180 -650 {}
N 180 -650 400 -650 {}
N 400 -650 660 -650 {}
N 660 -650 900 -650 {}
N 900 -650 1640 -650 {}
N 60 -140 180 -140 {}
N 180 -140 360 -140 {}
N 360 -140 530 -140 {}
N 530 -140 900 -140 {}
N 900 -140 1640 -140 {}
N 220 -580 360 -580 {}
N 360 -580 360 -510 {}
N 360 -510 400 -510 {}
N 400 -550 400 -510 {}
N 400 -510 400 -460 {}
N 700 -580 860 -580 {}
N 700 -580 700 -510 {}
N 660 -510 700 -510 {}
N 660 -550 660 -510 {}
N 660 -510 660 -460 {}
N 320 -430 360 -430 {}
N 700 -430 740 -430 {}
N 400 -400 400 -330 {}
N 400 -330 530 -330 {}
N 530 -330 660 -330 {}
N 660 -400 660 -330 {}
N 530 -330 530 -250 {}
N 360 -270 360 -250 {}
N 360 -270 440 -270 {}
N 440 -270 440 -220 {}
N 400 -220 440 -220 {}
N 440 -220 490 -220 {}
N 320 -270 360 -270 {}
N 180 -550 180 -300 {}
N 180 -300 180 -250 {}
N 180 -300 220 -300 {}
N 220 -300 860 -300 {}
N 860 -300 860 -220 {}
N 220 -300 220 -220 {}
N 900 -550 900 -520 {}
N 900 -520 900 -460 {}
N 900 -520 1110 -520 {}
N 1110 -520 1110 -460 {}
N 1110 -520 1600 -520 {}
N 1600 -580 1600 -520 {}
N 900 -400 900 -330 {}
N 900 -330 900 -250 {}
N 900 -330 1110 -330 {}
N 1110 -400 1110 -330 {}
N 1110 -330 1330 -330 {}
N 1330 -330 1600 -330 {}
N 1600 -330 1600 -220 {}
N 1330 -355 1330 -330 {}
N 1290 -385 1310 -385 {}
N 1330 -435 1330 -415 {}
N 1330 -495 1640 -495 {}
N 1640 -550 1640 -495 {}
N 1640 -495 1640 -400 {}
N 1640 -400 1640 -250 {}
N 1640 -400 1700 -400 {}
N 220 0 226 0 {}
N 226 -30 226 0 {}
N 220 -30 226 -30 {}
N 480 0 486 0 {}
N 486 -30 486 0 {}
N 480 -30 486 -30 {}
N 700 0 706 0 {}
N 706 -30 706 0 {}
N 700 -30 706 -30 {}
N 700 160 706 160 {}
N 706 130 706 160 {}
N 700 130 706 130 {}
N 214 280 220 280 {}
N 214 280 214 310 {}
N 214 310 220 310 {}
N 700 280 706 280 {}
N 706 280 706 310 {}
N 700 310 706 310 {}
N 220 160 226 160 {}
N 226 160 226 196 {}
N 220 30 220 80 {}
N 220 80 480 80 {}
N 480 30 480 80 {}
N 220 80 220 100 {}
N 220 100 220 130 {}
N 180 100 180 160 {}
N 180 100 220 100 {}
N 220 190 220 220 {}
N 220 220 220 250 {}
N 260 220 260 280 {}
N 220 220 260 220 {}
N 260 280 660 280 {}
N 660 0 660 60 {}
N 660 60 700 60 {}
N 700 30 700 60 {}
N 700 60 700 130 {}
N 660 160 660 220 {}
N 660 220 700 220 {}
N 700 190 700 220 {}
N 700 220 700 250 {}
N 940 0 946 0 {}
N 946 -30 946 0 {}
N 940 -30 946 -30 {}
N 940 280 946 280 {}
N 946 280 946 310 {}
N 940 310 946 310 {}
N 900 0 900 160 {}
N 900 160 900 280 {}
N 860 160 900 160 {}
N 940 30 940 160 {}
N 940 160 940 250 {}
N 940 160 980 160 {}
N 1090 0 1096 0 {}
N 1096 -30 1096 0 {}
N 1090 -30 1096 -30 {}
N 1090 30 1090 70 {}
N 1220 0 1226 0 {}
N 1226 -30 1226 0 {}
N 1220 -30 1226 -30 {}
N 1220 30 1220 70 {}
N 1350 0 1356 0 {}
N 1356 -30 1356 0 {}
N 1350 -30 1356 -30 {}
N 1350 30 1350 70 {}
N 1480 0 1486 0 {}
N 1486 -30 1486 0 {}
N 1480 -30 1486 -30 {}
N 1480 30 1480 70 {}
N 1610 0 1616 0 {}
N 1616 -30 1616 0 {}
N 1610 -30 1616 -30 {}
N 1610 30 1610 70 {}
N 1090 280 1096 280 {}
N 1096 280 1096 310 {}
N 1090 310 1096 310 {}
N 1090 210 1090 250 {}
N 1220 280 1226 280 {}
N 1226 280 1226 310 {}
N 1220 310 1226 310 {}
N 1220 210 1220 250 {}
N 1350 280 1356 280 {}
N 1356 280 1356 310 {}
N 1350 310 1356 310 {}
N 1350 210 1350 250 {}
N 1480 280 1486 280 {}
N 1486 280 1486 310 {}
N 1480 310 1486 310 {}
N 1480 210 1480 250 {}
N 1610 280 1616 280 {}
N 1616 280 1616 310 {}
N 1610 310 1616 310 {}
N 1610 210 1610 250 {}
N 1740 280 1746 280 {}
N 1746 280 1746 310 {}
N 1740 310 1746 310 {}
N 1740 210 1740 250 {}
N 220 -40 220 -30 {}
N 480 -40 480 -30 {}
N 700 -40 700 -30 {}
N 940 -40 940 -30 {}
N 1090 -40 1090 -30 {}
N 1220 -40 1220 -30 {}
N 1350 -40 1350 -30 {}
N 1480 -40 1480 -30 {}
N 1610 -40 1610 -30 {}
N 220 310 220 360 {}
N 700 310 700 360 {}
N 940 310 940 360 {}
N 1090 310 1090 360 {}
N 1220 310 1220 360 {}
N 1350 310 1350 360 {}
N 1480 310 1480 360 {}
N 1610 310 1610 360 {}
N 1740 310 1740 360 {}
N 100 -40 220 -40 {}
N 220 -40 480 -40 {}
N 480 -40 700 -40 {}
N 700 -40 940 -40 {}
N 940 -40 1090 -40 {}
N 1090 -40 1220 -40 {}
N 1220 -40 1350 -40 {}
N 1350 -40 1480 -40 {}
N 1480 -40 1610 -40 {}
N 1610 -40 1760 -40 {}
N 100 360 220 360 {}
N 220 360 700 360 {}
N 700 360 940 360 {}
N 940 360 1090 360 {}
N 1090 360 1220 360 {}
N 1220 360 1350 360 {}
N 1350 360 1480 360 {}
N 1480 360 1610 360 {}
N 1610 360 1740 360 {}
N 1740 360 1760 360 {}
