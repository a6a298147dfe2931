v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_buf: flipped-follower gate driver} 40 -560 0 0 0.6 0.6 {}
T {pull-up} 240 -400 0 0 0.4 0.4 {}
T {follower} 230 -220 0 0 0.4 0.4 {}
T {sink and damping} 140 20 0 0 0.4 0.4 {}
T {level shift} 960 -400 0 0 0.4 0.4 {}
T {shunt} 1240 -130 0 0 0.4 0.4 {}
T {Twelve units source 6 uA, which leaves
2 uA in the shunt at no load beside
4 uA in the follower.} 60 -370 0 0 0.2 0.2 {}
T {The lvt follower in its own well at GATE
keeps Vsg near 0.4 V at ss_cold, so the gate
can reach 0.58 V with OUT near 0.18 V.
L = 0.35 keeps its ff_hot leakage below
the X sink.} 60 -190 0 0 0.2 0.2 {}
T {About 55 kohm sets the shunt loop gain
and keeps its second pole above crossover
with no capacitor to slew.} 580 160 0 0 0.2 0.2 {}
T {M6 lifts Y about 0.35 V above X, which
keeps the X sink saturated while the
shunt needs 0.5 V at ss_cold.} 920 160 0 0 0.2 0.2 {}
T {A short lvt shunt keeps the gate small
and the Y pole far above the shunt
loop's crossover.} 1240 10 0 0 0.2 0.2 {}
N 40 -420 400 -420 {lab=VIN}
N 400 -420 900 -420 {lab=VIN}
N 40 240 400 240 {lab=VSS}
N 400 240 540 240 {lab=VSS}
N 540 240 560 240 {lab=VSS}
N 560 240 900 240 {lab=VSS}
N 900 240 1200 240 {lab=VSS}
N 40 -300 360 -300 {lab=PBIAS}
N 400 -330 400 -420 {lab=VIN}
N 400 -300 400 -330 {lab=VIN}
N 400 -270 400 -210 {lab=GATE}
N 400 -210 400 -150 {lab=GATE}
N 400 -210 1200 -210 {lab=GATE}
N 1200 -210 1300 -210 {lab=GATE}
N 1300 -210 1420 -210 {lab=GATE}
N 40 -120 360 -120 {lab=IN}
N 400 -120 400 -150 {lab=GATE}
N 400 -90 400 -20 {lab=X}
N 400 -20 400 70 {lab=X}
N 400 -20 560 -20 {lab=X}
N 560 -20 840 -20 {lab=X}
N 40 100 360 100 {lab=NBIAS}
N 400 100 400 130 {lab=VSS}
N 400 130 400 240 {lab=VSS}
N 560 -20 560 70 {lab=X}
N 560 130 560 240 {lab=VSS}
N 540 100 540 240 {lab=VSS}
N 840 -20 840 100 {lab=X}
N 840 100 860 100 {lab=X}
N 900 100 900 70 {lab=Y}
N 900 130 900 240 {lab=VSS}
N 900 -330 900 -420 {lab=VIN}
N 900 -300 900 -330 {lab=VIN}
N 860 -300 820 -300 {lab=PBIAS}
N 900 -270 900 -60 {lab=Y}
N 900 -60 900 70 {lab=Y}
N 900 -60 1160 -60 {lab=Y}
N 1200 -90 1200 -210 {lab=GATE}
N 1200 -60 1200 -30 {lab=VSS}
N 1200 -30 1200 240 {lab=VSS}
C {iopin.sym} 40 -420 0 1 {name=p1 lab=VIN}
C {iopin.sym} 40 240 0 1 {name=p2 lab=VSS}
C {iopin.sym} 40 -120 0 1 {name=p3 lab=IN}
C {iopin.sym} 1420 -210 0 0 {name=p4 lab=GATE}
C {iopin.sym} 40 100 0 1 {name=p5 lab=NBIAS}
C {iopin.sym} 40 -300 0 1 {name=p6 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 380 -300 0 0 {name=M1 W=2 L=4 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -120 0 0 {name=M2 W=400 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=M5 W=1 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 100 2 1 {name=R1 L=50 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 100 0 0 {name=M6 W=80 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -300 0 0 {name=M7 W=2 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -60 0 0 {name=M4 W=20 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l1 lab=PBIAS}
C {lab_wire.sym} 720 -20 0 0 {name=l2 lab=X}
C {lab_wire.sym} 1080 -60 0 0 {name=l3 lab=Y}
T {start-up hold} 1260 -540 0 0 0.4 0.4 {}
T {While the bias is dead PBIAS sits at VIN, M9 pulls K to NBIAS
and M10 holds the gate at VIN, so the array stays off. C1 keeps
K low until M9 conducts, and lvt lets M10 lead the array as VIN
rises. Once the bias runs, M8 lifts K to VIN and M10 is off.} 1260 -515 0 0 0.2 0.2 {}
N 900 -420 1530 -420 {lab=VIN}
N 1200 240 1600 240 {lab=VSS}
N 1280 -360 1280 -420 {lab=VIN}
N 1280 -330 1250 -330 {lab=VIN}
N 1250 -330 1250 -420 {lab=VIN}
N 1280 -300 1280 -210 {lab=GATE}
N 1320 -330 1340 -330 {lab=K}
N 1340 -330 1340 -250 {lab=K}
N 1340 -250 1500 -250 {lab=K}
N 1500 -360 1500 -420 {lab=VIN}
N 1500 -330 1530 -330 {lab=VIN}
N 1530 -330 1530 -420 {lab=VIN}
N 1420 -330 1460 -330 {lab=PBIAS}
N 1420 -40 1460 -40 {lab=PBIAS}
N 1500 -300 1500 -250 {lab=K}
N 1500 -250 1500 -160 {lab=K}
N 1500 -160 1500 -70 {lab=K}
N 1500 -160 1600 -160 {lab=K}
N 1600 -100 1600 240 {lab=VSS}
N 1500 -10 1500 20 {lab=NBIAS}
N 1500 -40 1530 -40 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -330 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -40 0 0 {name=M9 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -330 0 1 {name=M10 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -130 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l4 lab=PBIAS}
C {lab_pin.sym} 1420 -40 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 1500 20 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 1530 -40 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} 1420 -250 0 0 {name=l8 lab=K}
