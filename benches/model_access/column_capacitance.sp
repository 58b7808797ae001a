* model_access: RBL capacitance, precharge lift and the charge that a selected '1' takes, on the extracted column

.include ../lib/drive.spice
.include ../lib/row_load.spice
.include ../timing.inc

* supplies
vcolumn vpwr 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule: precharge release, a read of row 0 (storing 1) to its latch instant, then a
* constant-current discharge of RBL with every wordline low
.param tedge = 200p
.param t_release = 10n
.param t_select = {t_release + trelease}
.param t_deselect = {t_select + tstb + tstrobe + 1n}
.param t_sink = {t_deselect + 5n}
.param isink = 4u
.param tstop = {t_sink + 45n}
vpchb pchb_in 0 pwl(0 0 {t_release} 0 {t_release + tedge} {vdd})
vrin rin_in 0 pwl(0 0 {t_select} 0 {t_select + tedge} {vdd} {t_deselect} {vdd} {t_deselect + tedge} 0)
isink rbl 0 pwl(0 0 {t_sink} 0 {t_sink + tedge} {isink})
.csparam tstop = {tstop}
.csparam latch_window = {tstb + tstrobe}

* bench buffers; WE and STROBE held low
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_rin rin_in rin vpwr_bench 0 drive
xdrive_strobe 0 strobe vpwr_bench 0 drive
xdrive_we 0 we vpwr_bench 0 drive
xdrive_d 0 d vpwr_bench 0 drive
xdrive_wa 0 wa vpwr_bench 0 drive

* row 0 through its driver and the other 31 cells of its row, every other wordline low
xdriver rin rwl0 vpwr 0 wl_driver
xload rwl0 0 vpwr 0 row_load

xcol rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pchb we d wa strobe dout rbl vpwr 0 column

* data output load: next stage and 20 fF of global data line
xdout_load dout dout_next vpwr_bench 0 next_stage
cdout dout 0 20f

* KLU, here and in column_reads.sp, takes about an eighth less CPU than the default solver (model_access at tt:
* 56.6 s against 65.5 s), with the same figures
.option klu
* only the nodes that wrdata writes
.save v(pchb) v(rin) v(rwl0) v(rbl)

.control
set wr_singlescale
set wr_vecnames
tran 20p $&tstop
wrdata column_capacitance.data v(pchb) v(rin) v(rwl0) v(rbl)
echo "latch window = $&latch_window"
.endc
