v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_bias (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 30 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 1 {name=p3 lab=NBIAS}
C {iopin.sym} -200 90 0 1 {name=p4 lab=PBIAS}
T {beta multiplier} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l_M1_D lab=NBIAS}
C {lab_pin.sym} 40 0 0 1 {name=l_M1_G lab=PBIAS}
C {lab_pin.sym} 80 -30 0 0 {name=l_M1_S lab=VIN}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=M2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 190 0 0 {name=l_M2_D lab=NBIAS}
C {lab_pin.sym} 40 220 0 1 {name=l_M2_G lab=NBIAS}
C {lab_pin.sym} 80 250 0 0 {name=l_M2_S lab=VSS}
C {lab_pin.sym} 80 220 0 0 {name=l_M2_B lab=VSS}
T {diode; every NBIAS copy is W=1 L=2} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=M3 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 470 0 0 {name=l_M3_D lab=PBIAS}
C {lab_pin.sym} 40 440 0 1 {name=l_M3_G lab=PBIAS}
C {lab_pin.sym} 80 410 0 0 {name=l_M3_S lab=VIN}
C {lab_pin.sym} 80 440 0 0 {name=l_M3_B lab=VIN}
T {diode; every PBIAS copy is W=2 L=4} 40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 660 0 0 {name=M4 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 630 0 0 {name=l_M4_D lab=PBIAS}
C {lab_pin.sym} 40 660 0 1 {name=l_M4_G lab=NBIAS}
C {lab_pin.sym} 80 690 0 0 {name=l_M4_S lab=RS}
C {lab_pin.sym} 80 660 0 0 {name=l_M4_B lab=VSS}
T {K = 8, so I = n Vt ln(8) / R} 40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 880 0 0 {name=R1 L=190 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 850 0 1 {name=l_R1_P lab=RS}
C {lab_pin.sym} 60 910 0 1 {name=l_R1_M lab=VSS}
C {lab_pin.sym} 40 880 0 1 {name=l_R1_B lab=VSS}
T {190 um: 0.5 uA a branch at tt} 40 925 0 0 0.2 0.2 {}
T {start-up} 500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l_M5_D lab=SU}
C {lab_pin.sym} 540 0 0 1 {name=l_M5_G lab=VSS}
C {lab_pin.sym} 580 -30 0 0 {name=l_M5_S lab=P1}
C {lab_pin.sym} 580 0 0 0 {name=l_M5_B lab=VIN}
T {four long devices in series: tens of nA at ff} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l_M6_D lab=P1}
C {lab_pin.sym} 540 220 0 1 {name=l_M6_G lab=VSS}
C {lab_pin.sym} 580 190 0 0 {name=l_M6_S lab=P2}
C {lab_pin.sym} 580 220 0 0 {name=l_M6_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l_M7_D lab=P2}
C {lab_pin.sym} 540 440 0 1 {name=l_M7_G lab=VSS}
C {lab_pin.sym} 580 410 0 0 {name=l_M7_S lab=P3}
C {lab_pin.sym} 580 440 0 0 {name=l_M7_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l_M8_D lab=P3}
C {lab_pin.sym} 540 660 0 1 {name=l_M8_G lab=VSS}
C {lab_pin.sym} 580 630 0 0 {name=l_M8_S lab=VIN}
C {lab_pin.sym} 580 660 0 0 {name=l_M8_B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 560 880 0 0 {name=M9 W=1 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 850 0 0 {name=l_M9_D lab=SU}
C {lab_pin.sym} 540 880 0 1 {name=l_M9_G lab=NBIAS}
C {lab_pin.sym} 580 910 0 0 {name=l_M9_S lab=VSS}
C {lab_pin.sym} 580 880 0 0 {name=l_M9_B lab=VSS}
T {sinks up to 2 uA once running, so SU sits low} 540 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1070 0 0 {name=l_M10_D lab=PBIAS}
C {lab_pin.sym} 540 1100 0 1 {name=l_M10_G lab=SU}
C {lab_pin.sym} 580 1130 0 0 {name=l_M10_S lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l_M10_B lab=VSS}
T {pulls PBIAS down while NBIAS is dead} 540 1145 0 0 0.2 0.2 {}
