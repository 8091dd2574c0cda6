v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -600 0 0 {name=p7 lab=FB}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -440 0 0 {name=p4 lab=VCM}
C {iopin.sym} -400 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -360 0 1 {name=p6 lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=MT W=65 L=0.5 nf=13 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -570 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 600 -600 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 640 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 640 -600 0 0 {name=l12 lab=VDD}
T {13x PB, slews VCM and filter caps} 660 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -600 0 0 {name=M1 W=80.0 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -570 0 0 {name=l13 lab=DA}
C {lab_pin.sym} 860 -600 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 900 -630 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 900 -600 0 0 {name=l16 lab=TAIL}
T {lvt pair, headroom at ss_cold} 920 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -600 0 0 {name=M2 W=80.0 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -570 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 1120 -600 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 1160 -630 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1160 -600 0 0 {name=l20 lab=TAIL}
T {lvt pair, headroom at ss_cold} 1180 -580 0 0 0.2 0.2 {}
T {FB is tied to VCM at the top level, a bench can open the loop there} 1100 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=M3 W=40.0 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -630 0 0 {name=l21 lab=DA}
C {lab_pin.sym} 1380 -600 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 1420 -570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 -600 0 0 {name=l24 lab=VSS}
T {wide, diode near VCM for low offset} 1440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -600 0 0 {name=M4 W=40.0 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -630 0 0 {name=l25 lab=VCM}
C {lab_pin.sym} 1640 -600 0 0 {name=l26 lab=DA}
C {lab_pin.sym} 1680 -570 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1680 -600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -600 0 0 {name=CD W=25 L=25 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l29 lab=VCM}
C {lab_pin.sym} 1920 -570 0 0 {name=l30 lab=VSS}
T {decoupling, about 10 pF} 1960 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -430 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 80 -400 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 120 -370 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 120 -400 0 0 {name=l34 lab=VSS}
T {discharges VCM when off} 140 -380 0 0 0.2 0.2 {}
