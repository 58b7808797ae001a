cell_write_mc: one 9T cell written 0 then 1 through the write driver and assist, against 63 leaking cells

.include timing.inc
.include lib/drive.spice
.include lib/wwl_row_load.spice

* supplies
vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule
* the second write waits tobserve after the first pulse, longer than the gap, so that the recovery of
* the node written high is measured whole
.param tedge = 200p
.param tobserve = {supply_table(100n, 60n, 50n, 30n)}
.param twe = {1n + twrite + twehold}
.param t1 = 10n
.param t2 = {t1 + 1n + twrite + max(tgap, tobserve)}
.param tstop = {t2 + 1n + twrite + tobserve}
.csparam t_write1 = {t1}
.csparam t_write2 = {t2}
.csparam t_end = {tstop}
.csparam pulse = {twrite}
.csparam gap = {tgap}

vd d_in 0 pwl(0 {vdd} {t1} {vdd} {t1 + tedge} 0 {t2} 0 {t2 + tedge} {vdd})
vwe we_in 0 pwl(0 0
+ {t1} 0 {t1 + tedge} {vdd} {t1 + twe} {vdd} {t1 + twe + tedge} 0
+ {t2} 0 {t2 + tedge} {vdd} {t2 + twe} {vdd} {t2 + twe + tedge} 0)
vwa wa_in 0 pwl(0 0
+ {t1 + tassist} 0 {t1 + tassist + tedge} {vdd * assist} {t1 + twe} {vdd * assist} {t1 + twe + tedge} 0
+ {t2 + tassist} 0 {t2 + tassist + tedge} {vdd * assist} {t2 + twe} {vdd * assist} {t2 + twe + tedge} 0)
vwin win_in 0 pwl(0 0
+ {t1 + 1n} 0 {t1 + 1n + tedge} {vdd} {t1 + 1n + twrite} {vdd} {t1 + 1n + twrite + tedge} 0
+ {t2 + 1n} 0 {t2 + 1n + tedge} {vdd} {t2 + 1n + twrite} {vdd} {t2 + 1n + twrite + tedge} 0)

* bench buffers
xdrive_d d_in d vpwr_bench 0 drive
xdrive_we we_in we vpwr_bench 0 drive
xdrive_wa wa_in wa vpwr_bench 0 drive
xdrive_win win_in win vpwr_bench 0 drive

* write wordline of row 63, with the load of the other 31 cells of the row
xwwl win wwl vpwr_wl 0 wwl_driver
xrow wwl vpwr 0 wwl_row_load

* write driver and assist
xwrite we d wbl wblb vssw vpwr 0 write_driver
xassist wa vssw vpwr 0 write_assist

* selected cell, read port idle
xcell vpwr wbl wblb 0 wwl vpwr 0 bitcell9t

* write bitline wire of the drawn column (signoff run signoff/column.toml)
cwire_wbl wbl 0 37.1f
cwire_wblb wblb 0 57.9f

* unselected cells as their access devices, storage side at VDD, which leaks most into a kicked bitline
* a mirrored pair of drawn cells shares one bitline contact, so each device has half of its junction
xaccess_wbl1 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl2 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl3 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl4 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl5 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl6 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl7 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl8 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl9 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl10 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl11 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl12 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl13 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl14 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl15 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl16 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl17 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl18 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl19 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl20 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl21 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl22 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl23 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl24 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl25 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl26 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl27 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl28 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl29 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl30 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl31 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl32 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl33 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl34 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl35 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl36 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl37 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl38 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl39 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl40 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl41 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl42 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl43 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl44 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl45 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl46 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl47 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl48 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl49 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl50 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl51 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl52 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl53 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl54 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl55 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl56 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl57 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl58 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl59 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl60 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl61 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl62 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wbl63 wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1

xaccess_wblb1 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb2 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb3 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb4 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb5 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb6 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb7 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb8 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb9 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb10 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb11 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb12 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb13 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb14 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb15 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb16 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb17 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb18 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb19 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb20 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb21 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb22 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb23 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb24 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb25 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb26 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb27 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb28 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb29 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb30 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb31 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb32 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb33 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb34 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb35 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb36 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb37 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb38 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb39 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb40 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb41 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb42 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb43 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb44 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb45 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb46 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb47 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb48 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb49 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb50 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb51 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb52 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb53 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb54 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb55 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb56 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb57 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb58 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb59 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb60 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb61 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb62 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1
xaccess_wblb63 wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=1

* cell holds 1
.ic v(xcell.q) = {vdd} v(xcell.qb) = 0

* KLU takes about 4 % less CPU here than the default solver (2.30 s against 2.39 s a run at fs_cold, 0.6 V), with the same figures
.option klu
.tran 200p {tstop}
.save v(win) v(wwl) v(we) v(wa) v(wbl) v(wblb) v(vssw) v(xcell.q) v(xcell.qb) v(vpwr)

.control
* a failed meas keeps the value that its name held before, so every measure that can fail
* is given -1 first and its result is used only when it is positive
let slack_min = 1e3
let floor_min = 1e3
let ceiling_max = -1e3
let kick_end_min = 1e3
let lifted_gap_min = 1e3
let recovery_max = 0
let flip_max = 0
let rise_max = 0
let settle_max = 0
let failed = 0
let unrecovered = 0
let unsettled = 0

run
let vsup = v(vpwr)[0]
let half = vsup / 2
let high = 0.9 * vsup
let settled = 0.05 * vsup

let write = 1
while write < 3
  if write = 1
    let t_start = t_write1
    let t_next = t_write2
    let expect = 0
    set low = wbl
    set lifted = xcell.qb
  else
    let t_start = t_write2
    let t_next = t_end
    let expect = 1
    set low = wblb
    set lifted = xcell.q
  end
  let t_check = t_next - 0.2n
  let t_released = t_start + pulse + 6n

  * wordline edges, found only within this write
  meas tran t_enable when v(we)=$&half rise=1 from=$&t_start
  meas tran t_disable when v(we)=$&high fall=1 from=$&t_start
  meas tran t_select when v(win)=$&half rise=1 from=$&t_start
  meas tran t_deselect when v(win)=$&half fall=1 from=$&t_start
  let t_rise = -1
  meas tran t_rise when v(wwl)=$&half rise=1 from=$&t_start to=$&t_next
  let t_fall = -1
  meas tran t_fall when v(wwl)=$&half fall=1 from=$&t_start to=$&t_next

  * flip, and the written value at the end of its observation
  let t_flip = -1
  meas tran t_flip when v(xcell.q)=v(xcell.qb) cross=1 from=$&t_start to=$&t_next
  meas tran q_end find v(xcell.q) at=$&t_check
  meas tran qb_end find v(xcell.qb) at=$&t_check
  let holds = 1
  if (q_end > half) <> expect
    let holds = 0
  end
  if (qb_end > half) = expect
    let holds = 0
  end

  let written = 1
  if t_rise < 0 | t_fall < 0 | t_flip < 0
    let written = 0
  else
    if t_flip > t_fall
      let written = 0
    end
  end
  if holds = 0
    let written = 0
  end

  if written = 1
    if t_fall - t_flip < slack_min
      let slack_min = t_fall - t_flip
    end
    if t_flip - t_rise > flip_max
      let flip_max = t_flip - t_rise
    end
  else
    let failed = failed + 1
    let slack_min = -pulse
    echo "write $&write of $&expect failed: flip at $&t_flip, wwl 50 % at $&t_rise and $&t_fall, q $&q_end and qb $&qb_end at the end"
  end
  if t_rise > 0
    if t_rise - t_select > rise_max
      let rise_max = t_rise - t_select
    end
  else
    let rise_max = 1
  end

  * depth of the low bitline below VSS, deepest while the wordline is up and at its fall
  * where WE starts to fall first, the driver lets go of the bitline and couples it down, so the
  * write's depth is taken up to the earlier of the two
  let t_end_pulse = t_deselect
  if t_fall > 0
    let t_end_pulse = t_fall
  end
  if t_disable < t_end_pulse
    let t_end_pulse = t_disable
  end
  meas tran low_min min v($low) from=$&t_start to=$&t_end_pulse
  if -low_min < floor_min
    let floor_min = -low_min
  end
  meas tran low_end find v($low) at=$&t_end_pulse
  if -low_end < kick_end_min
    let kick_end_min = -low_end
  end

  * the bitline floats at its kicked level from WE's fall to the next write, and unselected cells
  * see its deepest level over that whole time
  meas tran low_deepest min v($low) from=$&t_start to=$&t_next
  if -low_deepest > ceiling_max
    let ceiling_max = -low_deepest
  end

  * low bitline within 5 % of VDD from WE, before the footer may open
  let t_settle = -1
  meas tran t_settle when v($low)=$&settled fall=1 from=$&t_start to=$&t_released
  if t_settle > 0
    if t_settle - t_enable > settle_max
      let settle_max = t_settle - t_enable
    end
  else
    let unsettled = unsettled + 1
  end

  * node written high to 90 % of VDD after the wordline falls
  let recovery = 0
  if written = 1
    meas tran lifted_at_fall find v($lifted) at=$&t_fall
    if lifted_at_fall < high
      let t_recover = -1
      meas tran t_recover when v($lifted)=$&high rise=1 from=$&t_fall to=$&t_next
      if t_recover > 0
        let recovery = t_recover - t_fall
      else
        let recovery = -1
        let unrecovered = unrecovered + 1
        echo "write $&write of $&expect: $lifted below 90 % of VDD until the end of its observation"
      end
    end
    if recovery > recovery_max
      let recovery_max = recovery
    end

    * level of the node written high when the next row select may start a read
    let t_gap = t_deselect + gap
    meas tran lifted_gap find v($lifted) at=$&t_gap
    if lifted_gap < lifted_gap_min
      let lifted_gap_min = lifted_gap
    end
  end

  let flip_ns = (t_flip - t_rise) * 1e9
  let slack_ns = (t_fall - t_flip) * 1e9
  let kick_mv = -low_min * 1e3
  let kick_end_mv = -low_end * 1e3
  let deepest_mv = -low_deepest * 1e3
  let recovery_ns = recovery * 1e9
  echo "write $&write of $&expect on $low: slack $&slack_ns ns, flip $&flip_ns ns after wwl, kick $&kick_mv mV, $&kick_end_mv mV at the end, $&deepest_mv mV until the next write, recovery $&recovery_ns ns"
  let write = write + 1
end

let write_slack_ns = slack_min * 1e9
let kick_floor_mv = floor_min * 1e3
let kick_ceiling_mv = ceiling_max * 1e3
let kick_end_mv = kick_end_min * 1e3
echo "write_slack_ns = $&write_slack_ns"
echo "kick_floor_mv = $&kick_floor_mv"
echo "kick_ceiling_mv = $&kick_ceiling_mv"
echo "kick_end_mv = $&kick_end_mv"
if failed = 0 & unrecovered = 0
  let recovery_ns = recovery_max * 1e9
  echo "recovery_ns = $&recovery_ns"
else
  echo "no recovery time: $&failed failed writes, $&unrecovered without recovery"
end
if failed = 0
  let flip_ns = flip_max * 1e9
  echo "flip_ns = $&flip_ns"
  echo "lifted_gap_v = $&lifted_gap_min"
end
if unsettled = 0
  let settle_ns = settle_max * 1e9
  echo "settle_ns = $&settle_ns"
end
if rise_max < 1
  let wwl_rise_ns = rise_max * 1e9
  echo "wwl_rise_ns = $&wwl_rise_ns"
end
.endc
.end
