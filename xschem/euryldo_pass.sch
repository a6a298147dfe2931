v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_pass (typed out by make_cells.py)} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 30 0 1 {name=p2 lab=GATE}
C {iopin.sym} -200 60 0 1 {name=p3 lab=VOUT}
C {iopin.sym} -200 90 0 1 {name=p4 lab=SENSEA}
C {iopin.sym} -200 120 0 1 {name=p5 lab=SENSEB}
T {pass array} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 0 0 0 {name=M1 W=10 L=0.18 nf=1 mult=1000 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l_M1_D lab=VOUT}
C {lab_pin.sym} 40 0 0 1 {name=l_M1_G lab=GATE}
C {lab_pin.sym} 80 -30 0 0 {name=l_M1_S lab=VIN}
C {lab_pin.sym} 80 0 0 0 {name=l_M1_B lab=VIN}
T {10 mm: 20 mA at a 0.62 V gate with 0.3 V across at ss_cold. L = 0.18 leaks under 1 uA at ff_hot} 40 45 0 0 0.2 0.2 {}
T {sense fingers} 500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M2 W=10 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l_M2_D lab=SENSEA}
C {lab_pin.sym} 540 0 0 1 {name=l_M2_G lab=GATE}
C {lab_pin.sym} 580 -30 0 0 {name=l_M2_S lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=l_M2_B lab=VIN}
T {1/1000} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=M3 W=10 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l_M3_D lab=SENSEB}
C {lab_pin.sym} 540 220 0 1 {name=l_M3_G lab=GATE}
C {lab_pin.sym} 580 190 0 0 {name=l_M3_S lab=VIN}
C {lab_pin.sym} 580 220 0 0 {name=l_M3_B lab=VIN}
T {1/1000} 540 265 0 0 0.2 0.2 {}
T {parasitics} 1000 -80 0 0 0.4 0.4 {}
C {parax_cap.sym} 1060 0 0 0 {name=C1 gnd=VIN value=1p m=1}
C {lab_pin.sym} 1060 -10 0 1 {name=l_C1_p lab=GATE}
T {estimated: gate wiring over the array} 1040 45 0 0 0.2 0.2 {}
