v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_ea (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 30 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 1 {name=p3 lab=REF}
C {iopin.sym} -200 90 0 1 {name=p4 lab=FB}
C {iopin.sym} -200 120 0 1 {name=p5 lab=OUT}
C {iopin.sym} -200 150 0 1 {name=p6 lab=CC}
C {iopin.sym} -200 180 0 1 {name=p7 lab=TAIL}
C {iopin.sym} -200 210 0 1 {name=p8 lab=NBIAS}
C {iopin.sym} -200 240 0 1 {name=p9 lab=PBIAS}
T {tail} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l_M1_D lab=TAIL}
C {lab_pin.sym} 40 0 0 1 {name=l_M1_G lab=PBIAS}
C {lab_pin.sym} 80 -30 0 0 {name=l_M1_S lab=VIN}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 60 220 0 0 {name=M2 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l_M2_D lab=TAIL}
C {lab_pin.sym} 40 220 0 1 {name=l_M2_G lab=PBIAS}
C {lab_pin.sym} 80 190 0 0 {name=l_M2_S lab=VIN}
C {lab_pin.sym} 80 220 0 0 {name=l_M2_B lab=VIN}
T {two units, 1 uA; SENSEA adds 1/1000 of the load} 40 265 0 0 0.2 0.2 {}
T {input pair} 500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M3 W=50 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l_M3_D lab=A}
C {lab_pin.sym} 540 0 0 1 {name=l_M3_G lab=REF}
C {lab_pin.sym} 580 -30 0 0 {name=l_M3_S lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l_M3_B lab=TAIL}
T {lvt in its own well at TAIL: the pair has 0.5 V above VREF at ss_cold} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 220 0 0 {name=M4 W=50 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l_M4_D lab=B}
C {lab_pin.sym} 540 220 0 1 {name=l_M4_G lab=FB}
C {lab_pin.sym} 580 190 0 0 {name=l_M4_S lab=TAIL}
C {lab_pin.sym} 580 220 0 0 {name=l_M4_B lab=TAIL}
T {W/L = 100, weak inversion up to 21 uA} 540 265 0 0 0.2 0.2 {}
T {mirror loads} 1000 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M5 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l_M5_D lab=A}
C {lab_pin.sym} 1040 0 0 1 {name=l_M5_G lab=A}
C {lab_pin.sym} 1080 30 0 0 {name=l_M5_S lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l_M5_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 220 0 0 {name=M6 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l_M6_D lab=B}
C {lab_pin.sym} 1040 220 0 1 {name=l_M6_G lab=B}
C {lab_pin.sym} 1080 250 0 0 {name=l_M6_S lab=VSS}
C {lab_pin.sym} 1080 220 0 0 {name=l_M6_B lab=VSS}
T {W/L = 8 keeps OUT's pull-down saturated down to 0.1 V at 21 uA} 1040 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 440 0 0 {name=M7 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 410 0 0 {name=l_M7_D lab=C}
C {lab_pin.sym} 1040 440 0 1 {name=l_M7_G lab=A}
C {lab_pin.sym} 1080 470 0 0 {name=l_M7_S lab=VSS}
C {lab_pin.sym} 1080 440 0 0 {name=l_M7_B lab=VSS}
T {push-pull output} 1500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M8 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l_M8_D lab=OUT}
C {lab_pin.sym} 1540 0 0 1 {name=l_M8_G lab=B}
C {lab_pin.sym} 1580 30 0 0 {name=l_M8_S lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l_M8_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=M9 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l_M9_D lab=OUT}
C {lab_pin.sym} 1540 220 0 1 {name=l_M9_G lab=B}
C {lab_pin.sym} 1580 250 0 0 {name=l_M9_S lab=VSS}
C {lab_pin.sym} 1580 220 0 0 {name=l_M9_B lab=VSS}
T {pull-down, ratio 2} 1540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=M10 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 0 {name=l_M10_D lab=C}
C {lab_pin.sym} 1540 440 0 1 {name=l_M10_G lab=C}
C {lab_pin.sym} 1580 410 0 0 {name=l_M10_S lab=VIN}
C {lab_pin.sym} 1580 440 0 0 {name=l_M10_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M11 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l_M11_D lab=OUT}
C {lab_pin.sym} 1540 660 0 1 {name=l_M11_G lab=C}
C {lab_pin.sym} 1580 630 0 0 {name=l_M11_S lab=VIN}
C {lab_pin.sym} 1580 660 0 0 {name=l_M11_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1560 880 0 0 {name=M12 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 910 0 0 {name=l_M12_D lab=OUT}
C {lab_pin.sym} 1540 880 0 1 {name=l_M12_G lab=C}
C {lab_pin.sym} 1580 850 0 0 {name=l_M12_S lab=VIN}
C {lab_pin.sym} 1580 880 0 0 {name=l_M12_B lab=VIN}
T {pull-up, ratio 2; W/L = 10 so it never clips below the tail} 1540 925 0 0 0.2 0.2 {}
T {Miller capacitor} 2000 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 0 0 0 {name=C1 W=76 L=76 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l_C1_c0 lab=OUT}
C {lab_pin.sym} 2060 30 0 1 {name=l_C1_c1 lab=CC}
T {12 pF} 2040 45 0 0 0.2 0.2 {}
C {parax_cap.sym} 2060 220 0 0 {name=C2 gnd=VSS value=50f m=1}
C {lab_pin.sym} 2060 210 0 1 {name=l_C2_p lab=OUT}
T {estimated wire: OUT to buf and fda} 2040 265 0 0 0.2 0.2 {}
