v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PU}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PD}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RSB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CP1 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CP2 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CP3 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CN0 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CN1 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 1530 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CN2 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 1830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CN3 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter unit, 4 in parallel} 2130 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RP W=1.41 L=2.42 model=res_high_po spiceprefix=X mult=1}
T {0.7k filter resistor, short output pole} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 220 0 0 {name=RN W=1.41 L=2.42 model=res_high_po spiceprefix=X mult=1}
T {0.7k filter resistor, short output pole} 330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MRP W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset pair, body on VCM in the deep n-well p-well shared with the clamps} 630 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MRN W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MRP} 930 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MDP W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of MRP on RSB, takes its gate charge off VCM} 1230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MDN W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched to MDP} 1530 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 220 0 0 {name=CV0 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {VCM decoupling beside the pair, filter unit} 1830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 220 0 0 {name=CV1 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {VCM decoupling beside the pair, filter unit} 2130 150 0 0 0.2 0.2 {}
T {the p-well of the pair and of the shaper clamps sits in deep n-well, and its junction to VDD (about 0.2 pF) is left out, because ngspice's sky130_fd_pr__model__parasitic__diode_pw2dn does not conserve current in a transient} -260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=PU}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=PU}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=PU}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=PU}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=PD}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=OUTN}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 2100 30 0 0 {name=l16 lab=PD}
C {lab_pin.sym} 0 190 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 0 250 0 0 {name=l18 lab=VCM}
C {lab_pin.sym} -20 220 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 300 190 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 300 250 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 190 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 580 220 0 0 {name=l24 lab=RS}
C {lab_pin.sym} 620 250 0 0 {name=l25 lab=VCM}
C {lab_pin.sym} 620 220 0 0 {name=l26 lab=VCM}
C {lab_pin.sym} 920 190 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 880 220 0 0 {name=l28 lab=RS}
C {lab_pin.sym} 920 250 0 0 {name=l29 lab=VCM}
C {lab_pin.sym} 920 220 0 0 {name=l30 lab=VCM}
C {lab_pin.sym} 1220 190 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 1180 220 0 0 {name=l32 lab=RSB}
C {lab_pin.sym} 1220 250 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 1220 220 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 1520 190 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 1480 220 0 0 {name=l36 lab=RSB}
C {lab_pin.sym} 1520 250 0 0 {name=l37 lab=VCM}
C {lab_pin.sym} 1520 220 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 1800 190 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 1800 250 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 2100 190 0 0 {name=l41 lab=VCM}
C {lab_pin.sym} 2100 250 0 0 {name=l42 lab=VSS}
