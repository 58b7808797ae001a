v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data and enable inverters} -40 -260 0 0 0.3 0.3 {}
T {tri-state inverters} 560 -320 0 0 0.3 0.3 {}
T {lvt pull-up, L at the lvt minimum} 40 -112 0 0 0.15 0.15 {}
T {lvt at L 0.35, four times the current of L 0.15 at fs_cold, 0.6 V} 40 88 0 0 0.15 0.15 {}
T {lvt at L 0.5, leaks an eighth of L 0.35 into a kicked WBL at fs, 70 C} 640 -212 0 0 0.15 0.15 {}
T {enable next to the output, L 0.35, on while the kick is held, so MPBLD alone sets the leak} 640 -112 0 0 0.15 0.15 {}
T {lvt pair at L 0.35, settles WBL before the kick at 0.6 V, wider only loads the kick} 640 88 0 0 0.15 0.15 {}
T {same as the WBL stack} 940 -212 0 0 0.15 0.15 {}
T {same as the data inverter} 340 -112 0 0 0.15 0.15 {}
T {same as the data inverter} 340 88 0 0 0.15 0.15 {}
T {series with MNBLE, same size} 640 188 0 0 0.15 0.15 {}
T {same as MPBLE} 940 -112 0 0 0.15 0.15 {}
T {same as MNBLE} 940 88 0 0 0.15 0.15 {}
T {same as MNBLD} 940 188 0 0 0.15 0.15 {}
T {sources on VSSW, which the assist kicks below VSS, bodies on VSS} 640 248 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPDATA
W=1.5
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNDATA
W=1.5
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MPEN
W=1.5
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNEN
W=1.5
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPBLD
W=4.0
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPBLE
W=4.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNBLE
W=8.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MNBLD
W=8.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MPBLBD
W=4.0
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MPBLBE
W=4.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MNBLBE
W=8.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MNBLBD
W=8.0
L=0.35
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=DB}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=DB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=WEB}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=WE}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=WEB}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=WE}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l18 lab=PU_BL}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=DB}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=PU_BL}
C {lab_pin.sym} 620 -70 0 1 {name=l22 lab=WBL}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=WEB}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=WBL}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=WE}
C {lab_pin.sym} 620 130 0 1 {name=l27 lab=PD_BL}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=PD_BL}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=VSSW}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l34 lab=PU_BLB}
C {lab_pin.sym} 880 -200 0 0 {name=l35 lab=D}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 920 -130 0 1 {name=l37 lab=PU_BLB}
C {lab_pin.sym} 920 -70 0 1 {name=l38 lab=WBLB}
C {lab_pin.sym} 880 -100 0 0 {name=l39 lab=WEB}
C {lab_pin.sym} 920 -100 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=WBLB}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=WE}
C {lab_pin.sym} 920 130 0 1 {name=l43 lab=PD_BLB}
C {lab_pin.sym} 920 100 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=PD_BLB}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=D}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=VSSW}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=WE}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=D}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=WBL}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSSW}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
