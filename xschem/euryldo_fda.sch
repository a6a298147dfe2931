v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_fda: fast detector amplifier} -280 -780 0 0 0.6 0.6 {}
T {common-gate bias} -100 -660 0 0 0.4 0.4 {}
T {common gate} 260 -660 0 0 0.4 0.4 {}
T {droop path} 700 -660 0 0 0.4 0.4 {}
T {rise path} 980 -660 0 0 0.4 0.4 {}
T {sinks and sources} 1520 -660 0 0 0.4 0.4 {}
T {sense capacitor} 30 -180 0 0 0.4 0.4 {}
T {About 4 pF, which turns
each V/us of output slope
into 4 uA.} 175 -110 0 0 0.2 0.2 {}
T {Replica of one Mcg unit.
It holds S at the Vgs of Mrd.} -200 -210 0 0 0.2 0.2 {}
T {Eight units at the density
of the replica keep S at R,
with 4 uA from eight separate
units of Ms.} 360 -200 0 0 0.2 0.2 {}
T {Ten separate units, 5 uA against the 4 uA
at rest, keep N1 low until the droop current
passes 1 uA (0.25 V/us). Separate units let
their mismatch average, which sets the margin.} 800 260 0 0 0.2 0.2 {}
T {Short channels keep the gate load on N1 small,
so the sinks turn on within a few ns. L = 0.18
keeps their leakage at ff_hot under 0.03 uA.
They are off at rest, so mismatch does not matter.} 1320 260 0 0 0.2 0.2 {}
T {rise sense} 860 -320 0 0 0.4 0.4 {}
T {3 uA against the 2 uA of Mon
keeps the sources off at rest,
with margin for mismatch. A rise
of about 15 mV on SN turns them on.} 980 -360 0 0 0.2 0.2 {}
T {About 0.5 pF couples a
rising VOUT onto the
gates of Mon.} 1250 -340 0 0 0.2 0.2 {}
T {About 2 pF holds BN still
at the frequencies of the
rise path, so SN sees Rn
to a quiet bias.} 1030 0 0 0 0.2 0.2 {}
T {About 65 kohm with the 0.5 pF
of C2. SN follows a rise faster
than about 30 ns and returns
to BN after it.} 1190 0 0 0 0.2 0.2 {}
N -280 -560 0 -560 {lab=VIN}
N 0 -560 320 -560 {lab=VIN}
N 320 -560 760 -560 {lab=VIN}
N 760 -560 960 -560 {lab=VIN}
N 960 -560 1160 -560 {lab=VIN}
N 1160 -560 1560 -560 {lab=VIN}
N 1560 -560 1760 -560 {lab=VIN}
N -280 240 0 240 {lab=VSS}
N 0 240 320 240 {lab=VSS}
N 320 240 760 240 {lab=VSS}
N 760 240 960 240 {lab=VSS}
N 960 240 1560 240 {lab=VSS}
N 1560 240 1760 240 {lab=VSS}
N 0 -480 0 -510 {lab=VIN}
N 0 160 0 190 {lab=VSS}
N 0 -510 0 -560 {lab=VIN}
N 0 190 0 240 {lab=VSS}
N -280 -480 -40 -480 {lab=PBIAS}
N 0 -450 0 -390 {lab=G}
N 0 -390 0 -330 {lab=G}
N 0 -330 0 -270 {lab=G}
N 80 -240 80 -330 {lab=G}
N 80 -330 0 -330 {lab=G}
N 0 -210 0 20 {lab=R}
N 0 20 0 80 {lab=R}
N 0 80 0 130 {lab=R}
N 40 160 40 80 {lab=R}
N 40 80 0 80 {lab=R}
N 0 -240 -140 -240 {lab=VSS}
N 320 -480 320 -510 {lab=VIN}
N 320 160 320 190 {lab=VSS}
N 320 -510 320 -560 {lab=VIN}
N 320 190 320 240 {lab=VSS}
N 40 -240 80 -240 {lab=G}
N 80 -240 280 -240 {lab=G}
N 320 -450 320 -400 {lab=D}
N 320 -400 320 -340 {lab=D}
N 320 -340 320 -270 {lab=D}
N 400 -480 400 -400 {lab=D}
N 400 -400 320 -400 {lab=D}
N 320 -210 320 -60 {lab=S}
N 320 -60 320 20 {lab=S}
N 320 20 320 130 {lab=S}
N 320 -240 460 -240 {lab=VSS}
N -280 -120 160 -120 {lab=VOUT}
N 160 -120 160 -40 {lab=VOUT}
N 160 20 320 20 {lab=S}
N 760 -480 760 -510 {lab=VIN}
N 760 160 760 190 {lab=VSS}
N 960 160 960 190 {lab=VSS}
N 760 -510 760 -560 {lab=VIN}
N 760 190 760 240 {lab=VSS}
N 960 190 960 240 {lab=VSS}
N 360 -480 400 -480 {lab=D}
N 400 -480 720 -480 {lab=D}
N 760 -450 760 -120 {lab=N1}
N 760 -120 760 60 {lab=N1}
N 760 60 760 130 {lab=N1}
N 760 60 960 60 {lab=N1}
N 960 60 1000 60 {lab=N1}
N 1000 60 1000 160 {lab=N1}
N 960 130 960 60 {lab=N1}
N 960 -480 960 -510 {lab=VIN}
N 1160 -480 1160 -510 {lab=VIN}
N 960 -510 960 -560 {lab=VIN}
N 1160 -510 1160 -560 {lab=VIN}
N 960 -450 960 -380 {lab=N3}
N 960 -380 1160 -380 {lab=N3}
N 1160 -380 1200 -380 {lab=N3}
N 1200 -380 1200 -480 {lab=N3}
N 1160 -450 1160 -380 {lab=N3}
N 1560 -480 1560 -510 {lab=VIN}
N 1560 160 1560 190 {lab=VSS}
N 1760 -480 1760 -510 {lab=VIN}
N 1760 160 1760 190 {lab=VSS}
N 1560 -510 1560 -560 {lab=VIN}
N 1560 190 1560 240 {lab=VSS}
N 1760 -510 1760 -560 {lab=VIN}
N 1760 190 1760 240 {lab=VSS}
N 1200 -480 1520 -480 {lab=N3}
N 1000 160 1520 160 {lab=N1}
N 1560 -450 1560 -160 {lab=GATE}
N 1560 -160 1560 130 {lab=GATE}
N 1560 -160 1920 -160 {lab=GATE}
N 1760 -450 1760 -40 {lab=OUT}
N 1760 -40 1760 130 {lab=OUT}
N 1760 -40 1920 -40 {lab=OUT}
N 1000 -270 1000 -290 {lab=VIN}
N 1000 -240 1000 -270 {lab=VIN}
N 1000 -210 1000 -160 {lab=BN}
N 1000 -160 1000 -130 {lab=BN}
N 1040 -100 1040 -160 {lab=BN}
N 1040 -160 1000 -160 {lab=BN}
N 1040 -100 1100 -100 {lab=BN}
N 1100 -100 1170 -100 {lab=BN}
N 1100 -100 1100 -80 {lab=BN}
N 1000 -100 1000 -70 {lab=VSS}
N 1000 -70 1000 -20 {lab=VSS}
N 1000 -20 1100 -20 {lab=VSS}
N 1100 -20 1200 -20 {lab=VSS}
N 1200 -20 1400 -20 {lab=VSS}
N 1200 -80 1200 -20 {lab=VSS}
N 1230 -100 1300 -100 {lab=SN}
N 1300 -100 1360 -100 {lab=SN}
N 1300 -180 1300 -100 {lab=SN}
N 1300 -240 1300 -260 {lab=VOUT}
N 1200 -380 1400 -380 {lab=N3}
N 1400 -380 1400 -130 {lab=N3}
N 1400 -100 1400 -70 {lab=VSS}
N 1400 -70 1400 -20 {lab=VSS}
C {iopin.sym} -280 -560 0 1 {name=p1 lab=VIN}
C {iopin.sym} -280 240 0 1 {name=p2 lab=VSS}
C {iopin.sym} -280 -120 0 1 {name=p3 lab=VOUT}
C {iopin.sym} 1920 -160 0 0 {name=p4 lab=GATE}
C {iopin.sym} 1920 -40 0 0 {name=p5 lab=OUT}
C {iopin.sym} -280 80 0 1 {name=p6 lab=NBIAS}
C {iopin.sym} -280 -480 0 1 {name=p7 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} -20 -480 0 0 {name=Mrl W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -240 0 1 {name=Mrep W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 160 0 1 {name=Mrd W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -480 0 1 {name=Mpd W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=Mcg W=4 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=Ms[7:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -10 0 0 {name=C1 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -480 0 0 {name=Mp2 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 160 0 0 {name=Msub[9:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 1 {name=Mn1 W=1 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -480 0 0 {name=Mpsub[5:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -480 0 1 {name=Mp3 W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -480 0 0 {name=Mp5 W=1 L=0.18 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 160 0 0 {name=Mn2 W=1 L=0.18 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -480 0 0 {name=Mp4 W=1 L=0.18 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 160 0 0 {name=Mn3 W=1 L=0.18 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -240 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 0 -390 0 0 {name=l2 lab=G}
C {lab_wire.sym} 0 20 0 0 {name=l3 lab=R}
C {lab_pin.sym} 460 -240 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l5 lab=NBIAS}
C {lab_wire.sym} 320 -340 0 0 {name=l6 lab=D}
C {lab_wire.sym} 320 -60 0 0 {name=l7 lab=S}
C {lab_pin.sym} 720 160 0 0 {name=l8 lab=NBIAS}
C {lab_wire.sym} 760 -120 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 920 -480 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 1720 -480 0 0 {name=l12 lab=N3}
C {lab_pin.sym} 1720 160 0 0 {name=l13 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -240 0 1 {name=Mbp W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -100 0 1 {name=Mnr W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -50 0 0 {name=Cbn W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -100 1 1 {name=Rn L=60 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -210 0 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -100 0 0 {name=Mon[3:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 1040 -240 0 1 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1000 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1300 -260 0 0 {name=l16 lab=VOUT}
C {lab_wire.sym} 1070 -100 0 0 {name=l17 lab=BN}
C {lab_wire.sym} 1340 -100 0 0 {name=l18 lab=SN}
C {lab_wire.sym} 1400 -280 0 0 {name=l19 lab=N3}
