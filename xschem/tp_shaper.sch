v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=T}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLAMP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLAMPB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {opin.sym} -400 280 0 0 {name=p8 lab=PU}
C {opin.sym} -400 320 0 0 {name=p9 lab=PD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNX W=7.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/2 of MNDS, lvt like it} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNXS W=22 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {trimmed, pu amplitude equals pd} 330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPXD W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror input, L=0.2 against dibl} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPXL W=88 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/2 of MPU} 930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU W=174 L=0.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {35x of PB, above the nb limit} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPUS W=12 L=0.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2x mirror, pulse current} 1530 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNDS W=15 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt pulse switch, conducts from low T so the width follows the bank} 1830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MND W=38 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {19x of NB, pulse current into the 0.7k filter} 2130 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNUR W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak rest on VCM, tail before RS stays under 1%} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MNDR W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MNUR} 330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNUC W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp on VCM, same as MRP, settles the reset loop at ss_cold} 630 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MNDC W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MNUC} 930 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNUD W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half of MNUC on CLAMPB, cancels its release kick on PU} 1230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MNDD W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MNUD} 1530 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MNUV W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half of MNUC on CLAMPB, takes its gate charge off VCM} 1830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNDV W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MNUV} 2130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPR W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long, holds the rest trip low at ss} 30 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 440 0 0 {name=MNR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, opens the rest early} 330 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MNEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 930 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MPOFFG W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, leakage only} 1230 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MPOFFT W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPOFFU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MNOFFX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, leakage only} 2130 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNOFFD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MPUT W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cuts the mirror tail as T falls} 330 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=MPTB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast rise, cut near the switch threshold} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 660 0 0 {name=MNTB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, tracks the lvt switches} 930 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pu_gate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=T}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x_source}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=x_source}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x_top}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pu_gate}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=pu_gate}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=x_top}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=pu_source}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=pu_mid}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pu_gate}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=PU}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=T}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=pd_source}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=pd_source}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=PU}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=rest_b}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=VCM}
C {lab_pin.sym} 320 190 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=rest_b}
C {lab_pin.sym} 320 250 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 320 220 0 0 {name=l40 lab=VCM}
C {lab_pin.sym} 620 190 0 0 {name=l41 lab=PU}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=CLAMP}
C {lab_pin.sym} 620 250 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 620 220 0 0 {name=l44 lab=VCM}
C {lab_pin.sym} 920 190 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=CLAMP}
C {lab_pin.sym} 920 250 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 920 220 0 0 {name=l48 lab=VCM}
C {lab_pin.sym} 1220 190 0 0 {name=l49 lab=PU}
C {lab_pin.sym} 1180 220 0 0 {name=l50 lab=CLAMPB}
C {lab_pin.sym} 1220 250 0 0 {name=l51 lab=PU}
C {lab_pin.sym} 1220 220 0 0 {name=l52 lab=VCM}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=CLAMPB}
C {lab_pin.sym} 1520 250 0 0 {name=l55 lab=PD}
C {lab_pin.sym} 1520 220 0 0 {name=l56 lab=VCM}
C {lab_pin.sym} 1820 190 0 0 {name=l57 lab=VCM}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=CLAMPB}
C {lab_pin.sym} 1820 250 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 1820 220 0 0 {name=l60 lab=VCM}
C {lab_pin.sym} 2120 190 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=CLAMPB}
C {lab_pin.sym} 2120 250 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 2120 220 0 0 {name=l64 lab=VCM}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=T}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=rest_b}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 320 410 0 0 {name=l69 lab=rest_b}
C {lab_pin.sym} 280 440 0 0 {name=l70 lab=T}
C {lab_pin.sym} 320 470 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 440 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 620 410 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 440 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 620 470 0 0 {name=l75 lab=en_b}
C {lab_pin.sym} 620 440 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 920 410 0 0 {name=l77 lab=en_b}
C {lab_pin.sym} 880 440 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 920 470 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 440 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1220 410 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1220 470 0 0 {name=l83 lab=pu_gate}
C {lab_pin.sym} 1220 440 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1520 410 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 440 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1520 470 0 0 {name=l87 lab=x_top}
C {lab_pin.sym} 1520 440 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1820 410 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 440 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1820 470 0 0 {name=l91 lab=pu_source}
C {lab_pin.sym} 1820 440 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 2120 410 0 0 {name=l93 lab=x_source}
C {lab_pin.sym} 2080 440 0 0 {name=l94 lab=en_b}
C {lab_pin.sym} 2120 470 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 440 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=pd_source}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=pu_source}
C {lab_pin.sym} 280 660 0 0 {name=l102 lab=t_b}
C {lab_pin.sym} 320 690 0 0 {name=l103 lab=pu_mid}
C {lab_pin.sym} 320 660 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 580 660 0 0 {name=l106 lab=T}
C {lab_pin.sym} 620 690 0 0 {name=l107 lab=t_b}
C {lab_pin.sym} 620 660 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 920 630 0 0 {name=l109 lab=t_b}
C {lab_pin.sym} 880 660 0 0 {name=l110 lab=T}
C {lab_pin.sym} 920 690 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l112 lab=VSS}
