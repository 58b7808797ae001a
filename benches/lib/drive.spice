* bench input buffer, two inverters of kit devices on the bench supply

* lvt devices on both sides, because pfet_01v8 has almost no overdrive at sf_cold and
* nfet_01v8 is nearly off at fs_cold and ss_cold, 0.8 V

.subckt drive IN OUT VDD VSS
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6.0 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.0 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
.ends
