* model_access: reads of the extracted column on the schedule of column_rw, for the model to replay

.include ../../cells/row_drivers.spice
.include ../lib/drive.spice
.include ../lib/row_load.spice
.include ../timing.inc

* supplies, column and wordlines apart from the bench buffers
vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule: read row 63 (0), row 0 (1), row 63 (0), each a read operation of column_rw
.param tedge = 200p
.param tselect = {tstb + tstrobe + 1n}
.param tread_op = {trelease + tselect + 1n + tprecharge}
.param t1 = 10n
.param t2 = {t1 + tread_op}
.param t3 = {t2 + tread_op}
.param tstop = {t3 + tread_op}
.csparam tstop = {tstop}

.param tr0 = {trelease}
.param tr1 = {trelease + tselect}
.param ts0 = {trelease + tstb}
.param ts1 = {trelease + tstb + tstrobe}
.param tp1 = {trelease + tselect + 1n}
vpchb pchb_in 0 pwl(0 0
+ {t1} 0 {t1 + tedge} {vdd} {t1 + tp1} {vdd} {t1 + tp1 + tedge} 0
+ {t2} 0 {t2 + tedge} {vdd} {t2 + tp1} {vdd} {t2 + tp1 + tedge} 0
+ {t3} 0 {t3 + tedge} {vdd} {t3 + tp1} {vdd} {t3 + tp1 + tedge} 0)
vrin0 rin0_in 0 pwl(0 0
+ {t2 + tr0} 0 {t2 + tr0 + tedge} {vdd} {t2 + tr1} {vdd} {t2 + tr1 + tedge} 0)
vrin63 rin63_in 0 pwl(0 0
+ {t1 + tr0} 0 {t1 + tr0 + tedge} {vdd} {t1 + tr1} {vdd} {t1 + tr1 + tedge} 0
+ {t3 + tr0} 0 {t3 + tr0 + tedge} {vdd} {t3 + tr1} {vdd} {t3 + tr1 + tedge} 0)
vstrobe strobe_in 0 pwl(0 0
+ {t1 + ts0} 0 {t1 + ts0 + tedge} {vdd} {t1 + ts1} {vdd} {t1 + ts1 + tedge} 0
+ {t2 + ts0} 0 {t2 + ts0 + tedge} {vdd} {t2 + ts1} {vdd} {t2 + ts1 + tedge} 0
+ {t3 + ts0} 0 {t3 + ts0 + tedge} {vdd} {t3 + ts1} {vdd} {t3 + ts1 + tedge} 0)

* bench buffers
xdrive_d 0 d vpwr_bench 0 drive
xdrive_wa 0 wa vpwr_bench 0 drive
xdrive_we 0 we vpwr_bench 0 drive
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_rin0 rin0_in rin0 vpwr_bench 0 drive
xdrive_rin63 rin63_in rin63 vpwr_bench 0 drive
xdrive_win0 0 win0 vpwr_bench 0 drive
xdrive_win63 0 win63 vpwr_bench 0 drive

* row drivers, active rows, column and output load
.include ../lib/read_column.spice

* the latch starts at 1, so that the first read of a '0' flips it
.ic v(dout) = {vdd}

* KLU, here and in column_capacitance.sp, takes about an eighth less CPU than the default solver (model_access at tt:
* 56.6 s against 65.5 s), with the same figures
.option klu
* only the nodes that wrdata writes
.save v(pchb) v(strobe) v(rwl0) v(rwl63) v(rbl) v(dout)

.control
* 500 ps output steps, as column_rw
set wr_singlescale
set wr_vecnames
let background = 0
while background < 2
  * background 0 is the deck as loaded, so only background 1 reloads it
  if background > 0
    alterparam background = $&background
    reset
  end
  tran 500p $&tstop
  wrdata reads_{$&background}.data v(pchb) v(strobe) v(rwl0) v(rwl63) v(rbl) v(dout)
  let background = background + 1
end
.endc
