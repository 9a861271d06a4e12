v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_vcm.sch   mid-supply references with a fast-settle bypass} 20 -820 0 0 0.4 0.4 {}
T {vcm_ca is vcm filtered through Rf and the MOS capacitor} 20 -780 0 0 0.25 0.25 {}
T {settle high closes the transmission gate across Rf} 20 -755 0 0 0.25 0.25 {}
C {iopin.sym} 80 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -540 0 0 {name=p3 lab=settle}
C {opin.sym} 80 -510 0 0 {name=p4 lab=vcm}
C {opin.sym} 80 -480 0 0 {name=p5 lab=vcm_ca}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -560 0 0 {name=R1 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -590 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 360 -530 0 0 {name=l2 lab=vcm}
C {lab_pin.sym} 340 -560 0 0 {name=l3 lab=vss}
T {divider top, Thevenin 22 kOhm: comparator kickback on vcm recovers within the reset half-cycle} 300 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -560 0 0 {name=R2 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -590 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} 620 -530 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 600 -560 0 0 {name=l6 lab=vss}
T {divider bottom, equal to R1} 560 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -560 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -590 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 880 -530 0 0 {name=l8 lab=vss}
T {decoupling 9.8 pF, one of two} 820 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -380 0 0 {name=C4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -410 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 880 -350 0 0 {name=l91 lab=vss}
T {decoupling 9.8 pF, one of two} 820 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -560 0 0 {name=R3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -590 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 1140 -530 0 0 {name=l10 lab=filter1}
C {lab_pin.sym} 1120 -560 0 0 {name=l11 lab=vss}
T {Rf, one of four 1 MOhm segments} 1080 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -560 0 0 {name=R4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -590 0 0 {name=l12 lab=filter1}
C {lab_pin.sym} 1400 -530 0 0 {name=l13 lab=filter2}
C {lab_pin.sym} 1380 -560 0 0 {name=l14 lab=vss}
T {Rf, one of four 1 MOhm segments} 1340 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 -560 0 0 {name=R5 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -590 0 0 {name=l15 lab=filter2}
C {lab_pin.sym} 1660 -530 0 0 {name=l16 lab=filter3}
C {lab_pin.sym} 1640 -560 0 0 {name=l17 lab=vss}
T {Rf, one of four 1 MOhm segments} 1600 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -320 0 0 {name=R6 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -350 0 0 {name=l18 lab=filter3}
C {lab_pin.sym} 360 -290 0 0 {name=l19 lab=vcm_ca}
C {lab_pin.sym} 340 -320 0 0 {name=l20 lab=vss}
T {Rf, one of four 1 MOhm segments} 300 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -320 0 0 {name=M1 L=20 W=128 nf=8 mult=1 ad=18.56 as=23.2 pd=130.32 ps=162.9 nrd=0.00227 nrs=0.00227 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -350 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 600 -320 0 0 {name=l22 lab=vcm_ca}
C {lab_pin.sym} 640 -290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 -320 0 1 {name=l24 lab=vss}
T {MOS capacitor, about 20 pF: holds the CA input pair's gate coupling of the supply ripple, LVT stays inverted at 0.81 V} 560 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -320 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -350 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 860 -320 0 0 {name=l26 lab=settle_on}
C {lab_pin.sym} 900 -290 0 1 {name=l27 lab=vcm_ca}
C {lab_pin.sym} 900 -320 0 1 {name=l28 lab=vss}
T {bypass, LVT for low Ron at 0.81 V} 820 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -320 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -290 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 1120 -320 0 0 {name=l30 lab=settle_off}
C {lab_pin.sym} 1160 -350 0 1 {name=l31 lab=vcm_ca}
C {lab_pin.sym} 1160 -320 0 1 {name=l32 lab=vdd}
T {bypass, LVT for low Ron at 0.81 V} 1080 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=l33 lab=settle_off}
C {lab_pin.sym} 1380 -320 0 0 {name=l34 lab=settle}
C {lab_pin.sym} 1420 -350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -320 0 1 {name=l36 lab=vdd}
T {input inverter} 1340 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -320 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -350 0 1 {name=l37 lab=settle_off}
C {lab_pin.sym} 1640 -320 0 0 {name=l38 lab=settle}
C {lab_pin.sym} 1680 -290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1680 -320 0 1 {name=l40 lab=vss}
T {input inverter} 1600 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l41 lab=settle_on}
C {lab_pin.sym} 340 -80 0 0 {name=l42 lab=settle_off}
C {lab_pin.sym} 380 -110 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 380 -80 0 1 {name=l44 lab=vdd}
T {second inverter} 300 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -110 0 1 {name=l45 lab=settle_on}
C {lab_pin.sym} 600 -80 0 0 {name=l46 lab=settle_off}
C {lab_pin.sym} 640 -50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 -80 0 1 {name=l48 lab=vss}
T {second inverter} 560 -30 0 0 0.18 0.18 {}
C {capa.sym} 880 -80 0 0 {name=C2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 -110 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 880 -50 0 0 {name=l50 lab=vss}
T {wire-load estimate, vcm to demodulator, integrator and comparator, 500 um} 820 -30 0 0 0.18 0.18 {}
C {capa.sym} 1140 -80 0 0 {name=C3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1140 -110 0 0 {name=l51 lab=vcm_ca}
C {lab_pin.sym} 1140 -50 0 0 {name=l52 lab=vss}
T {wire-load estimate, vcm_ca to the charge amplifier, 300 um} 1080 -30 0 0 0.18 0.18 {}
