v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -680 0 0 {name=p1 lab=OUTP}
C {ipin.sym} 60 -640 0 0 {name=p2 lab=OUTN}
C {ipin.sym} 60 -600 0 0 {name=p3 lab=VCM}
C {ipin.sym} 60 -560 0 0 {name=p4 lab=TEST}
C {ipin.sym} 60 -520 0 0 {name=p5 lab=SEL1}
C {ipin.sym} 60 -480 0 0 {name=p6 lab=SEL0}
C {ipin.sym} 60 -440 0 0 {name=p7 lab=PT}
C {opin.sym} 60 -400 0 0 {name=p8 lab=DP}
C {opin.sym} 60 -360 0 0 {name=p9 lab=DN}
C {ipin.sym} 60 -320 0 0 {name=p10 lab=HOLDP}
C {ipin.sym} 60 -280 0 0 {name=p11 lab=HOLDN}
C {opin.sym} 60 -240 0 0 {name=p12 lab=ATP}
C {opin.sym} 60 -200 0 0 {name=p13 lab=ATN}
C {iopin.sym} 60 -160 0 1 {name=p14 lab=VDD}
C {iopin.sym} 60 -120 0 1 {name=p15 lab=VSS}
T {each mode has a pair of tails, and each tail feeds one input device and its replica on the hold node of the same wire} 280 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MI1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l2 lab=SEL1}
C {lab_pin.sym} 580 230 0 0 {name=l3 lab=SEL1B}
C {lab_pin.sym} 580 200 0 0 {name=l4 lab=VDD}
T {select inverter, minimum} 600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=MI1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 170 0 0 {name=l5 lab=SEL1B}
C {lab_pin.sym} 800 200 0 0 {name=l6 lab=SEL1}
C {lab_pin.sym} 840 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 840 200 0 0 {name=l8 lab=VSS}
T {select inverter, minimum} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MI0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l10 lab=SEL0}
C {lab_pin.sym} 1100 230 0 0 {name=l11 lab=SEL0B}
C {lab_pin.sym} 1100 200 0 0 {name=l12 lab=VDD}
T {select inverter, minimum} 1120 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=MI0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 170 0 0 {name=l13 lab=SEL0B}
C {lab_pin.sym} 1320 200 0 0 {name=l14 lab=SEL0}
C {lab_pin.sym} 1360 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1360 200 0 0 {name=l16 lab=VSS}
T {select inverter, minimum} 1380 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MNSp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=TEST}
C {lab_pin.sym} 1620 230 0 0 {name=l19 lab=STRAIGHTB}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=VDD}
T {three-input nand, 2x for the stack} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 200 0 0 {name=MNSn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 170 0 0 {name=l21 lab=STRAIGHTB}
C {lab_pin.sym} 1840 200 0 0 {name=l22 lab=TEST}
C {lab_pin.sym} 1880 230 0 0 {name=l23 lab=MNS_0}
C {lab_pin.sym} 1880 200 0 0 {name=l24 lab=VSS}
T {three-input nand, 2x for the stack} 1900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 200 0 0 {name=MNSp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2100 200 0 0 {name=l26 lab=SEL1B}
C {lab_pin.sym} 2140 230 0 0 {name=l27 lab=STRAIGHTB}
C {lab_pin.sym} 2140 200 0 0 {name=l28 lab=VDD}
T {three-input nand, 2x for the stack} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 200 0 0 {name=MNSn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 170 0 0 {name=l29 lab=MNS_0}
C {lab_pin.sym} 2360 200 0 0 {name=l30 lab=SEL1B}
C {lab_pin.sym} 2400 230 0 0 {name=l31 lab=MNS_1}
C {lab_pin.sym} 2400 200 0 0 {name=l32 lab=VSS}
T {three-input nand, 2x for the stack} 2420 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MNSp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 410 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=SEL0B}
C {lab_pin.sym} 320 470 0 0 {name=l35 lab=STRAIGHTB}
C {lab_pin.sym} 320 440 0 0 {name=l36 lab=VDD}
T {three-input nand, 2x for the stack} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=MNSn2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 410 0 0 {name=l37 lab=MNS_1}
C {lab_pin.sym} 540 440 0 0 {name=l38 lab=SEL0B}
C {lab_pin.sym} 580 470 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l40 lab=VSS}
T {three-input nand, 2x for the stack} 600 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 440 0 0 {name=MNCp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 800 440 0 0 {name=l42 lab=TEST}
C {lab_pin.sym} 840 470 0 0 {name=l43 lab=CROSSEDB}
C {lab_pin.sym} 840 440 0 0 {name=l44 lab=VDD}
T {three-input nand, 2x for the stack} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNCn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 410 0 0 {name=l45 lab=CROSSEDB}
C {lab_pin.sym} 1060 440 0 0 {name=l46 lab=TEST}
C {lab_pin.sym} 1100 470 0 0 {name=l47 lab=MNC_0}
C {lab_pin.sym} 1100 440 0 0 {name=l48 lab=VSS}
T {three-input nand, 2x for the stack} 1120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 440 0 0 {name=MNCp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 410 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1320 440 0 0 {name=l50 lab=SEL1B}
C {lab_pin.sym} 1360 470 0 0 {name=l51 lab=CROSSEDB}
C {lab_pin.sym} 1360 440 0 0 {name=l52 lab=VDD}
T {three-input nand, 2x for the stack} 1380 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MNCn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 410 0 0 {name=l53 lab=MNC_0}
C {lab_pin.sym} 1580 440 0 0 {name=l54 lab=SEL1B}
C {lab_pin.sym} 1620 470 0 0 {name=l55 lab=MNC_1}
C {lab_pin.sym} 1620 440 0 0 {name=l56 lab=VSS}
T {three-input nand, 2x for the stack} 1640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 440 0 0 {name=MNCp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 410 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1840 440 0 0 {name=l58 lab=SEL0}
C {lab_pin.sym} 1880 470 0 0 {name=l59 lab=CROSSEDB}
C {lab_pin.sym} 1880 440 0 0 {name=l60 lab=VDD}
T {three-input nand, 2x for the stack} 1900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 440 0 0 {name=MNCn2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 410 0 0 {name=l61 lab=MNC_1}
C {lab_pin.sym} 2100 440 0 0 {name=l62 lab=SEL0}
C {lab_pin.sym} 2140 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2140 440 0 0 {name=l64 lab=VSS}
T {three-input nand, 2x for the stack} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 440 0 0 {name=MNZp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 410 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2360 440 0 0 {name=l66 lab=TEST}
C {lab_pin.sym} 2400 470 0 0 {name=l67 lab=ZEROB}
C {lab_pin.sym} 2400 440 0 0 {name=l68 lab=VDD}
T {three-input nand, 2x for the stack} 2420 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=MNZn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 650 0 0 {name=l69 lab=ZEROB}
C {lab_pin.sym} 280 680 0 0 {name=l70 lab=TEST}
C {lab_pin.sym} 320 710 0 0 {name=l71 lab=MNZ_0}
C {lab_pin.sym} 320 680 0 0 {name=l72 lab=VSS}
T {three-input nand, 2x for the stack} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 680 0 0 {name=MNZp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 650 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 540 680 0 0 {name=l74 lab=SEL1}
C {lab_pin.sym} 580 710 0 0 {name=l75 lab=ZEROB}
C {lab_pin.sym} 580 680 0 0 {name=l76 lab=VDD}
T {three-input nand, 2x for the stack} 600 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 680 0 0 {name=MNZn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 650 0 0 {name=l77 lab=MNZ_0}
C {lab_pin.sym} 800 680 0 0 {name=l78 lab=SEL1}
C {lab_pin.sym} 840 710 0 0 {name=l79 lab=MNZ_1}
C {lab_pin.sym} 840 680 0 0 {name=l80 lab=VSS}
T {three-input nand, 2x for the stack} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 680 0 0 {name=MNZp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 650 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 680 0 0 {name=l82 lab=SEL0B}
C {lab_pin.sym} 1100 710 0 0 {name=l83 lab=ZEROB}
C {lab_pin.sym} 1100 680 0 0 {name=l84 lab=VDD}
T {three-input nand, 2x for the stack} 1120 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 680 0 0 {name=MNZn2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 650 0 0 {name=l85 lab=MNZ_1}
C {lab_pin.sym} 1320 680 0 0 {name=l86 lab=SEL0B}
C {lab_pin.sym} 1360 710 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1360 680 0 0 {name=l88 lab=VSS}
T {three-input nand, 2x for the stack} 1380 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 680 0 0 {name=MNDp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 650 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 680 0 0 {name=l90 lab=TEST}
C {lab_pin.sym} 1620 710 0 0 {name=l91 lab=CHECKB}
C {lab_pin.sym} 1620 680 0 0 {name=l92 lab=VDD}
T {three-input nand, 2x for the stack} 1640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 680 0 0 {name=MNDn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 650 0 0 {name=l93 lab=CHECKB}
C {lab_pin.sym} 1840 680 0 0 {name=l94 lab=TEST}
C {lab_pin.sym} 1880 710 0 0 {name=l95 lab=MND_0}
C {lab_pin.sym} 1880 680 0 0 {name=l96 lab=VSS}
T {three-input nand, 2x for the stack} 1900 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 680 0 0 {name=MNDp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 650 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2100 680 0 0 {name=l98 lab=SEL1}
C {lab_pin.sym} 2140 710 0 0 {name=l99 lab=CHECKB}
C {lab_pin.sym} 2140 680 0 0 {name=l100 lab=VDD}
T {three-input nand, 2x for the stack} 2160 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 680 0 0 {name=MNDn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 650 0 0 {name=l101 lab=MND_0}
C {lab_pin.sym} 2360 680 0 0 {name=l102 lab=SEL1}
C {lab_pin.sym} 2400 710 0 0 {name=l103 lab=MND_1}
C {lab_pin.sym} 2400 680 0 0 {name=l104 lab=VSS}
T {three-input nand, 2x for the stack} 2420 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 920 0 0 {name=MNDp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 890 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 280 920 0 0 {name=l106 lab=SEL0}
C {lab_pin.sym} 320 950 0 0 {name=l107 lab=CHECKB}
C {lab_pin.sym} 320 920 0 0 {name=l108 lab=VDD}
T {three-input nand, 2x for the stack} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 920 0 0 {name=MNDn2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 890 0 0 {name=l109 lab=MND_1}
C {lab_pin.sym} 540 920 0 0 {name=l110 lab=SEL0}
C {lab_pin.sym} 580 950 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 580 920 0 0 {name=l112 lab=VSS}
T {three-input nand, 2x for the stack} 600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 920 0 0 {name=MNBp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 890 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 800 920 0 0 {name=l114 lab=SEL1}
C {lab_pin.sym} 840 950 0 0 {name=l115 lab=NOTBOTH}
C {lab_pin.sym} 840 920 0 0 {name=l116 lab=VDD}
T {nand, 2x for the stack} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 920 0 0 {name=MNBn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 890 0 0 {name=l117 lab=NOTBOTH}
C {lab_pin.sym} 1060 920 0 0 {name=l118 lab=SEL1}
C {lab_pin.sym} 1100 950 0 0 {name=l119 lab=MNB_0}
C {lab_pin.sym} 1100 920 0 0 {name=l120 lab=VSS}
T {nand, 2x for the stack} 1120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 920 0 0 {name=MNBp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 890 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1320 920 0 0 {name=l122 lab=SEL0}
C {lab_pin.sym} 1360 950 0 0 {name=l123 lab=NOTBOTH}
C {lab_pin.sym} 1360 920 0 0 {name=l124 lab=VDD}
T {nand, 2x for the stack} 1380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=MNBn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 890 0 0 {name=l125 lab=MNB_0}
C {lab_pin.sym} 1580 920 0 0 {name=l126 lab=SEL0}
C {lab_pin.sym} 1620 950 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 920 0 0 {name=l128 lab=VSS}
T {nand, 2x for the stack} 1640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 920 0 0 {name=MNHp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 890 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1840 920 0 0 {name=l130 lab=TEST}
C {lab_pin.sym} 1880 950 0 0 {name=l131 lab=HOLDB}
C {lab_pin.sym} 1880 920 0 0 {name=l132 lab=VDD}
T {nand, 2x for the stack} 1900 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 920 0 0 {name=MNHn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 890 0 0 {name=l133 lab=HOLDB}
C {lab_pin.sym} 2100 920 0 0 {name=l134 lab=TEST}
C {lab_pin.sym} 2140 950 0 0 {name=l135 lab=MNH_0}
C {lab_pin.sym} 2140 920 0 0 {name=l136 lab=VSS}
T {nand, 2x for the stack} 2160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 920 0 0 {name=MNHp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 890 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2360 920 0 0 {name=l138 lab=NOTBOTH}
C {lab_pin.sym} 2400 950 0 0 {name=l139 lab=HOLDB}
C {lab_pin.sym} 2400 920 0 0 {name=l140 lab=VDD}
T {nand, 2x for the stack} 2420 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1160 0 0 {name=MNHn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1130 0 0 {name=l141 lab=MNH_0}
C {lab_pin.sym} 280 1160 0 0 {name=l142 lab=NOTBOTH}
C {lab_pin.sym} 320 1190 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 320 1160 0 0 {name=l144 lab=VSS}
T {nand, 2x for the stack} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1160 0 0 {name=MV0p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1130 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 540 1160 0 0 {name=l146 lab=STRAIGHTB}
C {lab_pin.sym} 580 1190 0 0 {name=l147 lab=STRAIGHT}
C {lab_pin.sym} 580 1160 0 0 {name=l148 lab=VDD}
T {inverter, minimum} 600 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1160 0 0 {name=MV0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1130 0 0 {name=l149 lab=STRAIGHT}
C {lab_pin.sym} 800 1160 0 0 {name=l150 lab=STRAIGHTB}
C {lab_pin.sym} 840 1190 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 840 1160 0 0 {name=l152 lab=VSS}
T {inverter, minimum} 860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1160 0 0 {name=MV1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1130 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1060 1160 0 0 {name=l154 lab=CROSSEDB}
C {lab_pin.sym} 1100 1190 0 0 {name=l155 lab=CROSSED}
C {lab_pin.sym} 1100 1160 0 0 {name=l156 lab=VDD}
T {inverter, minimum} 1120 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1160 0 0 {name=MV1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1130 0 0 {name=l157 lab=CROSSED}
C {lab_pin.sym} 1320 1160 0 0 {name=l158 lab=CROSSEDB}
C {lab_pin.sym} 1360 1190 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1360 1160 0 0 {name=l160 lab=VSS}
T {inverter, minimum} 1380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1160 0 0 {name=MV2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1130 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1580 1160 0 0 {name=l162 lab=ZEROB}
C {lab_pin.sym} 1620 1190 0 0 {name=l163 lab=ZERO}
C {lab_pin.sym} 1620 1160 0 0 {name=l164 lab=VDD}
T {inverter, minimum} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1160 0 0 {name=MV2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1130 0 0 {name=l165 lab=ZERO}
C {lab_pin.sym} 1840 1160 0 0 {name=l166 lab=ZEROB}
C {lab_pin.sym} 1880 1190 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1880 1160 0 0 {name=l168 lab=VSS}
T {inverter, minimum} 1900 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1160 0 0 {name=MV3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1130 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2100 1160 0 0 {name=l170 lab=CHECKB}
C {lab_pin.sym} 2140 1190 0 0 {name=l171 lab=CHECK}
C {lab_pin.sym} 2140 1160 0 0 {name=l172 lab=VDD}
T {inverter, minimum} 2160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1160 0 0 {name=MV3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1130 0 0 {name=l173 lab=CHECK}
C {lab_pin.sym} 2360 1160 0 0 {name=l174 lab=CHECKB}
C {lab_pin.sym} 2400 1190 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2400 1160 0 0 {name=l176 lab=VSS}
T {inverter, minimum} 2420 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MV4p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 280 1400 0 0 {name=l178 lab=HOLDB}
C {lab_pin.sym} 320 1430 0 0 {name=l179 lab=HOLD}
C {lab_pin.sym} 320 1400 0 0 {name=l180 lab=VDD}
T {inverter, minimum} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=MV4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1370 0 0 {name=l181 lab=HOLD}
C {lab_pin.sym} 540 1400 0 0 {name=l182 lab=HOLDB}
C {lab_pin.sym} 580 1430 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l184 lab=VSS}
T {inverter, minimum} 600 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1400 0 0 {name=MGS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1370 0 0 {name=l185 lab=PT}
C {lab_pin.sym} 800 1400 0 0 {name=l186 lab=STRAIGHTB}
C {lab_pin.sym} 840 1430 0 0 {name=l187 lab=TAILGS}
C {lab_pin.sym} 840 1400 0 0 {name=l188 lab=VDD}
T {passes pt to the straight tails} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=MUS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1370 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l190 lab=STRAIGHT}
C {lab_pin.sym} 1100 1430 0 0 {name=l191 lab=TAILGS}
C {lab_pin.sym} 1100 1400 0 0 {name=l192 lab=VDD}
T {parks the straight tails off} 1120 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1400 0 0 {name=MTPS W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1370 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1320 1400 0 0 {name=l194 lab=TAILGS}
C {lab_pin.sym} 1360 1430 0 0 {name=l195 lab=TPS}
C {lab_pin.sym} 1360 1400 0 0 {name=l196 lab=VDD}
T {10x pt, 200 uA tail} 1380 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MTNS W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l198 lab=TAILGS}
C {lab_pin.sym} 1620 1430 0 0 {name=l199 lab=TNS}
C {lab_pin.sym} 1620 1400 0 0 {name=l200 lab=VDD}
T {10x pt, 200 uA tail} 1640 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1400 0 0 {name=MPSA W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1370 0 0 {name=l201 lab=TPS}
C {lab_pin.sym} 1840 1400 0 0 {name=l202 lab=OUTP}
C {lab_pin.sym} 1880 1430 0 0 {name=l203 lab=DN}
C {lab_pin.sym} 1880 1400 0 0 {name=l204 lab=TPS}
T {input, gm traded against the outp load} 1900 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1400 0 0 {name=MPSB W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1370 0 0 {name=l205 lab=TPS}
C {lab_pin.sym} 2100 1400 0 0 {name=l206 lab=HOLDP}
C {lab_pin.sym} 2140 1430 0 0 {name=l207 lab=DP}
C {lab_pin.sym} 2140 1400 0 0 {name=l208 lab=TPS}
T {replica of the input} 2160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 1400 0 0 {name=MNSC W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1370 0 0 {name=l209 lab=TNS}
C {lab_pin.sym} 2360 1400 0 0 {name=l210 lab=OUTN}
C {lab_pin.sym} 2400 1430 0 0 {name=l211 lab=DP}
C {lab_pin.sym} 2400 1400 0 0 {name=l212 lab=TNS}
T {input, equal on both wires} 2420 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1640 0 0 {name=MNSD W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1610 0 0 {name=l213 lab=TNS}
C {lab_pin.sym} 280 1640 0 0 {name=l214 lab=HOLDN}
C {lab_pin.sym} 320 1670 0 0 {name=l215 lab=DN}
C {lab_pin.sym} 320 1640 0 0 {name=l216 lab=TNS}
T {replica of the input} 340 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1640 0 0 {name=MGC W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1610 0 0 {name=l217 lab=PT}
C {lab_pin.sym} 540 1640 0 0 {name=l218 lab=CROSSEDB}
C {lab_pin.sym} 580 1670 0 0 {name=l219 lab=TAILGC}
C {lab_pin.sym} 580 1640 0 0 {name=l220 lab=VDD}
T {passes pt to the crossed tails} 600 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1640 0 0 {name=MUC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1610 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 800 1640 0 0 {name=l222 lab=CROSSED}
C {lab_pin.sym} 840 1670 0 0 {name=l223 lab=TAILGC}
C {lab_pin.sym} 840 1640 0 0 {name=l224 lab=VDD}
T {parks the crossed tails off} 860 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1640 0 0 {name=MTPC W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1610 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 1060 1640 0 0 {name=l226 lab=TAILGC}
C {lab_pin.sym} 1100 1670 0 0 {name=l227 lab=TPC}
C {lab_pin.sym} 1100 1640 0 0 {name=l228 lab=VDD}
T {10x pt, 200 uA tail} 1120 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1640 0 0 {name=MTNC W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1610 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1320 1640 0 0 {name=l230 lab=TAILGC}
C {lab_pin.sym} 1360 1670 0 0 {name=l231 lab=TNC}
C {lab_pin.sym} 1360 1640 0 0 {name=l232 lab=VDD}
T {10x pt, 200 uA tail} 1380 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1640 0 0 {name=MPCA W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1610 0 0 {name=l233 lab=TPC}
C {lab_pin.sym} 1580 1640 0 0 {name=l234 lab=OUTN}
C {lab_pin.sym} 1620 1670 0 0 {name=l235 lab=DN}
C {lab_pin.sym} 1620 1640 0 0 {name=l236 lab=TPC}
T {input, gm traded against the outp load} 1640 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1640 0 0 {name=MPCB W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1610 0 0 {name=l237 lab=TPC}
C {lab_pin.sym} 1840 1640 0 0 {name=l238 lab=HOLDP}
C {lab_pin.sym} 1880 1670 0 0 {name=l239 lab=DP}
C {lab_pin.sym} 1880 1640 0 0 {name=l240 lab=TPC}
T {replica of the input} 1900 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1640 0 0 {name=MNCC W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1610 0 0 {name=l241 lab=TNC}
C {lab_pin.sym} 2100 1640 0 0 {name=l242 lab=OUTP}
C {lab_pin.sym} 2140 1670 0 0 {name=l243 lab=DP}
C {lab_pin.sym} 2140 1640 0 0 {name=l244 lab=TNC}
T {input, equal on both wires} 2160 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 1640 0 0 {name=MNCD W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1610 0 0 {name=l245 lab=TNC}
C {lab_pin.sym} 2360 1640 0 0 {name=l246 lab=HOLDN}
C {lab_pin.sym} 2400 1670 0 0 {name=l247 lab=DN}
C {lab_pin.sym} 2400 1640 0 0 {name=l248 lab=TNC}
T {replica of the input} 2420 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1880 0 0 {name=MGZ W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1850 0 0 {name=l249 lab=PT}
C {lab_pin.sym} 280 1880 0 0 {name=l250 lab=ZEROB}
C {lab_pin.sym} 320 1910 0 0 {name=l251 lab=TAILGZ}
C {lab_pin.sym} 320 1880 0 0 {name=l252 lab=VDD}
T {passes pt to the zero tails} 340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1880 0 0 {name=MUZ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1850 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 540 1880 0 0 {name=l254 lab=ZERO}
C {lab_pin.sym} 580 1910 0 0 {name=l255 lab=TAILGZ}
C {lab_pin.sym} 580 1880 0 0 {name=l256 lab=VDD}
T {parks the zero tails off} 600 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1880 0 0 {name=MTPZ W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1850 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 800 1880 0 0 {name=l258 lab=TAILGZ}
C {lab_pin.sym} 840 1910 0 0 {name=l259 lab=TPZ}
C {lab_pin.sym} 840 1880 0 0 {name=l260 lab=VDD}
T {10x pt, 200 uA tail} 860 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1880 0 0 {name=MTNZ W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1850 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1060 1880 0 0 {name=l262 lab=TAILGZ}
C {lab_pin.sym} 1100 1910 0 0 {name=l263 lab=TNZ}
C {lab_pin.sym} 1100 1880 0 0 {name=l264 lab=VDD}
T {10x pt, 200 uA tail} 1120 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1880 0 0 {name=MPZA W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1850 0 0 {name=l265 lab=TPZ}
C {lab_pin.sym} 1320 1880 0 0 {name=l266 lab=VCM}
C {lab_pin.sym} 1360 1910 0 0 {name=l267 lab=DN}
C {lab_pin.sym} 1360 1880 0 0 {name=l268 lab=TPZ}
T {input, gm traded against the outp load} 1380 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1880 0 0 {name=MPZB W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1850 0 0 {name=l269 lab=TPZ}
C {lab_pin.sym} 1580 1880 0 0 {name=l270 lab=HOLDP}
C {lab_pin.sym} 1620 1910 0 0 {name=l271 lab=DP}
C {lab_pin.sym} 1620 1880 0 0 {name=l272 lab=TPZ}
T {replica of the input} 1640 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1880 0 0 {name=MNZC W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1850 0 0 {name=l273 lab=TNZ}
C {lab_pin.sym} 1840 1880 0 0 {name=l274 lab=VCM}
C {lab_pin.sym} 1880 1910 0 0 {name=l275 lab=DP}
C {lab_pin.sym} 1880 1880 0 0 {name=l276 lab=TNZ}
T {input, equal on both wires} 1900 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1880 0 0 {name=MNZD W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1850 0 0 {name=l277 lab=TNZ}
C {lab_pin.sym} 2100 1880 0 0 {name=l278 lab=HOLDN}
C {lab_pin.sym} 2140 1910 0 0 {name=l279 lab=DN}
C {lab_pin.sym} 2140 1880 0 0 {name=l280 lab=TNZ}
T {replica of the input} 2160 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1880 0 0 {name=MFG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1850 0 0 {name=l281 lab=PT}
C {lab_pin.sym} 2360 1880 0 0 {name=l282 lab=HOLDB}
C {lab_pin.sym} 2400 1910 0 0 {name=l283 lab=FG}
C {lab_pin.sym} 2400 1880 0 0 {name=l284 lab=VDD}
T {passes pt to the follower sources} 2420 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2120 0 0 {name=MFU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2090 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 280 2120 0 0 {name=l286 lab=HOLD}
C {lab_pin.sym} 320 2150 0 0 {name=l287 lab=FG}
C {lab_pin.sym} 320 2120 0 0 {name=l288 lab=VDD}
T {parks the follower sources off} 340 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2120 0 0 {name=MFP W=48 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2090 0 0 {name=l289 lab=FP}
C {lab_pin.sym} 540 2120 0 0 {name=l290 lab=HOLDP}
C {lab_pin.sym} 580 2150 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 580 2120 0 0 {name=l292 lab=FP}
T {follower, long against dibl} 600 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2120 0 0 {name=MFN W=48 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 2090 0 0 {name=l293 lab=FN}
C {lab_pin.sym} 800 2120 0 0 {name=l294 lab=HOLDN}
C {lab_pin.sym} 840 2150 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 840 2120 0 0 {name=l296 lab=FN}
T {follower, long against dibl} 860 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2120 0 0 {name=MIFP W=48 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2090 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1060 2120 0 0 {name=l298 lab=FG}
C {lab_pin.sym} 1100 2150 0 0 {name=l299 lab=FP}
C {lab_pin.sym} 1100 2120 0 0 {name=l300 lab=VDD}
T {follower source, 12 uA, long for equal current} 1120 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2120 0 0 {name=MIFN W=48 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 2090 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1320 2120 0 0 {name=l302 lab=FG}
C {lab_pin.sym} 1360 2150 0 0 {name=l303 lab=FN}
C {lab_pin.sym} 1360 2120 0 0 {name=l304 lab=VDD}
T {follower source, 12 uA, long for equal current} 1380 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2120 0 0 {name=MZP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2090 0 0 {name=l305 lab=FP}
C {lab_pin.sym} 1580 2120 0 0 {name=l306 lab=HOLDB}
C {lab_pin.sym} 1620 2150 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 1620 2120 0 0 {name=l308 lab=VSS}
T {parks the follower output} 1640 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2120 0 0 {name=MZN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 2090 0 0 {name=l309 lab=FN}
C {lab_pin.sym} 1840 2120 0 0 {name=l310 lab=HOLDB}
C {lab_pin.sym} 1880 2150 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1880 2120 0 0 {name=l312 lab=VSS}
T {parks the follower output} 1900 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2120 0 0 {name=MHPN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 2090 0 0 {name=l313 lab=ATP}
C {lab_pin.sym} 2100 2120 0 0 {name=l314 lab=HOLD}
C {lab_pin.sym} 2140 2150 0 0 {name=l315 lab=FP}
C {lab_pin.sym} 2140 2120 0 0 {name=l316 lab=VSS}
T {pass to the pad} 2160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 2120 0 0 {name=MHPP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 2090 0 0 {name=l317 lab=ATP}
C {lab_pin.sym} 2360 2120 0 0 {name=l318 lab=HOLDB}
C {lab_pin.sym} 2400 2150 0 0 {name=l319 lab=FP}
C {lab_pin.sym} 2400 2120 0 0 {name=l320 lab=VDD}
T {pass to the pad, high levels} 2420 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2360 0 0 {name=MHNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2330 0 0 {name=l321 lab=ATN}
C {lab_pin.sym} 280 2360 0 0 {name=l322 lab=HOLD}
C {lab_pin.sym} 320 2390 0 0 {name=l323 lab=FN}
C {lab_pin.sym} 320 2360 0 0 {name=l324 lab=VSS}
T {pass to the pad} 340 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2360 0 0 {name=MHNP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2330 0 0 {name=l325 lab=ATN}
C {lab_pin.sym} 540 2360 0 0 {name=l326 lab=HOLDB}
C {lab_pin.sym} 580 2390 0 0 {name=l327 lab=FN}
C {lab_pin.sym} 580 2360 0 0 {name=l328 lab=VDD}
T {pass to the pad, high levels} 600 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2360 0 0 {name=MCPN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 2330 0 0 {name=l329 lab=ATP}
C {lab_pin.sym} 800 2360 0 0 {name=l330 lab=CHECK}
C {lab_pin.sym} 840 2390 0 0 {name=l331 lab=VCM}
C {lab_pin.sym} 840 2360 0 0 {name=l332 lab=VSS}
T {dc check, vcm out} 860 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2360 0 0 {name=MCPP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2330 0 0 {name=l333 lab=ATP}
C {lab_pin.sym} 1060 2360 0 0 {name=l334 lab=CHECKB}
C {lab_pin.sym} 1100 2390 0 0 {name=l335 lab=VCM}
C {lab_pin.sym} 1100 2360 0 0 {name=l336 lab=VDD}
T {dc check, vcm out} 1120 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2360 0 0 {name=MCNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 2330 0 0 {name=l337 lab=ATN}
C {lab_pin.sym} 1320 2360 0 0 {name=l338 lab=CHECK}
C {lab_pin.sym} 1360 2390 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1360 2360 0 0 {name=l340 lab=VSS}
T {dc check, vss out} 1380 2290 0 0 0.2 0.2 {}
C {capa.sym} 1600 2360 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1600 2330 0 0 {name=l341 lab=OUTP}
C {lab_pin.sym} 1600 2390 0 0 {name=l342 lab=VSS}
T {wire estimate} 1640 2290 0 0 0.2 0.2 {}
C {capa.sym} 1860 2360 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1860 2330 0 0 {name=l343 lab=OUTN}
C {lab_pin.sym} 1860 2390 0 0 {name=l344 lab=VSS}
T {wire estimate} 1900 2290 0 0 0.2 0.2 {}
C {capa.sym} 2120 2360 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2120 2330 0 0 {name=l345 lab=DP}
C {lab_pin.sym} 2120 2390 0 0 {name=l346 lab=VSS}
T {wire estimate} 2160 2290 0 0 0.2 0.2 {}
C {capa.sym} 2380 2360 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 2380 2330 0 0 {name=l347 lab=DN}
C {lab_pin.sym} 2380 2390 0 0 {name=l348 lab=VSS}
T {wire estimate} 2420 2290 0 0 0.2 0.2 {}
