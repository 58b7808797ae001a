* the same two rows with the N2 of row 1 missing
.subckt column RWL0 RWL1 WWL0 WWL1 PCHB WE D STROBE DOUT RBL VDD VSS
X0 RBL RWL0 net_a VSS sky130_fd_pr__nfet_01v8_lvt ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.35
X1 net_a net_b VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.35
X2 RWL0 net_c net_a VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.35
X3 net_d RWL1 RBL VSS sky130_fd_pr__nfet_01v8_lvt
+ ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.35
X4 net_d net_e RWL1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.35
X6 net_c net_b VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.285 ps=2.57 w=0.84 l=0.15
Cw0 RBL VSS 1e-15
.ends
