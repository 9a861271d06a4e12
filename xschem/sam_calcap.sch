v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sam_calcap.sch   calibration pair, two 10 pF MIM, common centroid} 20 -1000 0 0 0.4 0.4 {}
C {iopin.sym} 40 -900 0 0 {name=p7 lab=sens}
C {iopin.sym} 40 -870 0 0 {name=p8 lab=cp}
C {iopin.sym} 40 -840 0 0 {name=p9 lab=cn}
T {units interleaved ABBA ABBA along the row, A on cp and B on cn} 20 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -700 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -730 0 1 {name=l1 lab=sens}
C {lab_pin.sym} 200 -670 0 1 {name=l2 lab=cp}
T {1.25 pF unit, 25 x 25 um} 160 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -700 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -730 0 1 {name=l3 lab=sens}
C {lab_pin.sym} 460 -670 0 1 {name=l4 lab=cn}
T {1.25 pF unit, 25 x 25 um} 420 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -700 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l5 lab=sens}
C {lab_pin.sym} 720 -670 0 1 {name=l6 lab=cn}
T {1.25 pF unit, 25 x 25 um} 680 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -700 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -730 0 1 {name=l7 lab=sens}
C {lab_pin.sym} 980 -670 0 1 {name=l8 lab=cp}
T {1.25 pF unit, 25 x 25 um} 940 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -700 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -730 0 1 {name=l9 lab=sens}
C {lab_pin.sym} 1240 -670 0 1 {name=l10 lab=cp}
T {1.25 pF unit, 25 x 25 um} 1200 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -700 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 1 {name=l11 lab=sens}
C {lab_pin.sym} 1500 -670 0 1 {name=l12 lab=cn}
T {1.25 pF unit, 25 x 25 um} 1460 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 1 {name=l13 lab=sens}
C {lab_pin.sym} 200 -470 0 1 {name=l14 lab=cn}
T {1.25 pF unit, 25 x 25 um} 160 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -500 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -530 0 1 {name=l15 lab=sens}
C {lab_pin.sym} 460 -470 0 1 {name=l16 lab=cp}
T {1.25 pF unit, 25 x 25 um} 420 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=C9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l17 lab=sens}
C {lab_pin.sym} 720 -470 0 1 {name=l18 lab=cp}
T {1.25 pF unit, 25 x 25 um} 680 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -500 0 0 {name=C10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -530 0 1 {name=l19 lab=sens}
C {lab_pin.sym} 980 -470 0 1 {name=l20 lab=cn}
T {1.25 pF unit, 25 x 25 um} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -500 0 0 {name=C11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -530 0 1 {name=l21 lab=sens}
C {lab_pin.sym} 1240 -470 0 1 {name=l22 lab=cn}
T {1.25 pF unit, 25 x 25 um} 1200 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -500 0 0 {name=C12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l23 lab=sens}
C {lab_pin.sym} 1500 -470 0 1 {name=l24 lab=cp}
T {1.25 pF unit, 25 x 25 um} 1460 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l25 lab=sens}
C {lab_pin.sym} 200 -270 0 1 {name=l26 lab=cp}
T {1.25 pF unit, 25 x 25 um} 160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -300 0 0 {name=C14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -330 0 1 {name=l27 lab=sens}
C {lab_pin.sym} 460 -270 0 1 {name=l28 lab=cn}
T {1.25 pF unit, 25 x 25 um} 420 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l29 lab=sens}
C {lab_pin.sym} 720 -270 0 1 {name=l30 lab=cn}
T {1.25 pF unit, 25 x 25 um} 680 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -300 0 0 {name=C16 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l31 lab=sens}
C {lab_pin.sym} 980 -270 0 1 {name=l32 lab=cp}
T {1.25 pF unit, 25 x 25 um} 940 -255 0 0 0.2 0.2 {}
T {no ground port, so the routing load of sens, cp and cn is estimated in the blocks that drive them} 20 -930 0 0 0.2 0.2 {}
