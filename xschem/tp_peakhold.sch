v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -640 0 0 {name=p1 lab=DP}
C {ipin.sym} 60 -600 0 0 {name=p2 lab=DN}
C {ipin.sym} 60 -560 0 0 {name=p3 lab=TEST}
C {ipin.sym} 60 -520 0 0 {name=p4 lab=PHCLR}
C {ipin.sym} 60 -480 0 0 {name=p5 lab=NB}
C {ipin.sym} 60 -440 0 0 {name=p6 lab=PB}
C {ipin.sym} 60 -400 0 0 {name=p7 lab=VCM}
C {opin.sym} 60 -360 0 0 {name=p8 lab=HOLDP}
C {opin.sym} 60 -320 0 0 {name=p9 lab=HOLDN}
C {iopin.sym} 60 -280 0 1 {name=p10 lab=VDD}
C {iopin.sym} 60 -240 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MITp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 0 {name=l1 lab=TESTB}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 320 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MITn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 170 0 0 {name=l5 lab=TESTB}
C {lab_pin.sym} 540 200 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 580 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=MICp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 230 0 0 {name=l9 lab=PHCLRB}
C {lab_pin.sym} 800 200 0 0 {name=l10 lab=PHCLR}
C {lab_pin.sym} 840 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 840 200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MICn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 170 0 0 {name=l13 lab=PHCLRB}
C {lab_pin.sym} 1060 200 0 0 {name=l14 lab=PHCLR}
C {lab_pin.sym} 1100 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 200 0 0 {name=MNCp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 230 0 0 {name=l17 lab=CLEAR}
C {lab_pin.sym} 1320 200 0 0 {name=l18 lab=TEST}
C {lab_pin.sym} 1360 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1360 200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNCn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l21 lab=CLEAR}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=TEST}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=MNC_0}
C {lab_pin.sym} 1620 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1860 200 0 0 {name=MNCp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 230 0 0 {name=l25 lab=CLEAR}
C {lab_pin.sym} 1840 200 0 0 {name=l26 lab=PHCLRB}
C {lab_pin.sym} 1880 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=MNCn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 170 0 0 {name=l29 lab=MNC_0}
C {lab_pin.sym} 2100 200 0 0 {name=l30 lab=PHCLRB}
C {lab_pin.sym} 2140 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2140 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 0 {name=l33 lab=PBT}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=TESTB}
C {lab_pin.sym} 320 410 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 320 440 0 0 {name=l36 lab=VDD}
T {passes pb in test mode} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=MBU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 470 0 0 {name=l37 lab=PBT}
C {lab_pin.sym} 540 440 0 0 {name=l38 lab=TEST}
C {lab_pin.sym} 580 410 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 580 440 0 0 {name=l40 lab=VDD}
T {parks the bias off} 600 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 440 0 0 {name=MRT W=25 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 470 0 0 {name=l41 lab=RS}
C {lab_pin.sym} 800 440 0 0 {name=l42 lab=PBT}
C {lab_pin.sym} 840 410 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 840 440 0 0 {name=l44 lab=VDD}
T {equal to the mux tail} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 440 0 0 {name=MRP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 470 0 0 {name=l45 lab=DN}
C {lab_pin.sym} 1060 440 0 0 {name=l46 lab=HP}
C {lab_pin.sym} 1100 410 0 0 {name=l47 lab=RS}
C {lab_pin.sym} 1100 440 0 0 {name=l48 lab=RS}
T {replica of the mux pair} 1120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 440 0 0 {name=MRN W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 470 0 0 {name=l49 lab=DP}
C {lab_pin.sym} 1320 440 0 0 {name=l50 lab=HN}
C {lab_pin.sym} 1360 410 0 0 {name=l51 lab=RS}
C {lab_pin.sym} 1360 440 0 0 {name=l52 lab=RS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MNP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 410 0 0 {name=l53 lab=NBT}
C {lab_pin.sym} 1580 440 0 0 {name=l54 lab=TEST}
C {lab_pin.sym} 1620 470 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 1620 440 0 0 {name=l56 lab=VSS}
T {passes nb in test mode} 1640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 440 0 0 {name=MNU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 410 0 0 {name=l57 lab=NBT}
C {lab_pin.sym} 1840 440 0 0 {name=l58 lab=TESTB}
C {lab_pin.sym} 1880 470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1880 440 0 0 {name=l60 lab=VSS}
T {parks the bias off} 1900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 440 0 0 {name=MSP W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 410 0 0 {name=l61 lab=DP}
C {lab_pin.sym} 2100 440 0 0 {name=l62 lab=NBT}
C {lab_pin.sym} 2140 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2140 440 0 0 {name=l64 lab=VSS}
T {8x nb, 95 uA sink} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 680 0 0 {name=MSM W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 650 0 0 {name=l65 lab=DN}
C {lab_pin.sym} 280 680 0 0 {name=l66 lab=NBT}
C {lab_pin.sym} 320 710 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 320 680 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 680 0 0 {name=MCGP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 650 0 0 {name=l69 lab=YP}
C {lab_pin.sym} 540 680 0 0 {name=l70 lab=CASCG}
C {lab_pin.sym} 580 710 0 0 {name=l71 lab=DP}
C {lab_pin.sym} 580 680 0 0 {name=l72 lab=VSS}
T {holds dp near 0.58 V} 600 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 680 0 0 {name=MCGN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 650 0 0 {name=l73 lab=YN}
C {lab_pin.sym} 800 680 0 0 {name=l74 lab=CASCG}
C {lab_pin.sym} 840 710 0 0 {name=l75 lab=DN}
C {lab_pin.sym} 840 680 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 680 0 0 {name=MYD W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 710 0 0 {name=l77 lab=YP}
C {lab_pin.sym} 1060 680 0 0 {name=l78 lab=YP}
C {lab_pin.sym} 1100 650 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1100 680 0 0 {name=l80 lab=VDD}
T {lvt keeps yp near 1.1 V} 1120 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 680 0 0 {name=MYM W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 710 0 0 {name=l81 lab=YN}
C {lab_pin.sym} 1320 680 0 0 {name=l82 lab=YP}
C {lab_pin.sym} 1360 650 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1360 680 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 680 0 0 {name=MCB W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 710 0 0 {name=l85 lab=CASCG}
C {lab_pin.sym} 1580 680 0 0 {name=l86 lab=PBT}
C {lab_pin.sym} 1620 650 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1620 680 0 0 {name=l88 lab=VDD}
T {10 uA cascode bias} 1640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 680 0 0 {name=MCU W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 650 0 0 {name=l89 lab=CASCG}
C {lab_pin.sym} 1840 680 0 0 {name=l90 lab=CASCG}
C {lab_pin.sym} 1880 710 0 0 {name=l91 lab=CASCM}
C {lab_pin.sym} 1880 680 0 0 {name=l92 lab=VSS}
T {sets dp level} 1900 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 680 0 0 {name=MCL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 650 0 0 {name=l93 lab=CASCM}
C {lab_pin.sym} 2100 680 0 0 {name=l94 lab=CASCM}
C {lab_pin.sym} 2140 710 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2140 680 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 920 0 0 {name=MAB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 890 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 280 920 0 0 {name=l98 lab=ABSORBG}
C {lab_pin.sym} 320 950 0 0 {name=l99 lab=YN}
C {lab_pin.sym} 320 920 0 0 {name=l100 lab=VSS}
T {feeds yn, lets it swing} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 920 0 0 {name=MRC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 950 0 0 {name=l101 lab=HP}
C {lab_pin.sym} 540 920 0 0 {name=l102 lab=RECTG}
C {lab_pin.sym} 580 890 0 0 {name=l103 lab=YN}
C {lab_pin.sym} 580 920 0 0 {name=l104 lab=VDD}
T {body on vdd blocks reverse flow} 600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 920 0 0 {name=MXD W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 950 0 0 {name=l105 lab=CLASSR}
C {lab_pin.sym} 800 920 0 0 {name=l106 lab=CLASSR}
C {lab_pin.sym} 840 890 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 840 920 0 0 {name=l108 lab=VDD}
T {1/8 of the mirror diode} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 920 0 0 {name=MXI W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 950 0 0 {name=l109 lab=ABSORBG}
C {lab_pin.sym} 1060 920 0 0 {name=l110 lab=PBT}
C {lab_pin.sym} 1100 890 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1100 920 0 0 {name=l112 lab=VDD}
T {idle current source} 1120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 920 0 0 {name=MXA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 890 0 0 {name=l113 lab=ABSORBG}
C {lab_pin.sym} 1320 920 0 0 {name=l114 lab=ABSORBG}
C {lab_pin.sym} 1360 950 0 0 {name=l115 lab=CLASSR}
C {lab_pin.sym} 1360 920 0 0 {name=l116 lab=VSS}
T {feeder copy} 1380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 920 0 0 {name=MXR W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 950 0 0 {name=l117 lab=RECTG}
C {lab_pin.sym} 1580 920 0 0 {name=l118 lab=RECTG}
C {lab_pin.sym} 1620 890 0 0 {name=l119 lab=CLASSR}
C {lab_pin.sym} 1620 920 0 0 {name=l120 lab=VDD}
T {rectifier copy, scaled} 1640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 920 0 0 {name=MXS W=1.4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 890 0 0 {name=l121 lab=RECTG}
C {lab_pin.sym} 1840 920 0 0 {name=l122 lab=NBT}
C {lab_pin.sym} 1880 950 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1880 920 0 0 {name=l124 lab=VSS}
T {mirror/8 plus idle} 1900 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 920 0 0 {name=CHP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 890 0 0 {name=l125 lab=HP}
C {lab_pin.sym} 2120 950 0 0 {name=l126 lab=VSS}
T {hold, sets step per pulse} 2160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1160 0 0 {name=CHN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1130 0 0 {name=l127 lab=HN}
C {lab_pin.sym} 300 1190 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1160 0 0 {name=MCP W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1130 0 0 {name=l129 lab=HP}
C {lab_pin.sym} 540 1160 0 0 {name=l130 lab=CLEAR}
C {lab_pin.sym} 580 1190 0 0 {name=l131 lab=VCM}
C {lab_pin.sym} 580 1160 0 0 {name=l132 lab=VSS}
T {clear, long for leakage} 600 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1160 0 0 {name=MCN W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1130 0 0 {name=l133 lab=HN}
C {lab_pin.sym} 800 1160 0 0 {name=l134 lab=CLEAR}
C {lab_pin.sym} 840 1190 0 0 {name=l135 lab=VCM}
C {lab_pin.sym} 840 1160 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1160 0 0 {name=MBTP W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1190 0 0 {name=l137 lab=BTP}
C {lab_pin.sym} 1060 1160 0 0 {name=l138 lab=PBT}
C {lab_pin.sym} 1100 1130 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1100 1160 0 0 {name=l140 lab=VDD}
T {10 uA buffer tail} 1120 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1160 0 0 {name=MBIP W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1190 0 0 {name=l141 lab=BMP}
C {lab_pin.sym} 1320 1160 0 0 {name=l142 lab=HP}
C {lab_pin.sym} 1360 1130 0 0 {name=l143 lab=BTP}
C {lab_pin.sym} 1360 1160 0 0 {name=l144 lab=BTP}
T {long for gain, input to 0.34 V} 1380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1160 0 0 {name=MBFP W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1190 0 0 {name=l145 lab=HOLDP}
C {lab_pin.sym} 1580 1160 0 0 {name=l146 lab=HOLDP}
C {lab_pin.sym} 1620 1130 0 0 {name=l147 lab=BTP}
C {lab_pin.sym} 1620 1160 0 0 {name=l148 lab=BTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1160 0 0 {name=MBLP W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1130 0 0 {name=l149 lab=BMP}
C {lab_pin.sym} 1840 1160 0 0 {name=l150 lab=BMP}
C {lab_pin.sym} 1880 1190 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1880 1160 0 0 {name=l152 lab=VSS}
T {low vgs near the output level} 1900 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1160 0 0 {name=MBOP W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1130 0 0 {name=l153 lab=HOLDP}
C {lab_pin.sym} 2100 1160 0 0 {name=l154 lab=BMP}
C {lab_pin.sym} 2140 1190 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2140 1160 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CBP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l157 lab=HOLDP}
C {lab_pin.sym} 300 1430 0 0 {name=l158 lab=VSS}
T {phase margin with atp open} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=MBZP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1370 0 0 {name=l159 lab=HOLDP}
C {lab_pin.sym} 540 1400 0 0 {name=l160 lab=TESTB}
C {lab_pin.sym} 580 1430 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l162 lab=VSS}
T {parks the output} 600 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1400 0 0 {name=MBTN W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1430 0 0 {name=l163 lab=BTN}
C {lab_pin.sym} 800 1400 0 0 {name=l164 lab=PBT}
C {lab_pin.sym} 840 1370 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 840 1400 0 0 {name=l166 lab=VDD}
T {10 uA buffer tail} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1400 0 0 {name=MBIN W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1430 0 0 {name=l167 lab=BMN}
C {lab_pin.sym} 1060 1400 0 0 {name=l168 lab=HN}
C {lab_pin.sym} 1100 1370 0 0 {name=l169 lab=BTN}
C {lab_pin.sym} 1100 1400 0 0 {name=l170 lab=BTN}
T {long for gain, input to 0.34 V} 1120 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1400 0 0 {name=MBFN W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1430 0 0 {name=l171 lab=HOLDN}
C {lab_pin.sym} 1320 1400 0 0 {name=l172 lab=HOLDN}
C {lab_pin.sym} 1360 1370 0 0 {name=l173 lab=BTN}
C {lab_pin.sym} 1360 1400 0 0 {name=l174 lab=BTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1400 0 0 {name=MBLN W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 0 {name=l175 lab=BMN}
C {lab_pin.sym} 1580 1400 0 0 {name=l176 lab=BMN}
C {lab_pin.sym} 1620 1430 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=l178 lab=VSS}
T {low vgs near the output level} 1640 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1400 0 0 {name=MBON W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1370 0 0 {name=l179 lab=HOLDN}
C {lab_pin.sym} 1840 1400 0 0 {name=l180 lab=BMN}
C {lab_pin.sym} 1880 1430 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1880 1400 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1400 0 0 {name=CBN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l183 lab=HOLDN}
C {lab_pin.sym} 2120 1430 0 0 {name=l184 lab=VSS}
T {phase margin with atp open} 2160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1640 0 0 {name=MBZN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1610 0 0 {name=l185 lab=HOLDN}
C {lab_pin.sym} 280 1640 0 0 {name=l186 lab=TESTB}
C {lab_pin.sym} 320 1670 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 320 1640 0 0 {name=l188 lab=VSS}
T {parks the output} 340 1570 0 0 0.2 0.2 {}
C {capa.sym} 560 1640 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 560 1610 0 0 {name=l189 lab=DP}
C {lab_pin.sym} 560 1670 0 0 {name=l190 lab=VSS}
T {wire estimate} 600 1570 0 0 0.2 0.2 {}
C {capa.sym} 820 1640 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 820 1610 0 0 {name=l191 lab=DN}
C {lab_pin.sym} 820 1670 0 0 {name=l192 lab=VSS}
T {wire estimate} 860 1570 0 0 0.2 0.2 {}
