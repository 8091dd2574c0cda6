* loads of the benches

* two mixer gates of 20 um by 0.15 um on one output, sources on a tail, drains on a load
.subckt mixload OUT VDD VSS
xm1 drain1 OUT tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.74 pd=11.16 ps=14.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xm2 drain2 OUT tail VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.74 pd=11.16 ps=14.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
rdrain1 VDD drain1 2k
rdrain2 VDD drain2 2k
rtail tail VSS 1k
.ends mixload

* test output pin with its pad and probe
.subckt testload PIN VSS
cpad PIN VSS 2p
.ends testload
