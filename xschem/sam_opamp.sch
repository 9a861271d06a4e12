v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_opamp.sch   two-stage op-amp, symmetrical OTA and class-AB output} 20 -1000 0 0 0.4 0.4 {}
T {Output drains meet at out without cascodes, so slew current is set by the gate drive alone} 20 -960 0 0 0.25 0.25 {}
T {The replica stacks take their current from copies of the B mirror, so the quiescent current tracks B It} 20 -935 0 0 0.25 0.25 {}
T {M22 and M24 sit in wells tied to their sources, which leaves M15 at least 0.17 V at 1.62 V and -40 C} 20 -910 0 0 0.25 0.25 {}
T {Pair, load, mirror and sink sizes are instance parameters. Keep the defaults, because the drawn sam_ca uses them} 20 -885 0 0 0.25 0.25 {}
C {iopin.sym} 40 -870 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -840 0 0 {name=p8 lab=vss}
C {ipin.sym} 40 -810 0 0 {name=p9 lab=inp}
C {ipin.sym} 40 -780 0 0 {name=p10 lab=inn}
C {opin.sym} 40 -750 0 0 {name=p11 lab=out}
C {ipin.sym} 40 -720 0 0 {name=p12 lab=ib}
C {ipin.sym} 40 -690 0 0 {name=p13 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M9 L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=vss}
T {W/L 10/1: ib diode, 0.15 V saturation at 10 uA} 160 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -700 0 0 {name=M10 L=1 W=15 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -730 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 440 -700 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 480 -670 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 -700 0 1 {name=l8 lab=vss}
T {tail at 1.5 ib, low Vdsat for 0.69 V input} 420 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -700 0 0 {name=M1 L=pair_l W=pair_w nf=pair_nf mult=1 ad='int((pair_nf+1)/2)*pair_w/pair_nf*0.29' as='int((pair_nf+2)/2)*pair_w/pair_nf*0.29' pd='2*int((pair_nf+1)/2)*(pair_w/pair_nf+0.29)' ps='2*int((pair_nf+2)/2)*(pair_w/pair_nf+0.29)' nrd='0.29/pair_w' nrs='0.29/pair_w' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -730 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 700 -700 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 -670 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 -700 0 1 {name=l12 lab=vss}
T {pair_w/pair_l, 24/5 gives 0.5 mV sigma a device} 680 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -700 0 0 {name=M2 L=pair_l W=pair_w nf=pair_nf mult=1 ad='int((pair_nf+1)/2)*pair_w/pair_nf*0.29' as='int((pair_nf+2)/2)*pair_w/pair_nf*0.29' pd='2*int((pair_nf+1)/2)*(pair_w/pair_nf+0.29)' ps='2*int((pair_nf+2)/2)*(pair_w/pair_nf+0.29)' nrd='0.29/pair_w' nrs='0.29/pair_w' sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 960 -700 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1000 -670 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1000 -700 0 1 {name=l16 lab=vss}
T {matched to M1} 940 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -700 0 0 {name=M3 L=load_l W=load_w nf=load_nf mult=1 ad='int((load_nf+1)/2)*load_w/load_nf*0.29' as='int((load_nf+2)/2)*load_w/load_nf*0.29' pd='2*int((load_nf+1)/2)*(load_w/load_nf+0.29)' ps='2*int((load_nf+2)/2)*(load_w/load_nf+0.29)' nrd='0.29/load_w' nrs='0.29/load_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -670 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1220 -700 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1260 -730 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 -700 0 1 {name=l20 lab=vdd}
T {load_w/load_l, 32/2 gives 0.7 mV a device, lower W/L takes headroom from M1 at slow_cold} 1200 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=M4 L=load_l W=load_w nf=load_nf mult=1 ad='int((load_nf+1)/2)*load_w/load_nf*0.29' as='int((load_nf+2)/2)*load_w/load_nf*0.29' pd='2*int((load_nf+1)/2)*(load_w/load_nf+0.29)' ps='2*int((load_nf+2)/2)*(load_w/load_nf+0.29)' nrd='0.29/load_w' nrs='0.29/load_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 1480 -700 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1520 -730 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 -700 0 1 {name=l24 lab=vdd}
T {matched to M3} 1460 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M5 L=mirror_l W=mirror_w nf=mirror_nf mult=1 ad='int((mirror_nf+1)/2)*mirror_w/mirror_nf*0.29' as='int((mirror_nf+2)/2)*mirror_w/mirror_nf*0.29' pd='2*int((mirror_nf+1)/2)*(mirror_w/mirror_nf+0.29)' ps='2*int((mirror_nf+2)/2)*(mirror_w/mirror_nf+0.29)' nrd='0.29/mirror_w' nrs='0.29/mirror_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 180 -500 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 220 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -500 0 1 {name=l28 lab=vdd}
T {mirror_w/mirror_l, W/L at B = 2.7 times the load's} 160 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -500 0 0 {name=M6 L=mirror_l W=mirror_w nf=mirror_nf mult=1 ad='int((mirror_nf+1)/2)*mirror_w/mirror_nf*0.29' as='int((mirror_nf+2)/2)*mirror_w/mirror_nf*0.29' pd='2*int((mirror_nf+1)/2)*(mirror_w/mirror_nf+0.29)' ps='2*int((mirror_nf+2)/2)*(mirror_w/mirror_nf+0.29)' nrd='0.29/mirror_w' nrs='0.29/mirror_w' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -470 0 1 {name=l29 lab=y}
C {lab_pin.sym} 440 -500 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 480 -530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 480 -500 0 1 {name=l32 lab=vdd}
T {matched to M5} 420 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=M7 L=sink_l W=sink_w nf=sink_nf mult=1 ad='int((sink_nf+1)/2)*sink_w/sink_nf*0.29' as='int((sink_nf+2)/2)*sink_w/sink_nf*0.29' pd='2*int((sink_nf+1)/2)*(sink_w/sink_nf+0.29)' ps='2*int((sink_nf+2)/2)*(sink_w/sink_nf+0.29)' nrd='0.29/sink_w' nrs='0.29/sink_w' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -530 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 700 -500 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 740 -470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 740 -500 0 1 {name=l36 lab=vss}
T {sink_w/sink_l, keep W/L 8/3 so M8 stays saturated at fast_hot} 680 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -500 0 0 {name=M8 L=sink_l W=sink_w nf=sink_nf mult=1 ad='int((sink_nf+1)/2)*sink_w/sink_nf*0.29' as='int((sink_nf+2)/2)*sink_w/sink_nf*0.29' pd='2*int((sink_nf+1)/2)*(sink_w/sink_nf+0.29)' ps='2*int((sink_nf+2)/2)*(sink_w/sink_nf+0.29)' nrd='0.29/sink_w' nrs='0.29/sink_w' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l37 lab=x}
C {lab_pin.sym} 960 -500 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 1000 -470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 -500 0 1 {name=l40 lab=vss}
T {matched to M7} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -500 0 0 {name=M11 L=0.5 W=30 nf=10 mult=1 ad=4.35 as=5.22 pd=32.9 ps=39.48 nrd=0.00967 nrs=0.00967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1220 -500 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1260 -530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 -500 0 1 {name=l44 lab=vdd}
T {pull-up, 10 fingers of M23} 1200 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -500 0 0 {name=M14 L=0.5 W=10 nf=10 mult=1 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1480 -500 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1520 -470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 -500 0 1 {name=l48 lab=vss}
T {pull-down, 10 fingers of M26, L 0.5 for gain} 1460 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M21 L=0.5 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l49 lab=y}
C {lab_pin.sym} 180 -300 0 0 {name=l50 lab=vbn2}
C {lab_pin.sym} 220 -270 0 1 {name=l51 lab=x}
C {lab_pin.sym} 220 -300 0 1 {name=l52 lab=vss}
T {floating control, 4 fingers of M25} 160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -300 0 0 {name=M22 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l53 lab=x}
C {lab_pin.sym} 440 -300 0 0 {name=l54 lab=vbp2}
C {lab_pin.sym} 480 -330 0 1 {name=l55 lab=y}
C {lab_pin.sym} 480 -300 0 1 {name=l56 lab=y}
T {floating control, 4 fingers of M24, own well on y} 420 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=M23 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l57 lab=pr}
C {lab_pin.sym} 700 -300 0 0 {name=l58 lab=pr}
C {lab_pin.sym} 740 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 -300 0 1 {name=l60 lab=vdd}
T {M11 replica, one finger} 680 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=M24 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 1 {name=l61 lab=vbp2}
C {lab_pin.sym} 960 -300 0 0 {name=l62 lab=vbp2}
C {lab_pin.sym} 1000 -330 0 1 {name=l63 lab=pr}
C {lab_pin.sym} 1000 -300 0 1 {name=l64 lab=pr}
T {M22 replica, one finger, own well on pr} 940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -300 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l65 lab=vbp2}
C {lab_pin.sym} 1220 -300 0 0 {name=l66 lab=r1}
C {lab_pin.sym} 1260 -270 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1260 -300 0 1 {name=l68 lab=vss}
T {copy of M26 into the PMOS stack} 1200 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M16 L='mirror_l*8/3' W='mirror_w/4' nf=2 mult=1 ad='(mirror_w/4)*0.145' as='(mirror_w/4)*0.29' pd='(mirror_w/4)+0.58' ps='2*(mirror_w/4)+1.16' nrd='0.29/(mirror_w/4)' nrs='0.29/(mirror_w/4)' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l69 lab=vbn2}
C {lab_pin.sym} 1480 -300 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 1520 -330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l72 lab=vdd}
T {copy of M5 at 1/14 of its current, sized from mirror_w and mirror_l} 1460 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M17 L='mirror_l*8/3' W='mirror_w/4' nf=2 mult=1 ad='(mirror_w/4)*0.145' as='(mirror_w/4)*0.29' pd='(mirror_w/4)+0.58' ps='2*(mirror_w/4)+1.16' nrd='0.29/(mirror_w/4)' nrs='0.29/(mirror_w/4)' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l73 lab=vbn2}
C {lab_pin.sym} 180 -100 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 220 -130 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l76 lab=vdd}
T {copy of M6, signal cancels with M16} 160 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -100 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -130 0 1 {name=l77 lab=vbn2}
C {lab_pin.sym} 440 -100 0 0 {name=l78 lab=vbn2}
C {lab_pin.sym} 480 -70 0 1 {name=l79 lab=r1}
C {lab_pin.sym} 480 -100 0 1 {name=l80 lab=vss}
T {M21 replica, one finger} 420 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -100 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -130 0 1 {name=l81 lab=r1}
C {lab_pin.sym} 700 -100 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 740 -70 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 740 -100 0 1 {name=l84 lab=vss}
T {M14 replica, one finger} 680 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 -100 0 0 {name=R1 L='(rc-526)/471' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -130 0 1 {name=l85 lab=x}
C {lab_pin.sym} 980 -70 0 1 {name=l86 lab=xc}
C {lab_pin.sym} 960 -100 0 0 {name=l87 lab=vss}
T {Rc, L from rc} 940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -100 0 0 {name=C1 model=cap_mim_m3_1 W='sqrt(cc/2e-15)' L='sqrt(cc/2e-15)' MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 1 {name=l88 lab=xc}
C {lab_pin.sym} 1240 -70 0 1 {name=l89 lab=out}
T {Cc, W and L from cc} 1200 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l90 lab=enb}
C {lab_pin.sym} 1480 -100 0 0 {name=l91 lab=en}
C {lab_pin.sym} 1520 -70 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l93 lab=vss}
T {enable inverter} 1460 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.34524 nrs=0.34524 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l94 lab=enb}
C {lab_pin.sym} 180 100 0 0 {name=l95 lab=en}
C {lab_pin.sym} 220 70 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l97 lab=vdd}
T {enable inverter} 160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l98 lab=ib}
C {lab_pin.sym} 440 100 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 480 130 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l101 lab=vss}
T {off clamp} 420 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l102 lab=x}
C {lab_pin.sym} 700 100 0 0 {name=l103 lab=enb}
C {lab_pin.sym} 740 130 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l105 lab=vss}
T {off clamp} 680 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l106 lab=n3}
C {lab_pin.sym} 960 100 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 1000 130 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l109 lab=vss}
T {off clamp} 940 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l110 lab=r1}
C {lab_pin.sym} 1220 100 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 1260 130 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l113 lab=vss}
T {off clamp} 1200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l114 lab=vbn2}
C {lab_pin.sym} 1480 100 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 1520 130 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l117 lab=vss}
T {off clamp} 1460 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l118 lab=out}
C {lab_pin.sym} 180 300 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 220 330 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l121 lab=vss}
T {off clamp} 160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l122 lab=y}
C {lab_pin.sym} 440 300 0 0 {name=l123 lab=en}
C {lab_pin.sym} 480 270 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 480 300 0 1 {name=l125 lab=vdd}
T {off clamp} 420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l126 lab=n1}
C {lab_pin.sym} 700 300 0 0 {name=l127 lab=en}
C {lab_pin.sym} 740 270 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 740 300 0 1 {name=l129 lab=vdd}
T {off clamp} 680 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l130 lab=n2}
C {lab_pin.sym} 960 300 0 0 {name=l131 lab=en}
C {lab_pin.sym} 1000 270 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1000 300 0 1 {name=l133 lab=vdd}
T {off clamp} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l134 lab=pr}
C {lab_pin.sym} 1220 300 0 0 {name=l135 lab=en}
C {lab_pin.sym} 1260 270 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1260 300 0 1 {name=l137 lab=vdd}
T {off clamp} 1200 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l138 lab=vbp2}
C {lab_pin.sym} 1480 300 0 0 {name=l139 lab=en}
C {lab_pin.sym} 1520 270 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l141 lab=vdd}
T {off clamp} 1460 345 0 0 0.2 0.2 {}
