v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_exc.sch   excitation clock phases and drivers} 20 -820 0 0 0.4 0.4 {}
T {Operation, cal low: exp on phi, exn on phib, cp and cn low.} 20 -770 0 0 0.25 0.25 {}
T {Calibration, cal high: exp and exn low, cp on phi, cn and half on phib.} 20 -745 0 0 0.25 0.25 {}
T {Sensor drivers reach 5 ns edges into 15 pF behind 50 Ohm, cal-pair drivers into 10 pF.} 20 -720 0 0 0.25 0.25 {}
C {iopin.sym} 40 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -580 0 0 {name=p3 lab=clk}
C {ipin.sym} 40 -550 0 0 {name=p4 lab=cal}
C {opin.sym} 180 -640 0 0 {name=p5 lab=exp}
C {opin.sym} 180 -610 0 0 {name=p6 lab=exn}
C {opin.sym} 180 -580 0 0 {name=p7 lab=cp}
C {opin.sym} 180 -550 0 0 {name=p8 lab=cn}
C {opin.sym} 180 -520 0 0 {name=p9 lab=phi}
C {opin.sym} 180 -490 0 0 {name=p10 lab=phib}
C {opin.sym} 180 -460 0 0 {name=p11 lab=half}
C {opin.sym} 180 -430 0 0 {name=p12 lab=dm}
C {opin.sym} 180 -400 0 0 {name=p13 lab=dmb}
C {opin.sym} 180 -370 0 0 {name=p14 lab=clk_int}
T {Clock input and copy for the logic} 40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=ck_b}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdd}
T {W 2: balanced threshold near VDD/2} 190 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -90 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l5 lab=ck_b}
C {lab_pin.sym} 80 -90 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 120 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -90 0 1 {name=l8 lab=vss}
T {W 1: squares the 5 ns input edge} 190 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=ck_b}
C {lab_pin.sym} 120 90 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 120 60 0 1 {name=l12 lab=vdd}
T {W 2: balanced with the NMOS} 190 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 170 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 140 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 80 170 0 0 {name=l14 lab=ck_b}
C {lab_pin.sym} 120 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 170 0 1 {name=l16 lab=vss}
T {W 1: drives both NOR gates} 190 158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 320 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 120 350 0 1 {name=l19 lab=clk_inb}
C {lab_pin.sym} 120 320 0 1 {name=l20 lab=vdd}
T {W 2: balanced with the NMOS} 190 308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 430 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 400 0 1 {name=l21 lab=clk_inb}
C {lab_pin.sym} 80 430 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 120 460 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 430 0 1 {name=l24 lab=vss}
T {W 1: isolates the logic clock} 190 418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 80 580 0 0 {name=l26 lab=clk_inb}
C {lab_pin.sym} 120 610 0 1 {name=l27 lab=clk_int}
C {lab_pin.sym} 120 580 0 1 {name=l28 lab=vdd}
T {W 4: balanced with the NMOS} 190 568 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 690 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 660 0 1 {name=l29 lab=clk_int}
C {lab_pin.sym} 80 690 0 0 {name=l30 lab=clk_inb}
C {lab_pin.sym} 120 720 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 690 0 1 {name=l32 lab=vss}
T {W 2: 1 ns edge into the logic clock net} 190 678 0 0 0.2 0.2 {}
T {Non-overlapping phases} 840 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=ck_b}
C {lab_pin.sym} 920 -170 0 1 {name=l35 lab=n1_mid}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=vdd}
T {W 2: series pair, rises with the NMOS} 990 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -90 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l37 lab=n1_mid}
C {lab_pin.sym} 880 -90 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 920 -60 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 920 -90 0 1 {name=l40 lab=vdd}
T {W 2: series pair, rises with the NMOS} 990 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 880 20 0 0 {name=l42 lab=ck_b}
C {lab_pin.sym} 920 50 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 20 0 1 {name=l44 lab=vss}
T {W 1: light load, the delay sits in the chain} 990 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 130 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 880 130 0 0 {name=l46 lab=x2}
C {lab_pin.sym} 920 160 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l48 lab=vss}
T {W 1: light load, the delay sits in the chain} 990 118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 280 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 920 310 0 1 {name=l51 lab=n2_mid}
C {lab_pin.sym} 920 280 0 1 {name=l52 lab=vdd}
T {W 2: series pair, rises with the NMOS} 990 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 390 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 360 0 1 {name=l53 lab=n2_mid}
C {lab_pin.sym} 880 390 0 0 {name=l54 lab=x1}
C {lab_pin.sym} 920 420 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 920 390 0 1 {name=l56 lab=vdd}
T {W 2: series pair, rises with the NMOS} 990 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 880 500 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 920 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l60 lab=vss}
T {W 1: light load, the delay sits in the chain} 990 488 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 610 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 580 0 1 {name=l61 lab=n2}
C {lab_pin.sym} 880 610 0 0 {name=l62 lab=x1}
C {lab_pin.sym} 920 640 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 610 0 1 {name=l64 lab=vss}
T {W 1: light load, the delay sits in the chain} 990 598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M17 L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 880 760 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 920 790 0 1 {name=l67 lab=d1}
C {lab_pin.sym} 920 760 0 1 {name=l68 lab=vdd}
T {L 1.5: half the non-overlap gap} 990 748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 870 0 0 {name=M18 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 840 0 1 {name=l69 lab=d1}
C {lab_pin.sym} 880 870 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 920 900 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 870 0 1 {name=l72 lab=vss}
T {L 1.5: half the non-overlap gap} 990 858 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1020 0 0 {name=M19 L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 1020 0 0 {name=l74 lab=d1}
C {lab_pin.sym} 920 1050 0 1 {name=l75 lab=x1}
C {lab_pin.sym} 920 1020 0 1 {name=l76 lab=vdd}
T {L 1.5: half the non-overlap gap} 990 1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1130 0 0 {name=M20 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1100 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 880 1130 0 0 {name=l78 lab=d1}
C {lab_pin.sym} 920 1160 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1130 0 1 {name=l80 lab=vss}
T {L 1.5: half the non-overlap gap} 990 1118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1280 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 880 1280 0 0 {name=l82 lab=x1}
C {lab_pin.sym} 920 1310 0 1 {name=l83 lab=x1b}
C {lab_pin.sym} 920 1280 0 1 {name=l84 lab=vdd}
T {W 4: balanced with the NMOS} 990 1268 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1390 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1360 0 1 {name=l85 lab=x1b}
C {lab_pin.sym} 880 1390 0 0 {name=l86 lab=x1}
C {lab_pin.sym} 920 1420 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 1390 0 1 {name=l88 lab=vss}
T {W 2: drives the phase taps} 990 1378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1540 0 0 {name=M23 L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 880 1540 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 920 1570 0 1 {name=l91 lab=d2}
C {lab_pin.sym} 920 1540 0 1 {name=l92 lab=vdd}
T {L 1.5: half the non-overlap gap} 990 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1650 0 0 {name=M24 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l93 lab=d2}
C {lab_pin.sym} 880 1650 0 0 {name=l94 lab=n2}
C {lab_pin.sym} 920 1680 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 1650 0 1 {name=l96 lab=vss}
T {L 1.5: half the non-overlap gap} 990 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=M25 L=1.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l98 lab=d2}
C {lab_pin.sym} 920 1830 0 1 {name=l99 lab=x2}
C {lab_pin.sym} 920 1800 0 1 {name=l100 lab=vdd}
T {L 1.5: half the non-overlap gap} 990 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1910 0 0 {name=M26 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1880 0 1 {name=l101 lab=x2}
C {lab_pin.sym} 880 1910 0 0 {name=l102 lab=d2}
C {lab_pin.sym} 920 1940 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 1910 0 1 {name=l104 lab=vss}
T {L 1.5: half the non-overlap gap} 990 1898 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2060 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2030 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 880 2060 0 0 {name=l106 lab=x2}
C {lab_pin.sym} 920 2090 0 1 {name=l107 lab=x2b}
C {lab_pin.sym} 920 2060 0 1 {name=l108 lab=vdd}
T {W 4: balanced with the NMOS} 990 2048 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2170 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2140 0 1 {name=l109 lab=x2b}
C {lab_pin.sym} 880 2170 0 0 {name=l110 lab=x2}
C {lab_pin.sym} 920 2200 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 2170 0 1 {name=l112 lab=vss}
T {W 2: drives the phase taps} 990 2158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2320 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2290 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 880 2320 0 0 {name=l114 lab=cal}
C {lab_pin.sym} 920 2350 0 1 {name=l115 lab=calb}
C {lab_pin.sym} 920 2320 0 1 {name=l116 lab=vdd}
T {W 2: balanced with the NMOS} 990 2308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2430 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2400 0 1 {name=l117 lab=calb}
C {lab_pin.sym} 880 2430 0 0 {name=l118 lab=cal}
C {lab_pin.sym} 920 2460 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 2430 0 1 {name=l120 lab=vss}
T {W 1: logic input from the sequencer} 990 2418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2580 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2550 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 880 2580 0 0 {name=l122 lab=calb}
C {lab_pin.sym} 920 2610 0 1 {name=l123 lab=cal_i}
C {lab_pin.sym} 920 2580 0 1 {name=l124 lab=vdd}
T {W 2: balanced with the NMOS} 990 2568 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2690 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2660 0 1 {name=l125 lab=cal_i}
C {lab_pin.sym} 880 2690 0 0 {name=l126 lab=calb}
C {lab_pin.sym} 920 2720 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 2690 0 1 {name=l128 lab=vss}
T {W 1: drives two NOR gates} 990 2678 0 0 0.2 0.2 {}
T {Sensor drivers} 1640 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l130 lab=x1b}
C {lab_pin.sym} 1720 -170 0 1 {name=l131 lab=exp_mid}
C {lab_pin.sym} 1720 -200 0 1 {name=l132 lab=vdd}
T {W 2: series pair, rises with the NMOS} 1790 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -90 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -120 0 1 {name=l133 lab=exp_mid}
C {lab_pin.sym} 1680 -90 0 0 {name=l134 lab=cal_i}
C {lab_pin.sym} 1720 -60 0 1 {name=l135 lab=exp_g}
C {lab_pin.sym} 1720 -90 0 1 {name=l136 lab=vdd}
T {W 2: series pair, rises with the NMOS} 1790 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 20 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=l137 lab=exp_g}
C {lab_pin.sym} 1680 20 0 0 {name=l138 lab=x1b}
C {lab_pin.sym} 1720 50 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1720 20 0 1 {name=l140 lab=vss}
T {W 1: drives the pre-driver only} 1790 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 130 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 100 0 1 {name=l141 lab=exp_g}
C {lab_pin.sym} 1680 130 0 0 {name=l142 lab=cal_i}
C {lab_pin.sym} 1720 160 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1720 130 0 1 {name=l144 lab=vss}
T {W 1: drives the pre-driver only} 1790 118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 280 0 0 {name=M37 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 250 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1680 280 0 0 {name=l146 lab=exp_g}
C {lab_pin.sym} 1720 310 0 1 {name=l147 lab=exp_pre}
C {lab_pin.sym} 1720 280 0 1 {name=l148 lab=vdd}
T {W 6: balanced with the NMOS} 1790 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 390 0 0 {name=M38 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 360 0 1 {name=l149 lab=exp_pre}
C {lab_pin.sym} 1680 390 0 0 {name=l150 lab=exp_g}
C {lab_pin.sym} 1720 420 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1720 390 0 1 {name=l152 lab=vss}
T {W 3: drives the output stage, taper 5} 1790 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 540 0 0 {name=M39 L=0.15 W=44 nf=8 mult=1 ad=6.38 as=7.975 pd=46.32 ps=57.9 nrd=0.006591 nrs=0.006591 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 510 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1680 540 0 0 {name=l154 lab=exp_pre}
C {lab_pin.sym} 1720 570 0 1 {name=l155 lab=exp}
C {lab_pin.sym} 1720 540 0 1 {name=l156 lab=vdd}
T {W 44: 5 ns rise into 15 pF behind 50 Ohm} 1790 528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=M40 L=0.15 W=13 nf=4 mult=1 ad=1.885 as=2.8275 pd=14.16 ps=21.24 nrd=0.02231 nrs=0.02231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 620 0 1 {name=l157 lab=exp}
C {lab_pin.sym} 1680 650 0 0 {name=l158 lab=exp_pre}
C {lab_pin.sym} 1720 680 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1720 650 0 1 {name=l160 lab=vss}
T {W 13: 5 ns fall into 15 pF behind 50 Ohm} 1790 638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1680 800 0 0 {name=l162 lab=x2b}
C {lab_pin.sym} 1720 830 0 1 {name=l163 lab=exn_mid}
C {lab_pin.sym} 1720 800 0 1 {name=l164 lab=vdd}
T {W 2: series pair, rises with the NMOS} 1790 788 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 910 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 880 0 1 {name=l165 lab=exn_mid}
C {lab_pin.sym} 1680 910 0 0 {name=l166 lab=cal_i}
C {lab_pin.sym} 1720 940 0 1 {name=l167 lab=exn_g}
C {lab_pin.sym} 1720 910 0 1 {name=l168 lab=vdd}
T {W 2: series pair, rises with the NMOS} 1790 898 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1020 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 990 0 1 {name=l169 lab=exn_g}
C {lab_pin.sym} 1680 1020 0 0 {name=l170 lab=x2b}
C {lab_pin.sym} 1720 1050 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1720 1020 0 1 {name=l172 lab=vss}
T {W 1: drives the pre-driver only} 1790 1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1130 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1100 0 1 {name=l173 lab=exn_g}
C {lab_pin.sym} 1680 1130 0 0 {name=l174 lab=cal_i}
C {lab_pin.sym} 1720 1160 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1720 1130 0 1 {name=l176 lab=vss}
T {W 1: drives the pre-driver only} 1790 1118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1280 0 0 {name=M45 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1250 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1680 1280 0 0 {name=l178 lab=exn_g}
C {lab_pin.sym} 1720 1310 0 1 {name=l179 lab=exn_pre}
C {lab_pin.sym} 1720 1280 0 1 {name=l180 lab=vdd}
T {W 6: balanced with the NMOS} 1790 1268 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1390 0 0 {name=M46 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1360 0 1 {name=l181 lab=exn_pre}
C {lab_pin.sym} 1680 1390 0 0 {name=l182 lab=exn_g}
C {lab_pin.sym} 1720 1420 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1720 1390 0 1 {name=l184 lab=vss}
T {W 3: drives the output stage, taper 5} 1790 1378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1540 0 0 {name=M47 L=0.15 W=44 nf=8 mult=1 ad=6.38 as=7.975 pd=46.32 ps=57.9 nrd=0.006591 nrs=0.006591 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1510 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1680 1540 0 0 {name=l186 lab=exn_pre}
C {lab_pin.sym} 1720 1570 0 1 {name=l187 lab=exn}
C {lab_pin.sym} 1720 1540 0 1 {name=l188 lab=vdd}
T {W 44: 5 ns rise into 15 pF behind 50 Ohm} 1790 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1650 0 0 {name=M48 L=0.15 W=13 nf=4 mult=1 ad=1.885 as=2.8275 pd=14.16 ps=21.24 nrd=0.02231 nrs=0.02231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1620 0 1 {name=l189 lab=exn}
C {lab_pin.sym} 1680 1650 0 0 {name=l190 lab=exn_pre}
C {lab_pin.sym} 1720 1680 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1720 1650 0 1 {name=l192 lab=vss}
T {W 13: 5 ns fall into 15 pF behind 50 Ohm} 1790 1638 0 0 0.2 0.2 {}
T {Calibration pair drivers} 2440 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2480 -200 0 0 {name=l194 lab=x1b}
C {lab_pin.sym} 2520 -170 0 1 {name=l195 lab=cp_mid}
C {lab_pin.sym} 2520 -200 0 1 {name=l196 lab=vdd}
T {W 2: series pair, rises with the NMOS} 2590 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -90 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -120 0 1 {name=l197 lab=cp_mid}
C {lab_pin.sym} 2480 -90 0 0 {name=l198 lab=calb}
C {lab_pin.sym} 2520 -60 0 1 {name=l199 lab=cp_g}
C {lab_pin.sym} 2520 -90 0 1 {name=l200 lab=vdd}
T {W 2: series pair, rises with the NMOS} 2590 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 20 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -10 0 1 {name=l201 lab=cp_g}
C {lab_pin.sym} 2480 20 0 0 {name=l202 lab=x1b}
C {lab_pin.sym} 2520 50 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2520 20 0 1 {name=l204 lab=vss}
T {W 1: drives the pre-driver only} 2590 8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 130 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 100 0 1 {name=l205 lab=cp_g}
C {lab_pin.sym} 2480 130 0 0 {name=l206 lab=calb}
C {lab_pin.sym} 2520 160 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2520 130 0 1 {name=l208 lab=vss}
T {W 1: drives the pre-driver only} 2590 118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 280 0 0 {name=M53 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2480 280 0 0 {name=l210 lab=cp_g}
C {lab_pin.sym} 2520 310 0 1 {name=l211 lab=cp_pre}
C {lab_pin.sym} 2520 280 0 1 {name=l212 lab=vdd}
T {W 4: balanced with the NMOS} 2590 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 390 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 360 0 1 {name=l213 lab=cp_pre}
C {lab_pin.sym} 2480 390 0 0 {name=l214 lab=cp_g}
C {lab_pin.sym} 2520 420 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2520 390 0 1 {name=l216 lab=vss}
T {W 2: drives the output stage} 2590 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 540 0 0 {name=M55 L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 510 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2480 540 0 0 {name=l218 lab=cp_pre}
C {lab_pin.sym} 2520 570 0 1 {name=l219 lab=cp}
C {lab_pin.sym} 2520 540 0 1 {name=l220 lab=vdd}
T {W 24: 5 ns rise into 10 pF} 2590 528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 650 0 0 {name=M56 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 620 0 1 {name=l221 lab=cp}
C {lab_pin.sym} 2480 650 0 0 {name=l222 lab=cp_pre}
C {lab_pin.sym} 2520 680 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2520 650 0 1 {name=l224 lab=vss}
T {W 8: 5 ns fall into 10 pF} 2590 638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2480 800 0 0 {name=l226 lab=x2b}
C {lab_pin.sym} 2520 830 0 1 {name=l227 lab=cn_mid}
C {lab_pin.sym} 2520 800 0 1 {name=l228 lab=vdd}
T {W 2: series pair, rises with the NMOS} 2590 788 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 910 0 0 {name=M58 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 880 0 1 {name=l229 lab=cn_mid}
C {lab_pin.sym} 2480 910 0 0 {name=l230 lab=calb}
C {lab_pin.sym} 2520 940 0 1 {name=l231 lab=cn_g}
C {lab_pin.sym} 2520 910 0 1 {name=l232 lab=vdd}
T {W 2: series pair, rises with the NMOS} 2590 898 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1020 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 990 0 1 {name=l233 lab=cn_g}
C {lab_pin.sym} 2480 1020 0 0 {name=l234 lab=x2b}
C {lab_pin.sym} 2520 1050 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2520 1020 0 1 {name=l236 lab=vss}
T {W 1: drives the pre-driver only} 2590 1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1130 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1100 0 1 {name=l237 lab=cn_g}
C {lab_pin.sym} 2480 1130 0 0 {name=l238 lab=calb}
C {lab_pin.sym} 2520 1160 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2520 1130 0 1 {name=l240 lab=vss}
T {W 1: drives the pre-driver only} 2590 1118 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1280 0 0 {name=M61 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1250 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2480 1280 0 0 {name=l242 lab=cn_g}
C {lab_pin.sym} 2520 1310 0 1 {name=l243 lab=cn_pre}
C {lab_pin.sym} 2520 1280 0 1 {name=l244 lab=vdd}
T {W 4: balanced with the NMOS} 2590 1268 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1390 0 0 {name=M62 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1360 0 1 {name=l245 lab=cn_pre}
C {lab_pin.sym} 2480 1390 0 0 {name=l246 lab=cn_g}
C {lab_pin.sym} 2520 1420 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2520 1390 0 1 {name=l248 lab=vss}
T {W 2: drives the output stage} 2590 1378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1540 0 0 {name=M63 L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1510 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2480 1540 0 0 {name=l250 lab=cn_pre}
C {lab_pin.sym} 2520 1570 0 1 {name=l251 lab=cn}
C {lab_pin.sym} 2520 1540 0 1 {name=l252 lab=vdd}
T {W 24: 5 ns rise into 10 pF} 2590 1528 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1650 0 0 {name=M64 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1620 0 1 {name=l253 lab=cn}
C {lab_pin.sym} 2480 1650 0 0 {name=l254 lab=cn_pre}
C {lab_pin.sym} 2520 1680 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2520 1650 0 1 {name=l256 lab=vss}
T {W 8: 5 ns fall into 10 pF} 2590 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1800 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2480 1800 0 0 {name=l258 lab=cn_g}
C {lab_pin.sym} 2520 1830 0 1 {name=l259 lab=half_b}
C {lab_pin.sym} 2520 1800 0 1 {name=l260 lab=vdd}
T {W 2: balanced with the NMOS} 2590 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1910 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1880 0 1 {name=l261 lab=half_b}
C {lab_pin.sym} 2480 1910 0 0 {name=l262 lab=cn_g}
C {lab_pin.sym} 2520 1940 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2520 1910 0 1 {name=l264 lab=vss}
T {W 1: taps the cn gate signal} 2590 1898 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2060 0 0 {name=M67 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2480 2060 0 0 {name=l266 lab=half_b}
C {lab_pin.sym} 2520 2090 0 1 {name=l267 lab=half}
C {lab_pin.sym} 2520 2060 0 1 {name=l268 lab=vdd}
T {W 4: balanced with the NMOS} 2590 2048 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2170 0 0 {name=M68 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2140 0 1 {name=l269 lab=half}
C {lab_pin.sym} 2480 2170 0 0 {name=l270 lab=half_b}
C {lab_pin.sym} 2520 2200 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2520 2170 0 1 {name=l272 lab=vss}
T {W 2: drives the half-unit plate driver} 2590 2158 0 0 0.2 0.2 {}
T {Trim phases and demodulator drives} 3240 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=M69 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3280 -200 0 0 {name=l274 lab=x1b}
C {lab_pin.sym} 3320 -170 0 1 {name=l275 lab=phi_a}
C {lab_pin.sym} 3320 -200 0 1 {name=l276 lab=vdd}
T {W 2: balanced with the NMOS} 3390 -212 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -90 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -120 0 1 {name=l277 lab=phi_a}
C {lab_pin.sym} 3280 -90 0 0 {name=l278 lab=x1b}
C {lab_pin.sym} 3320 -60 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3320 -90 0 1 {name=l280 lab=vss}
T {W 1: light tap on the phase} 3390 -102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 60 0 0 {name=M71 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 3280 60 0 0 {name=l282 lab=phi_a}
C {lab_pin.sym} 3320 90 0 1 {name=l283 lab=phi_b}
C {lab_pin.sym} 3320 60 0 1 {name=l284 lab=vdd}
T {W 2: balanced with the NMOS} 3390 48 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 170 0 0 {name=M72 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 140 0 1 {name=l285 lab=phi_b}
C {lab_pin.sym} 3280 170 0 0 {name=l286 lab=phi_a}
C {lab_pin.sym} 3320 200 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 3320 170 0 1 {name=l288 lab=vss}
T {W 1: matches the sensor path delay} 3390 158 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 320 0 0 {name=M73 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 290 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 3280 320 0 0 {name=l290 lab=phi_b}
C {lab_pin.sym} 3320 350 0 1 {name=l291 lab=phi}
C {lab_pin.sym} 3320 320 0 1 {name=l292 lab=vdd}
T {W 4: balanced with the NMOS} 3390 308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 430 0 0 {name=M74 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 400 0 1 {name=l293 lab=phi}
C {lab_pin.sym} 3280 430 0 0 {name=l294 lab=phi_b}
C {lab_pin.sym} 3320 460 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3320 430 0 1 {name=l296 lab=vss}
T {W 2: drives the trim plate drivers} 3390 418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 580 0 0 {name=M75 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 550 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3280 580 0 0 {name=l298 lab=x2b}
C {lab_pin.sym} 3320 610 0 1 {name=l299 lab=phib_a}
C {lab_pin.sym} 3320 580 0 1 {name=l300 lab=vdd}
T {W 2: balanced with the NMOS} 3390 568 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 690 0 0 {name=M76 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 660 0 1 {name=l301 lab=phib_a}
C {lab_pin.sym} 3280 690 0 0 {name=l302 lab=x2b}
C {lab_pin.sym} 3320 720 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3320 690 0 1 {name=l304 lab=vss}
T {W 1: light tap on the phase} 3390 678 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 840 0 0 {name=M77 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 810 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 3280 840 0 0 {name=l306 lab=phib_a}
C {lab_pin.sym} 3320 870 0 1 {name=l307 lab=phib_b}
C {lab_pin.sym} 3320 840 0 1 {name=l308 lab=vdd}
T {W 2: balanced with the NMOS} 3390 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 950 0 0 {name=M78 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 920 0 1 {name=l309 lab=phib_b}
C {lab_pin.sym} 3280 950 0 0 {name=l310 lab=phib_a}
C {lab_pin.sym} 3320 980 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3320 950 0 1 {name=l312 lab=vss}
T {W 1: matches the sensor path delay} 3390 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1100 0 0 {name=M79 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1070 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 3280 1100 0 0 {name=l314 lab=phib_b}
C {lab_pin.sym} 3320 1130 0 1 {name=l315 lab=phib}
C {lab_pin.sym} 3320 1100 0 1 {name=l316 lab=vdd}
T {W 4: balanced with the NMOS} 3390 1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1210 0 0 {name=M80 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1180 0 1 {name=l317 lab=phib}
C {lab_pin.sym} 3280 1210 0 0 {name=l318 lab=phib_b}
C {lab_pin.sym} 3320 1240 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3320 1210 0 1 {name=l320 lab=vss}
T {W 2: drives the trim plate drivers} 3390 1198 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1360 0 0 {name=M81 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1330 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3280 1360 0 0 {name=l322 lab=x1b}
C {lab_pin.sym} 3320 1390 0 1 {name=l323 lab=dm_a}
C {lab_pin.sym} 3320 1360 0 1 {name=l324 lab=vdd}
T {W 2: balanced with the NMOS} 3390 1348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1470 0 0 {name=M82 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1440 0 1 {name=l325 lab=dm_a}
C {lab_pin.sym} 3280 1470 0 0 {name=l326 lab=x1b}
C {lab_pin.sym} 3320 1500 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3320 1470 0 1 {name=l328 lab=vss}
T {W 1: light tap on the phase} 3390 1458 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1620 0 0 {name=M83 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1590 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3280 1620 0 0 {name=l330 lab=dm_a}
C {lab_pin.sym} 3320 1650 0 1 {name=l331 lab=dm_b}
C {lab_pin.sym} 3320 1620 0 1 {name=l332 lab=vdd}
T {W 4: balanced with the NMOS} 3390 1608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1730 0 0 {name=M84 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1700 0 1 {name=l333 lab=dm_b}
C {lab_pin.sym} 3280 1730 0 0 {name=l334 lab=dm_a}
C {lab_pin.sym} 3320 1760 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3320 1730 0 1 {name=l336 lab=vss}
T {W 2: drives both outputs} 3390 1718 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1880 0 0 {name=M85 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1850 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 3280 1880 0 0 {name=l338 lab=dm_b}
C {lab_pin.sym} 3320 1910 0 1 {name=l339 lab=dm}
C {lab_pin.sym} 3320 1880 0 1 {name=l340 lab=vdd}
T {W 8: balanced with the NMOS} 3390 1868 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1990 0 0 {name=M86 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1960 0 1 {name=l341 lab=dm}
C {lab_pin.sym} 3280 1990 0 0 {name=l342 lab=dm_b}
C {lab_pin.sym} 3320 2020 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3320 1990 0 1 {name=l344 lab=vss}
T {W 4: 1 ns edge into four gates} 3390 1978 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2140 0 0 {name=M87 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 2110 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 3280 2140 0 0 {name=l346 lab=dm_a}
C {lab_pin.sym} 3320 2170 0 1 {name=l347 lab=dmb}
C {lab_pin.sym} 3320 2140 0 1 {name=l348 lab=vdd}
T {W 8: balanced with the NMOS} 3390 2128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2250 0 0 {name=M88 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 2220 0 1 {name=l349 lab=dmb}
C {lab_pin.sym} 3280 2250 0 0 {name=l350 lab=dm_a}
C {lab_pin.sym} 3320 2280 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 3320 2250 0 1 {name=l352 lab=vss}
T {W 4: 1 ns edge into four gates} 3390 2238 0 0 0.2 0.2 {}
T {Estimated wire loads} 4040 -300 0 0 0.3 0.3 {}
T {Wire-load estimates at 0.1 fF/um of route} 4040 -260 0 0 0.25 0.25 {}
C {capa.sym} 4100 -200 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 4100 -230 0 0 {name=l353 lab=exp}
C {lab_pin.sym} 4100 -170 0 0 {name=l354 lab=vss}
T {wire-load estimate, 300 um to the sensor pad} 4140 -212 0 0 0.2 0.2 {}
C {capa.sym} 4100 -80 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 4100 -110 0 0 {name=l355 lab=exn}
C {lab_pin.sym} 4100 -50 0 0 {name=l356 lab=vss}
T {wire-load estimate, 300 um to the sensor pad} 4140 -92 0 0 0.2 0.2 {}
C {capa.sym} 4100 40 0 0 {name=C3 m=1 value=15f}
C {lab_pin.sym} 4100 10 0 0 {name=l357 lab=cp}
C {lab_pin.sym} 4100 70 0 0 {name=l358 lab=vss}
T {wire-load estimate, 150 um to the cal pair} 4140 28 0 0 0.2 0.2 {}
C {capa.sym} 4100 160 0 0 {name=C4 m=1 value=15f}
C {lab_pin.sym} 4100 130 0 0 {name=l359 lab=cn}
C {lab_pin.sym} 4100 190 0 0 {name=l360 lab=vss}
T {wire-load estimate, 150 um to the cal pair} 4140 148 0 0 0.2 0.2 {}
C {capa.sym} 4100 280 0 0 {name=C5 m=1 value=20f}
C {lab_pin.sym} 4100 250 0 0 {name=l361 lab=phi}
C {lab_pin.sym} 4100 310 0 0 {name=l362 lab=vss}
T {wire-load estimate, 200 um to the trim drivers} 4140 268 0 0 0.2 0.2 {}
C {capa.sym} 4100 400 0 0 {name=C6 m=1 value=20f}
C {lab_pin.sym} 4100 370 0 0 {name=l363 lab=phib}
C {lab_pin.sym} 4100 430 0 0 {name=l364 lab=vss}
T {wire-load estimate, 200 um to the trim drivers} 4140 388 0 0 0.2 0.2 {}
C {capa.sym} 4100 520 0 0 {name=C7 m=1 value=20f}
C {lab_pin.sym} 4100 490 0 0 {name=l365 lab=half}
C {lab_pin.sym} 4100 550 0 0 {name=l366 lab=vss}
T {wire-load estimate, 200 um to the trim drivers} 4140 508 0 0 0.2 0.2 {}
C {capa.sym} 4100 640 0 0 {name=C8 m=1 value=15f}
C {lab_pin.sym} 4100 610 0 0 {name=l367 lab=dm}
C {lab_pin.sym} 4100 670 0 0 {name=l368 lab=vss}
T {wire-load estimate, 150 um to the demodulator} 4140 628 0 0 0.2 0.2 {}
C {capa.sym} 4100 760 0 0 {name=C9 m=1 value=15f}
C {lab_pin.sym} 4100 730 0 0 {name=l369 lab=dmb}
C {lab_pin.sym} 4100 790 0 0 {name=l370 lab=vss}
T {wire-load estimate, 150 um to the demodulator} 4140 748 0 0 0.2 0.2 {}
C {capa.sym} 4100 880 0 0 {name=C10 m=1 value=10f}
C {lab_pin.sym} 4100 850 0 0 {name=l371 lab=clk_int}
C {lab_pin.sym} 4100 910 0 0 {name=l372 lab=vss}
T {wire-load estimate, 100 um to the logic} 4140 868 0 0 0.2 0.2 {}
C {capa.sym} 4100 1000 0 0 {name=C11 m=1 value=3f}
C {lab_pin.sym} 4100 970 0 0 {name=l373 lab=x1}
C {lab_pin.sym} 4100 1030 0 0 {name=l374 lab=vss}
T {wire-load estimate, 30 um feedback route} 4140 988 0 0 0.2 0.2 {}
C {capa.sym} 4100 1120 0 0 {name=C12 m=1 value=3f}
C {lab_pin.sym} 4100 1090 0 0 {name=l375 lab=x2}
C {lab_pin.sym} 4100 1150 0 0 {name=l376 lab=vss}
T {wire-load estimate, 30 um feedback route} 4140 1108 0 0 0.2 0.2 {}
C {capa.sym} 4100 1240 0 0 {name=C13 m=1 value=5f}
C {lab_pin.sym} 4100 1210 0 0 {name=l377 lab=x1b}
C {lab_pin.sym} 4100 1270 0 0 {name=l378 lab=vss}
T {wire-load estimate, 50 um to the taps} 4140 1228 0 0 0.2 0.2 {}
C {capa.sym} 4100 1360 0 0 {name=C14 m=1 value=5f}
C {lab_pin.sym} 4100 1330 0 0 {name=l379 lab=x2b}
C {lab_pin.sym} 4100 1390 0 0 {name=l380 lab=vss}
T {wire-load estimate, 50 um to the taps} 4140 1348 0 0 0.2 0.2 {}
