v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -520 0 0 {name=p2 lab=NB}
C {opin.sym} -400 -480 0 0 {name=p3 lab=PB}
C {opin.sym} -400 -440 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 -400 0 0 {name=p5 lab=REF}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=REFFB}
C {iopin.sym} -400 -320 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 -280 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -570 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 80 -600 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -630 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -600 0 0 {name=l4 lab=VDD}
T {enable inverter, minimum} 140 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -600 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -630 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 340 -600 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 380 -570 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 -600 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=MD W=8 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -570 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 600 -600 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 640 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 640 -600 0 0 {name=l12 lab=VDD}
T {few mV drop, low leakage} 660 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -600 0 0 {name=R1 W=1 L=184 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -630 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 880 -570 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 860 -600 0 0 {name=l15 lab=VSS}
T {matched 60k unit, 10 uA at tt} 920 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -600 0 0 {name=R2 W=1 L=184 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -630 0 0 {name=l16 lab=MID}
C {lab_pin.sym} 1140 -570 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 1120 -600 0 0 {name=l18 lab=VSS}
T {matched 60k unit, 10 uA at tt} 1180 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -600 0 0 {name=R3 W=1 L=184 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l19 lab=VREF}
C {lab_pin.sym} 1400 -570 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1380 -600 0 0 {name=l21 lab=VSS}
T {matched 60k unit, 10 uA at tt} 1440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 -600 0 0 {name=R4 W=1 L=184 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -630 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 1660 -570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1640 -600 0 0 {name=l24 lab=VSS}
T {reference, I = VREF / R} 1700 -580 0 0 0.2 0.2 {}
T {REF and REFFB are joined at the top level, where a probe can open the reference loop} -260 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -600 0 0 {name=MT W=0.42 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -570 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 1900 -600 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 1940 -630 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1940 -600 0 0 {name=l28 lab=VDD}
T {crude tail, 1.3 uA at tt} 1960 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -370 0 0 {name=l29 lab=DA}
C {lab_pin.sym} 80 -400 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 120 -430 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 120 -400 0 0 {name=l32 lab=VDD}
T {body on VDD for headroom} 140 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -370 0 0 {name=l33 lab=G}
C {lab_pin.sym} 340 -400 0 0 {name=l34 lab=REFFB}
C {lab_pin.sym} 380 -430 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 380 -400 0 0 {name=l36 lab=VDD}
T {body on VDD for headroom} 400 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -430 0 0 {name=l37 lab=DA}
C {lab_pin.sym} 600 -400 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 640 -370 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 640 -400 0 0 {name=l40 lab=VSS}
T {L=1 for gain} 660 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=M4 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -430 0 0 {name=l41 lab=G}
C {lab_pin.sym} 860 -400 0 0 {name=l42 lab=DA}
C {lab_pin.sym} 900 -370 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 900 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -400 0 0 {name=MC W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -430 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1120 -400 0 0 {name=l46 lab=G}
C {lab_pin.sym} 1160 -370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1160 -400 0 0 {name=l48 lab=VSS}
T {loop compensation} 1180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=MF W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -430 0 0 {name=l49 lab=PR}
C {lab_pin.sym} 1380 -400 0 0 {name=l50 lab=G}
C {lab_pin.sym} 1420 -370 0 0 {name=l51 lab=REF}
C {lab_pin.sym} 1420 -400 0 0 {name=l52 lab=VSS}
T {lvt follower, drain headroom} 1440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -400 0 0 {name=MPR W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -370 0 0 {name=l53 lab=PR}
C {lab_pin.sym} 1640 -400 0 0 {name=l54 lab=PR}
C {lab_pin.sym} 1680 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1680 -400 0 0 {name=l56 lab=VDD}
T {lvt diode, follower headroom} 1700 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -400 0 0 {name=MPN W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -370 0 0 {name=l57 lab=NB}
C {lab_pin.sym} 1900 -400 0 0 {name=l58 lab=PR}
C {lab_pin.sym} 1940 -430 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1940 -400 0 0 {name=l60 lab=VDD}
T {long L, 1:1 to NB} 1960 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNB W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -230 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 80 -200 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 120 -170 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 120 -200 0 0 {name=l64 lab=VSS}
T {NB diode} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MNP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -230 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 340 -200 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 380 -170 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l68 lab=VSS}
T {1:1 to PB} 400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MPB W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -170 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 600 -200 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 640 -230 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 640 -200 0 0 {name=l72 lab=VDD}
T {PB diode} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MGD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -230 0 0 {name=l73 lab=G}
C {lab_pin.sym} 860 -200 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 900 -170 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 900 -200 0 0 {name=l76 lab=VSS}
T {power-down pulls, minimum} 920 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -170 0 0 {name=l77 lab=PB}
C {lab_pin.sym} 1120 -200 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 1160 -230 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1160 -200 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MRU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -170 0 0 {name=l81 lab=PR}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1420 -230 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1420 -200 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -230 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 1640 -200 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1680 -170 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1680 -200 0 0 {name=l88 lab=VSS}
