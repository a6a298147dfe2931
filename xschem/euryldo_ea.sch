v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euryldo_ea: two-stage push-pull error amplifier} -140 -940 0 0 0.6 0.6 {}
T {pull-up mirror} 40 -850 0 0 0.4 0.4 {}
T {tail} 600 -660 0 0 0.4 0.4 {}
T {input pair} 550 -400 0 0 0.4 0.4 {}
T {mirror loads} 530 -250 0 0 0.4 0.4 {}
T {push-pull output} 1070 -850 0 0 0.4 0.4 {}
T {Miller capacitor} 1560 -480 0 0 0.4 0.4 {}
T {Two PBIAS units give 1 uA, and the sense finger
adds 1/1500 of the load current at TAIL.} 800 -545 0 0 0.2 0.2 {}
T {lvt devices in their own well at TAIL leave
the pair 0.5 V of headroom above REF at ss_cold.} 160 -270 0 0 0.2 0.2 {}
T {W/L = 100 keeps the pair in weak
inversion up to 21 uA.} 840 -270 0 0 0.2 0.2 {}
T {W/L = 32 keeps the pull-down saturated
with OUT down to about 0.2 V at ss_cold
and 20 mA, and L = 2 keeps the gain there.} 560 -175 0 0 0.2 0.2 {}
T {Two units mirror B
at a ratio of 2.} 1370 -120 0 0 0.2 0.2 {}
T {Two units mirror C at a ratio of 2,
and W/L = 10 keeps the pull-up
from clipping below the tail.} 1370 -720 0 0 0.2 0.2 {}
T {12 pF} 1660 -240 0 0 0.2 0.2 {}
T {not used in this cell} -90 -330 0 0 0.2 0.2 {}
N -120 -780 80 -780 {lab=VIN}
N 80 -780 300 -780 {lab=VIN}
N 300 -780 1080 -780 {lab=VIN}
N 1080 -780 1280 -780 {lab=VIN}
N -120 -20 80 -20 {lab=VSS}
N 80 -20 440 -20 {lab=VSS}
N 440 -20 800 -20 {lab=VSS}
N 800 -20 1080 -20 {lab=VSS}
N 1080 -20 1280 -20 {lab=VSS}
N 80 -700 80 -730 {lab=VIN}
N 80 -100 80 -70 {lab=VSS}
N 80 -730 80 -780 {lab=VIN}
N 80 -70 80 -20 {lab=VSS}
N 80 -670 80 -620 {lab=C}
N 80 -620 80 -400 {lab=C}
N 80 -400 80 -230 {lab=C}
N 80 -170 80 -130 {lab=CD}
N 80 -620 140 -620 {lab=C}
N 140 -620 140 -700 {lab=C}
N 540 -540 540 -570 {lab=VIN}
N 700 -540 700 -570 {lab=VIN}
N 580 -540 640 -540 {lab=PBIAS}
N 640 -540 660 -540 {lab=PBIAS}
N 540 -570 540 -590 {lab=VIN}
N 540 -590 500 -590 {lab=VIN}
N 540 -510 540 -480 {lab=TAIL}
N 540 -480 620 -480 {lab=TAIL}
N 700 -570 700 -590 {lab=VIN}
N 700 -590 740 -590 {lab=VIN}
N 700 -510 700 -480 {lab=TAIL}
N 700 -480 620 -480 {lab=TAIL}
N 620 -480 620 -420 {lab=TAIL}
N 440 -320 440 -350 {lab=TAIL}
N 800 -320 800 -350 {lab=TAIL}
N 440 -420 620 -420 {lab=TAIL}
N 620 -420 700 -420 {lab=TAIL}
N 700 -420 800 -420 {lab=TAIL}
N 440 -350 440 -420 {lab=TAIL}
N 800 -350 800 -420 {lab=TAIL}
N 400 -320 360 -320 {lab=REF}
N 840 -320 880 -320 {lab=FB}
N 440 -100 440 -70 {lab=VSS}
N 800 -100 800 -70 {lab=VSS}
N 440 -290 440 -230 {lab=A}
N 440 -230 440 -180 {lab=A}
N 440 -180 440 -130 {lab=A}
N 800 -290 800 -230 {lab=B}
N 800 -230 800 -180 {lab=B}
N 800 -180 800 -130 {lab=B}
N 440 -180 380 -180 {lab=A}
N 380 -180 380 -100 {lab=A}
N 800 -180 860 -180 {lab=B}
N 860 -180 860 -100 {lab=B}
N 120 -100 380 -100 {lab=A}
N 380 -100 400 -100 {lab=A}
N 440 -70 440 -20 {lab=VSS}
N 800 -70 800 -20 {lab=VSS}
N 1080 -100 1080 -70 {lab=VSS}
N 1280 -100 1280 -70 {lab=VSS}
N 1080 -700 1080 -730 {lab=VIN}
N 1280 -700 1280 -730 {lab=VIN}
N 840 -100 860 -100 {lab=B}
N 860 -100 1040 -100 {lab=B}
N 120 -700 140 -700 {lab=C}
N 140 -700 1040 -700 {lab=C}
N 1240 -100 1200 -100 {lab=B}
N 1240 -700 1200 -700 {lab=C}
N 1080 -70 1080 -20 {lab=VSS}
N 1080 -230 1080 -380 {lab=OUT}
N 1080 -170 1080 -130 {lab=OD}
N 1280 -70 1280 -20 {lab=VSS}
N 1280 -230 1280 -380 {lab=OUT}
N 1280 -170 1280 -130 {lab=OE}
N 1080 -730 1080 -780 {lab=VIN}
N 1080 -670 1080 -380 {lab=OUT}
N 1280 -730 1280 -780 {lab=VIN}
N 1280 -670 1280 -380 {lab=OUT}
N 1080 -380 1280 -380 {lab=OUT}
N 1280 -380 1480 -380 {lab=OUT}
N 1480 -380 1640 -380 {lab=OUT}
N 1640 -380 1800 -380 {lab=OUT}
N 1640 -380 1640 -320 {lab=OUT}
N 1640 -260 1640 -200 {lab=CC}
N 1640 -200 1800 -200 {lab=CC}
C {iopin.sym} -120 -780 0 1 {name=p1 lab=VIN}
C {iopin.sym} -120 -20 0 1 {name=p2 lab=VSS}
C {iopin.sym} -120 -480 0 1 {name=p3 lab=REF}
C {iopin.sym} -120 -440 0 1 {name=p4 lab=FB}
C {iopin.sym} 1800 -380 0 0 {name=p5 lab=OUT}
C {iopin.sym} 1800 -200 0 0 {name=p6 lab=CC}
C {iopin.sym} -120 -400 0 1 {name=p7 lab=TAIL}
C {iopin.sym} -120 -320 0 1 {name=p8 lab=NBIAS}
C {iopin.sym} -120 -520 0 1 {name=p9 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -540 0 1 {name=M1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -540 0 0 {name=M2 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -320 0 0 {name=M3 W=50 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -320 0 1 {name=M4 W=50 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=M5 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 1 {name=M6 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 1 {name=M7 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -100 0 0 {name=M8 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=M9 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 1 {name=M10 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -700 0 0 {name=M11 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -700 0 0 {name=M12 W=20 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -290 0 0 {name=C1 W=76 L=76 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 80 -400 0 0 {name=l1 lab=C}
C {lab_wire.sym} 640 -540 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 500 -590 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 740 -590 0 1 {name=l4 lab=VIN}
C {lab_wire.sym} 700 -420 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 360 -320 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 880 -320 0 1 {name=l7 lab=FB}
C {lab_wire.sym} 440 -230 0 0 {name=l8 lab=A}
C {lab_wire.sym} 800 -230 0 1 {name=l9 lab=B}
C {lab_pin.sym} 1200 -100 0 0 {name=l10 lab=B}
C {lab_pin.sym} 1200 -700 0 0 {name=l11 lab=C}
T {cascodes} 1130 -250 0 0 0.4 0.4 {}
T {Each cascode takes its gate from its own
mirror and holds the mirror drain near 0.1 V,
so OUT keeps little conductance to VSS down
to OUT = 0.18 V at ss_cold (PSRR at 10 kHz).} 1370 -340 0 0 0.2 0.2 {}
T {supply feed-forward} 320 -670 0 0 0.4 0.4 {}
T {3 pF from VIN into A is mirrored twice into OUT,
so OUT and the gate follow VIN at 10 kHz.} 320 -645 0 0 0.2 0.2 {}
T {dead reference} 2000 -900 0 0 0.4 0.4 {}
T {KE falls while PBIAS sits at VIN (bias dead), and C3 holds it low until M14 conducts.
KR rises while REF is under about 0.3 V or while the bias is dead. M15 and M16 are weak,
so M17 holds KR low with REF at 0.6 V. A high KR pulls OUT to VIN through M20 and
discharges CC (VOUT) through M21, which keeps the array off. All of it is off at rest.} 2000 -870 0 0 0.2 0.2 {}
N 120 -200 120 -100 {lab=A}
N 80 -200 40 -200 {lab=VSS}
N 1040 -200 1040 -100 {lab=B}
N 1080 -200 1120 -200 {lab=VSS}
N 1240 -200 1240 -100 {lab=B}
N 1280 -200 1320 -200 {lab=VSS}
N 300 -590 300 -780 {lab=VIN}
N 300 -530 300 -500 {lab=A}
N 1960 -780 2800 -780 {lab=VIN}
N 1960 -20 2800 -20 {lab=VSS}
N 2100 -710 2100 -780 {lab=VIN}
N 2100 -680 2130 -680 {lab=VIN}
N 2130 -680 2130 -780 {lab=VIN}
N 2020 -680 2060 -680 {lab=PBIAS}
N 2020 -400 2060 -400 {lab=PBIAS}
N 2100 -650 2100 -520 {lab=KE}
N 2100 -520 2100 -430 {lab=KE}
N 2100 -370 2100 -340 {lab=NBIAS}
N 2100 -400 2140 -400 {lab=VSS}
N 2100 -520 2180 -520 {lab=KE}
N 2180 -520 2180 -330 {lab=KE}
N 2180 -270 2180 -20 {lab=VSS}
N 2320 -710 2320 -780 {lab=VIN}
N 2320 -680 2350 -680 {lab=VIN}
N 2350 -680 2350 -780 {lab=VIN}
N 2420 -710 2420 -780 {lab=VIN}
N 2420 -680 2390 -680 {lab=VIN}
N 2390 -680 2390 -780 {lab=VIN}
N 2240 -680 2280 -680 {lab=PBIAS}
N 2460 -680 2480 -680 {lab=KE}
N 2480 -680 2480 -600 {lab=KE}
N 2480 -600 2220 -600 {lab=KE}
N 2220 -600 2220 -520 {lab=KE}
N 2220 -520 2180 -520 {lab=KE}
N 2320 -650 2320 -560 {lab=KR}
N 2420 -650 2420 -560 {lab=KR}
N 2320 -560 2420 -560 {lab=KR}
N 2320 -560 2320 -430 {lab=KR}
N 2240 -400 2280 -400 {lab=REF}
N 2320 -400 2320 -370 {lab=VSS}
N 2320 -370 2320 -20 {lab=VSS}
N 2580 -710 2580 -780 {lab=VIN}
N 2580 -680 2610 -680 {lab=VIN}
N 2610 -680 2610 -780 {lab=VIN}
N 2740 -710 2740 -780 {lab=VIN}
N 2740 -680 2760 -680 {lab=VIN}
N 2760 -680 2760 -780 {lab=VIN}
N 2420 -560 2500 -560 {lab=KR}
N 2500 -560 2500 -680 {lab=KR}
N 2500 -680 2540 -680 {lab=KR}
N 2500 -560 2500 -400 {lab=KR}
N 2500 -400 2540 -400 {lab=KR}
N 2580 -650 2580 -560 {lab=KRB}
N 2580 -560 2580 -430 {lab=KRB}
N 2580 -560 2680 -560 {lab=KRB}
N 2680 -560 2680 -680 {lab=KRB}
N 2680 -680 2700 -680 {lab=KRB}
N 2580 -370 2580 -20 {lab=VSS}
N 2580 -400 2610 -400 {lab=VSS}
N 2610 -400 2610 -20 {lab=VSS}
N 2740 -650 2740 -600 {lab=OUT}
N 2740 -600 2800 -600 {lab=OUT}
N 2500 -400 2500 -200 {lab=KR}
N 2500 -200 2700 -200 {lab=KR}
N 2740 -230 2740 -260 {lab=CC}
N 2740 -260 2800 -260 {lab=CC}
N 2740 -170 2740 -20 {lab=VSS}
N 2740 -200 2770 -200 {lab=VSS}
N 2770 -200 2770 -20 {lab=VSS}
N 2320 -400 2350 -400 {lab=VSS}
N 2350 -400 2350 -20 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 1 {name=MC7 W=80 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -200 0 0 {name=MC8 W=80 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -200 0 0 {name=MC9 W=80 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -200 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} 80 -150 0 1 {name=l28 lab=CD}
C {lab_wire.sym} 1080 -150 0 0 {name=l29 lab=OD}
C {lab_wire.sym} 1280 -150 0 0 {name=l30 lab=OE}
C {lab_pin.sym} 300 -500 0 0 {name=l31 lab=A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -560 2 0 {name=C2 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1960 -780 0 0 {name=l15 lab=VIN}
C {lab_pin.sym} 1960 -20 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -680 0 0 {name=M13 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -400 0 0 {name=M14 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -300 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 2020 -400 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 2100 -340 0 0 {name=l19 lab=NBIAS}
C {lab_pin.sym} 2140 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -680 0 0 {name=M15 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -680 0 1 {name=M16 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -400 0 0 {name=M17 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2240 -680 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 2240 -400 0 0 {name=l22 lab=REF}
C {lab_wire.sym} 2200 -520 0 0 {name=l23 lab=KE}
C {lab_wire.sym} 2360 -560 0 0 {name=l24 lab=KR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -680 0 0 {name=M18 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -400 0 0 {name=M19 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -680 0 0 {name=M20 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -200 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2620 -560 0 0 {name=l25 lab=KRB}
C {lab_pin.sym} 2800 -600 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 2800 -260 0 1 {name=l27 lab=CC}
