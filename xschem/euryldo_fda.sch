v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_fda: fast detector amplifier} -280 -780 0 0 0.6 0.6 {}
T {droop sense} 60 -660 0 0 0.4 0.4 {}
T {droop path} 700 -660 0 0 0.4 0.4 {}
T {rise path} 980 -660 0 0 0.4 0.4 {}
T {sinks and sources} 1520 -660 0 0 0.4 0.4 {}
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
T {Replica of one Mo unit
at 0.5 uA.} -200 -440 0 0 0.2 0.2 {}
T {About 4 pF holds B to VIN
at the frequencies of a droop,
so SP sees Rb to a quiet bias.} 240 -520 0 0 0.2 0.2 {}
T {About 28 kohm with C1 gives a 56 ns time
constant. A fall faster than about 0.25 V/us
lifts the current of Mo past the threshold,
and a slower one does not.} 200 -300 0 0 0.2 0.2 {}
T {About 2 pF couples a falling
VOUT onto the gates of Mo.
MIM bottom plate (c1) on VOUT,
where its substrate capacitance
costs nothing; top plate on SP.
C2 likewise, and Cb has its
bottom plate on VIN.} 200 -80 0 0 0.2 0.2 {}
T {4 uA at rest, rising
exponentially as SP falls.} 560 -440 0 0 0.2 0.2 {}
T {Twelve separate units, 6 uA against the 4 uA of Mo
at rest, keep N1 low with margin for mismatch. Mo
passes them once SP has fallen about 14 mV. Separate
units let their mismatch average.} 800 260 0 0 0.2 0.2 {}
N -280 -560 0 -560 {lab=VIN}
N 0 -560 200 -560 {lab=VIN}
N 200 -560 760 -560 {lab=VIN}
N 760 -560 960 -560 {lab=VIN}
N 960 -560 1160 -560 {lab=VIN}
N 1160 -560 1560 -560 {lab=VIN}
N 1560 -560 1760 -560 {lab=VIN}
N -280 240 760 240 {lab=VSS}
N 760 240 960 240 {lab=VSS}
N 960 240 1560 240 {lab=VSS}
N 1560 240 1760 240 {lab=VSS}
N 200 -560 200 -480 {lab=VIN}
N 40 -480 80 -480 {lab=B}
N 80 -480 80 -420 {lab=B}
N 80 -420 0 -420 {lab=B}
N 0 -450 0 -420 {lab=B}
N 0 -420 0 -360 {lab=B}
N 0 -360 0 -270 {lab=B}
N 0 -360 200 -360 {lab=B}
N 200 -360 330 -360 {lab=B}
N 200 -420 200 -360 {lab=B}
N 0 -240 0 -210 {lab=VSS}
N 0 -210 0 -180 {lab=VSS}
N -40 -240 -80 -240 {lab=NBIAS}
N 360 -340 360 -320 {lab=VSS}
N 390 -360 520 -360 {lab=SP}
N 160 20 520 20 {lab=SP}
N 520 20 520 -360 {lab=SP}
N 520 -360 520 -480 {lab=SP}
N 520 -480 720 -480 {lab=SP}
N 0 -480 0 -510 {lab=VIN}
N 0 -510 0 -560 {lab=VIN}
N -280 -120 160 -120 {lab=VOUT}
N 160 -120 160 -40 {lab=VOUT}
N 760 -480 760 -510 {lab=VIN}
N 760 160 760 190 {lab=VSS}
N 960 160 960 190 {lab=VSS}
N 760 -510 760 -560 {lab=VIN}
N 760 190 760 240 {lab=VSS}
N 960 190 960 240 {lab=VSS}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -10 2 0 {name=C1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -480 0 1 {name=Mpr W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -240 0 0 {name=Mbs W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -450 2 0 {name=Cb W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -360 1 1 {name=Rb L=25 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -480 0 0 {name=Mo[7:0] W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 160 0 0 {name=Msub[11:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 1 {name=Mn1 W=1 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -480 0 0 {name=Mpsub[5:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -480 0 1 {name=Mp3 W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -480 0 0 {name=Mp5 W=1 L=0.18 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 160 0 0 {name=Mn2 W=1 L=0.18 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -480 0 0 {name=Mp4 W=1 L=0.18 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 160 0 0 {name=Mn3 W=1 L=0.18 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 160 0 0 {name=l8 lab=NBIAS}
C {lab_wire.sym} 760 -120 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 920 -480 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 1720 -480 0 0 {name=l12 lab=N3}
C {lab_pin.sym} 1720 160 0 0 {name=l13 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -240 0 1 {name=Mbp W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -100 0 1 {name=Mnr W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -50 0 0 {name=Cbn W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -100 1 1 {name=Rn L=60 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -210 2 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -100 0 0 {name=Mon[3:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -290 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 1040 -240 0 1 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1000 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1300 -260 0 0 {name=l16 lab=VOUT}
C {lab_wire.sym} 1070 -100 0 0 {name=l17 lab=BN}
C {lab_wire.sym} 1340 -100 0 0 {name=l18 lab=SN}
C {lab_wire.sym} 1400 -280 0 0 {name=l19 lab=N3}
C {lab_wire.sym} 260 -360 0 0 {name=l1 lab=B}
C {lab_wire.sym} 520 -200 0 0 {name=l2 lab=SP}
C {lab_pin.sym} -80 -240 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 0 -180 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 360 -320 0 0 {name=l5 lab=VSS}
