v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe inverter} -40 -220 0 0 0.3 0.3 {}
T {input gate, open while STROBE is high} 160 -220 0 0 0.3 0.3 {}
T {output inverter} 360 -220 0 0 0.3 0.3 {}
T {keeper} 560 -220 0 0 0.3 0.3 {}
T {keeper gate, open while STROBE is low} 760 -220 0 0 0.3 0.3 {}
T {lvt, raises STROBEB at the latch instant} 40 -150 0 0 0.12 0.12 {}
T {lvt at 0.35 um, so that STROBEB falls within 2 ns at ss_cold, 0.6 V and shuts the keeper gate early} 40 140 0 0 0.12 0.12 {}
T {lvt, passes a high RBX that the nfet stops short of, 0.45 um long for standby leakage} 240 -150 0 0 0.12 0.12 {}
T {lvt at 0.35 um, passes a low RBX at ss_cold and fs_cold, 0.6 V} 240 140 0 0 0.12 0.12 {}
T {lvt, DOUT rise at sf_cold, 0.45 um long for standby leakage, no wider because its gate loads N} 440 -150 0 0 0.12 0.12 {}
T {lvt at 0.35 um, DOUT fall at ss_cold and fs_cold, 0.6 V, no wider because its gate loads N} 440 140 0 0 0.12 0.12 {}
T {long, so the input gate always wins} 640 -150 0 0 0.12 0.12 {}
T {lvt to hold N low at 0.6 V, long so that the input gate always wins} 640 140 0 0 0.12 0.12 {}
T {minimum, shut while the input gate is open} 840 -150 0 0 0.12 0.12 {}
T {lvt at 0.35 um to pass the keeper's low at 0.6 V, shut while the input gate is open} 840 140 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPS
W=1.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNS
W=3.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MPT1
W=2.0
L=0.45
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MNT1
W=2.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPO
W=2.0
L=0.45
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNO
W=2.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPF
W=0.42
L=1.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNF
W=0.42
L=1.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MPT2
W=0.42
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MNT2
W=0.42
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=STROBEB}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=STROBE}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=STROBEB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=STROBE}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=RBX}
C {lab_pin.sym} 220 -70 0 1 {name=l10 lab=N}
C {lab_pin.sym} 180 -100 0 0 {name=l11 lab=STROBEB}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=RBX}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=STROBE}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=N}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l18 lab=DOUT}
C {lab_pin.sym} 380 -100 0 0 {name=l19 lab=N}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=DOUT}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=N}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l26 lab=FB}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=DOUT}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=FB}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=DOUT}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 820 -130 0 1 {name=l33 lab=FB}
C {lab_pin.sym} 820 -70 0 1 {name=l34 lab=N}
C {lab_pin.sym} 780 -100 0 0 {name=l35 lab=STROBE}
C {lab_pin.sym} 820 -100 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 820 70 0 1 {name=l37 lab=FB}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=STROBEB}
C {lab_pin.sym} 820 130 0 1 {name=l39 lab=N}
C {lab_pin.sym} 820 100 0 1 {name=l40 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=RBX}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=STROBE}
C {opin.sym} -300 -240 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
