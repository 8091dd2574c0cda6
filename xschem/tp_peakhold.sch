v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -520 0 0 {name=p1 lab=DP}
C {ipin.sym} 60 -480 0 0 {name=p2 lab=DN}
C {ipin.sym} 60 -440 0 0 {name=p3 lab=TEST}
C {ipin.sym} 60 -400 0 0 {name=p4 lab=PHCLR}
C {ipin.sym} 60 -600 0 0 {name=p12 lab=SEL1}
C {ipin.sym} 60 -560 0 0 {name=p13 lab=SEL0}
C {ipin.sym} 60 -360 0 0 {name=p5 lab=NB}
C {opin.sym} 60 -320 0 0 {name=p6 lab=PT}
C {ipin.sym} 60 -280 0 0 {name=p7 lab=VCM}
C {opin.sym} 60 -240 0 0 {name=p8 lab=HOLDP}
C {opin.sym} 60 -200 0 0 {name=p9 lab=HOLDN}
C {iopin.sym} 60 -160 0 1 {name=p10 lab=VDD}
C {iopin.sym} 60 -120 0 1 {name=p11 lab=VSS}
T {each input pair in tp_tmux compares one wire with the hold node of that wire, so both pairs sit near balance once the held value is reached and the input common mode cancels} 280 130 0 0 0.2 0.2 {}
T {ms1 takes charge off holdn while the input exceeds the held value, ms3 copies it into holdp through a mirror whose threshold passes large steps only, so holdp follows holdn while the error is large} 540 130 0 0 0.2 0.2 {}
T {the fold sinks are fed from a replica of one input tail at its own source voltage, so the cascode current holds when the tails lose headroom at ss} 800 130 0 0 0.2 0.2 {}
T {after a clear the steering stays off until the input first exceeds the held value by about 20 mV, so a flat input keeps the cleared value} 1060 130 0 0 0.2 0.2 {}
T {rzp and rzn put a zero near the loop crossing, and drop microvolts once the steps are small} 1320 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MITp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 1620 230 0 0 {name=l3 lab=TESTB}
C {lab_pin.sym} 1620 200 0 0 {name=l4 lab=VDD}
T {test inverter, minimum} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 200 0 0 {name=MITn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 170 0 0 {name=l5 lab=TESTB}
C {lab_pin.sym} 1840 200 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 1880 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l8 lab=VSS}
T {test inverter, minimum} 1900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 200 0 0 {name=MNCp0 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 2100 200 0 0 {name=l10 lab=TESTB}
C {lab_pin.sym} 2140 230 0 0 {name=l11 lab=MNC_P}
C {lab_pin.sym} 2140 200 0 0 {name=l12 lab=VDD}
T {nor3, 3x for the stack} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 200 0 0 {name=MNCn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 170 0 0 {name=l13 lab=CLEARB}
C {lab_pin.sym} 2360 200 0 0 {name=l14 lab=TESTB}
C {lab_pin.sym} 2400 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2400 200 0 0 {name=l16 lab=VSS}
T {nor} 2420 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MNCp1 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 410 0 0 {name=l17 lab=MNC_P}
C {lab_pin.sym} 280 440 0 0 {name=l18 lab=PHCLR}
C {lab_pin.sym} 320 470 0 0 {name=l19 lab=MNC_Q}
C {lab_pin.sym} 320 440 0 0 {name=l20 lab=VDD}
T {nor3, 3x for the stack} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=MNCn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 410 0 0 {name=l21 lab=CLEARB}
C {lab_pin.sym} 540 440 0 0 {name=l22 lab=PHCLR}
C {lab_pin.sym} 580 470 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l24 lab=VSS}
T {nor} 600 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 440 0 0 {name=MVCp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 800 440 0 0 {name=l26 lab=CLEARB}
C {lab_pin.sym} 840 470 0 0 {name=l27 lab=CLEAR}
C {lab_pin.sym} 840 440 0 0 {name=l28 lab=VDD}
T {clear driver, minimum} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MVCn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 410 0 0 {name=l29 lab=CLEAR}
C {lab_pin.sym} 1060 440 0 0 {name=l30 lab=CLEARB}
C {lab_pin.sym} 1100 470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 440 0 0 {name=l32 lab=VSS}
T {clear driver, minimum} 1120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 440 0 0 {name=MBN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 410 0 0 {name=l33 lab=NBT}
C {lab_pin.sym} 1320 440 0 0 {name=l34 lab=TEST}
C {lab_pin.sym} 1360 470 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 1360 440 0 0 {name=l36 lab=VSS}
T {passes nb in test mode} 1380 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MBZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 410 0 0 {name=l37 lab=NBT}
C {lab_pin.sym} 1580 440 0 0 {name=l38 lab=TESTB}
C {lab_pin.sym} 1620 470 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 440 0 0 {name=l40 lab=VSS}
T {parks nbt low} 1640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 440 0 0 {name=MREF W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 410 0 0 {name=l41 lab=PT}
C {lab_pin.sym} 1840 440 0 0 {name=l42 lab=NBT}
C {lab_pin.sym} 1880 470 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1880 440 0 0 {name=l44 lab=VSS}
T {8x nb, 80 uA into pt} 1900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 440 0 0 {name=MPT W=40 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 410 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2100 440 0 0 {name=l46 lab=PT}
C {lab_pin.sym} 2140 470 0 0 {name=l47 lab=PT}
C {lab_pin.sym} 2140 440 0 0 {name=l48 lab=VDD}
T {tail diode, 10 um fingers as the tails} 2160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 440 0 0 {name=MPTU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 410 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2360 440 0 0 {name=l50 lab=TEST}
C {lab_pin.sym} 2400 470 0 0 {name=l51 lab=PT}
C {lab_pin.sym} 2400 440 0 0 {name=l52 lab=VDD}
T {parks pt high} 2420 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=MRT W=30 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 650 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 280 680 0 0 {name=l54 lab=PT}
C {lab_pin.sym} 320 710 0 0 {name=l55 lab=RS}
C {lab_pin.sym} 320 680 0 0 {name=l56 lab=VDD}
T {0.3 of a tail, same fingers} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 680 0 0 {name=MRI W=4.8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 650 0 0 {name=l57 lab=RS}
C {lab_pin.sym} 540 680 0 0 {name=l58 lab=VCM}
C {lab_pin.sym} 580 710 0 0 {name=l59 lab=NL}
C {lab_pin.sym} 580 680 0 0 {name=l60 lab=RS}
T {0.3 of an input device} 600 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 680 0 0 {name=MNL W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 650 0 0 {name=l61 lab=NL}
C {lab_pin.sym} 800 680 0 0 {name=l62 lab=NL}
C {lab_pin.sym} 840 710 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 840 680 0 0 {name=l64 lab=VSS}
T {local nmos diode, 60 uA} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 680 0 0 {name=MVB W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 650 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1060 680 0 0 {name=l66 lab=PT}
C {lab_pin.sym} 1100 710 0 0 {name=l67 lab=VB}
C {lab_pin.sym} 1100 680 0 0 {name=l68 lab=VDD}
T {half pt, 10 uA} 1120 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 680 0 0 {name=MVBD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 650 0 0 {name=l69 lab=VB}
C {lab_pin.sym} 1320 680 0 0 {name=l70 lab=VB}
C {lab_pin.sym} 1360 710 0 0 {name=l71 lab=VBS}
C {lab_pin.sym} 1360 680 0 0 {name=l72 lab=VSS}
T {cascode replica, same density} 1380 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 680 0 0 {name=RVB W=1 L=90.89 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 650 0 0 {name=l73 lab=VBS}
C {lab_pin.sym} 1600 710 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1580 680 0 0 {name=l75 lab=VSS}
T {30k, fold nodes at 0.3 V} 1640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 680 0 0 {name=MPSM W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 650 0 0 {name=l76 lab=PS}
C {lab_pin.sym} 1840 680 0 0 {name=l77 lab=NL}
C {lab_pin.sym} 1880 710 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1880 680 0 0 {name=l79 lab=VSS}
T {half nl, 30 uA into ps} 1900 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 680 0 0 {name=MPS W=3 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 650 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 2100 680 0 0 {name=l81 lab=PS}
C {lab_pin.sym} 2140 710 0 0 {name=l82 lab=PS}
C {lab_pin.sym} 2140 680 0 0 {name=l83 lab=VDD}
T {short diode for the load sources} 2160 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 680 0 0 {name=MPSU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 650 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2360 680 0 0 {name=l85 lab=TEST}
C {lab_pin.sym} 2400 710 0 0 {name=l86 lab=PS}
C {lab_pin.sym} 2400 680 0 0 {name=l87 lab=VDD}
T {parks ps high} 2420 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MSP W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 890 0 0 {name=l88 lab=DP}
C {lab_pin.sym} 280 920 0 0 {name=l89 lab=NL}
C {lab_pin.sym} 320 950 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 320 920 0 0 {name=l91 lab=VSS}
T {2.4 tails, so the cascode stays on with both tails} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 920 0 0 {name=MSN W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 890 0 0 {name=l92 lab=DN}
C {lab_pin.sym} 540 920 0 0 {name=l93 lab=NL}
C {lab_pin.sym} 580 950 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 580 920 0 0 {name=l95 lab=VSS}
T {2.4 tails, so the cascode stays on with both tails} 600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 920 0 0 {name=MCGP W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 890 0 0 {name=l96 lab=WP}
C {lab_pin.sym} 800 920 0 0 {name=l97 lab=VB}
C {lab_pin.sym} 840 950 0 0 {name=l98 lab=DP}
C {lab_pin.sym} 840 920 0 0 {name=l99 lab=VSS}
T {fast cascode, 280 uA at the replica's density} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 920 0 0 {name=MCGN W=30 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 890 0 0 {name=l100 lab=WN}
C {lab_pin.sym} 1060 920 0 0 {name=l101 lab=VB}
C {lab_pin.sym} 1100 950 0 0 {name=l102 lab=DN}
C {lab_pin.sym} 1100 920 0 0 {name=l103 lab=VSS}
T {fast cascode, 280 uA at the replica's density} 1120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 920 0 0 {name=MWP W=39 L=0.3 nf=13 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 890 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1320 920 0 0 {name=l105 lab=PS}
C {lab_pin.sym} 1360 950 0 0 {name=l106 lab=WP}
C {lab_pin.sym} 1360 920 0 0 {name=l107 lab=VDD}
T {cascode current plus load current} 1380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 920 0 0 {name=MWN W=39 L=0.3 nf=13 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 890 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1580 920 0 0 {name=l109 lab=PS}
C {lab_pin.sym} 1620 950 0 0 {name=l110 lab=WN}
C {lab_pin.sym} 1620 920 0 0 {name=l111 lab=VDD}
T {cascode current plus load current} 1640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 920 0 0 {name=RWP W=1 L=6.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 890 0 0 {name=l112 lab=ND1}
C {lab_pin.sym} 1860 950 0 0 {name=l113 lab=WP}
C {lab_pin.sym} 1840 920 0 0 {name=l114 lab=VSS}
T {load} 1900 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 920 0 0 {name=RWN W=1 L=6.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 890 0 0 {name=l115 lab=ND1}
C {lab_pin.sym} 2120 950 0 0 {name=l116 lab=WN}
C {lab_pin.sym} 2100 920 0 0 {name=l117 lab=VSS}
T {load, as rwp} 2160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 920 0 0 {name=MND1 W=22 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 890 0 0 {name=l118 lab=ND1}
C {lab_pin.sym} 2360 920 0 0 {name=l119 lab=ND1}
C {lab_pin.sym} 2400 950 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 2400 920 0 0 {name=l121 lab=VSS}
T {density of the next stage} 2420 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1160 0 0 {name=M2P W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1130 0 0 {name=l122 lab=XN}
C {lab_pin.sym} 280 1160 0 0 {name=l123 lab=WP}
C {lab_pin.sym} 320 1190 0 0 {name=l124 lab=T2}
C {lab_pin.sym} 320 1160 0 0 {name=l125 lab=VSS}
T {fast gain stage} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1160 0 0 {name=M2N W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1130 0 0 {name=l126 lab=XP}
C {lab_pin.sym} 540 1160 0 0 {name=l127 lab=WN}
C {lab_pin.sym} 580 1190 0 0 {name=l128 lab=T2}
C {lab_pin.sym} 580 1160 0 0 {name=l129 lab=VSS}
T {fast gain stage} 600 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1160 0 0 {name=MT2 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1130 0 0 {name=l130 lab=T2}
C {lab_pin.sym} 800 1160 0 0 {name=l131 lab=NL}
C {lab_pin.sym} 840 1190 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 840 1160 0 0 {name=l133 lab=VSS}
T {3x nl, 180 uA} 860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1160 0 0 {name=MXP W=18 L=0.3 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1130 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 1060 1160 0 0 {name=l135 lab=PS}
C {lab_pin.sym} 1100 1190 0 0 {name=l136 lab=XP}
C {lab_pin.sym} 1100 1160 0 0 {name=l137 lab=VDD}
T {stage current plus load current} 1120 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1160 0 0 {name=MXN W=18 L=0.3 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1130 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1320 1160 0 0 {name=l139 lab=PS}
C {lab_pin.sym} 1360 1190 0 0 {name=l140 lab=XN}
C {lab_pin.sym} 1360 1160 0 0 {name=l141 lab=VDD}
T {stage current plus load current} 1380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1160 0 0 {name=R2P W=1 L=7.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1130 0 0 {name=l142 lab=ND2}
C {lab_pin.sym} 1600 1190 0 0 {name=l143 lab=XP}
C {lab_pin.sym} 1580 1160 0 0 {name=l144 lab=VSS}
T {load} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 1160 0 0 {name=R2N W=1 L=7.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 1130 0 0 {name=l145 lab=ND2}
C {lab_pin.sym} 1860 1190 0 0 {name=l146 lab=XN}
C {lab_pin.sym} 1840 1160 0 0 {name=l147 lab=VSS}
T {load} 1900 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1160 0 0 {name=MND2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1130 0 0 {name=l148 lab=ND2}
C {lab_pin.sym} 2100 1160 0 0 {name=l149 lab=ND2}
C {lab_pin.sym} 2140 1190 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 2140 1160 0 0 {name=l151 lab=VSS}
T {density of the steering pair} 2160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1160 0 0 {name=MAA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1130 0 0 {name=l152 lab=SETN}
C {lab_pin.sym} 2360 1160 0 0 {name=l153 lab=WP}
C {lab_pin.sym} 2400 1190 0 0 {name=l154 lab=TA}
C {lab_pin.sym} 2400 1160 0 0 {name=l155 lab=VSS}
T {small, 2 fF on wp} 2420 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1400 0 0 {name=MAB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 0 {name=l156 lab=AM}
C {lab_pin.sym} 280 1400 0 0 {name=l157 lab=WN}
C {lab_pin.sym} 320 1430 0 0 {name=l158 lab=TA}
C {lab_pin.sym} 320 1400 0 0 {name=l159 lab=VSS}
T {1.5x, sets the arming offset} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=MAT W=3.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1370 0 0 {name=l160 lab=TA}
C {lab_pin.sym} 540 1400 0 0 {name=l161 lab=NL}
C {lab_pin.sym} 580 1430 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l163 lab=VSS}
T {20 uA, flips setn within the first pulse} 600 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1400 0 0 {name=MAM W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1370 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 800 1400 0 0 {name=l165 lab=AM}
C {lab_pin.sym} 840 1430 0 0 {name=l166 lab=AM}
C {lab_pin.sym} 840 1400 0 0 {name=l167 lab=VDD}
T {mirror diode} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=MAO W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1370 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l169 lab=AM}
C {lab_pin.sym} 1100 1430 0 0 {name=l170 lab=SETN}
C {lab_pin.sym} 1100 1400 0 0 {name=l171 lab=VDD}
T {mirror output} 1120 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1400 0 0 {name=MAU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1370 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1320 1400 0 0 {name=l173 lab=TEST}
C {lab_pin.sym} 1360 1430 0 0 {name=l174 lab=SETN}
C {lab_pin.sym} 1360 1400 0 0 {name=l175 lab=VDD}
T {parks setn high} 1380 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MLAp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l177 lab=SETN}
C {lab_pin.sym} 1620 1430 0 0 {name=l178 lab=ARMED}
C {lab_pin.sym} 1620 1400 0 0 {name=l179 lab=VDD}
T {latch nand, 2x for the stack} 1640 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1400 0 0 {name=MLAn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1370 0 0 {name=l180 lab=ARMED}
C {lab_pin.sym} 1840 1400 0 0 {name=l181 lab=SETN}
C {lab_pin.sym} 1880 1430 0 0 {name=l182 lab=MLA_0}
C {lab_pin.sym} 1880 1400 0 0 {name=l183 lab=VSS}
T {latch nand, 2x for the stack} 1900 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1400 0 0 {name=MLAp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1370 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 2100 1400 0 0 {name=l185 lab=ARMEDB}
C {lab_pin.sym} 2140 1430 0 0 {name=l186 lab=ARMED}
C {lab_pin.sym} 2140 1400 0 0 {name=l187 lab=VDD}
T {latch nand, 2x for the stack} 2160 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1400 0 0 {name=MLAn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1370 0 0 {name=l188 lab=MLA_0}
C {lab_pin.sym} 2360 1400 0 0 {name=l189 lab=ARMEDB}
C {lab_pin.sym} 2400 1430 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 2400 1400 0 0 {name=l191 lab=VSS}
T {latch nand, 2x for the stack} 2420 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1640 0 0 {name=MLBp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1610 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 280 1640 0 0 {name=l193 lab=CLEARB}
C {lab_pin.sym} 320 1670 0 0 {name=l194 lab=ARMEDB}
C {lab_pin.sym} 320 1640 0 0 {name=l195 lab=VDD}
T {latch nand, 2x for the stack} 340 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1640 0 0 {name=MLBn0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1610 0 0 {name=l196 lab=ARMEDB}
C {lab_pin.sym} 540 1640 0 0 {name=l197 lab=CLEARB}
C {lab_pin.sym} 580 1670 0 0 {name=l198 lab=MLB_0}
C {lab_pin.sym} 580 1640 0 0 {name=l199 lab=VSS}
T {latch nand, 2x for the stack} 600 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1640 0 0 {name=MLBp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1610 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 800 1640 0 0 {name=l201 lab=ARMED}
C {lab_pin.sym} 840 1670 0 0 {name=l202 lab=ARMEDB}
C {lab_pin.sym} 840 1640 0 0 {name=l203 lab=VDD}
T {latch nand, 2x for the stack} 860 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1640 0 0 {name=MLBn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1610 0 0 {name=l204 lab=MLB_0}
C {lab_pin.sym} 1060 1640 0 0 {name=l205 lab=ARMED}
C {lab_pin.sym} 1100 1670 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1100 1640 0 0 {name=l207 lab=VSS}
T {latch nand, 2x for the stack} 1120 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1640 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 1610 0 0 {name=l208 lab=HOLDN}
C {lab_pin.sym} 1320 1640 0 0 {name=l209 lab=XP}
C {lab_pin.sym} 1360 1670 0 0 {name=l210 lab=ST}
C {lab_pin.sym} 1360 1640 0 0 {name=l211 lab=VSS}
T {steering out of the hold node} 1380 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1640 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1610 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1580 1640 0 0 {name=l213 lab=XN}
C {lab_pin.sym} 1620 1670 0 0 {name=l214 lab=ST}
C {lab_pin.sym} 1620 1640 0 0 {name=l215 lab=VSS}
T {steering dump, equal to ms1} 1640 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1640 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1610 0 0 {name=l216 lab=MH}
C {lab_pin.sym} 1840 1640 0 0 {name=l217 lab=XP}
C {lab_pin.sym} 1880 1670 0 0 {name=l218 lab=ST}
C {lab_pin.sym} 1880 1640 0 0 {name=l219 lab=VSS}
T {half of ms1, holdp steps less than holdn so the hold common mode cannot run up} 1900 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1640 0 0 {name=MSG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 1610 0 0 {name=l220 lab=STG}
C {lab_pin.sym} 2100 1640 0 0 {name=l221 lab=ARMED}
C {lab_pin.sym} 2140 1670 0 0 {name=l222 lab=NL}
C {lab_pin.sym} 2140 1640 0 0 {name=l223 lab=VSS}
T {passes nl once armed} 2160 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1640 0 0 {name=MSZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1610 0 0 {name=l224 lab=STG}
C {lab_pin.sym} 2360 1640 0 0 {name=l225 lab=ARMEDB}
C {lab_pin.sym} 2400 1670 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 2400 1640 0 0 {name=l227 lab=VSS}
T {steering off until armed} 2420 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1880 0 0 {name=MST W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1850 0 0 {name=l228 lab=ST}
C {lab_pin.sym} 280 1880 0 0 {name=l229 lab=STG}
C {lab_pin.sym} 320 1910 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 320 1880 0 0 {name=l231 lab=VSS}
T {0.4x nl, 24 uA, the step of the crossed and zero modes} 340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1880 0 0 {name=MHT W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1850 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 540 1880 0 0 {name=l233 lab=PT}
C {lab_pin.sym} 580 1910 0 0 {name=l234 lab=MH}
C {lab_pin.sym} 580 1880 0 0 {name=l235 lab=VDD}
T {threshold, 10 uA, small steps stay out} 600 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1880 0 0 {name=MHD W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1850 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 800 1880 0 0 {name=l237 lab=MH}
C {lab_pin.sym} 840 1910 0 0 {name=l238 lab=MH}
C {lab_pin.sym} 840 1880 0 0 {name=l239 lab=VDD}
T {mirror diode, small gate} 860 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1880 0 0 {name=MHO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1850 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 1060 1880 0 0 {name=l241 lab=MH}
C {lab_pin.sym} 1100 1910 0 0 {name=l242 lab=HOLDP}
C {lab_pin.sym} 1100 1880 0 0 {name=l243 lab=VDD}
T {1:1 into holdp} 1120 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1880 0 0 {name=CHP W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1340 1850 0 0 {name=l244 lab=HCP}
C {lab_pin.sym} 1340 1910 0 0 {name=l245 lab=VSS}
T {1 pF hold, low kickback} 1380 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1880 0 0 {name=CHN W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1850 0 0 {name=l246 lab=HCN}
C {lab_pin.sym} 1600 1910 0 0 {name=l247 lab=VSS}
T {1 pF, as on holdp} 1640 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 1880 0 0 {name=RZP W=2 L=1.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 1850 0 0 {name=l248 lab=HOLDP}
C {lab_pin.sym} 1860 1910 0 0 {name=l249 lab=HCP}
C {lab_pin.sym} 1840 1880 0 0 {name=l250 lab=VSS}
T {500 ohm, phase margin} 1900 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 1880 0 0 {name=RZN W=2 L=1.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 1850 0 0 {name=l251 lab=HOLDN}
C {lab_pin.sym} 2120 1910 0 0 {name=l252 lab=HCN}
C {lab_pin.sym} 2100 1880 0 0 {name=l253 lab=VSS}
T {500 ohm, phase margin} 2160 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1880 0 0 {name=MCLP W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 1850 0 0 {name=l254 lab=HCP}
C {lab_pin.sym} 2360 1880 0 0 {name=l255 lab=CLEAR}
C {lab_pin.sym} 2400 1910 0 0 {name=l256 lab=VCM}
C {lab_pin.sym} 2400 1880 0 0 {name=l257 lab=VSS}
T {clear, about 0.5 kohm} 2420 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2120 0 0 {name=MCLN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2090 0 0 {name=l258 lab=HCN}
C {lab_pin.sym} 280 2120 0 0 {name=l259 lab=CLEAR}
C {lab_pin.sym} 320 2150 0 0 {name=l260 lab=VCM}
C {lab_pin.sym} 320 2120 0 0 {name=l261 lab=VSS}
T {clear, about 0.5 kohm} 340 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2120 0 0 {name=MCLX W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2090 0 0 {name=l262 lab=HCP}
C {lab_pin.sym} 540 2120 0 0 {name=l263 lab=CLEAR}
C {lab_pin.sym} 580 2150 0 0 {name=l264 lab=HCN}
C {lab_pin.sym} 580 2120 0 0 {name=l265 lab=VSS}
T {shorts the held value} 600 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2120 0 0 {name=MXZ W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 2090 0 0 {name=l266 lab=XP}
C {lab_pin.sym} 800 2120 0 0 {name=l267 lab=ARMEDB}
C {lab_pin.sym} 840 2150 0 0 {name=l268 lab=VSS}
C {lab_pin.sym} 840 2120 0 0 {name=l269 lab=VSS}
T {holds xp low until armed, so no steering device conducts through the idle tail} 860 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2120 0 0 {name=MNCp2 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2090 0 0 {name=l270 lab=MNC_Q}
C {lab_pin.sym} 1060 2120 0 0 {name=l271 lab=TDB}
C {lab_pin.sym} 1100 2150 0 0 {name=l272 lab=CLEARB}
C {lab_pin.sym} 1100 2120 0 0 {name=l273 lab=VDD}
T {nor3, 3x for the stack} 1120 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2120 0 0 {name=MNCn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 2090 0 0 {name=l274 lab=CLEARB}
C {lab_pin.sym} 1320 2120 0 0 {name=l275 lab=TDB}
C {lab_pin.sym} 1360 2150 0 0 {name=l276 lab=VSS}
C {lab_pin.sym} 1360 2120 0 0 {name=l277 lab=VSS}
T {nor3} 1380 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2120 0 0 {name=RDLY W=1 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2150 0 0 {name=l278 lab=TEST}
C {lab_pin.sym} 1600 2090 0 0 {name=l279 lab=TD}
C {lab_pin.sym} 1580 2120 0 0 {name=l280 lab=VSS}
T {130 kohm, with cdly holds the clear about 25 ns after test rises} 1640 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2120 0 0 {name=CDLY W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 2090 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1840 2120 0 0 {name=l282 lab=TD}
C {lab_pin.sym} 1880 2150 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1880 2120 0 0 {name=l284 lab=VSS}
T {gate capacitance, about 0.35 pF} 1900 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2120 0 0 {name=MTDp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 2090 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 2100 2120 0 0 {name=l286 lab=TD}
C {lab_pin.sym} 2140 2150 0 0 {name=l287 lab=TDB}
C {lab_pin.sym} 2140 2120 0 0 {name=l288 lab=VDD}
T {delay inverter, minimum} 2160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2120 0 0 {name=MTDn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 2090 0 0 {name=l289 lab=TDB}
C {lab_pin.sym} 2360 2120 0 0 {name=l290 lab=TD}
C {lab_pin.sym} 2400 2150 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 2400 2120 0 0 {name=l292 lab=VSS}
T {delay inverter, minimum} 2420 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2360 0 0 {name=MSTF W=28 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2330 0 0 {name=l291 lab=ST}
C {lab_pin.sym} 280 2360 0 0 {name=l292 lab=STF}
C {lab_pin.sym} 320 2390 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 320 2360 0 0 {name=l294 lab=VSS}
T {2.8x nl, 168 uA more in the straight mode, sets its step} 340 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2360 0 0 {name=MSFP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2330 0 0 {name=l295 lab=STF}
C {lab_pin.sym} 540 2360 0 0 {name=l296 lab=FAST}
C {lab_pin.sym} 580 2390 0 0 {name=l297 lab=STG}
C {lab_pin.sym} 580 2360 0 0 {name=l298 lab=VSS}
T {passes stg in the straight mode} 600 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2360 0 0 {name=MSFZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 2330 0 0 {name=l299 lab=STF}
C {lab_pin.sym} 800 2360 0 0 {name=l300 lab=FASTB}
C {lab_pin.sym} 840 2390 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 840 2360 0 0 {name=l302 lab=VSS}
T {holds the extra tail off otherwise} 860 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2360 0 0 {name=MFNp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 2330 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1060 2360 0 0 {name=l304 lab=SEL1}
C {lab_pin.sym} 1100 2390 0 0 {name=l305 lab=MFN_Q}
C {lab_pin.sym} 1100 2360 0 0 {name=l306 lab=VDD}
T {nor, 2x for the stack} 1120 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2360 0 0 {name=MFNp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 2330 0 0 {name=l307 lab=MFN_Q}
C {lab_pin.sym} 1320 2360 0 0 {name=l308 lab=SEL0}
C {lab_pin.sym} 1360 2390 0 0 {name=l309 lab=FAST}
C {lab_pin.sym} 1360 2360 0 0 {name=l310 lab=VDD}
T {nor, 2x for the stack} 1380 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2360 0 0 {name=MFNn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2330 0 0 {name=l311 lab=FAST}
C {lab_pin.sym} 1580 2360 0 0 {name=l312 lab=SEL1}
C {lab_pin.sym} 1620 2390 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 1620 2360 0 0 {name=l314 lab=VSS}
T {nor} 1640 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2360 0 0 {name=MFNn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 2330 0 0 {name=l315 lab=FAST}
C {lab_pin.sym} 1840 2360 0 0 {name=l316 lab=SEL0}
C {lab_pin.sym} 1880 2390 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 1880 2360 0 0 {name=l318 lab=VSS}
T {nor} 1900 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2360 0 0 {name=MFIp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 2330 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 2100 2360 0 0 {name=l320 lab=FAST}
C {lab_pin.sym} 2140 2390 0 0 {name=l321 lab=FASTB}
C {lab_pin.sym} 2140 2360 0 0 {name=l322 lab=VDD}
T {inverter, minimum} 2160 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2360 0 0 {name=MFIn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 2330 0 0 {name=l323 lab=FASTB}
C {lab_pin.sym} 2360 2360 0 0 {name=l324 lab=FAST}
C {lab_pin.sym} 2400 2390 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 2400 2360 0 0 {name=l326 lab=VSS}
T {inverter, minimum} 2420 2290 0 0 0.2 0.2 {}
T {the steering passes half its tail at zero error, so after arming on a slow input the held value runs on for the chain's lag; the crossed and zero modes only see slow inputs and steer with an eighth of the tail} 280 2290 0 0 0.2 0.2 {}
