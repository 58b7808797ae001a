v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {native header on the row select, cuts MP2 off when idle, and at L=0.55 leaks a third as much as at L=0.5} 340 -360 0 0 0.15 0.15 {}
T {lvt at the shortest length, sized for the 0.6 V rise at ss_cold and sf_cold} 340 -160 0 0 0.15 0.15 {}
T {lvt, L=0.35 is 3.5 times as strong as L=0.15 at ss_cold, 0.6 V, small to spare the rise} 340 140 0 0 0.15 0.15 {}
T {lvt, L=0.45 leaks a third as much as L=0.35 while the row is selected, and the width keeps the fall} 40 -160 0 0 0.15 0.15 {}
T {lvt, L=0.35 for the 0.6 V rise at ss_cold} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1
W=8.0
L=0.45
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1
W=6.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -300 0 0 {name=MNH
W=10.0
L=0.55
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP2
W=14.0
L=0.35
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN2
W=3.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 320 -270 0 1 {name=l23 lab=A}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=A}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
