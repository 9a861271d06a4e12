v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_integ.sch   balanced lossy integrator with calibration switches} 20 -760 0 0 0.4 0.4 {}
C {iopin.sym} 40 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -640 0 0 {name=p3 lab=ina}
C {ipin.sym} 40 -620 0 0 {name=p4 lab=inb}
C {ipin.sym} 40 -600 0 0 {name=p5 lab=vcm}
C {opin.sym} 40 -580 0 0 {name=p6 lab=out}
C {opin.sym} 160 -580 0 0 {name=p11 lab=amp_out}
C {ipin.sym} 40 -560 0 0 {name=p7 lab=ib}
C {ipin.sym} 40 -540 0 0 {name=p8 lab=cal}
C {ipin.sym} 40 -520 0 0 {name=p9 lab=int_rst}
C {ipin.sym} 40 -500 0 0 {name=p10 lab=en}
T {cal high opens both Rint, int_rst high shorts both Cint} 300 -700 0 0 0.2 0.2 {}
T {input inverters} 300 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MCALINVP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l1 lab=cal_b}
C {lab_pin.sym} 280 -560 0 1 {name=l2 lab=cal}
C {lab_pin.sym} 320 -590 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -560 0 1 {name=l4 lab=vdd}
T {minimum inverter, gate loads only} 340 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MCALINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l5 lab=cal_b}
C {lab_pin.sym} 280 -460 0 1 {name=l6 lab=cal}
C {lab_pin.sym} 320 -430 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -460 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=MCALBUFP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l9 lab=cal_buf}
C {lab_pin.sym} 440 -560 0 1 {name=l10 lab=cal_b}
C {lab_pin.sym} 480 -590 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 480 -560 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 -460 0 0 {name=MCALBUFN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -490 0 1 {name=l13 lab=cal_buf}
C {lab_pin.sym} 440 -460 0 1 {name=l14 lab=cal_b}
C {lab_pin.sym} 480 -430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 -460 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -560 0 0 {name=MRSTINVP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -530 0 1 {name=l17 lab=rst_b}
C {lab_pin.sym} 600 -560 0 1 {name=l18 lab=int_rst}
C {lab_pin.sym} 640 -590 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 640 -560 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=MRSTINVN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -490 0 1 {name=l21 lab=rst_b}
C {lab_pin.sym} 600 -460 0 1 {name=l22 lab=int_rst}
C {lab_pin.sym} 640 -430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 -460 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -560 0 0 {name=MRSTBUFP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l25 lab=rst_buf}
C {lab_pin.sym} 760 -560 0 1 {name=l26 lab=rst_b}
C {lab_pin.sym} 800 -590 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 800 -560 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 -460 0 0 {name=MRSTBUFN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -490 0 1 {name=l29 lab=rst_buf}
C {lab_pin.sym} 760 -460 0 1 {name=l30 lab=rst_b}
C {lab_pin.sym} 800 -430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 -460 0 1 {name=l32 lab=vss}
T {op-amp, integrator compensation} 1100 -640 0 0 0.2 0.2 {}
C {sam_opamp.sym} 1200 -520 0 0 {name=x1 cc=45p rc=7k
pair_w=90 pair_l=10.5 pair_nf=10
load_w=120 load_l=8.75 load_nf=15
mirror_w=195 mirror_l=5.25 mirror_nf=30
sink_w=24 sink_l=9 sink_nf=3}
C {lab_pin.sym} 1280 -550 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 -530 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1120 -550 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 1120 -530 0 1 {name=l36 lab=na}
C {lab_pin.sym} 1280 -510 0 1 {name=l37 lab=amp_out}
C {lab_pin.sym} 1120 -510 0 1 {name=l38 lab=ib}
C {lab_pin.sym} 1120 -490 0 1 {name=l39 lab=en}
T {cc 45p and rc 7k put the zero below crossover, where it returns the phase of the slower mirror pole} 1100 -420 0 0 0.15 0.15 {}
T {Calibration leaves about a fifth of this offset, so the instance is sized for 0.45 mV sigma at slow_cold} 1100 -400 0 0 0.15 0.15 {}
T {Loads and mirrors keep W/L 13.7 and 37.1 at long L, so their shares fall as 1/L and n1 keeps its level} 1100 -385 0 0 0.15 0.15 {}
T {Sinks keep W/L 8/3 so M8 stays saturated at fast_hot} 1100 -370 0 0 0.15 0.15 {}
T {Pair W/L stays below 10 so the tail keeps 60 mV at 0.69 V input common mode and slow_cold} 1100 -355 0 0 0.15 0.15 {}
T {feedback side, na to out} 300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -240 0 0 {name=RINA W=0.35 L=1275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -270 0 1 {name=l40 lab=ina}
C {lab_pin.sym} 300 -210 0 1 {name=l41 lab=na}
C {lab_pin.sym} 280 -240 0 1 {name=l42 lab=vss}
T {Rin 1.27 MOhm, gain Rint/Rin 1.25} 340 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 -240 0 0 {name=RINTA W=0.35 L=1597 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -270 0 1 {name=l43 lab=rna}
C {lab_pin.sym} 560 -210 0 1 {name=l44 lab=out}
C {lab_pin.sym} 540 -240 0 1 {name=l45 lab=vss}
T {Rint 1.59 MOhm, Rint Cint 15.9 us} 600 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -240 0 0 {name=MCALAN L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -270 0 1 {name=l46 lab=rna}
C {lab_pin.sym} 800 -240 0 1 {name=l47 lab=cal_b}
C {lab_pin.sym} 840 -210 0 1 {name=l48 lab=na}
C {lab_pin.sym} 840 -240 0 1 {name=l49 lab=vss}
T {at the virtual ground, so Ron is constant} 860 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -120 0 0 {name=MCALAP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -90 0 1 {name=l50 lab=rna}
C {lab_pin.sym} 800 -120 0 1 {name=l51 lab=cal_buf}
C {lab_pin.sym} 840 -150 0 1 {name=l52 lab=na}
C {lab_pin.sym} 840 -120 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CINTA0 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l54 lab=na}
C {lab_pin.sym} 300 30 0 1 {name=l55 lab=out}
T {4 x 2.5 pF: Cint 10 pF} 340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CINTA1 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l56 lab=na}
C {lab_pin.sym} 360 30 0 1 {name=l57 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CINTA2 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l58 lab=na}
C {lab_pin.sym} 420 30 0 1 {name=l59 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CINTA3 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l60 lab=na}
C {lab_pin.sym} 480 30 0 1 {name=l61 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 20 0 0 {name=MRSTAN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -10 0 1 {name=l62 lab=out}
C {lab_pin.sym} 800 20 0 1 {name=l63 lab=rst_buf}
C {lab_pin.sym} 840 50 0 1 {name=l64 lab=na}
C {lab_pin.sym} 840 20 0 1 {name=l65 lab=vss}
T {L 0.5: low leakage across Cint at 125 C} 860 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 140 0 0 {name=MRSTAP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l66 lab=out}
C {lab_pin.sym} 800 140 0 1 {name=l67 lab=rst_b}
C {lab_pin.sym} 840 110 0 1 {name=l68 lab=na}
C {lab_pin.sym} 840 140 0 1 {name=l69 lab=vdd}
C {capa.sym} 1000 0 0 0 {name=CWA value=10f m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l70 lab=na}
C {lab_pin.sym} 1000 30 0 1 {name=l71 lab=vss}
T {wire-load estimate} 1040 -10 0 0 0.15 0.15 {}
T {reference side, nb to vcm} 1200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -240 0 0 {name=RINB W=0.35 L=1275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -270 0 1 {name=l72 lab=inb}
C {lab_pin.sym} 1200 -210 0 1 {name=l73 lab=nb}
C {lab_pin.sym} 1180 -240 0 1 {name=l74 lab=vss}
T {Rin 1.27 MOhm, gain Rint/Rin 1.25} 1240 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -240 0 0 {name=RINTB W=0.35 L=1597 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 -270 0 1 {name=l75 lab=rnb}
C {lab_pin.sym} 1460 -210 0 1 {name=l76 lab=vcm}
C {lab_pin.sym} 1440 -240 0 1 {name=l77 lab=vss}
T {Rint 1.59 MOhm, Rint Cint 15.9 us} 1500 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -240 0 0 {name=MCALBN L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -270 0 1 {name=l78 lab=rnb}
C {lab_pin.sym} 1700 -240 0 1 {name=l79 lab=cal_b}
C {lab_pin.sym} 1740 -210 0 1 {name=l80 lab=nb}
C {lab_pin.sym} 1740 -240 0 1 {name=l81 lab=vss}
T {at the virtual ground, so Ron is constant} 1760 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -120 0 0 {name=MCALBP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -90 0 1 {name=l82 lab=rnb}
C {lab_pin.sym} 1700 -120 0 1 {name=l83 lab=cal_buf}
C {lab_pin.sym} 1740 -150 0 1 {name=l84 lab=nb}
C {lab_pin.sym} 1740 -120 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CINTB0 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l86 lab=nb}
C {lab_pin.sym} 1200 30 0 1 {name=l87 lab=vcm}
T {4 x 2.5 pF: Cint 10 pF} 1240 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CINTB1 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l88 lab=nb}
C {lab_pin.sym} 1260 30 0 1 {name=l89 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=CINTB2 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l90 lab=nb}
C {lab_pin.sym} 1320 30 0 1 {name=l91 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=CINTB3 model=cap_mim_m3_1 W=35.36 L=35.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l92 lab=nb}
C {lab_pin.sym} 1380 30 0 1 {name=l93 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 20 0 0 {name=MRSTBN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -10 0 1 {name=l94 lab=vcm}
C {lab_pin.sym} 1700 20 0 1 {name=l95 lab=rst_buf}
C {lab_pin.sym} 1740 50 0 1 {name=l96 lab=nb}
C {lab_pin.sym} 1740 20 0 1 {name=l97 lab=vss}
T {L 0.5: low leakage across Cint at 125 C} 1760 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 140 0 0 {name=MRSTBP L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 170 0 1 {name=l98 lab=vcm}
C {lab_pin.sym} 1700 140 0 1 {name=l99 lab=rst_b}
C {lab_pin.sym} 1740 110 0 1 {name=l100 lab=nb}
C {lab_pin.sym} 1740 140 0 1 {name=l101 lab=vdd}
C {capa.sym} 1900 0 0 0 {name=CWB value=10f m=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l102 lab=nb}
C {lab_pin.sym} 1900 30 0 1 {name=l103 lab=vss}
T {wire-load estimate} 1940 -10 0 0 0.15 0.15 {}
C {capa.sym} 2100 -520 0 0 {name=CWO value=30f m=1}
C {lab_pin.sym} 2100 -550 0 1 {name=l104 lab=out}
C {lab_pin.sym} 2100 -490 0 1 {name=l105 lab=vss}
T {wire-load estimate} 2140 -530 0 0 0.15 0.15 {}
