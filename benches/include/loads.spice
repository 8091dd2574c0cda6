* loads of the benches

* the Gilbert quad that follows: two tails, each with one OUTP and one OUTN gate of
* 20 um by 0.15 um, fed by an nfet current source, drains on resistive loads
.subckt mixquad OUTP OUTN VDD VSS
xm1 ifp OUTP tail1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.74 pd=11.16 ps=14.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm2 ifn OUTN tail1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.74 pd=11.16 ps=14.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm3 ifp OUTN tail2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.74 pd=11.16 ps=14.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm4 ifn OUTP tail2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.74 pd=11.16 ps=14.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
rifp VDD ifp 2k
rifn VDD ifn 2k

* tail sources, 100 uA each from the mixer's own bias
xs1 tail1 bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xs2 tail2 bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xsd bias bias VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ibias VDD bias 100u
.ends mixquad

* test output pin with its pad and probe
.subckt testload PIN VSS
cpad PIN VSS 2p
.ends testload
