* bench input buffer, two inverters of kit devices on the bench supply

* sized at 0.6 V, ss_cold, where a 60 fF load sees edges near 2 ns and a 5 ns pulse leaves it 5.1 ns wide
* lvt on both sides at 0.35 um, because a short nfet_01v8_lvt carries a quarter of the current of a
* 0.35 um one below threshold, and pfet_01v8 has almost no overdrive at sf_cold, 0.8 V

.subckt drive IN OUT VDD VSS
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16.0 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=16.0 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16.0 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=24.0 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* next stage on DOUT, the load of every testbench's latch
* a real reader of DOUT is a small gate, so the latch is not loaded with the bench buffer above,
* whose 16 um input devices would put about 11 um2 of gate on DOUT
.subckt next_stage IN OUT VDD VSS
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
