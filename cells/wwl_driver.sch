v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, L=1.5 leaks 9 nA at fs, 70 C, WWL is outside the read path and still writes in 9 ns at ss_cold} 340 -160 0 0 0.15 0.15 {}
T {lvt, with MP1 sets the WWL fall at ss_cold} 340 140 0 0 0.15 0.15 {}
T {lvt, wide for the large gate of MP2, so WWL falls before WE at ss_cold} 40 -160 0 0 0.15 0.15 {}
T {lvt, pulls MID down under the long gate of MP2} 40 140 0 0 0.15 0.15 {}
T {nmos lift from the row select, carries the start of the rise at sf_cold} 640 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1
W=4.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP2
W=12.0
L=1.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN2
W=3.0
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNA
W=4.0
L=0.15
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
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 620 130 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
