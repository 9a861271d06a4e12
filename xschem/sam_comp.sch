v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_comp.sch   StrongARM comparator with SR latch} 20 -820 0 0 0.4 0.4 {}
T {strobe high evaluates, strobe low precharges, cmp is high when inp is above inn} 20 -780 0 0 0.25 0.25 {}
T {equal 20 kOhm and 10 pF on both inputs make the gate kickback a common-mode dip} 20 -755 0 0 0.25 0.25 {}
T {The tail is precharged to vdd, so no slow drift of the pair charge carries over to the next decision.} 20 -730 0 0 0.25 0.25 {}
T {Equal inverters buffer latm and latp, because a latch state loading them unequally shifts the trip point.} 20 -705 0 0 0.25 0.25 {}
C {iopin.sym} 80 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} 80 -510 0 0 {name=p4 lab=inn}
C {ipin.sym} 80 -480 0 0 {name=p5 lab=strobe}
C {opin.sym} 80 -450 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -560 0 0 {name=R1 L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -590 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 360 -530 0 0 {name=l2 lab=gatep}
C {lab_pin.sym} 340 -560 0 0 {name=l3 lab=vss}
T {20 kOhm, kickback isolation} 300 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -560 0 0 {name=R2 L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -590 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 620 -530 0 0 {name=l5 lab=gaten}
C {lab_pin.sym} 600 -560 0 0 {name=l6 lab=vss}
T {20 kOhm, equal to R1} 560 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -560 0 0 {name=C1 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -590 0 0 {name=l7 lab=gatep}
C {lab_pin.sym} 880 -530 0 0 {name=l8 lab=vss}
T {10 pF absorbs the gate charge} 820 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -560 0 0 {name=C2 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -590 0 0 {name=l9 lab=gaten}
C {lab_pin.sym} 1140 -530 0 0 {name=l10 lab=vss}
T {10 pF, equal to C1} 1080 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l11 lab=strobe_b}
C {lab_pin.sym} 1380 -560 0 0 {name=l12 lab=strobe}
C {lab_pin.sym} 1420 -590 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 -560 0 1 {name=l14 lab=vdd}
T {input inverter} 1340 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -560 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -590 0 1 {name=l15 lab=strobe_b}
C {lab_pin.sym} 1640 -560 0 0 {name=l16 lab=strobe}
C {lab_pin.sym} 1680 -530 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1680 -560 0 1 {name=l18 lab=vss}
T {input inverter} 1600 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 -320 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 -290 0 1 {name=l19 lab=clock}
C {lab_pin.sym} 340 -320 0 0 {name=l20 lab=strobe_b}
C {lab_pin.sym} 380 -350 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -320 0 1 {name=l22 lab=vdd}
T {HVT keeps idle leakage low at 125 C} 300 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -320 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -350 0 1 {name=l23 lab=clock}
C {lab_pin.sym} 600 -320 0 0 {name=l24 lab=strobe_b}
C {lab_pin.sym} 640 -290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 640 -320 0 1 {name=l26 lab=vss}
T {drives the tail and five precharge gates} 560 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -320 0 0 {name=M5 L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -350 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 860 -320 0 0 {name=l28 lab=clock}
C {lab_pin.sym} 900 -290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 900 -320 0 1 {name=l30 lab=vss}
T {tail switch, fast discharge} 820 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -320 0 0 {name=M6 L=3.6 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -350 0 1 {name=l31 lab=dranp}
C {lab_pin.sym} 1120 -320 0 0 {name=l32 lab=gatep}
C {lab_pin.sym} 1160 -290 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1160 -320 0 1 {name=l34 lab=vss}
T {W/L 160/3.6: 576 um2, 0.2 mV sigma offset} 1080 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -320 0 0 {name=M7 L=3.6 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 1 {name=l35 lab=dranm}
C {lab_pin.sym} 1380 -320 0 0 {name=l36 lab=gaten}
C {lab_pin.sym} 1420 -290 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1420 -320 0 1 {name=l38 lab=vss}
T {W/L 160/3.6: 576 um2, 0.2 mV sigma offset} 1340 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -320 0 0 {name=M8 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -350 0 1 {name=l39 lab=latm}
C {lab_pin.sym} 1640 -320 0 0 {name=l40 lab=latp}
C {lab_pin.sym} 1680 -290 0 1 {name=l41 lab=dranp}
C {lab_pin.sym} 1680 -320 0 1 {name=l42 lab=vss}
T {latch, 16 um2 for matching} 1600 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=M9 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -110 0 1 {name=l43 lab=latp}
C {lab_pin.sym} 340 -80 0 0 {name=l44 lab=latm}
C {lab_pin.sym} 380 -50 0 1 {name=l45 lab=dranm}
C {lab_pin.sym} 380 -80 0 1 {name=l46 lab=vss}
T {latch, 16 um2 for matching} 300 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -80 0 0 {name=M10 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -50 0 1 {name=l47 lab=latm}
C {lab_pin.sym} 600 -80 0 0 {name=l48 lab=latp}
C {lab_pin.sym} 640 -110 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 640 -80 0 1 {name=l50 lab=vdd}
T {latch, 16 um2 for matching} 560 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -80 0 0 {name=M11 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -50 0 1 {name=l51 lab=latp}
C {lab_pin.sym} 860 -80 0 0 {name=l52 lab=latm}
C {lab_pin.sym} 900 -110 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 900 -80 0 1 {name=l54 lab=vdd}
T {latch, 16 um2 for matching} 820 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -80 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -50 0 1 {name=l55 lab=latm}
C {lab_pin.sym} 1120 -80 0 0 {name=l56 lab=clock}
C {lab_pin.sym} 1160 -110 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1160 -80 0 1 {name=l58 lab=vdd}
T {precharge} 1080 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l59 lab=latp}
C {lab_pin.sym} 1380 -80 0 0 {name=l60 lab=clock}
C {lab_pin.sym} 1420 -110 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 -80 0 1 {name=l62 lab=vdd}
T {precharge} 1340 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -80 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -50 0 1 {name=l63 lab=dranp}
C {lab_pin.sym} 1640 -80 0 0 {name=l64 lab=clock}
C {lab_pin.sym} 1680 -110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1680 -80 0 1 {name=l66 lab=vdd}
T {precharge, clears the pair drains} 1600 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 160 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l67 lab=dranm}
C {lab_pin.sym} 340 160 0 0 {name=l68 lab=clock}
C {lab_pin.sym} 380 130 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 380 160 0 1 {name=l70 lab=vdd}
T {precharge, clears the pair drains} 300 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 600 160 0 0 {name=l72 lab=clock}
C {lab_pin.sym} 640 130 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 640 160 0 1 {name=l74 lab=vdd}
T {precharge, fixes the pair charge in reset} 560 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l75 lab=set}
C {lab_pin.sym} 860 160 0 0 {name=l76 lab=latm}
C {lab_pin.sym} 900 130 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 900 160 0 1 {name=l78 lab=vdd}
T {equal loads on both latch nodes} 820 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 130 0 1 {name=l79 lab=set}
C {lab_pin.sym} 1120 160 0 0 {name=l80 lab=latm}
C {lab_pin.sym} 1160 190 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1160 160 0 1 {name=l82 lab=vss}
T {equal loads on both latch nodes} 1080 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l83 lab=reset}
C {lab_pin.sym} 1380 160 0 0 {name=l84 lab=latp}
C {lab_pin.sym} 1420 130 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 160 0 1 {name=l86 lab=vdd}
T {equal loads on both latch nodes} 1340 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 160 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 1 {name=l87 lab=reset}
C {lab_pin.sym} 1640 160 0 0 {name=l88 lab=latp}
C {lab_pin.sym} 1680 190 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1680 160 0 1 {name=l90 lab=vss}
T {equal loads on both latch nodes} 1600 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l91 lab=cmp_mid}
C {lab_pin.sym} 340 400 0 0 {name=l92 lab=reset}
C {lab_pin.sym} 380 370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l94 lab=vdd}
T {NOR latch, series PMOS} 300 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l95 lab=cmp}
C {lab_pin.sym} 600 400 0 0 {name=l96 lab=cmp_b}
C {lab_pin.sym} 640 370 0 1 {name=l97 lab=cmp_mid}
C {lab_pin.sym} 640 400 0 1 {name=l98 lab=vdd}
T {NOR latch, series PMOS} 560 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l99 lab=cmp}
C {lab_pin.sym} 860 400 0 0 {name=l100 lab=reset}
C {lab_pin.sym} 900 430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l102 lab=vss}
T {NOR latch} 820 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l103 lab=cmp}
C {lab_pin.sym} 1120 400 0 0 {name=l104 lab=cmp_b}
C {lab_pin.sym} 1160 430 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l106 lab=vss}
T {NOR latch} 1080 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l107 lab=cmp_b_mid}
C {lab_pin.sym} 1380 400 0 0 {name=l108 lab=set}
C {lab_pin.sym} 1420 370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=l110 lab=vdd}
T {NOR latch, series PMOS} 1340 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 430 0 1 {name=l111 lab=cmp_b}
C {lab_pin.sym} 1640 400 0 0 {name=l112 lab=cmp}
C {lab_pin.sym} 1680 370 0 1 {name=l113 lab=cmp_b_mid}
C {lab_pin.sym} 1680 400 0 1 {name=l114 lab=vdd}
T {NOR latch, series PMOS} 1600 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 610 0 1 {name=l115 lab=cmp_b}
C {lab_pin.sym} 340 640 0 0 {name=l116 lab=set}
C {lab_pin.sym} 380 670 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 380 640 0 1 {name=l118 lab=vss}
T {NOR latch} 300 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 610 0 1 {name=l119 lab=cmp_b}
C {lab_pin.sym} 600 640 0 0 {name=l120 lab=cmp}
C {lab_pin.sym} 640 670 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 640 640 0 1 {name=l122 lab=vss}
T {NOR latch} 560 690 0 0 0.18 0.18 {}
C {capa.sym} 880 640 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 610 0 0 {name=l123 lab=latm}
C {lab_pin.sym} 880 670 0 0 {name=l124 lab=vss}
T {wire-load estimate, latch to NAND, 100 um} 820 690 0 0 0.18 0.18 {}
C {capa.sym} 1140 640 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1140 610 0 0 {name=l125 lab=latp}
C {lab_pin.sym} 1140 670 0 0 {name=l126 lab=vss}
T {wire-load estimate, latch to NAND, 100 um} 1080 690 0 0 0.18 0.18 {}
C {capa.sym} 1400 640 0 0 {name=C5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 610 0 0 {name=l127 lab=clock}
C {lab_pin.sym} 1400 670 0 0 {name=l128 lab=vss}
T {wire-load estimate, clock to tail and precharge, 200 um} 1340 690 0 0 0.18 0.18 {}
