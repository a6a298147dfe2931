v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_fda (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 30 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 1 {name=p3 lab=VOUT}
C {iopin.sym} -200 90 0 1 {name=p4 lab=OUT}
C {iopin.sym} -200 120 0 1 {name=p5 lab=NBIAS}
C {iopin.sym} -200 150 0 1 {name=p6 lab=PBIAS}
T {common-gate bias} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l_M1_D lab=VCG}
C {lab_pin.sym} 40 0 0 1 {name=l_M1_G lab=PBIAS}
C {lab_pin.sym} 80 -30 0 0 {name=l_M1_S lab=VIN}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=M2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 190 0 0 {name=l_M2_D lab=VCG}
C {lab_pin.sym} 40 220 0 1 {name=l_M2_G lab=VCG}
C {lab_pin.sym} 80 250 0 0 {name=l_M2_S lab=R}
C {lab_pin.sym} 80 220 0 0 {name=l_M2_B lab=VSS}
T {replica of M3} 40 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 440 0 0 {name=R1 L=400 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 60 410 0 1 {name=l_R1_P lab=R}
C {lab_pin.sym} 60 470 0 1 {name=l_R1_M lab=VSS}
C {lab_pin.sym} 40 440 0 1 {name=l_R1_B lab=VSS}
T {S rests 0.2 V above VSS} 40 485 0 0 0.2 0.2 {}
T {droop detector} 500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C1 W=49 L=49 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l_C1_c0 lab=VOUT}
C {lab_pin.sym} 560 30 0 1 {name=l_C1_c1 lab=S}
T {C_f, 5 pF} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=M3 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 190 0 0 {name=l_M3_D lab=D1}
C {lab_pin.sym} 540 220 0 1 {name=l_M3_G lab=VCG}
C {lab_pin.sym} 580 250 0 0 {name=l_M3_S lab=S}
C {lab_pin.sym} 580 220 0 0 {name=l_M3_B lab=VSS}
T {common gate, 0.5 uA idle} 540 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 410 0 0 {name=l_M4_D lab=S}
C {lab_pin.sym} 540 440 0 1 {name=l_M4_G lab=NBIAS}
C {lab_pin.sym} 580 470 0 0 {name=l_M4_S lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l_M4_B lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 660 0 0 {name=R2 L=200 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 630 0 1 {name=l_R2_P lab=S}
C {lab_pin.sym} 560 690 0 1 {name=l_R2_M lab=R}
C {lab_pin.sym} 540 660 0 1 {name=l_R2_B lab=VSS}
T {restores S after a rise in about 1 us} 540 705 0 0 0.2 0.2 {}
T {rest subtraction} 1000 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M5 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l_M5_D lab=D3}
C {lab_pin.sym} 1040 0 0 1 {name=l_M5_G lab=NBIAS}
C {lab_pin.sym} 1080 30 0 0 {name=l_M5_S lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l_M5_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 220 0 0 {name=M6 W=10 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l_M6_D lab=D3}
C {lab_pin.sym} 1040 220 0 1 {name=l_M6_G lab=D3}
C {lab_pin.sym} 1080 190 0 0 {name=l_M6_S lab=VIN}
C {lab_pin.sym} 1080 220 0 0 {name=l_M6_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1060 440 0 0 {name=M7 W=11 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 0 {name=l_M7_D lab=D1}
C {lab_pin.sym} 1040 440 0 1 {name=l_M7_G lab=D3}
C {lab_pin.sym} 1080 410 0 0 {name=l_M7_S lab=VIN}
C {lab_pin.sym} 1080 440 0 0 {name=l_M7_B lab=VIN}
T {10% above the idle, so D1's diode is off at rest and nothing reaches OUT} 1040 485 0 0 0.2 0.2 {}
T {current gain} 1500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l_M8_D lab=D1}
C {lab_pin.sym} 1540 0 0 1 {name=l_M8_G lab=D1}
C {lab_pin.sym} 1580 -30 0 0 {name=l_M8_S lab=VIN}
C {lab_pin.sym} 1580 0 0 0 {name=l_M8_B lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l_M9_D lab=D2}
C {lab_pin.sym} 1540 220 0 1 {name=l_M9_G lab=D1}
C {lab_pin.sym} 1580 190 0 0 {name=l_M9_S lab=VIN}
C {lab_pin.sym} 1580 220 0 0 {name=l_M9_B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l_M10_D lab=D2}
C {lab_pin.sym} 1540 440 0 1 {name=l_M10_G lab=D2}
C {lab_pin.sym} 1580 470 0 0 {name=l_M10_S lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l_M10_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=M11 W=1 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l_M11_D lab=OUT}
C {lab_pin.sym} 1540 660 0 1 {name=l_M11_G lab=D2}
C {lab_pin.sym} 1580 690 0 0 {name=l_M11_S lab=VSS}
C {lab_pin.sym} 1580 660 0 0 {name=l_M11_B lab=VSS}
T {K = 10: sinks 10 times the droop current from OUT} 1540 705 0 0 0.2 0.2 {}
