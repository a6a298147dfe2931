v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_div: feedback divider} 40 -170 0 0 0.5 0.5 {}
T {bleed} 140 -70 0 0 0.4 0.4 {}
T {divider} 340 -70 0 0 0.4 0.4 {}
T {feed-forward cap} 520 -70 0 0 0.4 0.4 {}
T {Seven equal units of
L = 143 um set FB at
3/7 of VOUT.} 540 420 0 0 0.2 0.2 {}
T {C_ff of 0.15 pF cancels
the pole at FB.} 730 150 0 0 0.2 0.2 {}
T {30 units of 0.5 uA set
the 15 uA minimum load.} 50 420 0 0 0.2 0.2 {}
N 40 0 200 0 {}
N 200 0 400 0 {}
N 400 0 600 0 {}
N 40 640 200 640 {}
N 200 640 290 640 {}
N 290 640 360 640 {}
N 360 640 400 640 {}
N 400 0 400 30 {}
N 400 570 400 640 {}
N 400 90 400 100 {}
N 400 100 400 110 {}
N 400 170 400 180 {}
N 400 180 400 190 {}
N 400 250 400 260 {}
N 400 260 400 270 {}
N 400 330 400 340 {}
N 400 340 400 350 {}
N 400 410 400 420 {}
N 400 420 400 430 {}
N 400 490 400 500 {}
N 400 500 400 510 {}
N 360 60 380 60 {}
N 360 140 380 140 {}
N 360 220 380 220 {}
N 360 300 380 300 {}
N 360 380 380 380 {}
N 360 460 380 460 {}
N 360 540 380 540 {}
N 360 60 360 140 {}
N 360 140 360 220 {}
N 360 220 360 300 {}
N 360 300 360 380 {}
N 360 380 360 460 {}
N 360 460 360 540 {}
N 360 540 360 640 {}
N 600 0 600 140 {}
N 600 200 600 340 {}
N 400 340 600 340 {}
N 600 340 800 340 {}
N 200 0 200 290 {}
N 200 350 200 640 {}
N 200 320 290 320 {}
N 290 320 290 640 {}
N 40 320 160 320 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VOUT}
C {iopin.sym} 800 340 0 0 {name=p2 lab=FB}
C {iopin.sym} 40 640 0 1 {name=p3 lab=VSS}
C {iopin.sym} 40 320 0 1 {name=p4 lab=NBIAS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 60 0 0 {name=R1 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 140 0 0 {name=R2 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 220 0 0 {name=R3 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=R4 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 380 0 0 {name=R5 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 460 0 0 {name=R6 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 540 0 0 {name=R7 L=143 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 170 0 0 {name=C1 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 320 0 0 {name=M1 W=1 L=2 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 400 100 0 0 {name=l1 lab=N6}
C {lab_wire.sym} 400 180 0 0 {name=l2 lab=N5}
C {lab_wire.sym} 400 260 0 0 {name=l3 lab=N4}
C {lab_wire.sym} 400 420 0 0 {name=l5 lab=N2}
C {lab_wire.sym} 400 500 0 0 {name=l6 lab=N1}
