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
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=MI2P W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -570 0 0 {name=l9 lab=EDGEB}
C {lab_pin.sym} 600 -600 0 0 {name=l10 lab=EDGE}
C {lab_pin.sym} 640 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 640 -600 0 0 {name=l12 lab=VDD}
T {starts both ramps} 660 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MI2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -630 0 0 {name=l13 lab=EDGEB}
C {lab_pin.sym} 860 -600 0 0 {name=l14 lab=EDGE}
C {lab_pin.sym} 900 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 900 -600 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=MA1PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -570 0 0 {name=l17 lab=ENRN}
C {lab_pin.sym} 1120 -600 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1160 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1160 -600 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MA1PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -570 0 0 {name=l21 lab=ENRN}
C {lab_pin.sym} 1380 -600 0 0 {name=l22 lab=RSTEN}
C {lab_pin.sym} 1420 -630 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 -600 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -600 0 0 {name=MA1NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -630 0 0 {name=l25 lab=ENRN}
C {lab_pin.sym} 1640 -600 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1680 -570 0 0 {name=l27 lab=A1_S}
C {lab_pin.sym} 1680 -600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -600 0 0 {name=MA1NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -630 0 0 {name=l29 lab=A1_S}
C {lab_pin.sym} 1900 -600 0 0 {name=l30 lab=RSTEN}
C {lab_pin.sym} 1940 -570 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1940 -600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MI4P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -370 0 0 {name=l33 lab=ENR}
C {lab_pin.sym} 80 -400 0 0 {name=l34 lab=ENRN}
C {lab_pin.sym} 120 -430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 120 -400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 -400 0 0 {name=MI4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -430 0 0 {name=l37 lab=ENR}
C {lab_pin.sym} 340 -400 0 0 {name=l38 lab=ENRN}
C {lab_pin.sym} 380 -370 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=MTD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -430 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 600 -400 0 0 {name=l42 lab=T}
C {lab_pin.sym} 640 -370 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 640 -400 0 0 {name=l44 lab=VSS}
T {trip on T near 0.5 V} 660 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=MTS W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -370 0 0 {name=l45 lab=X1}
C {lab_pin.sym} 860 -400 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 900 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 900 -400 0 0 {name=l48 lab=VDD}
T {4x PB against the T sense} 920 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MTU W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -370 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 1120 -400 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1160 -430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1160 -400 0 0 {name=l52 lab=VDD}
C {capa.sym} 1400 -400 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1400 -430 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 1400 -370 0 0 {name=l54 lab=VSS}
T {wire estimate} 1440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -400 0 0 {name=MI5P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -370 0 0 {name=l55 lab=X1B}
C {lab_pin.sym} 1640 -400 0 0 {name=l56 lab=X1}
C {lab_pin.sym} 1680 -430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1680 -400 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -400 0 0 {name=MI5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -430 0 0 {name=l59 lab=X1B}
C {lab_pin.sym} 1900 -400 0 0 {name=l60 lab=X1}
C {lab_pin.sym} 1940 -370 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1940 -400 0 0 {name=l62 lab=VSS}
T {ARM is high from the release to the next EDGE and in power-down: both ramps sit precharged, and every ramp resistor and sense load is off} -260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MA2PA W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l63 lab=ARM}
C {lab_pin.sym} 80 -200 0 0 {name=l64 lab=EXPN}
C {lab_pin.sym} 120 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l66 lab=VDD}
T {release path} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MA2PB W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -170 0 0 {name=l67 lab=ARM}
C {lab_pin.sym} 340 -200 0 0 {name=l68 lab=ARMB}
C {lab_pin.sym} 380 -230 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l70 lab=VDD}
T {release path} 400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MA2PC W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -170 0 0 {name=l71 lab=ARM}
C {lab_pin.sym} 600 -200 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 640 -230 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 640 -200 0 0 {name=l74 lab=VDD}
T {set in power-down} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MA2NA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -230 0 0 {name=l75 lab=ARM}
C {lab_pin.sym} 860 -200 0 0 {name=l76 lab=EXPN}
C {lab_pin.sym} 900 -170 0 0 {name=l77 lab=A2_S1}
C {lab_pin.sym} 900 -200 0 0 {name=l78 lab=VSS}
T {release path} 920 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MA2NB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -230 0 0 {name=l79 lab=A2_S1}
C {lab_pin.sym} 1120 -200 0 0 {name=l80 lab=ARMB}
C {lab_pin.sym} 1160 -170 0 0 {name=l81 lab=A2_S2}
C {lab_pin.sym} 1160 -200 0 0 {name=l82 lab=VSS}
T {release path} 1180 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MA2NC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -230 0 0 {name=l83 lab=A2_S2}
C {lab_pin.sym} 1380 -200 0 0 {name=l84 lab=EN}
C {lab_pin.sym} 1420 -170 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l86 lab=VSS}
T {release path} 1440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -200 0 0 {name=MA3PA W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -170 0 0 {name=l87 lab=ARMB}
C {lab_pin.sym} 1640 -200 0 0 {name=l88 lab=ARM}
C {lab_pin.sym} 1680 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1680 -200 0 0 {name=l90 lab=VDD}
T {drives ramp switches} 1700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MA3PB W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -170 0 0 {name=l91 lab=ARMB}
C {lab_pin.sym} 1900 -200 0 0 {name=l92 lab=EDGEB}
C {lab_pin.sym} 1940 -230 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1940 -200 0 0 {name=l94 lab=VDD}
T {drives ramp switches} 1960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MA3NA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 0 {name=l95 lab=ARMB}
C {lab_pin.sym} 80 0 0 0 {name=l96 lab=ARM}
C {lab_pin.sym} 120 30 0 0 {name=l97 lab=A3_S}
C {lab_pin.sym} 120 0 0 0 {name=l98 lab=VSS}
T {drives ramp switches} 140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MA3NB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 0 {name=l99 lab=A3_S}
C {lab_pin.sym} 340 0 0 0 {name=l100 lab=EDGEB}
C {lab_pin.sym} 380 30 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l102 lab=VSS}
T {drives ramp switches} 400 20 0 0 0.2 0.2 {}
T {each ramp discharges through res_high_po from VDD and trips where its sense nfet no longer sinks the resistor load current, near 1 V: the higher supply of the fast corners stretches the ramp against their lower resistance, and the overdrive rises hot as the threshold falls} -260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MCP W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 230 0 0 {name=l103 lab=CRAMP}
C {lab_pin.sym} 80 200 0 0 {name=l104 lab=ARMB}
C {lab_pin.sym} 120 170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 120 200 0 0 {name=l106 lab=VDD}
T {precharge while armed} 140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MCS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 170 0 0 {name=l107 lab=C_R}
C {lab_pin.sym} 340 200 0 0 {name=l108 lab=ARMB}
C {lab_pin.sym} 380 230 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l110 lab=VSS}
T {starts at EDGE} 400 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=RC W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 170 0 0 {name=l111 lab=CRAMP}
C {lab_pin.sym} 620 230 0 0 {name=l112 lab=C_R}
C {lab_pin.sym} 600 200 0 0 {name=l113 lab=VSS}
T {close delay, the pulse ends near 3.2 ns at ff and 4.3 ns at ss} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=MCC W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l115 lab=CRAMP}
C {lab_pin.sym} 900 170 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 900 200 0 0 {name=l117 lab=VSS}
T {ramp capacitor, accumulation} 920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MCN W=1.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 170 0 0 {name=l118 lab=CSEN}
C {lab_pin.sym} 1120 200 0 0 {name=l119 lab=CRAMP}
C {lab_pin.sym} 1160 230 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1160 200 0 0 {name=l121 lab=VSS}
T {close trip, sets the spread over corners} 1180 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RCL W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l122 lab=C_L}
C {lab_pin.sym} 1400 230 0 0 {name=l123 lab=CSEN}
C {lab_pin.sym} 1380 200 0 0 {name=l124 lab=VSS}
T {trip load, tracks RC} 1440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=MCL W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 230 0 0 {name=l125 lab=C_L}
C {lab_pin.sym} 1640 200 0 0 {name=l126 lab=ARM}
C {lab_pin.sym} 1680 170 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1680 200 0 0 {name=l128 lab=VDD}
T {load off while armed} 1700 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MCZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 170 0 0 {name=l129 lab=CSEN}
C {lab_pin.sym} 1900 200 0 0 {name=l130 lab=ARM}
C {lab_pin.sym} 1940 230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1940 200 0 0 {name=l132 lab=VSS}
T {holds the sense node while armed} 1960 220 0 0 0.2 0.2 {}
C {capa.sym} 100 400 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 100 370 0 0 {name=l133 lab=CRAMP}
C {lab_pin.sym} 100 430 0 0 {name=l134 lab=VSS}
T {wire estimate} 140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MI6P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 430 0 0 {name=l135 lab=DXB}
C {lab_pin.sym} 340 400 0 0 {name=l136 lab=CSEN}
C {lab_pin.sym} 380 370 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l138 lab=VDD}
T {low trip} 400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MI6N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 370 0 0 {name=l139 lab=DXB}
C {lab_pin.sym} 600 400 0 0 {name=l140 lab=CSEN}
C {lab_pin.sym} 640 430 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l142 lab=VSS}
T {low trip} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MRP W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 430 0 0 {name=l143 lab=RRAMP}
C {lab_pin.sym} 860 400 0 0 {name=l144 lab=ARMB}
C {lab_pin.sym} 900 370 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 900 400 0 0 {name=l146 lab=VDD}
T {precharge while armed} 920 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MRS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 370 0 0 {name=l147 lab=R_R}
C {lab_pin.sym} 1120 400 0 0 {name=l148 lab=ARMB}
C {lab_pin.sym} 1160 430 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1160 400 0 0 {name=l150 lab=VSS}
T {starts at EDGE} 1180 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RR W=1.41 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l151 lab=RRAMP}
C {lab_pin.sym} 1400 430 0 0 {name=l152 lab=R_R}
C {lab_pin.sym} 1380 400 0 0 {name=l153 lab=VSS}
T {release delay, 8.2 ns at ss} 1440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=MRC W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 430 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1640 400 0 0 {name=l155 lab=RRAMP}
C {lab_pin.sym} 1680 370 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l157 lab=VSS}
T {ramp capacitor, accumulation} 1700 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MRN W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 370 0 0 {name=l158 lab=RSEN}
C {lab_pin.sym} 1900 400 0 0 {name=l159 lab=RRAMP}
C {lab_pin.sym} 1940 430 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 1940 400 0 0 {name=l161 lab=VSS}
T {release trip, sets the spread over corners} 1960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RRL W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 0 {name=l162 lab=R_L}
C {lab_pin.sym} 100 630 0 0 {name=l163 lab=RSEN}
C {lab_pin.sym} 80 600 0 0 {name=l164 lab=VSS}
T {trip load, tracks RR} 140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MRL W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 630 0 0 {name=l165 lab=R_L}
C {lab_pin.sym} 340 600 0 0 {name=l166 lab=ARM}
C {lab_pin.sym} 380 570 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l168 lab=VDD}
T {load off while armed} 400 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MRZ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 570 0 0 {name=l169 lab=RSEN}
C {lab_pin.sym} 600 600 0 0 {name=l170 lab=ARM}
C {lab_pin.sym} 640 630 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 640 600 0 0 {name=l172 lab=VSS}
T {holds the sense node while armed} 660 620 0 0 0.2 0.2 {}
C {capa.sym} 880 600 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 880 570 0 0 {name=l173 lab=RRAMP}
C {lab_pin.sym} 880 630 0 0 {name=l174 lab=VSS}
T {wire estimate} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=MI7P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 630 0 0 {name=l175 lab=EXPN}
C {lab_pin.sym} 1120 600 0 0 {name=l176 lab=RSEN}
C {lab_pin.sym} 1160 570 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1160 600 0 0 {name=l178 lab=VDD}
T {low trip} 1180 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MI7N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 570 0 0 {name=l179 lab=EXPN}
C {lab_pin.sym} 1380 600 0 0 {name=l180 lab=RSEN}
C {lab_pin.sym} 1420 630 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l182 lab=VSS}
T {low trip} 1440 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 600 0 0 {name=MO3PA W=3.36 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 630 0 0 {name=l183 lab=O3_S}
C {lab_pin.sym} 1640 600 0 0 {name=l184 lab=X1B}
C {lab_pin.sym} 1680 570 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1680 600 0 0 {name=l186 lab=VDD}
T {close path} 1700 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MO3PB W=3.36 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 630 0 0 {name=l187 lab=READY}
C {lab_pin.sym} 1900 600 0 0 {name=l188 lab=DXB}
C {lab_pin.sym} 1940 570 0 0 {name=l189 lab=O3_S}
C {lab_pin.sym} 1940 600 0 0 {name=l190 lab=VDD}
T {close path} 1960 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MO3NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 0 {name=l191 lab=READY}
C {lab_pin.sym} 80 800 0 0 {name=l192 lab=X1B}
C {lab_pin.sym} 120 830 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 120 800 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MO3NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 770 0 0 {name=l195 lab=READY}
C {lab_pin.sym} 340 800 0 0 {name=l196 lab=DXB}
C {lab_pin.sym} 380 830 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MA4PA W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 830 0 0 {name=l199 lab=RSA}
C {lab_pin.sym} 600 800 0 0 {name=l200 lab=READY}
C {lab_pin.sym} 640 770 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 640 800 0 0 {name=l202 lab=VDD}
T {fast release} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=MA4PB W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 830 0 0 {name=l203 lab=RSA}
C {lab_pin.sym} 860 800 0 0 {name=l204 lab=ARMB}
C {lab_pin.sym} 900 770 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 900 800 0 0 {name=l206 lab=VDD}
T {fast release} 920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 800 0 0 {name=MA4PC W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 830 0 0 {name=l207 lab=RSA}
C {lab_pin.sym} 1120 800 0 0 {name=l208 lab=EDGEB}
C {lab_pin.sym} 1160 770 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1160 800 0 0 {name=l210 lab=VDD}
T {fast release} 1180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MA4PD W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 830 0 0 {name=l211 lab=RSA}
C {lab_pin.sym} 1380 800 0 0 {name=l212 lab=ENR}
C {lab_pin.sym} 1420 770 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l214 lab=VDD}
T {fast release} 1440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 800 0 0 {name=MA4NA W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 770 0 0 {name=l215 lab=RSA}
C {lab_pin.sym} 1640 800 0 0 {name=l216 lab=READY}
C {lab_pin.sym} 1680 830 0 0 {name=l217 lab=A4_S1}
C {lab_pin.sym} 1680 800 0 0 {name=l218 lab=VSS}
T {four in series} 1700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MA4NB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 770 0 0 {name=l219 lab=A4_S1}
C {lab_pin.sym} 1900 800 0 0 {name=l220 lab=ARMB}
C {lab_pin.sym} 1940 830 0 0 {name=l221 lab=A4_S2}
C {lab_pin.sym} 1940 800 0 0 {name=l222 lab=VSS}
T {four in series} 1960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MA4NC W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 970 0 0 {name=l223 lab=A4_S2}
C {lab_pin.sym} 80 1000 0 0 {name=l224 lab=EDGEB}
C {lab_pin.sym} 120 1030 0 0 {name=l225 lab=A4_S3}
C {lab_pin.sym} 120 1000 0 0 {name=l226 lab=VSS}
T {four in series} 140 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=MA4ND W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 970 0 0 {name=l227 lab=A4_S3}
C {lab_pin.sym} 340 1000 0 0 {name=l228 lab=ENR}
C {lab_pin.sym} 380 1030 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l230 lab=VSS}
T {four in series} 400 1020 0 0 0.2 0.2 {}
C {capa.sym} 620 1000 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 620 970 0 0 {name=l231 lab=RSA}
C {lab_pin.sym} 620 1030 0 0 {name=l232 lab=VSS}
T {wire estimate} 660 1020 0 0 0.2 0.2 {}
T {RS and RSB leave their last stages together: RSD is one inverter after RSK and RSKP one pass gate after it} -260 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MI8P W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1230 0 0 {name=l233 lab=RSK}
C {lab_pin.sym} 80 1200 0 0 {name=l234 lab=RSA}
C {lab_pin.sym} 120 1170 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 120 1200 0 0 {name=l236 lab=VDD}
T {drives both branches} 140 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=MI8N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1170 0 0 {name=l237 lab=RSK}
C {lab_pin.sym} 340 1200 0 0 {name=l238 lab=RSA}
C {lab_pin.sym} 380 1230 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l240 lab=VSS}
T {drives both branches} 400 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1200 0 0 {name=MI9P W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1230 0 0 {name=l241 lab=RSD}
C {lab_pin.sym} 600 1200 0 0 {name=l242 lab=RSK}
C {lab_pin.sym} 640 1170 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 640 1200 0 0 {name=l244 lab=VDD}
T {drives the RS stage} 660 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MI9N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1170 0 0 {name=l245 lab=RSD}
C {lab_pin.sym} 860 1200 0 0 {name=l246 lab=RSK}
C {lab_pin.sym} 900 1230 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 900 1200 0 0 {name=l248 lab=VSS}
T {drives the RS stage} 920 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1200 0 0 {name=MRGN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1170 0 0 {name=l249 lab=RSK}
C {lab_pin.sym} 1120 1200 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 1160 1230 0 0 {name=l251 lab=RSKP}
C {lab_pin.sym} 1160 1200 0 0 {name=l252 lab=VSS}
T {pass gate matches MI9} 1180 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MRGP W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1230 0 0 {name=l253 lab=RSK}
C {lab_pin.sym} 1380 1200 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1420 1170 0 0 {name=l255 lab=RSKP}
C {lab_pin.sym} 1420 1200 0 0 {name=l256 lab=VDD}
T {pass gate matches MI9} 1440 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1200 0 0 {name=MI10P W=16 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1230 0 0 {name=l257 lab=RS}
C {lab_pin.sym} 1640 1200 0 0 {name=l258 lab=RSD}
C {lab_pin.sym} 1680 1170 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1680 1200 0 0 {name=l260 lab=VDD}
T {fast close of the pair and dummies} 1700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=MI10N W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1170 0 0 {name=l261 lab=RS}
C {lab_pin.sym} 1900 1200 0 0 {name=l262 lab=RSD}
C {lab_pin.sym} 1940 1230 0 0 {name=l263 lab=RS_S}
C {lab_pin.sym} 1940 1200 0 0 {name=l264 lab=VSS}
T {release starved by RRS} 1960 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1400 0 0 {name=RRS W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1370 0 0 {name=l265 lab=RS_S}
C {lab_pin.sym} 100 1430 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 80 1400 0 0 {name=l267 lab=VSS}
T {RS falls in about 0.5 ns on 270 fF} 140 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=MI13P W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1430 0 0 {name=l268 lab=RSB}
C {lab_pin.sym} 340 1400 0 0 {name=l269 lab=RSKP}
C {lab_pin.sym} 380 1370 0 0 {name=l270 lab=RSB_S}
C {lab_pin.sym} 380 1400 0 0 {name=l271 lab=VDD}
T {rise starved by RRSB} 400 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MI13N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1370 0 0 {name=l272 lab=RSB}
C {lab_pin.sym} 600 1400 0 0 {name=l273 lab=RSKP}
C {lab_pin.sym} 640 1430 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 640 1400 0 0 {name=l275 lab=VSS}
T {fast fall at the close} 660 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 1400 0 0 {name=RRSB W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1370 0 0 {name=l276 lab=VDD}
C {lab_pin.sym} 880 1430 0 0 {name=l277 lab=RSB_S}
C {lab_pin.sym} 860 1400 0 0 {name=l278 lab=VSS}
T {RSB rises with the RS fall on 100 fF} 920 1420 0 0 0.2 0.2 {}
T {the clamp latch is set by RSA, which starts the RS stages, so CLAMP closes with RS; EDGE clears it in one stage, EN low sets it and RSTEN low clears it} -260 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1600 0 0 {name=MKPN W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1630 0 0 {name=l279 lab=CLAMPK}
C {lab_pin.sym} 80 1600 0 0 {name=l280 lab=EN}
C {lab_pin.sym} 120 1570 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 120 1600 0 0 {name=l282 lab=VDD}
T {set in power-down} 140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MKPE W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1630 0 0 {name=l283 lab=K_S}
C {lab_pin.sym} 340 1600 0 0 {name=l284 lab=EDGE}
C {lab_pin.sym} 380 1570 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l286 lab=VDD}
T {fast set} 400 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1600 0 0 {name=MKPS W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1630 0 0 {name=l287 lab=CLAMPK}
C {lab_pin.sym} 600 1600 0 0 {name=l288 lab=RSA}
C {lab_pin.sym} 640 1570 0 0 {name=l289 lab=K_S}
C {lab_pin.sym} 640 1600 0 0 {name=l290 lab=VDD}
T {fast set} 660 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1600 0 0 {name=MKPK W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1630 0 0 {name=l291 lab=CLAMPK}
C {lab_pin.sym} 860 1600 0 0 {name=l292 lab=KB}
C {lab_pin.sym} 900 1570 0 0 {name=l293 lab=K_S}
C {lab_pin.sym} 900 1600 0 0 {name=l294 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1600 0 0 {name=MKNE W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1570 0 0 {name=l295 lab=CLAMPK}
C {lab_pin.sym} 1120 1600 0 0 {name=l296 lab=EDGE}
C {lab_pin.sym} 1160 1630 0 0 {name=l297 lab=K_N}
C {lab_pin.sym} 1160 1600 0 0 {name=l298 lab=VSS}
T {fast release path} 1180 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MKNS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1570 0 0 {name=l299 lab=CLAMPK}
C {lab_pin.sym} 1380 1600 0 0 {name=l300 lab=RSA}
C {lab_pin.sym} 1420 1630 0 0 {name=l301 lab=K_M}
C {lab_pin.sym} 1420 1600 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1600 0 0 {name=MKNK W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1570 0 0 {name=l303 lab=K_M}
C {lab_pin.sym} 1640 1600 0 0 {name=l304 lab=KB}
C {lab_pin.sym} 1680 1630 0 0 {name=l305 lab=K_N}
C {lab_pin.sym} 1680 1600 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MKNN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1570 0 0 {name=l307 lab=K_N}
C {lab_pin.sym} 1900 1600 0 0 {name=l308 lab=EN}
C {lab_pin.sym} 1940 1630 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1940 1600 0 0 {name=l310 lab=VSS}
T {fast release path} 1960 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1800 0 0 {name=MA5PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1830 0 0 {name=l311 lab=KB}
C {lab_pin.sym} 80 1800 0 0 {name=l312 lab=CLAMPK}
C {lab_pin.sym} 120 1770 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 120 1800 0 0 {name=l314 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1800 0 0 {name=MA5PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1830 0 0 {name=l315 lab=KB}
C {lab_pin.sym} 340 1800 0 0 {name=l316 lab=RSTEN}
C {lab_pin.sym} 380 1770 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l318 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1800 0 0 {name=MA5NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1770 0 0 {name=l319 lab=KB}
C {lab_pin.sym} 600 1800 0 0 {name=l320 lab=CLAMPK}
C {lab_pin.sym} 640 1830 0 0 {name=l321 lab=A5_S}
C {lab_pin.sym} 640 1800 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1800 0 0 {name=MA5NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1770 0 0 {name=l323 lab=A5_S}
C {lab_pin.sym} 860 1800 0 0 {name=l324 lab=RSTEN}
C {lab_pin.sym} 900 1830 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 900 1800 0 0 {name=l326 lab=VSS}
C {capa.sym} 1140 1800 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1140 1770 0 0 {name=l327 lab=CLAMPK}
C {lab_pin.sym} 1140 1830 0 0 {name=l328 lab=VSS}
T {wire estimate} 1180 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MCAP W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1830 0 0 {name=l329 lab=CLAMPA}
C {lab_pin.sym} 1380 1800 0 0 {name=l330 lab=CLAMPK}
C {lab_pin.sym} 1420 1770 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 1420 1800 0 0 {name=l332 lab=VDD}
T {skewed for the release edge} 1440 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1800 0 0 {name=MCAN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 1770 0 0 {name=l333 lab=CLAMPA}
C {lab_pin.sym} 1640 1800 0 0 {name=l334 lab=CLAMPK}
C {lab_pin.sym} 1680 1830 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1680 1800 0 0 {name=l336 lab=VSS}
T {keeps CLAMP within 0.1 ns of RS} 1700 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1800 0 0 {name=MCBN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1770 0 0 {name=l337 lab=CLAMPK}
C {lab_pin.sym} 1900 1800 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 1940 1830 0 0 {name=l339 lab=CLAMPC}
C {lab_pin.sym} 1940 1800 0 0 {name=l340 lab=VSS}
T {pass gate matches the inverter} 1960 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2000 0 0 {name=MCBP W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2030 0 0 {name=l341 lab=CLAMPK}
C {lab_pin.sym} 80 2000 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 120 1970 0 0 {name=l343 lab=CLAMPC}
C {lab_pin.sym} 120 2000 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 2000 0 0 {name=MI11P W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 2030 0 0 {name=l345 lab=CLAMP}
C {lab_pin.sym} 340 2000 0 0 {name=l346 lab=CLAMPA}
C {lab_pin.sym} 380 1970 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 380 2000 0 0 {name=l348 lab=VDD}
T {clamp nfet gates} 400 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2000 0 0 {name=MI11N W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1970 0 0 {name=l349 lab=CLAMP}
C {lab_pin.sym} 600 2000 0 0 {name=l350 lab=CLAMPA}
C {lab_pin.sym} 640 2030 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 640 2000 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 2000 0 0 {name=MI12P W=16 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 2030 0 0 {name=l353 lab=CLAMPB}
C {lab_pin.sym} 860 2000 0 0 {name=l354 lab=CLAMPC}
C {lab_pin.sym} 900 1970 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 900 2000 0 0 {name=l356 lab=VDD}
T {clamp pfet gates} 920 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2000 0 0 {name=MI12N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1970 0 0 {name=l357 lab=CLAMPB}
C {lab_pin.sym} 1120 2000 0 0 {name=l358 lab=CLAMPC}
C {lab_pin.sym} 1160 2030 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 1160 2000 0 0 {name=l360 lab=VSS}
T {every logic pfet has L=0.18 because an L=0.15 pfet leaks about 50 nA/um at ff_hot} -260 2120 0 0 0.2 0.2 {}
