v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=EDGE}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=T}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=RSTEN}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=PB}
C {opin.sym} -400 -320 0 0 {name=p7 lab=RS}
C {opin.sym} -400 -300 0 0 {name=p12 lab=RSB}
C {opin.sym} -400 -280 0 0 {name=p8 lab=CLAMP}
C {opin.sym} -400 -240 0 0 {name=p9 lab=CLAMPB}
C {iopin.sym} -400 -200 0 1 {name=p10 lab=VDD}
C {iopin.sym} -400 -160 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MI1P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -570 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 80 -600 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -600 0 0 {name=l4 lab=VDD}
T {minimum logic} 140 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -600 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -630 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 340 -600 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 380 -570 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 -600 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=MI2P W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -570 0 0 {name=l9 lab=EDGEB}
C {lab_pin.sym} 600 -600 0 0 {name=l10 lab=EDGE}
C {lab_pin.sym} 640 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 640 -600 0 0 {name=l12 lab=VDD}
T {drives both timer switches} 660 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -630 0 0 {name=l13 lab=EDGEB}
C {lab_pin.sym} 860 -600 0 0 {name=l14 lab=EDGE}
C {lab_pin.sym} 900 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 900 -600 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=MI3P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -570 0 0 {name=l17 lab=RSTENB}
C {lab_pin.sym} 1120 -600 0 0 {name=l18 lab=RSTEN}
C {lab_pin.sym} 1160 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1160 -600 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MI3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -630 0 0 {name=l21 lab=RSTENB}
C {lab_pin.sym} 1380 -600 0 0 {name=l22 lab=RSTEN}
C {lab_pin.sym} 1420 -570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 -600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -600 0 0 {name=MA1PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -570 0 0 {name=l25 lab=ENRN}
C {lab_pin.sym} 1640 -600 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1680 -630 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1680 -600 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -600 0 0 {name=MA1PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -570 0 0 {name=l29 lab=ENRN}
C {lab_pin.sym} 1900 -600 0 0 {name=l30 lab=RSTEN}
C {lab_pin.sym} 1940 -630 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1940 -600 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MA1NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -430 0 0 {name=l33 lab=ENRN}
C {lab_pin.sym} 80 -400 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 120 -370 0 0 {name=l35 lab=A1_S}
C {lab_pin.sym} 120 -400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -400 0 0 {name=MA1NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -430 0 0 {name=l37 lab=A1_S}
C {lab_pin.sym} 340 -400 0 0 {name=l38 lab=RSTEN}
C {lab_pin.sym} 380 -370 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=MI4P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -370 0 0 {name=l41 lab=ENR}
C {lab_pin.sym} 600 -400 0 0 {name=l42 lab=ENRN}
C {lab_pin.sym} 640 -430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 640 -400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MI4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -430 0 0 {name=l45 lab=ENR}
C {lab_pin.sym} 860 -400 0 0 {name=l46 lab=ENRN}
C {lab_pin.sym} 900 -370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 900 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -400 0 0 {name=MTD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -430 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 1120 -400 0 0 {name=l50 lab=T}
C {lab_pin.sym} 1160 -370 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1160 -400 0 0 {name=l52 lab=VSS}
T {trip on T near 0.5 V} 1180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MTS W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -370 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 1420 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l56 lab=VDD}
T {4x PB against the T sense} 1440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -400 0 0 {name=MTU W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -370 0 0 {name=l57 lab=X1}
C {lab_pin.sym} 1640 -400 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1680 -430 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1680 -400 0 0 {name=l60 lab=VDD}
C {capa.sym} 1920 -400 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1920 -430 0 0 {name=l61 lab=X1}
C {lab_pin.sym} 1920 -370 0 0 {name=l62 lab=VSS}
T {wire estimate} 1960 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MI5P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l63 lab=X1B}
C {lab_pin.sym} 80 -200 0 0 {name=l64 lab=X1}
C {lab_pin.sym} 120 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MI5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -230 0 0 {name=l67 lab=X1B}
C {lab_pin.sym} 340 -200 0 0 {name=l68 lab=X1}
C {lab_pin.sym} 380 -170 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l70 lab=VSS}
T {both timers start when EDGE falls and sense their ramps near the nfet threshold, so the swing shrinks at slow corners and the spread over corners narrows} -260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MDP W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -170 0 0 {name=l71 lab=DLY}
C {lab_pin.sym} 600 -200 0 0 {name=l72 lab=EDGEB}
C {lab_pin.sym} 640 -230 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 640 -200 0 0 {name=l74 lab=VDD}
T {precharge within EDGE} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MDS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -230 0 0 {name=l75 lab=DLY}
C {lab_pin.sym} 860 -200 0 0 {name=l76 lab=EDGEB}
C {lab_pin.sym} 900 -170 0 0 {name=l77 lab=DMID}
C {lab_pin.sym} 900 -200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MDN W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -230 0 0 {name=l79 lab=DMID}
C {lab_pin.sym} 1120 -200 0 0 {name=l80 lab=NB}
C {lab_pin.sym} 1160 -170 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1160 -200 0 0 {name=l82 lab=VSS}
T {4x NB close ramp} 1180 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MCD W=2 L=3.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -170 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1380 -200 0 0 {name=l84 lab=DLY}
C {lab_pin.sym} 1420 -230 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l86 lab=VSS}
T {close delay, accumulation} 1440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=MDD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -230 0 0 {name=l87 lab=DLY}
C {lab_pin.sym} 1640 -200 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 1680 -170 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1680 -200 0 0 {name=l90 lab=VSS}
C {capa.sym} 1920 -200 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 1920 -230 0 0 {name=l91 lab=DLY}
C {lab_pin.sym} 1920 -170 0 0 {name=l92 lab=VSS}
T {wire estimate} 1960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MLN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l93 lab=DX}
C {lab_pin.sym} 80 0 0 0 {name=l94 lab=DLY}
C {lab_pin.sym} 120 30 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l96 lab=VSS}
T {low trip on the close ramp} 140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MLP W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 0 {name=l97 lab=DX}
C {lab_pin.sym} 340 0 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 380 -30 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l100 lab=VDD}
T {2x PB load} 400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MLU W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 30 0 0 {name=l101 lab=DX}
C {lab_pin.sym} 600 0 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 640 -30 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 640 0 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MI6P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 30 0 0 {name=l105 lab=DXB}
C {lab_pin.sym} 860 0 0 0 {name=l106 lab=DX}
C {lab_pin.sym} 900 -30 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -30 0 0 {name=l109 lab=DXB}
C {lab_pin.sym} 1120 0 0 0 {name=l110 lab=DX}
C {lab_pin.sym} 1160 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MO3PA W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 0 {name=l113 lab=O3_S}
C {lab_pin.sym} 1380 0 0 0 {name=l114 lab=X1B}
C {lab_pin.sym} 1420 -30 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 0 0 0 {name=MO3PB W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 30 0 0 {name=l117 lab=READY}
C {lab_pin.sym} 1640 0 0 0 {name=l118 lab=DXB}
C {lab_pin.sym} 1680 -30 0 0 {name=l119 lab=O3_S}
C {lab_pin.sym} 1680 0 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MO3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -30 0 0 {name=l121 lab=READY}
C {lab_pin.sym} 1900 0 0 0 {name=l122 lab=X1B}
C {lab_pin.sym} 1940 30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MO3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l125 lab=READY}
C {lab_pin.sym} 80 200 0 0 {name=l126 lab=DXB}
C {lab_pin.sym} 120 230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MRP W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 0 {name=l129 lab=RAMP}
C {lab_pin.sym} 340 200 0 0 {name=l130 lab=EDGEB}
C {lab_pin.sym} 380 170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l132 lab=VDD}
T {precharge within EDGE} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MRS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 170 0 0 {name=l133 lab=RAMP}
C {lab_pin.sym} 600 200 0 0 {name=l134 lab=EDGEB}
C {lab_pin.sym} 640 230 0 0 {name=l135 lab=RMID}
C {lab_pin.sym} 640 200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MRN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 170 0 0 {name=l137 lab=RMID}
C {lab_pin.sym} 860 200 0 0 {name=l138 lab=NB}
C {lab_pin.sym} 900 230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 900 200 0 0 {name=l140 lab=VSS}
T {2x NB release ramp} 920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 200 0 0 {name=MCR W=4 L=2.06 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 230 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l142 lab=RAMP}
C {lab_pin.sym} 1160 170 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1160 200 0 0 {name=l144 lab=VSS}
T {release delay, accumulation} 1180 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MRD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 0 {name=l145 lab=RAMP}
C {lab_pin.sym} 1380 200 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 1420 230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l148 lab=VSS}
C {capa.sym} 1660 200 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 1660 170 0 0 {name=l149 lab=RAMP}
C {lab_pin.sym} 1660 230 0 0 {name=l150 lab=VSS}
T {wire estimate} 1700 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MEN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 170 0 0 {name=l151 lab=EXP}
C {lab_pin.sym} 1900 200 0 0 {name=l152 lab=RAMP}
C {lab_pin.sym} 1940 230 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1940 200 0 0 {name=l154 lab=VSS}
T {low trip on the release ramp} 1960 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MEP W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 430 0 0 {name=l155 lab=EXP}
C {lab_pin.sym} 80 400 0 0 {name=l156 lab=PB}
C {lab_pin.sym} 120 370 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 120 400 0 0 {name=l158 lab=VDD}
T {2x PB load} 140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MEU W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 430 0 0 {name=l159 lab=EXP}
C {lab_pin.sym} 340 400 0 0 {name=l160 lab=EN}
C {lab_pin.sym} 380 370 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l162 lab=VDD}
C {capa.sym} 620 400 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 620 370 0 0 {name=l163 lab=EXP}
C {lab_pin.sym} 620 430 0 0 {name=l164 lab=VSS}
T {wire estimate} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MI8P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 430 0 0 {name=l165 lab=EXPB}
C {lab_pin.sym} 860 400 0 0 {name=l166 lab=EXP}
C {lab_pin.sym} 900 370 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 900 400 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MI8N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 370 0 0 {name=l169 lab=EXPB}
C {lab_pin.sym} 1120 400 0 0 {name=l170 lab=EXP}
C {lab_pin.sym} 1160 430 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1160 400 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MI9P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 430 0 0 {name=l173 lab=EXPD}
C {lab_pin.sym} 1380 400 0 0 {name=l174 lab=EXPB}
C {lab_pin.sym} 1420 370 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 400 0 0 {name=MI9N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 370 0 0 {name=l177 lab=EXPD}
C {lab_pin.sym} 1640 400 0 0 {name=l178 lab=EXPB}
C {lab_pin.sym} 1680 430 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l180 lab=VSS}
T {every logic pfet has L=0.18 because an L=0.15 pfet leaks about 50 nA/um at ff_hot} -260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MO1PA W=3.36 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 430 0 0 {name=l181 lab=O1_S}
C {lab_pin.sym} 1900 400 0 0 {name=l182 lab=EDGE}
C {lab_pin.sym} 1940 370 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1940 400 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MO1PB W=3.36 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 630 0 0 {name=l185 lab=OPEN}
C {lab_pin.sym} 80 600 0 0 {name=l186 lab=EXPD}
C {lab_pin.sym} 120 570 0 0 {name=l187 lab=O1_S}
C {lab_pin.sym} 120 600 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MO1NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 570 0 0 {name=l189 lab=OPEN}
C {lab_pin.sym} 340 600 0 0 {name=l190 lab=EDGE}
C {lab_pin.sym} 380 630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MO1NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 570 0 0 {name=l193 lab=OPEN}
C {lab_pin.sym} 600 600 0 0 {name=l194 lab=EXPD}
C {lab_pin.sym} 640 630 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 640 600 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MA2POPEN W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 630 0 0 {name=l197 lab=RSN}
C {lab_pin.sym} 860 600 0 0 {name=l198 lab=OPEN}
C {lab_pin.sym} 900 570 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 900 600 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=MA2PREADY W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 630 0 0 {name=l201 lab=RSN}
C {lab_pin.sym} 1120 600 0 0 {name=l202 lab=READY}
C {lab_pin.sym} 1160 570 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1160 600 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MA2PENR W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 630 0 0 {name=l205 lab=RSN}
C {lab_pin.sym} 1380 600 0 0 {name=l206 lab=ENR}
C {lab_pin.sym} 1420 570 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 600 0 0 {name=MA2NA W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 570 0 0 {name=l209 lab=RSN}
C {lab_pin.sym} 1640 600 0 0 {name=l210 lab=OPEN}
C {lab_pin.sym} 1680 630 0 0 {name=l211 lab=A2_S1}
C {lab_pin.sym} 1680 600 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=MA2NB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 570 0 0 {name=l213 lab=A2_S1}
C {lab_pin.sym} 1900 600 0 0 {name=l214 lab=READY}
C {lab_pin.sym} 1940 630 0 0 {name=l215 lab=A2_S2}
C {lab_pin.sym} 1940 600 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MA2NC W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 0 {name=l217 lab=A2_S2}
C {lab_pin.sym} 80 800 0 0 {name=l218 lab=ENR}
C {lab_pin.sym} 120 830 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 120 800 0 0 {name=l220 lab=VSS}
C {capa.sym} 360 800 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 360 770 0 0 {name=l221 lab=RSN}
C {lab_pin.sym} 360 830 0 0 {name=l222 lab=VSS}
T {wire estimate} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MI10P W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 830 0 0 {name=l223 lab=RS}
C {lab_pin.sym} 600 800 0 0 {name=l224 lab=RSN}
C {lab_pin.sym} 640 770 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 640 800 0 0 {name=l226 lab=VDD}
T {drives the 150 fF pair gates} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=MI10N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 770 0 0 {name=l227 lab=RS}
C {lab_pin.sym} 860 800 0 0 {name=l228 lab=RSN}
C {lab_pin.sym} 900 830 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 900 800 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 800 0 0 {name=MO2PA W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 830 0 0 {name=l231 lab=O2_S}
C {lab_pin.sym} 1120 800 0 0 {name=l232 lab=RS}
C {lab_pin.sym} 1160 770 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1160 800 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MO2PB W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 830 0 0 {name=l235 lab=SETN}
C {lab_pin.sym} 1380 800 0 0 {name=l236 lab=ENB}
C {lab_pin.sym} 1420 770 0 0 {name=l237 lab=O2_S}
C {lab_pin.sym} 1420 800 0 0 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 800 0 0 {name=MO2NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 770 0 0 {name=l239 lab=SETN}
C {lab_pin.sym} 1640 800 0 0 {name=l240 lab=RS}
C {lab_pin.sym} 1680 830 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 1680 800 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MO2NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 770 0 0 {name=l243 lab=SETN}
C {lab_pin.sym} 1900 800 0 0 {name=l244 lab=ENB}
C {lab_pin.sym} 1940 830 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1940 800 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MA3PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1030 0 0 {name=l247 lab=Q}
C {lab_pin.sym} 80 1000 0 0 {name=l248 lab=SETN}
C {lab_pin.sym} 120 970 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 120 1000 0 0 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=MA3PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1030 0 0 {name=l251 lab=Q}
C {lab_pin.sym} 340 1000 0 0 {name=l252 lab=QB}
C {lab_pin.sym} 380 970 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MA3NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 970 0 0 {name=l255 lab=Q}
C {lab_pin.sym} 600 1000 0 0 {name=l256 lab=SETN}
C {lab_pin.sym} 640 1030 0 0 {name=l257 lab=A3_S}
C {lab_pin.sym} 640 1000 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=MA3NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 970 0 0 {name=l259 lab=A3_S}
C {lab_pin.sym} 860 1000 0 0 {name=l260 lab=QB}
C {lab_pin.sym} 900 1030 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 900 1000 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1000 0 0 {name=MA4PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1030 0 0 {name=l263 lab=QB}
C {lab_pin.sym} 1120 1000 0 0 {name=l264 lab=EDGEB}
C {lab_pin.sym} 1160 970 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 1160 1000 0 0 {name=l266 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MA4PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1030 0 0 {name=l267 lab=QB}
C {lab_pin.sym} 1380 1000 0 0 {name=l268 lab=Q}
C {lab_pin.sym} 1420 970 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l270 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1000 0 0 {name=MA4NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 970 0 0 {name=l271 lab=QB}
C {lab_pin.sym} 1640 1000 0 0 {name=l272 lab=EDGEB}
C {lab_pin.sym} 1680 1030 0 0 {name=l273 lab=A4_S}
C {lab_pin.sym} 1680 1000 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MA4NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 970 0 0 {name=l275 lab=A4_S}
C {lab_pin.sym} 1900 1000 0 0 {name=l276 lab=Q}
C {lab_pin.sym} 1940 1030 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 1940 1000 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MA5PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1230 0 0 {name=l279 lab=KEEP}
C {lab_pin.sym} 80 1200 0 0 {name=l280 lab=EN}
C {lab_pin.sym} 120 1170 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 120 1200 0 0 {name=l282 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=MA5PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1230 0 0 {name=l283 lab=KEEP}
C {lab_pin.sym} 340 1200 0 0 {name=l284 lab=RSTENB}
C {lab_pin.sym} 380 1170 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l286 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=MA5NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1170 0 0 {name=l287 lab=KEEP}
C {lab_pin.sym} 600 1200 0 0 {name=l288 lab=EN}
C {lab_pin.sym} 640 1230 0 0 {name=l289 lab=A5_S}
C {lab_pin.sym} 640 1200 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MA5NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1170 0 0 {name=l291 lab=A5_S}
C {lab_pin.sym} 860 1200 0 0 {name=l292 lab=RSTENB}
C {lab_pin.sym} 900 1230 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 900 1200 0 0 {name=l294 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1200 0 0 {name=MA6PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1230 0 0 {name=l295 lab=HOLDN}
C {lab_pin.sym} 1120 1200 0 0 {name=l296 lab=Q}
C {lab_pin.sym} 1160 1170 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1160 1200 0 0 {name=l298 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MA6PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1230 0 0 {name=l299 lab=HOLDN}
C {lab_pin.sym} 1380 1200 0 0 {name=l300 lab=KEEP}
C {lab_pin.sym} 1420 1170 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l302 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1200 0 0 {name=MA6NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1170 0 0 {name=l303 lab=HOLDN}
C {lab_pin.sym} 1640 1200 0 0 {name=l304 lab=Q}
C {lab_pin.sym} 1680 1230 0 0 {name=l305 lab=A6_S}
C {lab_pin.sym} 1680 1200 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=MA6NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1170 0 0 {name=l307 lab=A6_S}
C {lab_pin.sym} 1900 1200 0 0 {name=l308 lab=KEEP}
C {lab_pin.sym} 1940 1230 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1940 1200 0 0 {name=l310 lab=VSS}
T {EDGE enters at the last logic stage, so the clamps open three stages after EDGE rises} -260 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MKPE W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1430 0 0 {name=l311 lab=K_S}
C {lab_pin.sym} 80 1400 0 0 {name=l312 lab=EDGE}
C {lab_pin.sym} 120 1370 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 120 1400 0 0 {name=l314 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=MKPN W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1430 0 0 {name=l315 lab=K_S}
C {lab_pin.sym} 340 1400 0 0 {name=l316 lab=EN}
C {lab_pin.sym} 380 1370 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=l318 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MKPH W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1430 0 0 {name=l319 lab=CLAMPK}
C {lab_pin.sym} 600 1400 0 0 {name=l320 lab=HOLDN}
C {lab_pin.sym} 640 1370 0 0 {name=l321 lab=K_S}
C {lab_pin.sym} 640 1400 0 0 {name=l322 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1400 0 0 {name=MKNE W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1370 0 0 {name=l323 lab=CLAMPK}
C {lab_pin.sym} 860 1400 0 0 {name=l324 lab=EDGE}
C {lab_pin.sym} 900 1430 0 0 {name=l325 lab=K_N}
C {lab_pin.sym} 900 1400 0 0 {name=l326 lab=VSS}
T {fast release path} 920 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1400 0 0 {name=MKNN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1370 0 0 {name=l327 lab=K_N}
C {lab_pin.sym} 1120 1400 0 0 {name=l328 lab=EN}
C {lab_pin.sym} 1160 1430 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1160 1400 0 0 {name=l330 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MKNH W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1370 0 0 {name=l331 lab=CLAMPK}
C {lab_pin.sym} 1380 1400 0 0 {name=l332 lab=HOLDN}
C {lab_pin.sym} 1420 1430 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 1420 1400 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 0 {name=MCAP W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1430 0 0 {name=l335 lab=CLAMPA}
C {lab_pin.sym} 1640 1400 0 0 {name=l336 lab=CLAMPK}
C {lab_pin.sym} 1680 1370 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1680 1400 0 0 {name=l338 lab=VDD}
T {skewed for the release edge} 1700 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1400 0 0 {name=MCAN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1370 0 0 {name=l339 lab=CLAMPA}
C {lab_pin.sym} 1900 1400 0 0 {name=l340 lab=CLAMPK}
C {lab_pin.sym} 1940 1430 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 1940 1400 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=MCBN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1570 0 0 {name=l343 lab=CLAMPK}
C {lab_pin.sym} 80 1600 0 0 {name=l344 lab=VDD}
C {lab_pin.sym} 120 1630 0 0 {name=l345 lab=CLAMPC}
C {lab_pin.sym} 120 1600 0 0 {name=l346 lab=VSS}
T {pass gate matches the inverter} 140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MCBP W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1630 0 0 {name=l347 lab=CLAMPK}
C {lab_pin.sym} 340 1600 0 0 {name=l348 lab=VSS}
C {lab_pin.sym} 380 1570 0 0 {name=l349 lab=CLAMPC}
C {lab_pin.sym} 380 1600 0 0 {name=l350 lab=VDD}
C {capa.sym} 620 1600 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 620 1570 0 0 {name=l351 lab=CLAMPK}
C {lab_pin.sym} 620 1630 0 0 {name=l352 lab=VSS}
T {wire estimate} 660 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1600 0 0 {name=MI11P W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1630 0 0 {name=l353 lab=CLAMP}
C {lab_pin.sym} 860 1600 0 0 {name=l354 lab=CLAMPA}
C {lab_pin.sym} 900 1570 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 900 1600 0 0 {name=l356 lab=VDD}
T {clamp nfet gates} 920 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1600 0 0 {name=MI11N W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1570 0 0 {name=l357 lab=CLAMP}
C {lab_pin.sym} 1120 1600 0 0 {name=l358 lab=CLAMPA}
C {lab_pin.sym} 1160 1630 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 1160 1600 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MI12P W=16 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1630 0 0 {name=l361 lab=CLAMPB}
C {lab_pin.sym} 1380 1600 0 0 {name=l362 lab=CLAMPC}
C {lab_pin.sym} 1420 1570 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l364 lab=VDD}
T {clamp pfet gates} 1440 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1600 0 0 {name=MI12N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1570 0 0 {name=l365 lab=CLAMPB}
C {lab_pin.sym} 1640 1600 0 0 {name=l366 lab=CLAMPC}
C {lab_pin.sym} 1680 1630 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 1680 1600 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2000 0 0 {name=MI13P W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 2030 0 0 {name=l901 lab=RSB}
C {lab_pin.sym} 600 2000 0 0 {name=l902 lab=RS}
C {lab_pin.sym} 640 1970 0 0 {name=l903 lab=VDD}
C {lab_pin.sym} 640 2000 0 0 {name=l904 lab=VDD}
T {complement of RS for the VCM dummies} 660 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2000 0 0 {name=MI13N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1970 0 0 {name=l905 lab=RSB}
C {lab_pin.sym} 860 2000 0 0 {name=l906 lab=RS}
C {lab_pin.sym} 900 2030 0 0 {name=l907 lab=VSS}
C {lab_pin.sym} 900 2000 0 0 {name=l908 lab=VSS}
