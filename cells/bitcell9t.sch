v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T core} -240 -220 0 0 0.3 0.3 {}
T {read port} 560 -220 0 0 0.3 0.3 {}
T {regular Vt, 0.64 wide so QB completes after a write at sf_cold (hvt takes 80 to 230 ns)} 40 -140 0 0 0.15 0.15 {}
T {pull-down above minimum area for hold SNM mismatch} 40 120 0 0 0.15 0.15 {}
T {access 1.26 wide to beat the pull-up at fs_cold with mismatch} -330 40 0 0 0.15 0.15 {}
T {N1 wide for the '0' current, L 0.35 gives the most current at ss_cold and fs_cold} 640 -140 0 0 0.15 0.15 {}
T {N2 sets the '0' current with N1, drawn equal to N3} 640 140 0 0 0.15 0.15 {}
T {N3 equal to N2 so that leakage does not depend on data} 840 140 0 0 0.15 0.15 {}
T {matched to MPL} 240 -140 0 0 0.15 0.15 {}
T {matched to MNL} 240 120 0 0 0.15 0.15 {}
T {matched to MAL} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPL
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNL
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPR
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNR
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MAL
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MAR
W=1.26
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MN1
W=1.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN2
W=1.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MN3
W=1.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l10 lab=QB}
C {lab_pin.sym} 180 -100 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -180 -30 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} -220 0 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} -180 30 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=RBL}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=X}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=X}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 820 70 0 1 {name=l33 lab=X}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 820 130 0 1 {name=l35 lab=RWL}
C {lab_pin.sym} 820 100 0 1 {name=l36 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RBL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=WBL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=WBLB}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=RWL}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=WWL}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
