v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, 2 um restores 90 fF from 0 V to within 10 mV in 8 ns at sf_cold} 40 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPCH
W=2.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=RBL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PCHB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=PCHB}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=RBL}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VDD}
