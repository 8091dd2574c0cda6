v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -400 40 0 0 {name=p2 lab=W0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=W1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=W2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PB}
C {opin.sym} -400 280 0 0 {name=p8 lab=T}
C {opin.sym} -400 320 0 0 {name=p9 lab=EDGE}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPIN1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input buffer} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNIN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPIN2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNIN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD1 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {set pulse delay} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND1 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 1530 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPD2 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MND2 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 2130 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPD3 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MND3 W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MPSET0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {rising edge set} 630 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MPSET1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 930 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MPSET2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 1230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MNSET0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the stack} 1530 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MNSET1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the stack} 1830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNSET2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the stack} 2130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPQ0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {set reset latch} 30 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MPQ1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 330 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MNQ0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for a fast reset} 630 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MNQ1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for a fast reset} 930 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MPQB0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for a fast reset} 1230 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MPQB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 1530 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPQB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parallel pull-up} 1830 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MNQB0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the stack} 2130 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNQB1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the stack} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MNQB2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {widened for the stack} 330 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=MPTH W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {upper threshold, 3x with MNTH} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=MNTH W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {trip pull-down, 3x for a short reset loop} 930 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MPTS W=15 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3x PB, holds the trip up at slow corners} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 660 0 0 {name=MPQN W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives the charge switches fast} 1530 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MNQN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 1830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MPED W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {edge output} 2130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNED W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 30 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MPENB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MNENB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 630 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MPC W=85 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {17x of PB, charge current} 930 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MPCS W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {charge switch, carries both charge currents} 1230 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=MNCS W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {discharge switch} 1530 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MNC W=45 L=0.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {22.5x of NB, fall faster than the rise} 1830 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MPK W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak, sets a low knee} 2130 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MNK W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, knee below the shaper threshold} 30 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MPKB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNKB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 to 1 for equal edges} 630 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MPCF W=120 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {24x of PB, fast charge up to the knee} 930 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MPCK W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast charge switch} 1230 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MNOFF W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds T low when off} 1530 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CB00 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 0, sets the range with MPC} 1830 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MW0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch scaled with its caps} 2130 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MWOFF0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bottom plate low when off} 30 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1320 0 0 {name=CB10 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 1} 330 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1320 0 0 {name=CB11 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 1} 630 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=MW1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch scaled with its caps} 930 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=MWOFF1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bottom plate low when off} 1230 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1320 0 0 {name=CB20 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 2} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1320 0 0 {name=CB21 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 2} 1830 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1320 0 0 {name=CB22 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 2} 2130 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=CB23 W=5.6 L=5.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bank unit, bit 2} 30 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=MW2 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch scaled with its caps} 330 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=MWOFF2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bottom plate low when off} 630 1470 0 0 0.2 0.2 {}
C {capa.sym} 900 1540 0 0 {name=CwT m=1 value=10f}
T {wire estimate} 930 1470 0 0 0.2 0.2 {}
C {capa.sym} 1200 1540 0 0 {name=CwQN m=1 value=5f}
T {wire estimate} 1230 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=trig_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=trig_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TRIG}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=trig_n}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=trig_b}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=trig_b}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=trig_n}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=trig_b}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=dly1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=dly1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=trig_b}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=dly1}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=dly2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=dly2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=dly1}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=dly2}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=dly3}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 320 190 0 0 {name=l37 lab=dly3}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=dly2}
C {lab_pin.sym} 320 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 620 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=trig_b}
C {lab_pin.sym} 620 250 0 0 {name=l43 lab=set_n}
C {lab_pin.sym} 620 220 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 920 190 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=dly3}
C {lab_pin.sym} 920 250 0 0 {name=l47 lab=set_n}
C {lab_pin.sym} 920 220 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1220 190 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 220 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 1220 250 0 0 {name=l51 lab=set_n}
C {lab_pin.sym} 1220 220 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=set_n}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=trig_b}
C {lab_pin.sym} 1520 250 0 0 {name=l55 lab=set_s0}
C {lab_pin.sym} 1520 220 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1820 190 0 0 {name=l57 lab=set_s0}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=dly3}
C {lab_pin.sym} 1820 250 0 0 {name=l59 lab=set_s1}
C {lab_pin.sym} 1820 220 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2120 190 0 0 {name=l61 lab=set_s1}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 2120 250 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=set_n}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=q}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 320 410 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 280 440 0 0 {name=l70 lab=q_b}
C {lab_pin.sym} 320 470 0 0 {name=l71 lab=q}
C {lab_pin.sym} 320 440 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 620 410 0 0 {name=l73 lab=q}
C {lab_pin.sym} 580 440 0 0 {name=l74 lab=set_n}
C {lab_pin.sym} 620 470 0 0 {name=l75 lab=q_s0}
C {lab_pin.sym} 620 440 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 920 410 0 0 {name=l77 lab=q_s0}
C {lab_pin.sym} 880 440 0 0 {name=l78 lab=q_b}
C {lab_pin.sym} 920 470 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 440 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1220 410 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=reset_n}
C {lab_pin.sym} 1220 470 0 0 {name=l83 lab=q_b}
C {lab_pin.sym} 1220 440 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1520 410 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 440 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1520 470 0 0 {name=l87 lab=q_b}
C {lab_pin.sym} 1520 440 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1820 410 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 440 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1820 470 0 0 {name=l91 lab=q_b}
C {lab_pin.sym} 1820 440 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 2120 410 0 0 {name=l93 lab=q_b}
C {lab_pin.sym} 2080 440 0 0 {name=l94 lab=reset_n}
C {lab_pin.sym} 2120 470 0 0 {name=l95 lab=qb_s0}
C {lab_pin.sym} 2120 440 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=qb_s0}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=qb_s1}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=qb_s1}
C {lab_pin.sym} 280 660 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 320 690 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 620 630 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 580 660 0 0 {name=l106 lab=T}
C {lab_pin.sym} 620 690 0 0 {name=l107 lab=reset_n}
C {lab_pin.sym} 620 660 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 920 630 0 0 {name=l109 lab=reset_n}
C {lab_pin.sym} 880 660 0 0 {name=l110 lab=T}
C {lab_pin.sym} 920 690 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 660 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1220 630 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 660 0 0 {name=l114 lab=PB}
C {lab_pin.sym} 1220 690 0 0 {name=l115 lab=reset_n}
C {lab_pin.sym} 1220 660 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 1520 630 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1480 660 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1520 690 0 0 {name=l119 lab=q_n}
C {lab_pin.sym} 1520 660 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1820 630 0 0 {name=l121 lab=q_n}
C {lab_pin.sym} 1780 660 0 0 {name=l122 lab=q}
C {lab_pin.sym} 1820 690 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 660 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2080 660 0 0 {name=l126 lab=q_n}
C {lab_pin.sym} 2120 690 0 0 {name=l127 lab=EDGE}
C {lab_pin.sym} 2120 660 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 20 850 0 0 {name=l129 lab=EDGE}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=q_n}
C {lab_pin.sym} 20 910 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 320 850 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 280 880 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 320 910 0 0 {name=l135 lab=en_b}
C {lab_pin.sym} 320 880 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 620 850 0 0 {name=l137 lab=en_b}
C {lab_pin.sym} 580 880 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 620 910 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 620 880 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 920 850 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 880 880 0 0 {name=l142 lab=PB}
C {lab_pin.sym} 920 910 0 0 {name=l143 lab=charge_p}
C {lab_pin.sym} 920 880 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 1220 850 0 0 {name=l145 lab=charge_p}
C {lab_pin.sym} 1180 880 0 0 {name=l146 lab=q_n}
C {lab_pin.sym} 1220 910 0 0 {name=l147 lab=T}
C {lab_pin.sym} 1220 880 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 1520 850 0 0 {name=l149 lab=T}
C {lab_pin.sym} 1480 880 0 0 {name=l150 lab=q_n}
C {lab_pin.sym} 1520 910 0 0 {name=l151 lab=discharge_n}
C {lab_pin.sym} 1520 880 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1820 850 0 0 {name=l153 lab=discharge_n}
C {lab_pin.sym} 1780 880 0 0 {name=l154 lab=NB}
C {lab_pin.sym} 1820 910 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1820 880 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 2120 850 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2080 880 0 0 {name=l158 lab=T}
C {lab_pin.sym} 2120 910 0 0 {name=l159 lab=knee_b}
C {lab_pin.sym} 2120 880 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l161 lab=knee_b}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=T}
C {lab_pin.sym} 20 1130 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 320 1070 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l166 lab=knee_b}
C {lab_pin.sym} 320 1130 0 0 {name=l167 lab=knee}
C {lab_pin.sym} 320 1100 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 620 1070 0 0 {name=l169 lab=knee}
C {lab_pin.sym} 580 1100 0 0 {name=l170 lab=knee_b}
C {lab_pin.sym} 620 1130 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 920 1070 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 880 1100 0 0 {name=l174 lab=PB}
C {lab_pin.sym} 920 1130 0 0 {name=l175 lab=fast_p}
C {lab_pin.sym} 920 1100 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 1220 1070 0 0 {name=l177 lab=fast_p}
C {lab_pin.sym} 1180 1100 0 0 {name=l178 lab=knee}
C {lab_pin.sym} 1220 1130 0 0 {name=l179 lab=charge_p}
C {lab_pin.sym} 1220 1100 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1520 1070 0 0 {name=l181 lab=T}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 lab=en_b}
C {lab_pin.sym} 1520 1130 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 1800 1070 0 0 {name=l185 lab=T}
C {lab_pin.sym} 1800 1130 0 0 {name=l186 lab=bank0}
C {lab_pin.sym} 2120 1070 0 0 {name=l187 lab=bank0}
C {lab_pin.sym} 2080 1100 0 0 {name=l188 lab=W0}
C {lab_pin.sym} 2120 1130 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2120 1100 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 20 1290 0 0 {name=l191 lab=bank0}
C {lab_pin.sym} -20 1320 0 0 {name=l192 lab=en_b}
C {lab_pin.sym} 20 1350 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 300 1290 0 0 {name=l195 lab=T}
C {lab_pin.sym} 300 1350 0 0 {name=l196 lab=bank1}
C {lab_pin.sym} 600 1290 0 0 {name=l197 lab=T}
C {lab_pin.sym} 600 1350 0 0 {name=l198 lab=bank1}
C {lab_pin.sym} 920 1290 0 0 {name=l199 lab=bank1}
C {lab_pin.sym} 880 1320 0 0 {name=l200 lab=W1}
C {lab_pin.sym} 920 1350 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 920 1320 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1220 1290 0 0 {name=l203 lab=bank1}
C {lab_pin.sym} 1180 1320 0 0 {name=l204 lab=en_b}
C {lab_pin.sym} 1220 1350 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1220 1320 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1500 1290 0 0 {name=l207 lab=T}
C {lab_pin.sym} 1500 1350 0 0 {name=l208 lab=bank2}
C {lab_pin.sym} 1800 1290 0 0 {name=l209 lab=T}
C {lab_pin.sym} 1800 1350 0 0 {name=l210 lab=bank2}
C {lab_pin.sym} 2100 1290 0 0 {name=l211 lab=T}
C {lab_pin.sym} 2100 1350 0 0 {name=l212 lab=bank2}
C {lab_pin.sym} 0 1510 0 0 {name=l213 lab=T}
C {lab_pin.sym} 0 1570 0 0 {name=l214 lab=bank2}
C {lab_pin.sym} 320 1510 0 0 {name=l215 lab=bank2}
C {lab_pin.sym} 280 1540 0 0 {name=l216 lab=W2}
C {lab_pin.sym} 320 1570 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 320 1540 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 620 1510 0 0 {name=l219 lab=bank2}
C {lab_pin.sym} 580 1540 0 0 {name=l220 lab=en_b}
C {lab_pin.sym} 620 1570 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 620 1540 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 900 1510 0 0 {name=l223 lab=T}
C {lab_pin.sym} 900 1570 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 1200 1510 0 0 {name=l225 lab=q_n}
C {lab_pin.sym} 1200 1570 0 0 {name=l226 lab=VSS}
