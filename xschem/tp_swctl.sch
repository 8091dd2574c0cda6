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
C {opin.sym} -400 -280 0 0 {name=p8 lab=CLAMP}
C {iopin.sym} -400 -240 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 -200 0 1 {name=p10 lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=MI2P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -570 0 0 {name=l9 lab=EDGEB}
C {lab_pin.sym} 600 -600 0 0 {name=l10 lab=EDGE}
C {lab_pin.sym} 640 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 640 -600 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 -400 0 0 {name=MTD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -430 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 1120 -400 0 0 {name=l50 lab=T}
C {lab_pin.sym} 1160 -370 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1160 -400 0 0 {name=l52 lab=VSS}
T {strong, sets low trip on T} 1180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MTS W=10.0 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -370 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 1420 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -400 0 0 {name=l56 lab=VDD}
T {starved rise, close delay} 1440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -400 0 0 {name=CX W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1660 -430 0 0 {name=l57 lab=X1}
C {lab_pin.sym} 1660 -370 0 0 {name=l58 lab=VSS}
T {close delay} 1700 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -400 0 0 {name=MTU W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -370 0 0 {name=l59 lab=X1}
C {lab_pin.sym} 1900 -400 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 1940 -430 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1940 -400 0 0 {name=l62 lab=VDD}
C {capa.sym} 100 -200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 100 -230 0 0 {name=l63 lab=X1}
C {lab_pin.sym} 100 -170 0 0 {name=l64 lab=VSS}
T {wire estimate} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MI5P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -170 0 0 {name=l65 lab=X1B}
C {lab_pin.sym} 340 -200 0 0 {name=l66 lab=X1}
C {lab_pin.sym} 380 -230 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MI5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -230 0 0 {name=l69 lab=X1B}
C {lab_pin.sym} 600 -200 0 0 {name=l70 lab=X1}
C {lab_pin.sym} 640 -170 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 640 -200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MI6P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -170 0 0 {name=l73 lab=TLOW}
C {lab_pin.sym} 860 -200 0 0 {name=l74 lab=X1B}
C {lab_pin.sym} 900 -230 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 900 -200 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -230 0 0 {name=l77 lab=TLOW}
C {lab_pin.sym} 1120 -200 0 0 {name=l78 lab=X1B}
C {lab_pin.sym} 1160 -170 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1160 -200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MRP W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -170 0 0 {name=l81 lab=RAMP}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 lab=EDGEB}
C {lab_pin.sym} 1420 -230 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l84 lab=VDD}
T {precharge within EDGE} 1440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=MRS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -230 0 0 {name=l85 lab=RAMP}
C {lab_pin.sym} 1640 -200 0 0 {name=l86 lab=EDGEB}
C {lab_pin.sym} 1680 -170 0 0 {name=l87 lab=RMID}
C {lab_pin.sym} 1680 -200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=MRN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -230 0 0 {name=l89 lab=RMID}
C {lab_pin.sym} 1900 -200 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 1940 -170 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1940 -200 0 0 {name=l92 lab=VSS}
T {2x NB ramp current} 1960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MCR W=4 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 30 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l94 lab=RAMP}
C {lab_pin.sym} 120 -30 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l96 lab=VSS}
T {accumulation cap, oxide corner opposes res_high_po} 140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MRD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 0 {name=l97 lab=RAMP}
C {lab_pin.sym} 340 0 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 380 30 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l100 lab=VSS}
C {capa.sym} 620 0 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 620 -30 0 0 {name=l101 lab=RAMP}
C {lab_pin.sym} 620 30 0 0 {name=l102 lab=VSS}
T {wire estimate} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MI7P W=1.26 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 30 0 0 {name=l103 lab=EXP}
C {lab_pin.sym} 860 0 0 0 {name=l104 lab=RAMP}
C {lab_pin.sym} 900 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 900 0 0 0 {name=l106 lab=VDD}
T {trip near VDD/2} 920 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MI7N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -30 0 0 {name=l107 lab=EXP}
C {lab_pin.sym} 1120 0 0 0 {name=l108 lab=RAMP}
C {lab_pin.sym} 1160 30 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MI8P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 0 {name=l111 lab=EXPB}
C {lab_pin.sym} 1380 0 0 0 {name=l112 lab=EXP}
C {lab_pin.sym} 1420 -30 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=MI8N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -30 0 0 {name=l115 lab=EXPB}
C {lab_pin.sym} 1640 0 0 0 {name=l116 lab=EXP}
C {lab_pin.sym} 1680 30 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MI9P W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 30 0 0 {name=l119 lab=EXPD}
C {lab_pin.sym} 1900 0 0 0 {name=l120 lab=EXPB}
C {lab_pin.sym} 1940 -30 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MI9N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l123 lab=EXPD}
C {lab_pin.sym} 80 200 0 0 {name=l124 lab=EXPB}
C {lab_pin.sym} 120 230 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l126 lab=VSS}
T {every logic pfet has L=0.18 because an L=0.15 pfet leaks about 50 nA/um at ff_hot} -260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MO1PA W=3.36 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 0 {name=l127 lab=O1_S}
C {lab_pin.sym} 340 200 0 0 {name=l128 lab=EDGE}
C {lab_pin.sym} 380 170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MO1PB W=3.36 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 230 0 0 {name=l131 lab=OPEN}
C {lab_pin.sym} 600 200 0 0 {name=l132 lab=EXPD}
C {lab_pin.sym} 640 170 0 0 {name=l133 lab=O1_S}
C {lab_pin.sym} 640 200 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MO1NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 170 0 0 {name=l135 lab=OPEN}
C {lab_pin.sym} 860 200 0 0 {name=l136 lab=EDGE}
C {lab_pin.sym} 900 230 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 900 200 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MO1NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 170 0 0 {name=l139 lab=OPEN}
C {lab_pin.sym} 1120 200 0 0 {name=l140 lab=EXPD}
C {lab_pin.sym} 1160 230 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1160 200 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MA2POPEN W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 230 0 0 {name=l143 lab=RSN}
C {lab_pin.sym} 1380 200 0 0 {name=l144 lab=OPEN}
C {lab_pin.sym} 1420 170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=MA2PTLOW W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 230 0 0 {name=l147 lab=RSN}
C {lab_pin.sym} 1640 200 0 0 {name=l148 lab=TLOW}
C {lab_pin.sym} 1680 170 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1680 200 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MA2PENR W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 230 0 0 {name=l151 lab=RSN}
C {lab_pin.sym} 1900 200 0 0 {name=l152 lab=ENR}
C {lab_pin.sym} 1940 170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1940 200 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MA2NA W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 370 0 0 {name=l155 lab=RSN}
C {lab_pin.sym} 80 400 0 0 {name=l156 lab=OPEN}
C {lab_pin.sym} 120 430 0 0 {name=l157 lab=A2_S1}
C {lab_pin.sym} 120 400 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MA2NB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 370 0 0 {name=l159 lab=A2_S1}
C {lab_pin.sym} 340 400 0 0 {name=l160 lab=TLOW}
C {lab_pin.sym} 380 430 0 0 {name=l161 lab=A2_S2}
C {lab_pin.sym} 380 400 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MA2NC W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 370 0 0 {name=l163 lab=A2_S2}
C {lab_pin.sym} 600 400 0 0 {name=l164 lab=ENR}
C {lab_pin.sym} 640 430 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l166 lab=VSS}
C {capa.sym} 880 400 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 880 370 0 0 {name=l167 lab=RSN}
C {lab_pin.sym} 880 430 0 0 {name=l168 lab=VSS}
T {wire estimate} 920 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=MI10P W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 430 0 0 {name=l169 lab=RS}
C {lab_pin.sym} 1120 400 0 0 {name=l170 lab=RSN}
C {lab_pin.sym} 1160 370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1160 400 0 0 {name=l172 lab=VDD}
T {drives the 150 fF pair gates} 1180 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MI10N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 370 0 0 {name=l173 lab=RS}
C {lab_pin.sym} 1380 400 0 0 {name=l174 lab=RSN}
C {lab_pin.sym} 1420 430 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=MO2PA W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 430 0 0 {name=l177 lab=O2_S}
C {lab_pin.sym} 1640 400 0 0 {name=l178 lab=RS}
C {lab_pin.sym} 1680 370 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1680 400 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MO2PB W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 430 0 0 {name=l181 lab=SETN}
C {lab_pin.sym} 1900 400 0 0 {name=l182 lab=ENB}
C {lab_pin.sym} 1940 370 0 0 {name=l183 lab=O2_S}
C {lab_pin.sym} 1940 400 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MO2NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 570 0 0 {name=l185 lab=SETN}
C {lab_pin.sym} 80 600 0 0 {name=l186 lab=RS}
C {lab_pin.sym} 120 630 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 120 600 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MO2NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 570 0 0 {name=l189 lab=SETN}
C {lab_pin.sym} 340 600 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 380 630 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=MA3PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 630 0 0 {name=l193 lab=Q}
C {lab_pin.sym} 600 600 0 0 {name=l194 lab=SETN}
C {lab_pin.sym} 640 570 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 640 600 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MA3PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 630 0 0 {name=l197 lab=Q}
C {lab_pin.sym} 860 600 0 0 {name=l198 lab=QB}
C {lab_pin.sym} 900 570 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 900 600 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MA3NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 570 0 0 {name=l201 lab=Q}
C {lab_pin.sym} 1120 600 0 0 {name=l202 lab=SETN}
C {lab_pin.sym} 1160 630 0 0 {name=l203 lab=A3_S}
C {lab_pin.sym} 1160 600 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MA3NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 570 0 0 {name=l205 lab=A3_S}
C {lab_pin.sym} 1380 600 0 0 {name=l206 lab=QB}
C {lab_pin.sym} 1420 630 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 600 0 0 {name=MA4PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 630 0 0 {name=l209 lab=QB}
C {lab_pin.sym} 1640 600 0 0 {name=l210 lab=EDGEB}
C {lab_pin.sym} 1680 570 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1680 600 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MA4PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 630 0 0 {name=l213 lab=QB}
C {lab_pin.sym} 1900 600 0 0 {name=l214 lab=Q}
C {lab_pin.sym} 1940 570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1940 600 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MA4NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 0 {name=l217 lab=QB}
C {lab_pin.sym} 80 800 0 0 {name=l218 lab=EDGEB}
C {lab_pin.sym} 120 830 0 0 {name=l219 lab=A4_S}
C {lab_pin.sym} 120 800 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MA4NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 770 0 0 {name=l221 lab=A4_S}
C {lab_pin.sym} 340 800 0 0 {name=l222 lab=Q}
C {lab_pin.sym} 380 830 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MA5PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 830 0 0 {name=l225 lab=KEEP}
C {lab_pin.sym} 600 800 0 0 {name=l226 lab=EN}
C {lab_pin.sym} 640 770 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 640 800 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=MA5PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 830 0 0 {name=l229 lab=KEEP}
C {lab_pin.sym} 860 800 0 0 {name=l230 lab=RSTENB}
C {lab_pin.sym} 900 770 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 900 800 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 800 0 0 {name=MA5NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 770 0 0 {name=l233 lab=KEEP}
C {lab_pin.sym} 1120 800 0 0 {name=l234 lab=EN}
C {lab_pin.sym} 1160 830 0 0 {name=l235 lab=A5_S}
C {lab_pin.sym} 1160 800 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MA5NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 770 0 0 {name=l237 lab=A5_S}
C {lab_pin.sym} 1380 800 0 0 {name=l238 lab=RSTENB}
C {lab_pin.sym} 1420 830 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 800 0 0 {name=MA7PA W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 830 0 0 {name=l241 lab=EDGEN}
C {lab_pin.sym} 1640 800 0 0 {name=l242 lab=EN}
C {lab_pin.sym} 1680 770 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 1680 800 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 800 0 0 {name=MA7PB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 830 0 0 {name=l245 lab=EDGEN}
C {lab_pin.sym} 1900 800 0 0 {name=l246 lab=EDGE}
C {lab_pin.sym} 1940 770 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 1940 800 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MA7NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 970 0 0 {name=l249 lab=EDGEN}
C {lab_pin.sym} 80 1000 0 0 {name=l250 lab=EN}
C {lab_pin.sym} 120 1030 0 0 {name=l251 lab=A7_S}
C {lab_pin.sym} 120 1000 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=MA7NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 970 0 0 {name=l253 lab=A7_S}
C {lab_pin.sym} 340 1000 0 0 {name=l254 lab=EDGE}
C {lab_pin.sym} 380 1030 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MA6PQ W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1030 0 0 {name=l257 lab=CLAMPN}
C {lab_pin.sym} 600 1000 0 0 {name=l258 lab=Q}
C {lab_pin.sym} 640 970 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 640 1000 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 1000 0 0 {name=MA6PKEEP W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 1030 0 0 {name=l261 lab=CLAMPN}
C {lab_pin.sym} 860 1000 0 0 {name=l262 lab=KEEP}
C {lab_pin.sym} 900 970 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 900 1000 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1000 0 0 {name=MA6PEDGEN W=1.68 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 1030 0 0 {name=l265 lab=CLAMPN}
C {lab_pin.sym} 1120 1000 0 0 {name=l266 lab=EDGEN}
C {lab_pin.sym} 1160 970 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 1160 1000 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MA6NA W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 970 0 0 {name=l269 lab=CLAMPN}
C {lab_pin.sym} 1380 1000 0 0 {name=l270 lab=Q}
C {lab_pin.sym} 1420 1030 0 0 {name=l271 lab=A6_S1}
C {lab_pin.sym} 1420 1000 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1000 0 0 {name=MA6NB W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 970 0 0 {name=l273 lab=A6_S1}
C {lab_pin.sym} 1640 1000 0 0 {name=l274 lab=KEEP}
C {lab_pin.sym} 1680 1030 0 0 {name=l275 lab=A6_S2}
C {lab_pin.sym} 1680 1000 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=MA6NC W=2.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 970 0 0 {name=l277 lab=A6_S2}
C {lab_pin.sym} 1900 1000 0 0 {name=l278 lab=EDGEN}
C {lab_pin.sym} 1940 1030 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1940 1000 0 0 {name=l280 lab=VSS}
C {capa.sym} 100 1200 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 100 1170 0 0 {name=l281 lab=CLAMPN}
C {lab_pin.sym} 100 1230 0 0 {name=l282 lab=VSS}
T {wire estimate} 140 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=MI11P W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1230 0 0 {name=l283 lab=CLAMP}
C {lab_pin.sym} 340 1200 0 0 {name=l284 lab=CLAMPN}
C {lab_pin.sym} 380 1170 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l286 lab=VDD}
T {drives the 100 fF clamp gates} 400 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=MI11N W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 1170 0 0 {name=l287 lab=CLAMP}
C {lab_pin.sym} 600 1200 0 0 {name=l288 lab=CLAMPN}
C {lab_pin.sym} 640 1230 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 640 1200 0 0 {name=l290 lab=VSS}
