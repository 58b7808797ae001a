v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate areas of 1.5 and 1.0 um2 keep the trip sigma near 5 mV} 40 -160 0 0 0.15 0.15 {}
T {lvt pull-up against a long pull-down puts the trip point near 0.46 V at 0.8 V} 40 -140 0 0 0.15 0.15 {}
T {0.5 um long for standby leakage, 3 um wide to recharge the latch input on a '0'} 40 -120 0 0 0.15 0.15 {}
T {lvt, so that the trip point at fs, 70 C, 0.6 V stays about 120 mV below VDD, 2 um to sink the latch node on a '1'} 40 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPB
W=3.0
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNB
W=2.0
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=RBX}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=RBX}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=RBL}
C {opin.sym} -200 -170 0 0 {name=p2 lab=RBX}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
