v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_fda: fast detector amplifier} -300 -900 0 0 0.6 0.6 {}
T {droop sense, slow} 0 -800 0 0 0.4 0.4 {}
T {Bias replica of one Mo unit at 4 x 0.5 uA.\nThe larger bias keeps B still while\nVOUT creeps back after a supply step.} -60 -420 0 0 0.2 0.2 {}
T {About 28 kohm with C1 (2 pF): 56 ns.\nSP follows a fall faster than that.} 340 -320 0 0 0.2 0.2 {}
T {Sixteen units, 8 uA at rest.} 560 -440 0 0 0.2 0.2 {}
T {slope sense, fast} 900 -800 0 0 0.4 0.4 {}
T {Cf (1 pF) onto about 7 kohm: 7 ns.\nFD sits about 7 ns times the slope\nbelow BF while VOUT falls.} 1240 -420 0 0 0.2 0.2 {}
T {Mbf is narrower than an Mk unit, so the\nkill keeps its margin in mismatch. With equal\nwidths, 5 of 30 samples fired on the slow\nreturn after an overshoot and held VOUT at VIN.} 1240 -340 0 0 0.2 0.2 {}
T {Mk (about 18 uA) and Msub (4 uA)\nhold N1 low against the 8 uA of Mo\nunless VOUT falls faster than about\n1.4 V/us, so the event ends when\nVOUT stops falling.} 1500 120 0 0 0.2 0.2 {}
T {comparator} 1950 -800 0 0 0.4 0.4 {}
T {Cascodes keep the drains of\nMo, Mk and Msub off N1, so N1 reaches\nthe threshold of the sinks within a\nfew ns of the start of an event.} 1900 -650 0 0 0.2 0.2 {}
T {sinks and gate clamp} 2350 -800 0 0 0.4 0.4 {}
T {Array finger replica at 1.5 uA\n(about 1.5 mA in the array at tt).\nMc stops pulling once GATE nears VR.} 3010 -620 0 0 0.2 0.2 {}
T {Mc and Mcr sit in wells tied to\ntheir sources, so the clamp keeps\nits headroom at ss_cold.} 2200 -620 0 0 0.2 0.2 {}
T {Weak on purpose: OUT pulled hard\nalso pulls VOUT down through C_c.} 2600 120 0 0 0.2 0.2 {}
T {hold-offs} 3350 -800 0 0 0.4 0.4 {}
T {A falling event discharges HF; 0.5 uA\nbrings it back about 170 ns after\nthe last firing at tt, and Mkr\nholds N3 high meanwhile. HR holds the\nfalling half off through Mkf, for\nabout 50 ns after a rising event.} 3400 120 0 0 0.2 0.2 {}
T {rise sense and path} 5400 -800 0 0 0.4 0.4 {}
T {3 uA against the 2 uA of Mon\nkeeps the sources off at rest.} 6050 -680 0 0 0.2 0.2 {}
T {Mp5 and Mp4 rest off, so their\nmismatch does not matter.} 6460 -680 0 0 0.2 0.2 {}
T {release sink} 6950 -800 0 0 0.4 0.4 {}
T {Mrm mirrors Mp3 into the Mrd diode, and Msink is ten\ntimes Mrd. Mrb (0.5 uA) holds RS low until Mp3 carries\n0.5 uA, so the sink rests off and stops with the slope,\nand Mkr holds it off with the rest of the rising half.\nAt 80 times, VOUT was held flat while the array still\nconducted, and the peak only came later.} 7000 120 0 0 0.2 0.2 {}
T {C2 is 19 x 19, so the rising half fires earlier in a\nrelease. From 21 x 21 up it fires on the slow rise of a\nstart-up at ss_cold and 20 mA in one mismatch sample\n(seed 22), and VOUT is still low 20 us in.} 5500 120 0 0 0.2 0.2 {}
T {late hold-off} 4450 -800 0 0 0.4 0.4 {}
T {Every falling event sets HS. Once HF has\nrecovered past HB's threshold, about 100 ns\nafter the last firing, Mkp passes HS to KS\nand Mko takes Mo's current off PO until Mkd\nhas drained HS, about 0.4 us later.} 4450 120 0 0 0.2 0.2 {}
T {Refires during a load ramp come within\n70 ns, while HF is still low. Later ones\nfought a main loop that was turning the\narray off at a light load, and ran on as\na relaxation cycle.} 4450 280 0 0 0.2 0.2 {}
T {Weak, so HB turns Mkp off\nbefore HS rises in an event.} 4770 -640 0 0 0.2 0.2 {}
N 120 -550 120 -580 {lab=VIN}
N 80 -550 60 -550 {lab=B}
N 60 -550 60 -500 {lab=B}
N 60 -500 120 -500 {lab=B}
N 120 -500 120 -520 {lab=B}
N 120 -500 120 -480 {lab=B}
N 120 -580 120 -600 {lab=VIN}
N 120 -600 120 -700 {lab=VIN}
N 120 0 120 30 {lab=VSS}
N 80 0 60 0 {lab=NBIAS}
N 120 -30 120 -50 {lab=B}
N 120 30 120 50 {lab=VSS}
N 120 50 120 300 {lab=VSS}
N 300 -530 300 -550 {lab=B}
N 300 -470 300 -450 {lab=VIN}
N 300 -330 300 -350 {lab=SP}
N 300 -270 300 -250 {lab=B}
N 280 -300 260 -300 {lab=VSS}
N 260 -300 260 300 {lab=VSS}
N 300 -110 300 -130 {lab=SP}
N 300 -50 300 -30 {lab=VOUT}
N 620 -550 620 -580 {lab=VIN}
N 580 -550 560 -550 {lab=SP}
N 620 -520 620 -500 {lab=PO}
N 620 -580 620 -600 {lab=VIN}
N 620 -600 620 -700 {lab=VIN}
N 1020 -550 1020 -580 {lab=VIN}
N 980 -550 960 -550 {lab=PBIAS}
N 1020 -520 1020 -500 {lab=BF}
N 1020 -580 1020 -600 {lab=VIN}
N 1020 -600 1020 -700 {lab=VIN}
N 1020 0 1020 30 {lab=VSS}
N 980 0 960 0 {lab=BF}
N 960 0 960 -50 {lab=BF}
N 960 -50 1020 -50 {lab=BF}
N 1020 -50 1020 -30 {lab=BF}
N 1020 -50 1020 -70 {lab=BF}
N 1020 30 1020 50 {lab=VSS}
N 1020 50 1020 300 {lab=VSS}
N 1200 -30 1200 -50 {lab=BF}
N 1200 30 1200 50 {lab=VSS}
N 1200 50 1200 300 {lab=VSS}
N 1200 -330 1200 -350 {lab=FD}
N 1200 -270 1200 -250 {lab=BF}
N 1180 -300 1160 -300 {lab=VSS}
N 1160 -300 1160 300 {lab=VSS}
N 1400 -330 1400 -350 {lab=FD}
N 1400 -270 1400 -250 {lab=VOUT}
N 1570 0 1570 30 {lab=VSS}
N 1530 0 1510 0 {lab=FD}
N 1570 -30 1570 -50 {lab=NO}
N 1570 30 1570 50 {lab=VSS}
N 1570 50 1570 300 {lab=VSS}
N 1770 0 1770 30 {lab=VSS}
N 1730 0 1710 0 {lab=NBIAS}
N 1770 -30 1770 -50 {lab=NO}
N 1770 30 1770 50 {lab=VSS}
N 1770 50 1770 300 {lab=VSS}
N 2070 -350 2070 -380 {lab=PO}
N 2030 -350 2010 -350 {lab=NBIAS}
N 2070 -320 2070 -300 {lab=N1}
N 2070 -380 2070 -400 {lab=PO}
N 2070 -150 2090 -150 {lab=VSS}
N 2030 -150 2010 -150 {lab=NBIAS}
N 2070 -180 2070 -200 {lab=N1}
N 2070 -120 2070 -100 {lab=NO}
N 2470 -350 2470 -380 {lab=GATE}
N 2430 -350 2410 -350 {lab=VC}
N 2470 -320 2470 -300 {lab=GS}
N 2470 -380 2470 -400 {lab=GATE}
N 2470 0 2470 30 {lab=VSS}
N 2430 0 2410 0 {lab=N1}
N 2470 -30 2470 -50 {lab=GS}
N 2470 30 2470 50 {lab=VSS}
N 2470 50 2470 300 {lab=VSS}
N 2720 0 2720 30 {lab=VSS}
N 2680 0 2660 0 {lab=N1}
N 2720 -30 2720 -50 {lab=OUT}
N 2720 30 2720 50 {lab=VSS}
N 2720 50 2720 300 {lab=VSS}
N 2970 -550 2970 -580 {lab=VIN}
N 2930 -550 2910 -550 {lab=VR}
N 2910 -550 2910 -500 {lab=VR}
N 2910 -500 2970 -500 {lab=VR}
N 2970 -500 2970 -520 {lab=VR}
N 2970 -500 2970 -480 {lab=VR}
N 2970 -580 2970 -600 {lab=VIN}
N 2970 -600 2970 -700 {lab=VIN}
N 2970 -300 2970 -330 {lab=VR}
N 2930 -300 2910 -300 {lab=VC}
N 2910 -300 2910 -250 {lab=VC}
N 2910 -250 2970 -250 {lab=VC}
N 2970 -250 2970 -270 {lab=VC}
N 2970 -250 2970 -230 {lab=VC}
N 2970 -330 2970 -350 {lab=VR}
N 2970 0 2970 30 {lab=VSS}
N 2930 0 2910 0 {lab=NBIAS}
N 2970 -30 2970 -50 {lab=VC}
N 2970 30 2970 50 {lab=VSS}
N 2970 50 2970 300 {lab=VSS}
N 3470 -550 3470 -580 {lab=VIN}
N 3430 -550 3410 -550 {lab=PBIAS}
N 3470 -520 3470 -500 {lab=HF}
N 3470 -580 3470 -600 {lab=VIN}
N 3470 -600 3470 -700 {lab=VIN}
N 3470 0 3470 30 {lab=VSS}
N 3430 0 3410 0 {lab=N1}
N 3470 -30 3470 -50 {lab=HF}
N 3470 30 3470 50 {lab=VSS}
N 3470 50 3470 300 {lab=VSS}
N 3600 -30 3600 -50 {lab=HF}
N 3600 30 3600 50 {lab=VSS}
N 3600 50 3600 300 {lab=VSS}
N 3770 -550 3770 -580 {lab=VIN}
N 3730 -550 3710 -550 {lab=HF}
N 3770 -520 3770 -500 {lab=N3}
N 3770 -580 3770 -600 {lab=VIN}
N 3770 -600 3770 -700 {lab=VIN}
N 3970 -550 3970 -580 {lab=VIN}
N 3930 -550 3910 -550 {lab=N3}
N 3970 -520 3970 -500 {lab=HR}
N 3970 -580 3970 -600 {lab=VIN}
N 3970 -600 3970 -700 {lab=VIN}
N 3970 0 3970 30 {lab=VSS}
N 3930 0 3910 0 {lab=NBIAS}
N 3970 -30 3970 -50 {lab=HR}
N 3970 30 3970 50 {lab=VSS}
N 3970 50 3970 300 {lab=VSS}
N 4100 -30 4100 -50 {lab=HR}
N 4100 30 4100 50 {lab=VSS}
N 4100 50 4100 300 {lab=VSS}
N 4320 0 4320 30 {lab=VSS}
N 4280 0 4260 0 {lab=HR}
N 4320 -30 4320 -50 {lab=N1}
N 4320 30 4320 50 {lab=VSS}
N 4320 50 4320 300 {lab=VSS}
N 5520 -550 5520 -580 {lab=VIN}
N 5480 -550 5460 -550 {lab=PBIAS}
N 5520 -520 5520 -500 {lab=BN}
N 5520 -580 5520 -600 {lab=VIN}
N 5520 -600 5520 -700 {lab=VIN}
N 5520 0 5520 30 {lab=VSS}
N 5480 0 5460 0 {lab=BN}
N 5460 0 5460 -50 {lab=BN}
N 5460 -50 5520 -50 {lab=BN}
N 5520 -50 5520 -30 {lab=BN}
N 5520 -50 5520 -70 {lab=BN}
N 5520 30 5520 50 {lab=VSS}
N 5520 50 5520 300 {lab=VSS}
N 5700 -30 5700 -50 {lab=BN}
N 5700 30 5700 50 {lab=VSS}
N 5700 50 5700 300 {lab=VSS}
N 5700 -330 5700 -350 {lab=SN}
N 5700 -270 5700 -250 {lab=BN}
N 5680 -300 5660 -300 {lab=VSS}
N 5660 -300 5660 300 {lab=VSS}
N 5900 -330 5900 -350 {lab=SN}
N 5900 -270 5900 -250 {lab=VOUT}
N 6120 0 6120 30 {lab=VSS}
N 6080 0 6060 0 {lab=SN}
N 6120 -30 6120 -50 {lab=N3}
N 6120 30 6120 50 {lab=VSS}
N 6120 50 6120 300 {lab=VSS}
N 6120 -550 6120 -580 {lab=VIN}
N 6080 -550 6060 -550 {lab=PBIAS}
N 6120 -520 6120 -500 {lab=N3}
N 6120 -580 6120 -600 {lab=VIN}
N 6120 -600 6120 -700 {lab=VIN}
N 6320 -550 6320 -580 {lab=VIN}
N 6280 -550 6260 -550 {lab=N3}
N 6260 -550 6260 -500 {lab=N3}
N 6260 -500 6320 -500 {lab=N3}
N 6320 -500 6320 -520 {lab=N3}
N 6320 -500 6320 -480 {lab=N3}
N 6320 -580 6320 -600 {lab=VIN}
N 6320 -600 6320 -700 {lab=VIN}
N 6520 -550 6520 -580 {lab=VIN}
N 6480 -550 6460 -550 {lab=N3}
N 6520 -520 6520 -500 {lab=GATE}
N 6520 -580 6520 -600 {lab=VIN}
N 6520 -600 6520 -700 {lab=VIN}
N 6720 -550 6720 -580 {lab=VIN}
N 6680 -550 6660 -550 {lab=N3}
N 6720 -520 6720 -500 {lab=OUT}
N 6720 -580 6720 -600 {lab=VIN}
N 6720 -600 6720 -700 {lab=VIN}
N -100 -700 120 -700 {lab=VIN}
N 120 -700 620 -700 {lab=VIN}
N 620 -700 1020 -700 {lab=VIN}
N 1020 -700 2970 -700 {lab=VIN}
N 2970 -700 3470 -700 {lab=VIN}
N 3470 -700 3770 -700 {lab=VIN}
N 3770 -700 3970 -700 {lab=VIN}
N 3970 -700 4550 -700 {lab=VIN}
N 4550 -700 4750 -700 {lab=VIN}
N 4750 -700 5520 -700 {lab=VIN}
N 5520 -700 6120 -700 {lab=VIN}
N 6120 -700 6320 -700 {lab=VIN}
N 6320 -700 6520 -700 {lab=VIN}
N 6520 -700 6720 -700 {lab=VIN}
N -100 300 120 300 {lab=VSS}
N 120 300 260 300 {lab=VSS}
N 260 300 1020 300 {lab=VSS}
N 1020 300 1160 300 {lab=VSS}
N 1160 300 1200 300 {lab=VSS}
N 1200 300 1570 300 {lab=VSS}
N 1570 300 1770 300 {lab=VSS}
N 1770 300 2470 300 {lab=VSS}
N 2470 300 2720 300 {lab=VSS}
N 2720 300 2970 300 {lab=VSS}
N 2970 300 3470 300 {lab=VSS}
N 3470 300 3600 300 {lab=VSS}
N 3600 300 3970 300 {lab=VSS}
N 3970 300 4100 300 {lab=VSS}
N 4100 300 4320 300 {lab=VSS}
N 4320 300 4550 300 {lab=VSS}
N 4550 300 4750 300 {lab=VSS}
N 4750 300 4950 300 {lab=VSS}
N 4950 300 5150 300 {lab=VSS}
N 5150 300 5520 300 {lab=VSS}
N 5520 300 5660 300 {lab=VSS}
N 5660 300 5700 300 {lab=VSS}
N 5700 300 6120 300 {lab=VSS}
N 4550 -550 4550 -580 {lab=VIN}
N 4550 -580 4550 -700 {lab=VIN}
N 4510 -550 4490 -550 {lab=HF}
N 4550 -520 4550 -30 {lab=HB}
N 4510 0 4490 0 {lab=HF}
N 4550 0 4550 30 {lab=VSS}
N 4550 30 4550 300 {lab=VSS}
N 4750 -550 4750 -580 {lab=VIN}
N 4750 -580 4750 -700 {lab=VIN}
N 4710 -550 4690 -550 {lab=HF}
N 4750 -520 4750 -500 {lab=HS}
N 4750 -30 4750 -50 {lab=HS}
N 4750 30 4750 300 {lab=VSS}
N 4950 -330 4950 -350 {lab=HS}
N 4910 -300 4890 -300 {lab=HB}
N 4950 -300 4970 -300 {lab=VIN}
N 4950 -270 4950 -30 {lab=KS}
N 4910 0 4890 0 {lab=NBIAS}
N 4950 0 4950 30 {lab=VSS}
N 4950 30 4950 300 {lab=VSS}
N 5110 0 5090 0 {lab=KS}
N 5150 -30 5150 -50 {lab=PO}
N 5150 0 5150 30 {lab=VSS}
N 5150 30 5150 300 {lab=VSS}
C {iopin.sym} -300 -650 0 1 {name=p1 lab=VIN}
C {iopin.sym} -300 -570 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 -490 0 1 {name=p3 lab=VOUT}
C {iopin.sym} -300 -410 0 1 {name=p4 lab=GATE}
C {iopin.sym} -300 -330 0 1 {name=p5 lab=OUT}
C {iopin.sym} -300 -250 0 1 {name=p6 lab=NBIAS}
C {iopin.sym} -300 -170 0 1 {name=p7 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -550 0 0 {name=Mpr[3:0] W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l1 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mbs[3:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 120 -50 0 0 {name=l3 lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=Cb W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -550 0 0 {name=l4 lab=B}
C {lab_pin.sym} 300 -450 0 0 {name=l5 lab=VIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=Rb L=25 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 300 -350 0 0 {name=l6 lab=SP}
C {lab_pin.sym} 300 -250 0 0 {name=l7 lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -80 0 0 {name=C1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l8 lab=SP}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=Mo[15:0] W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -550 0 0 {name=l10 lab=SP}
C {lab_pin.sym} 620 -500 0 0 {name=l11 lab=PO}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -550 0 0 {name=Mbfs[3:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -550 0 0 {name=l12 lab=PBIAS}
C {lab_pin.sym} 1020 -500 0 0 {name=l13 lab=BF}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mbf[3:0] W=0.6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l14 lab=BF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cbf W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -50 0 0 {name=l15 lab=BF}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=Rf L=6 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -350 0 0 {name=l16 lab=FD}
C {lab_pin.sym} 1200 -250 0 0 {name=l17 lab=BF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=Cf W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -350 0 0 {name=l18 lab=FD}
C {lab_pin.sym} 1400 -250 0 0 {name=l19 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=Mk[21:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1510 0 0 0 {name=l20 lab=FD}
C {lab_pin.sym} 1570 -50 0 0 {name=l21 lab=NO}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=Msub[7:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1710 0 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 1770 -50 0 0 {name=l23 lab=NO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -350 0 0 {name=Mcp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2010 -350 0 0 {name=l24 lab=NBIAS}
C {lab_pin.sym} 2070 -300 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 2070 -400 0 0 {name=l26 lab=PO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -150 0 0 {name=Mcn W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2090 -150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2010 -150 0 0 {name=l28 lab=NBIAS}
C {lab_pin.sym} 2070 -200 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 2070 -100 0 0 {name=l30 lab=NO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -350 0 0 {name=Mc[39:0] W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2410 -350 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 2470 -300 0 0 {name=l32 lab=GS}
C {lab_pin.sym} 2470 -400 0 0 {name=l33 lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 2450 0 0 0 {name=Mn2[2:0] W=1 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2410 0 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 2470 -50 0 0 {name=l35 lab=GS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mn3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 0 0 0 {name=l36 lab=N1}
C {lab_pin.sym} 2720 -50 0 0 {name=l37 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -550 0 0 {name=Mrf W=3 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -480 0 0 {name=l38 lab=VR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 -300 0 0 {name=Mcr[3:0] W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 -230 0 0 {name=l39 lab=VC}
C {lab_pin.sym} 2970 -350 0 0 {name=l40 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 2950 0 0 0 {name=Mcs[2:0] W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 0 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 2970 -50 0 0 {name=l42 lab=VC}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -550 0 0 {name=Mhu W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3410 -550 0 0 {name=l43 lab=PBIAS}
C {lab_pin.sym} 3470 -500 0 0 {name=l44 lab=HF}
C {sky130_fd_pr/nfet_01v8.sym} 3450 0 0 0 {name=Mhf W=1 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3410 0 0 0 {name=l45 lab=N1}
C {lab_pin.sym} 3470 -50 0 0 {name=l46 lab=HF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=Chf W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3600 -50 0 0 {name=l47 lab=HF}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -550 0 0 {name=Mkr W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3710 -550 0 0 {name=l48 lab=HF}
C {lab_pin.sym} 3770 -500 0 0 {name=l49 lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -550 0 0 {name=Mhr W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3910 -550 0 0 {name=l50 lab=N3}
C {lab_pin.sym} 3970 -500 0 0 {name=l51 lab=HR}
C {sky130_fd_pr/nfet_01v8.sym} 3950 0 0 0 {name=Mhd W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3910 0 0 0 {name=l52 lab=NBIAS}
C {lab_pin.sym} 3970 -50 0 0 {name=l53 lab=HR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 0 0 0 {name=Chr W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4100 -50 0 0 {name=l54 lab=HR}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=Mkf W=1 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 0 0 0 {name=l55 lab=HR}
C {lab_pin.sym} 4320 -50 0 0 {name=l56 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -550 0 0 {name=Mbp W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 -550 0 0 {name=l57 lab=PBIAS}
C {lab_pin.sym} 5520 -500 0 0 {name=l58 lab=BN}
C {sky130_fd_pr/nfet_01v8.sym} 5500 0 0 0 {name=Mnr W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -70 0 0 {name=l59 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 0 0 0 {name=Cbn W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5700 -50 0 0 {name=l60 lab=BN}
C {sky130_fd_pr/res_high_po_0p35.sym} 5700 -300 0 0 {name=Rn L=60 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 5700 -350 0 0 {name=l61 lab=SN}
C {lab_pin.sym} 5700 -250 0 0 {name=l62 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 -300 0 0 {name=C2 W=19 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5900 -350 0 0 {name=l63 lab=SN}
C {lab_pin.sym} 5900 -250 0 0 {name=l64 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 6100 0 0 0 {name=Mon[3:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6060 0 0 0 {name=l65 lab=SN}
C {lab_pin.sym} 6120 -50 0 0 {name=l66 lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -550 0 0 {name=Mpsub[5:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6060 -550 0 0 {name=l67 lab=PBIAS}
C {lab_pin.sym} 6120 -500 0 0 {name=l68 lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -550 0 0 {name=Mp3 W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 -480 0 0 {name=l69 lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -550 0 0 {name=Mp5 W=1 L=0.18 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6460 -550 0 0 {name=l70 lab=N3}
C {lab_pin.sym} 6520 -500 0 0 {name=l71 lab=GATE}
C {sky130_fd_pr/pfet_01v8.sym} 6700 -550 0 0 {name=Mp4 W=1 L=0.18 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6660 -550 0 0 {name=l72 lab=N3}
C {lab_pin.sym} 6720 -500 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} -100 -700 0 0 {name=l74 lab=VIN}
C {lab_pin.sym} -100 300 0 0 {name=l75 lab=VSS}
N 7040 -550 7040 -580 {lab=VIN}
N 7000 -550 6980 -550 {lab=N3}
N 7040 -520 7040 -500 {lab=RS}
N 7040 -580 7040 -700 {lab=VIN}
N 7040 0 7040 30 {lab=VSS}
N 7040 30 7040 300 {lab=VSS}
N 7000 0 6980 0 {lab=RS}
N 6980 0 6980 -50 {lab=RS}
N 6980 -50 7040 -50 {lab=RS}
N 7040 -50 7040 -30 {lab=RS}
N 7040 -50 7040 -70 {lab=RS}
N 7240 0 7240 30 {lab=VSS}
N 7240 30 7240 300 {lab=VSS}
N 7200 0 7180 0 {lab=NBIAS}
N 7240 -30 7240 -50 {lab=RS}
N 7480 0 7480 30 {lab=VSS}
N 7480 30 7480 300 {lab=VSS}
N 7440 0 7420 0 {lab=RS}
N 7480 -30 7480 -50 {lab=VOUT}
N 6720 -700 7040 -700 {lab=VIN}
N 6120 300 7480 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7020 -550 0 0 {name=Mrm W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 -550 0 0 {name=lr1 lab=N3}
C {lab_pin.sym} 7040 -500 0 0 {name=lr2 lab=RS}
C {lab_pin.sym} 7040 -70 0 0 {name=lr3 lab=RS}
C {sky130_fd_pr/nfet_01v8.sym} 7020 0 0 0 {name=Mrd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 0 0 0 {name=lr4 lab=NBIAS}
C {lab_pin.sym} 7240 -50 0 0 {name=lr5 lab=RS}
C {sky130_fd_pr/nfet_01v8.sym} 7220 0 0 0 {name=Mrb W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 0 0 0 {name=lr6 lab=RS}
C {lab_pin.sym} 7480 -50 0 0 {name=lr7 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 7460 0 0 0 {name=Msink W=1 L=0.15 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4530 -550 0 0 {name=Mip W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4490 -550 0 0 {name=lh1 lab=HF}
C {sky130_fd_pr/nfet_01v8.sym} 4530 0 0 0 {name=Min W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4490 0 0 0 {name=lh2 lab=HF}
C {lab_pin.sym} 4550 -300 0 1 {name=lh3 lab=HB}
C {sky130_fd_pr/pfet_01v8.sym} 4730 -550 0 0 {name=Mhs W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4690 -550 0 0 {name=lh4 lab=HF}
C {lab_pin.sym} 4750 -500 0 0 {name=lh5 lab=HS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4750 0 0 0 {name=Chs W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4750 -50 0 0 {name=lh6 lab=HS}
C {sky130_fd_pr/pfet_01v8.sym} 4930 -300 0 0 {name=Mkp W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4950 -350 0 0 {name=lh7 lab=HS}
C {lab_pin.sym} 4890 -300 0 0 {name=lh8 lab=HB}
C {lab_pin.sym} 4970 -300 0 1 {name=lh9 lab=VIN}
C {lab_pin.sym} 4950 -150 0 1 {name=lh10 lab=KS}
C {sky130_fd_pr/nfet_01v8.sym} 4930 0 0 0 {name=Mkd W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4890 0 0 0 {name=lh11 lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 5130 0 0 0 {name=Mko W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5090 0 0 0 {name=lh12 lab=KS}
C {lab_pin.sym} 5150 -50 0 0 {name=lh13 lab=PO}
