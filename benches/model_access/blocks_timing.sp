* model_access: read buffer and latch delays, and a selected cell's timing through its row's driver

.include ../lib/drive.spice
.include ../lib/row_load.spice
.include ../timing.inc

* supplies
vcolumn vpwr 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule
* RBL falls and rises at the slopes of a '0' read and of the precharge, set by the calling script
* (ramp_fall and ramp_rise in V/s), and each strobe comes after RBX has settled
.param tedge = 200p
.param t_strobe1 = 5n
.param t_fall = {t_strobe1 + tstrobe + 5n}
.param t_low = {t_fall + vdd / ramp_fall}
.param t_strobe2 = {t_low + 5n}
.param t_rise = {t_strobe2 + tstrobe + 5n}
.param t_high = {t_rise + vdd / ramp_rise}
.param t_select = {t_high + 5n}
* the strobe delay and 10 ns more leave room for the slowest wordline rise, 11 ns at sf_cold and 0.7 V
.param tstop = {t_select + tstb + 10n}
.csparam tstop = {tstop}
.csparam write_pulse = {twrite}

* read buffer and latch, RBL from a source at the read slopes
vrbl rbl 0 pwl(0 {vdd} {t_fall} {vdd} {t_low} 0 {t_rise} 0 {t_high} {vdd})
vstrobe strobe_in 0 pwl(0 0
+ {t_strobe1} 0 {t_strobe1 + tedge} {vdd} {t_strobe1 + tstrobe} {vdd} {t_strobe1 + tstrobe + tedge} 0
+ {t_strobe2} 0 {t_strobe2 + tedge} {vdd} {t_strobe2 + tstrobe} {vdd} {t_strobe2 + tstrobe + tedge} 0)
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xbuffer rbl rbx vpwr 0 read_buffer
xlatch rbx strobe dout vpwr 0 latch

* data output load: next stage and 20 fF of global data line
xdout_load dout dout_next vpwr_bench 0 next_stage
cdout dout 0 20f

* a cell storing 0 selected through its row's driver and load, RBL held at VDD through a current probe
vselect_in select_in 0 pwl(0 0 {t_select} 0 {t_select + tedge} {vdd})
xdrive_zero select_in rin_zero vpwr_bench 0 drive
xdriver_zero rin_zero rwl_zero vpwr 0 wl_driver
xload_zero rwl_zero 0 vpwr 0 row_load
vhigh rbl_high 0 {vdd}
vzero rbl_high rbl_zero 0
xzero rbl_zero vpwr vpwr rwl_zero 0 vpwr 0 bitcell9t

* the latch starts at 0, so that the first strobe raises DOUT
.ic v(dout) = 0 v(xzero.q) = 0 v(xzero.qb) = {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 10p $&tstop
let i_zero = i(vzero)
wrdata blocks_timing.data v(rbl) v(rbx) v(strobe) v(dout) v(rin_zero) v(rwl_zero) i_zero
echo "write pulse = $&write_pulse"
.endc
