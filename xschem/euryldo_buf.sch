v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_buf (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 30 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 1 {name=p3 lab=IN}
C {iopin.sym} -200 90 0 1 {name=p4 lab=GATE}
C {iopin.sym} -200 120 0 1 {name=p5 lab=SENSE}
C {iopin.sym} -200 150 0 1 {name=p6 lab=NBIAS}
C {iopin.sym} -200 180 0 1 {name=p7 lab=PBIAS}
T {pull-up} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=M1 W=2 L=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l_M1_D lab=GATE}
C {lab_pin.sym} 40 0 0 1 {name=l_M1_G lab=PBIAS}
C {lab_pin.sym} 80 -30 0 0 {name=l_M1_S lab=VIN}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_B lab=VIN}
T {3 uA} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 220 0 0 {name=R1 L=5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 190 0 1 {name=l_R1_P lab=SENSE}
C {lab_pin.sym} 60 250 0 1 {name=l_R1_M lab=GATE}
C {lab_pin.sym} 40 220 0 1 {name=l_R1_B lab=VSS}
T {SENSEB joins the pull-up through 5 kohm} 40 265 0 0 0.2 0.2 {}
T {follower} 500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M2 W=400 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l_M2_D lab=X}
C {lab_pin.sym} 540 0 0 1 {name=l_M2_G lab=IN}
C {lab_pin.sym} 580 -30 0 0 {name=l_M2_S lab=GATE}
C {lab_pin.sym} 580 0 0 0 {name=l_M2_B lab=GATE}
T {lvt in its own well at GATE: no body effect, so IN can sit 0.5 V below GATE at ss_cold. L = 0.5 keeps its leakage under the X sink at ff_hot} 540 45 0 0 0.2 0.2 {}
T {shunt} 1000 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 0 0 0 {name=M3 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l_M3_D lab=X}
C {lab_pin.sym} 1040 0 0 1 {name=l_M3_G lab=X}
C {lab_pin.sym} 1080 30 0 0 {name=l_M3_S lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l_M3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 220 0 0 {name=M4 W=20 L=0.5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l_M4_D lab=GATE}
C {lab_pin.sym} 1040 220 0 1 {name=l_M4_G lab=X}
C {lab_pin.sym} 1080 250 0 0 {name=l_M4_S lab=VSS}
C {lab_pin.sym} 1080 220 0 0 {name=l_M4_B lab=VSS}
T {k = 4: GATE sees gm(M2) times 5} 1040 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 440 0 0 {name=M5 W=1 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 410 0 0 {name=l_M5_D lab=X}
C {lab_pin.sym} 1040 440 0 1 {name=l_M5_G lab=NBIAS}
C {lab_pin.sym} 1080 470 0 0 {name=l_M5_S lab=VSS}
C {lab_pin.sym} 1080 440 0 0 {name=l_M5_B lab=VSS}
T {1 uA sink at X: the follower's leakage cannot turn the shunt on} 1040 485 0 0 0.2 0.2 {}
T {parasitics} 1500 -80 0 0 0.4 0.4 {}
C {parax_cap.sym} 1560 0 0 0 {name=C1 gnd=VSS value=300f m=1}
C {lab_pin.sym} 1560 -10 0 1 {name=l_C1_p lab=GATE}
T {estimated: follower well and wire to the array} 1540 45 0 0 0.2 0.2 {}
