v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_div (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VOUT}
C {iopin.sym} -200 30 0 1 {name=p2 lab=FB}
C {iopin.sym} -200 60 0 1 {name=p3 lab=VSS}
C {iopin.sym} -200 90 0 1 {name=p4 lab=NBIAS}
T {divider} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 0 0 0 {name=R1 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l_R1_P lab=VOUT}
C {lab_pin.sym} 60 30 0 1 {name=l_R1_M lab=N6}
C {lab_pin.sym} 40 0 0 1 {name=l_R1_B lab=VSS}
T {seven equal units of 143 kohm} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 220 0 0 {name=R2 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 190 0 1 {name=l_R2_P lab=N6}
C {lab_pin.sym} 60 250 0 1 {name=l_R2_M lab=N5}
C {lab_pin.sym} 40 220 0 1 {name=l_R2_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 440 0 0 {name=R3 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 410 0 1 {name=l_R3_P lab=N5}
C {lab_pin.sym} 60 470 0 1 {name=l_R3_M lab=N4}
C {lab_pin.sym} 40 440 0 1 {name=l_R3_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 660 0 0 {name=R4 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 630 0 1 {name=l_R4_P lab=N4}
C {lab_pin.sym} 60 690 0 1 {name=l_R4_M lab=FB}
C {lab_pin.sym} 40 660 0 1 {name=l_R4_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 880 0 0 {name=R5 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 850 0 1 {name=l_R5_P lab=FB}
C {lab_pin.sym} 60 910 0 1 {name=l_R5_M lab=N2}
C {lab_pin.sym} 40 880 0 1 {name=l_R5_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1100 0 0 {name=R6 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 1070 0 1 {name=l_R6_P lab=N2}
C {lab_pin.sym} 60 1130 0 1 {name=l_R6_M lab=N1}
C {lab_pin.sym} 40 1100 0 1 {name=l_R6_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1320 0 0 {name=R7 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 1290 0 1 {name=l_R7_P lab=N1}
C {lab_pin.sym} 60 1350 0 1 {name=l_R7_M lab=VSS}
C {lab_pin.sym} 40 1320 0 1 {name=l_R7_B lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1540 0 0 {name=C1 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 60 1510 0 1 {name=l_C1_c0 lab=VOUT}
C {lab_pin.sym} 60 1570 0 1 {name=l_C1_c1 lab=FB}
T {C_ff, 0.15 pF: cancels the FB pole} 40 1585 0 0 0.2 0.2 {}
T {bleed} 500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M1 W=1 L=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l_M1_D lab=VOUT}
C {lab_pin.sym} 540 0 0 1 {name=l_M1_G lab=NBIAS}
C {lab_pin.sym} 580 30 0 0 {name=l_M1_S lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l_M1_B lab=VSS}
T {15 uA minimum load} 540 45 0 0 0.2 0.2 {}
