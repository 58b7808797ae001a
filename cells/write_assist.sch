v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {footer control} -40 -260 0 0 0.3 0.3 {}
T {kick delay and plate driver} 260 -260 0 0 0.3 0.3 {}
T {footer and kick capacitor} 860 -260 0 0 0.3 0.3 {}
T {lvt, turns the footer back on as WA falls} 40 -140 0 0 0.15 0.15 {}
T {lvt 6/0.35 for the footer gate, below 0.15 V in 10 ns at fs_cold, 0.6 V} 40 140 0 0 0.15 0.15 {}
T {lvt, narrow and long, sets the kick delay and leaks little in standby} 340 -140 0 0 0.15 0.15 {}
T {lvt, returns WAD low and the plate high as WA falls} 340 140 0 0 0.15 0.15 {}
T {lvt, restores the plate after the write and holds it in standby} 640 -140 0 0 0.15 0.15 {}
T {lvt 6/0.35, steps the plate fast enough for a 107 mV kick at fs, 70 C, 0.6 V with the MIM low, where 2/0.35 gave 94 mV} 640 140 0 0 0.15 0.15 {}
T {lvt at L 0.5, 14 um keeps its n diffusion within the latch-up distance of the taps, regular Vt needs ten times the width at 0.6 V for the same leakage per current, 0.3 % of the slack at 0.8 V} 940 140 0 0 0.15 0.15 {}
T {mim 3.9 x 7.4, narrow enough for the column pitch, kicks the low bitline 107 to 187 mV at 0.6 V over both MIM sections} 940 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPWA
W=2.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNWA
W=6.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MPDL
W=0.5
L=0.45
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNDL
W=1.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPK
W=1.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNK
W=6.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MNF
W=14.0
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CK
model=cap_mim_m3_1
W=3.9
L=7.4
MF=1
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=WAB}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=WA}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=WAB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=WA}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=WAD}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=WAB}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=WAD}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=WAB}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l18 lab=PLATE}
C {lab_pin.sym} 580 -100 0 0 {name=l19 lab=WAD}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=PLATE}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=WAD}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 920 70 0 1 {name=l25 lab=VSSW}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=WAB}
C {lab_pin.sym} 920 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 900 -130 0 1 {name=l29 lab=VSSW}
C {lab_pin.sym} 900 -70 0 1 {name=l30 lab=PLATE}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=WA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSSW}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
