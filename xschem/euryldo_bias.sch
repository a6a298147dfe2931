v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_bias: beta-multiplier bias with start-up} 40 -170 0 0 0.5 0.5 {}
T {start-up} 100 -70 0 0 0.4 0.4 {}
T {beta multiplier} 620 -70 0 0 0.4 0.4 {}
T {Four long devices in series
hold this branch to tens
of nA at ff.} 310 60 0 0 0.2 0.2 {}
T {Four NBIAS units sink 2 uA
once running, so SU
sits low.} 310 400 0 0 0.2 0.2 {}
T {K = 8 sets the current
at n Vt ln(8) / R1.} 530 210 0 0 0.2 0.2 {}
T {190 um gives 0.5 uA
per branch at tt.} 720 440 0 0 0.2 0.2 {}
T {Every NBIAS copy is
W=1 L=2 and every
PBIAS copy W=2 L=4.} 740 130 0 0 0.2 0.2 {}
N 40 0 200 0 {}
N 200 0 290 0 {}
N 290 0 610 0 {}
N 610 0 700 0 {}
N 700 0 900 0 {}
N 900 0 990 0 {}
N 40 520 100 520 {}
N 100 520 200 520 {}
N 200 520 500 520 {}
N 500 520 610 520 {}
N 610 520 700 520 {}
N 700 520 900 520 {}
N 900 520 990 520 {}
N 700 0 700 30 {}
N 900 0 900 30 {}
N 610 60 700 60 {}
N 610 0 610 60 {}
N 900 60 990 60 {}
N 990 0 990 60 {}
N 700 90 700 120 {}
N 700 120 700 150 {}
N 700 150 700 180 {}
N 700 180 700 270 {}
N 900 90 900 180 {}
N 900 180 900 240 {}
N 900 240 900 270 {}
N 740 60 760 60 {}
N 760 60 860 60 {}
N 760 60 760 120 {}
N 700 120 760 120 {}
N 740 300 840 300 {}
N 840 300 860 300 {}
N 840 240 840 300 {}
N 840 240 900 240 {}
N 700 330 700 350 {}
N 700 350 700 370 {}
N 700 430 700 520 {}
N 900 330 900 520 {}
N 900 300 990 300 {}
N 990 300 990 520 {}
N 610 300 700 300 {}
N 610 300 610 360 {}
N 610 360 610 400 {}
N 610 400 610 520 {}
N 610 400 680 400 {}
N 900 180 1080 180 {}
N 200 0 200 30 {}
N 200 90 200 100 {}
N 200 100 200 110 {}
N 200 170 200 180 {}
N 200 180 200 190 {}
N 200 250 200 260 {}
N 200 260 200 270 {}
N 100 60 160 60 {}
N 200 60 290 60 {}
N 100 140 160 140 {}
N 200 140 290 140 {}
N 100 220 160 220 {}
N 200 220 290 220 {}
N 100 300 160 300 {}
N 200 300 290 300 {}
N 100 60 100 140 {}
N 100 140 100 220 {}
N 100 220 100 300 {}
N 100 300 100 420 {}
N 100 420 100 520 {}
N 290 0 290 60 {}
N 290 60 290 140 {}
N 290 140 290 220 {}
N 290 220 290 300 {}
N 200 330 200 360 {}
N 200 360 200 390 {}
N 200 360 460 360 {}
N 200 450 200 520 {}
N 100 420 200 420 {}
N 500 180 500 330 {}
N 500 180 700 180 {}
N 500 390 500 520 {}
N 500 360 610 360 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} 40 520 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1080 180 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} 1080 120 0 0 {name=p4 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 880 60 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=M2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 60 0 1 {name=M3 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 1 {name=M4 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 400 0 0 {name=R1 L=190 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 300 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 220 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 140 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 60 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 420 0 1 {name=M9 W=1 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 360 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 700 150 0 0 {name=l1 lab=PBIAS}
C {lab_wire.sym} 700 350 0 0 {name=l2 lab=RS}
C {lab_pin.sym} 240 420 0 1 {name=l3 lab=NBIAS}
C {lab_wire.sym} 200 100 0 0 {name=l4 lab=P3}
C {lab_wire.sym} 200 180 0 0 {name=l5 lab=P2}
C {lab_wire.sym} 200 260 0 0 {name=l6 lab=P1}
C {lab_wire.sym} 200 360 0 0 {name=l7 lab=SU}
