v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_comp.sch   StrongARM comparator with self-timed release} 20 -940 0 0 0.4 0.4 {}
T {strobe high evaluates, strobe low precharges, cmp is high when inp is above inn} 20 -900 0 0 0.25 0.25 {}
T {Equal 40 kOhm and 40 pF on both inputs make the gate kickback a common-mode dip.} 20 -875 0 0 0.25 0.25 {}
T {Once the output latch holds the decision, hold precharges the pair for the rest of the strobe.} 20 -850 0 0 0.25 0.25 {}
T {The gate charge drawn at turn-on then returns within about 100 ns, mostly to C1 and C2, so little of it passes R1 and R2.} 20 -825 0 0 0.25 0.25 {}
T {hold also forces set and reset low, which keeps the precharge away from the output latch.} 20 -800 0 0 0.25 0.25 {}
T {The tail is precharged to vdd, so no slow drift of the pair charge carries over to the next decision.} 20 -775 0 0 0.25 0.25 {}
T {At turn-on the channel charge of the pair lifts both drains above vdd, where M16 and M17 clamp them.} 20 -750 0 0 0.25 0.25 {}
T {They are sized for matching rather than speed, because their mismatch reaches the trip point.} 20 -725 0 0 0.25 0.25 {}
C {iopin.sym} 80 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -580 0 0 {name=p3 lab=inp}
C {ipin.sym} 80 -550 0 0 {name=p4 lab=inn}
C {ipin.sym} 80 -520 0 0 {name=p5 lab=strobe}
C {opin.sym} 80 -490 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -600 0 0 {name=R1 L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -630 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 360 -570 0 0 {name=l2 lab=gatep}
C {lab_pin.sym} 340 -600 0 0 {name=l3 lab=vss}
T {40 kOhm, kickback isolation} 300 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -600 0 0 {name=R2 L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -630 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 620 -570 0 0 {name=l5 lab=gaten}
C {lab_pin.sym} 600 -600 0 0 {name=l6 lab=vss}
T {40 kOhm, equal to R1} 560 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -600 0 0 {name=C1 model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -630 0 0 {name=l7 lab=gatep}
C {lab_pin.sym} 880 -570 0 0 {name=l8 lab=vss}
T {40 pF keeps the gate dip as at 240/4} 820 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -600 0 0 {name=C2 model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -630 0 0 {name=l9 lab=gaten}
C {lab_pin.sym} 1140 -570 0 0 {name=l10 lab=vss}
T {40 pF, equal to C1} 1080 -550 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -360 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -390 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 380 -330 0 1 {name=l12 lab=clock_b}
C {lab_pin.sym} 340 -360 0 0 {name=l13 lab=strobe}
C {lab_pin.sym} 380 -360 0 1 {name=l14 lab=vdd}
T {clock_b = strobe NAND hold_b} 300 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -360 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -390 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 640 -330 0 1 {name=l16 lab=clock_b}
C {lab_pin.sym} 600 -360 0 0 {name=l17 lab=hold_b}
C {lab_pin.sym} 640 -360 0 1 {name=l18 lab=vdd}
T {NAND, equal to M1} 560 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -360 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l19 lab=clock_b}
C {lab_pin.sym} 900 -330 0 1 {name=l20 lab=clock_mid}
C {lab_pin.sym} 860 -360 0 0 {name=l21 lab=strobe}
C {lab_pin.sym} 900 -360 0 1 {name=l22 lab=vss}
T {NAND, drives M5 and M6} 820 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -360 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -390 0 1 {name=l23 lab=clock_mid}
C {lab_pin.sym} 1160 -330 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1120 -360 0 0 {name=l25 lab=hold_b}
C {lab_pin.sym} 1160 -360 0 1 {name=l26 lab=vss}
T {NAND, equal to M3} 1080 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -360 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 -330 0 1 {name=l28 lab=clock}
C {lab_pin.sym} 1380 -360 0 0 {name=l29 lab=clock_b}
C {lab_pin.sym} 1420 -360 0 1 {name=l30 lab=vdd}
T {HVT keeps idle leakage low at 125 C} 1340 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -360 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -390 0 1 {name=l31 lab=clock}
C {lab_pin.sym} 1680 -330 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1640 -360 0 0 {name=l33 lab=clock_b}
C {lab_pin.sym} 1680 -360 0 1 {name=l34 lab=vss}
T {drives the tail and five precharge gates} 1600 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -120 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 380 -90 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 340 -120 0 0 {name=l37 lab=clock}
C {lab_pin.sym} 380 -120 0 1 {name=l38 lab=vss}
T {weak tail keeps the pair near weak inversion for gain} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -120 0 0 {name=M8 L=8 W=480 nf=48 mult=1 ad=69.6 as=72.5 pd=493.92 ps=514.5 nrd=0.000604167 nrs=0.000604167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -150 0 1 {name=l39 lab=dranp}
C {lab_pin.sym} 640 -90 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 600 -120 0 0 {name=l41 lab=gatep}
C {lab_pin.sym} 640 -120 0 1 {name=l42 lab=vss}
T {W/L 480/8: 3840 um2, 0.077 mV sigma} 560 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -120 0 0 {name=M9 L=8 W=480 nf=48 mult=1 ad=69.6 as=72.5 pd=493.92 ps=514.5 nrd=0.000604167 nrs=0.000604167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 1 {name=l43 lab=dranm}
C {lab_pin.sym} 900 -90 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 860 -120 0 0 {name=l45 lab=gaten}
C {lab_pin.sym} 900 -120 0 1 {name=l46 lab=vss}
T {W/L 480/8: 3840 um2, 0.077 mV sigma} 820 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=M10 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -150 0 1 {name=l47 lab=latm}
C {lab_pin.sym} 1160 -90 0 1 {name=l48 lab=dranp}
C {lab_pin.sym} 1120 -120 0 0 {name=l49 lab=latp}
C {lab_pin.sym} 1160 -120 0 1 {name=l50 lab=vss}
T {latch, 16 um2 for matching} 1080 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -120 0 0 {name=M11 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l51 lab=latp}
C {lab_pin.sym} 1420 -90 0 1 {name=l52 lab=dranm}
C {lab_pin.sym} 1380 -120 0 0 {name=l53 lab=latm}
C {lab_pin.sym} 1420 -120 0 1 {name=l54 lab=vss}
T {latch, 16 um2 for matching} 1340 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -120 0 0 {name=M12 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -150 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1680 -90 0 1 {name=l56 lab=latm}
C {lab_pin.sym} 1640 -120 0 0 {name=l57 lab=latp}
C {lab_pin.sym} 1680 -120 0 1 {name=l58 lab=vdd}
T {latch, 16 um2 for matching} 1600 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=M13 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 150 0 1 {name=l60 lab=latp}
C {lab_pin.sym} 340 120 0 0 {name=l61 lab=latm}
C {lab_pin.sym} 380 120 0 1 {name=l62 lab=vdd}
T {latch, 16 um2 for matching} 300 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 120 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 640 150 0 1 {name=l64 lab=latm}
C {lab_pin.sym} 600 120 0 0 {name=l65 lab=clock}
C {lab_pin.sym} 640 120 0 1 {name=l66 lab=vdd}
T {precharge} 560 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 120 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 900 150 0 1 {name=l68 lab=latp}
C {lab_pin.sym} 860 120 0 0 {name=l69 lab=clock}
C {lab_pin.sym} 900 120 0 1 {name=l70 lab=vdd}
T {precharge} 820 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 120 0 0 {name=M16 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 90 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1160 150 0 1 {name=l72 lab=dranp}
C {lab_pin.sym} 1120 120 0 0 {name=l73 lab=clock}
C {lab_pin.sym} 1160 120 0 1 {name=l74 lab=vdd}
T {drain precharge, 4 um2 for matching} 1080 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 120 0 0 {name=M17 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 150 0 1 {name=l76 lab=dranm}
C {lab_pin.sym} 1380 120 0 0 {name=l77 lab=clock}
C {lab_pin.sym} 1420 120 0 1 {name=l78 lab=vdd}
T {drain precharge, 4 um2 for matching} 1340 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 120 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 90 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1680 150 0 1 {name=l80 lab=tail}
C {lab_pin.sym} 1640 120 0 0 {name=l81 lab=clock}
C {lab_pin.sym} 1680 120 0 1 {name=l82 lab=vdd}
T {precharge, fixes the pair charge in reset} 1600 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 360 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l83 lab=set_mid}
C {lab_pin.sym} 380 390 0 1 {name=l84 lab=set}
C {lab_pin.sym} 340 360 0 0 {name=l85 lab=latm}
C {lab_pin.sym} 380 360 0 1 {name=l86 lab=vdd}
T {set = latm NOR hold, weak pull-up} 300 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 640 390 0 1 {name=l88 lab=set_mid}
C {lab_pin.sym} 600 360 0 0 {name=l89 lab=hold}
C {lab_pin.sym} 640 360 0 1 {name=l90 lab=vdd}
T {weak pull-up, trip below the latch's metastable level} 560 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 360 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 330 0 1 {name=l91 lab=set}
C {lab_pin.sym} 900 390 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 860 360 0 0 {name=l93 lab=latm}
C {lab_pin.sym} 900 360 0 1 {name=l94 lab=vss}
T {strong pull-down, low trip} 820 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 360 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 330 0 1 {name=l95 lab=set}
C {lab_pin.sym} 1160 390 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1120 360 0 0 {name=l97 lab=hold}
C {lab_pin.sym} 1160 360 0 1 {name=l98 lab=vss}
T {holds set low after the decision} 1080 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l99 lab=reset_mid}
C {lab_pin.sym} 1420 390 0 1 {name=l100 lab=reset}
C {lab_pin.sym} 1380 360 0 0 {name=l101 lab=latp}
C {lab_pin.sym} 1420 360 0 1 {name=l102 lab=vdd}
T {reset = latp NOR hold, equal to M19} 1340 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 360 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1680 390 0 1 {name=l104 lab=reset_mid}
C {lab_pin.sym} 1640 360 0 0 {name=l105 lab=hold}
C {lab_pin.sym} 1680 360 0 1 {name=l106 lab=vdd}
T {equal to M20} 1600 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l107 lab=reset}
C {lab_pin.sym} 380 630 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l109 lab=latp}
C {lab_pin.sym} 380 600 0 1 {name=l110 lab=vss}
T {equal to M21} 300 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l111 lab=reset}
C {lab_pin.sym} 640 630 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 600 600 0 0 {name=l113 lab=hold}
C {lab_pin.sym} 640 600 0 1 {name=l114 lab=vss}
T {equal to M22} 560 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 900 630 0 1 {name=l116 lab=done_up}
C {lab_pin.sym} 860 600 0 0 {name=l117 lab=set}
C {lab_pin.sym} 900 600 0 1 {name=l118 lab=vdd}
T {done_b = NOT(set cmp + reset cmp_b)} 820 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1160 630 0 1 {name=l120 lab=done_up}
C {lab_pin.sym} 1120 600 0 0 {name=l121 lab=cmp}
C {lab_pin.sym} 1160 600 0 1 {name=l122 lab=vdd}
T {AOI22 pull-up} 1080 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l123 lab=done_up}
C {lab_pin.sym} 1420 630 0 1 {name=l124 lab=done_b}
C {lab_pin.sym} 1380 600 0 0 {name=l125 lab=reset}
C {lab_pin.sym} 1420 600 0 1 {name=l126 lab=vdd}
T {AOI22 pull-up} 1340 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 600 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l127 lab=done_up}
C {lab_pin.sym} 1680 630 0 1 {name=l128 lab=done_b}
C {lab_pin.sym} 1640 600 0 0 {name=l129 lab=cmp_b}
C {lab_pin.sym} 1680 600 0 1 {name=l130 lab=vdd}
T {AOI22 pull-up} 1600 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 840 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l131 lab=done_b}
C {lab_pin.sym} 380 870 0 1 {name=l132 lab=done_set}
C {lab_pin.sym} 340 840 0 0 {name=l133 lab=set}
C {lab_pin.sym} 380 840 0 1 {name=l134 lab=vss}
T {AOI22, set and cmp} 300 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l135 lab=done_set}
C {lab_pin.sym} 640 870 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 600 840 0 0 {name=l137 lab=cmp}
C {lab_pin.sym} 640 840 0 1 {name=l138 lab=vss}
T {AOI22, set and cmp} 560 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 840 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 810 0 1 {name=l139 lab=done_b}
C {lab_pin.sym} 900 870 0 1 {name=l140 lab=done_reset}
C {lab_pin.sym} 860 840 0 0 {name=l141 lab=reset}
C {lab_pin.sym} 900 840 0 1 {name=l142 lab=vss}
T {AOI22, reset and cmp_b} 820 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 840 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 810 0 1 {name=l143 lab=done_reset}
C {lab_pin.sym} 1160 870 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1120 840 0 0 {name=l145 lab=cmp_b}
C {lab_pin.sym} 1160 840 0 1 {name=l146 lab=vss}
T {AOI22, reset and cmp_b} 1080 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 840 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1420 870 0 1 {name=l148 lab=hold}
C {lab_pin.sym} 1380 840 0 0 {name=l149 lab=done_b}
C {lab_pin.sym} 1420 840 0 1 {name=l150 lab=vdd}
T {hold = done_b NAND hold_b} 1340 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 840 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 810 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1680 870 0 1 {name=l152 lab=hold}
C {lab_pin.sym} 1640 840 0 0 {name=l153 lab=hold_b}
C {lab_pin.sym} 1680 840 0 1 {name=l154 lab=vdd}
T {hold latch} 1600 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1080 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1050 0 1 {name=l155 lab=hold}
C {lab_pin.sym} 380 1110 0 1 {name=l156 lab=hold_mid}
C {lab_pin.sym} 340 1080 0 0 {name=l157 lab=done_b}
C {lab_pin.sym} 380 1080 0 1 {name=l158 lab=vss}
T {hold latch} 300 1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1080 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1050 0 1 {name=l159 lab=hold_mid}
C {lab_pin.sym} 640 1110 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 600 1080 0 0 {name=l161 lab=hold_b}
C {lab_pin.sym} 640 1080 0 1 {name=l162 lab=vss}
T {hold latch} 560 1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1080 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1050 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 900 1110 0 1 {name=l164 lab=hold_b}
C {lab_pin.sym} 860 1080 0 0 {name=l165 lab=strobe}
C {lab_pin.sym} 900 1080 0 1 {name=l166 lab=vdd}
T {hold_b = strobe NAND hold} 820 1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1080 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1050 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1160 1110 0 1 {name=l168 lab=hold_b}
C {lab_pin.sym} 1120 1080 0 0 {name=l169 lab=hold}
C {lab_pin.sym} 1160 1080 0 1 {name=l170 lab=vdd}
T {hold latch, cleared by strobe low} 1080 1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1080 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l171 lab=hold_b}
C {lab_pin.sym} 1420 1110 0 1 {name=l172 lab=hold_b_mid}
C {lab_pin.sym} 1380 1080 0 0 {name=l173 lab=strobe}
C {lab_pin.sym} 1420 1080 0 1 {name=l174 lab=vss}
T {hold latch} 1340 1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1080 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1050 0 1 {name=l175 lab=hold_b_mid}
C {lab_pin.sym} 1680 1110 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1640 1080 0 0 {name=l177 lab=hold}
C {lab_pin.sym} 1680 1080 0 1 {name=l178 lab=vss}
T {hold latch} 1600 1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 380 1350 0 1 {name=l180 lab=cmp_mid}
C {lab_pin.sym} 340 1320 0 0 {name=l181 lab=reset}
C {lab_pin.sym} 380 1320 0 1 {name=l182 lab=vdd}
T {NOR latch, series PMOS} 300 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1320 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1290 0 1 {name=l183 lab=cmp_mid}
C {lab_pin.sym} 640 1350 0 1 {name=l184 lab=cmp}
C {lab_pin.sym} 600 1320 0 0 {name=l185 lab=cmp_b}
C {lab_pin.sym} 640 1320 0 1 {name=l186 lab=vdd}
T {NOR latch, series PMOS} 560 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1320 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1290 0 1 {name=l187 lab=cmp}
C {lab_pin.sym} 900 1350 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 860 1320 0 0 {name=l189 lab=reset}
C {lab_pin.sym} 900 1320 0 1 {name=l190 lab=vss}
T {NOR latch} 820 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1320 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1290 0 1 {name=l191 lab=cmp}
C {lab_pin.sym} 1160 1350 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1120 1320 0 0 {name=l193 lab=cmp_b}
C {lab_pin.sym} 1160 1320 0 1 {name=l194 lab=vss}
T {NOR latch} 1080 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1320 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1290 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1420 1350 0 1 {name=l196 lab=cmp_b_mid}
C {lab_pin.sym} 1380 1320 0 0 {name=l197 lab=set}
C {lab_pin.sym} 1420 1320 0 1 {name=l198 lab=vdd}
T {NOR latch, series PMOS} 1340 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1320 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1290 0 1 {name=l199 lab=cmp_b_mid}
C {lab_pin.sym} 1680 1350 0 1 {name=l200 lab=cmp_b}
C {lab_pin.sym} 1640 1320 0 0 {name=l201 lab=cmp}
C {lab_pin.sym} 1680 1320 0 1 {name=l202 lab=vdd}
T {NOR latch, series PMOS} 1600 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l203 lab=cmp_b}
C {lab_pin.sym} 380 1590 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 340 1560 0 0 {name=l205 lab=set}
C {lab_pin.sym} 380 1560 0 1 {name=l206 lab=vss}
T {NOR latch} 300 1610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1560 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l207 lab=cmp_b}
C {lab_pin.sym} 640 1590 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 600 1560 0 0 {name=l209 lab=cmp}
C {lab_pin.sym} 640 1560 0 1 {name=l210 lab=vss}
T {NOR latch} 560 1610 0 0 0.18 0.18 {}
