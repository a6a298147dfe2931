v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_pass: pass array with sense finger} -160 -480 0 0 0.5 0.5 {}
T {wire load} -130 -380 0 0 0.4 0.4 {}
T {Miller capacitor} 10 -380 0 0 0.4 0.4 {}
T {pass array} 270 -380 0 0 0.4 0.4 {}
T {sense finger} 580 -380 0 0 0.4 0.4 {}
T {Estimated gate wiring
over the array.} -130 -130 0 0 0.2 0.2 {}
T {About 3 pF couples VOUT to
GATE with no delay, which the
loop through C_c needs at 20 mA.} 60 -40 0 0 0.2 0.2 {}
T {6 mm carries 20 mA at a 0.58 V
gate with 0.3 V across at ss_cold,
and L = 0.18 leaks under 1 uA
at ff_hot.} 340 -40 0 0 0.2 0.2 {}
T {One 4 um finger carries
1/1500 of the array current.} 600 -110 0 0 0.2 0.2 {}
N -160 -320 320 -320 {lab=VIN}
N 320 -320 350 -320 {lab=VIN}
N 350 -320 640 -320 {lab=VIN}
N 640 -320 670 -320 {lab=VIN}
N 320 -230 320 -320 {lab=VIN}
N 320 -200 350 -200 {lab=VIN}
N 350 -200 350 -320 {lab=VIN}
N 640 -230 640 -320 {lab=VIN}
N 640 -200 670 -200 {lab=VIN}
N 670 -200 670 -320 {lab=VIN}
N -160 -200 -40 -200 {lab=GATE}
N -40 -200 120 -200 {lab=GATE}
N 120 -200 280 -200 {lab=GATE}
N -40 -200 -40 -180 {lab=GATE}
N 120 -200 120 -170 {lab=GATE}
N 560 -200 600 -200 {lab=GATE}
N 120 -110 120 -60 {lab=VOUT}
N 120 -60 320 -60 {lab=VOUT}
N 320 -170 320 -60 {lab=VOUT}
N 320 -60 820 -60 {lab=VOUT}
N 640 -170 640 -130 {lab=SENSEA}
N 640 -130 820 -130 {lab=SENSEA}
C {iopin.sym} -160 -320 0 1 {name=p1 lab=VIN}
C {iopin.sym} -160 -200 0 1 {name=p2 lab=GATE}
C {iopin.sym} 820 -60 0 0 {name=p3 lab=VOUT}
C {iopin.sym} 820 -130 0 0 {name=p4 lab=SENSEA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M1 W=10 L=0.18 nf=1 mult=600 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=M2 W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -140 0 0 {name=C2 W=39 L=39 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {parax_cap.sym} -40 -170 0 0 {name=C1 gnd=VIN value=0.5p m=1}
C {lab_pin.sym} 560 -200 0 0 {name=l1 lab=GATE}
