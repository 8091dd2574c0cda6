v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=T}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLAMP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLAMPB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RSB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=NB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VCM}
C {opin.sym} -400 360 0 0 {name=p10 lab=OUTP}
C {opin.sym} -400 400 0 0 {name=p11 lab=OUTN}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {tp_shaper.sym} 0 0 0 0 {name=xshaper}
C {tp_dcblock.sym} 300 0 0 0 {name=xdcblock}
C {lab_pin.sym} -100 -100 0 0 {name=l1 lab=T}
C {lab_pin.sym} -100 -80 0 0 {name=l2 lab=CLAMP}
C {lab_pin.sym} -100 -60 0 0 {name=l3 lab=CLAMPB}
C {lab_pin.sym} -100 -40 0 0 {name=l4 lab=EN}
C {lab_pin.sym} -100 -20 0 0 {name=l5 lab=NB}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=PU}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=PD}
C {lab_pin.sym} -100 80 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -100 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 -80 0 0 {name=l12 lab=PU}
C {lab_pin.sym} 200 -60 0 0 {name=l13 lab=PD}
C {lab_pin.sym} 200 -40 0 0 {name=l14 lab=RS}
C {lab_pin.sym} 200 -20 0 0 {name=l15 lab=RSB}
C {lab_pin.sym} 200 0 0 0 {name=l16 lab=VCM}
C {lab_pin.sym} 200 20 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 200 40 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 200 60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 200 80 0 0 {name=l20 lab=VSS}
