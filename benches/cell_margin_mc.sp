cell_margin_mc: '1' margin and '0' slack of one 9T cell against 63 leaking cells

.include timing.inc
.include lib/drive.spice
.include lib/row_load.spice

* the 63 unselected cells all hold this value
.param background = 0

* supplies
vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule: read the stored '1', write the cell to 0, read the '0'
.param tedge = 200p
.param t_release1 = {tprecharge}
.param t_select1 = {t_release1 + trelease}
.param t_strobe1 = {t_select1 + tstb}
.param t_latch1 = {t_strobe1 + tstrobe}
.param t_data = {t_latch1 + 3n}
.param t_write = {t_data + 1n}
.param t_write_end = {t_write + twrite}
.param t_release2 = {max(t_latch1 + 2n + tprecharge, t_write_end + tgap - trelease)}
.param t_select2 = {t_release2 + trelease}
.param t_strobe2 = {t_select2 + tstb}
.param t_latch2 = {t_strobe2 + tstrobe}
.param tstop = {t_latch2 + 10n}
.csparam t_check1 = {t_data}
.csparam t_written = {t_release2}
.csparam t_check2 = {tstop - 0.2n}

vpchb pchb_in 0 pwl(0 0
+ {t_release1} 0 {t_release1 + tedge} {vdd} {t_latch1 + 2n} {vdd} {t_latch1 + 2n + tedge} 0
+ {t_release2} 0 {t_release2 + tedge} {vdd} {t_latch2 + 2n} {vdd} {t_latch2 + 2n + tedge} 0)
vrin rin_in 0 pwl(0 0
+ {t_select1} 0 {t_select1 + tedge} {vdd} {t_latch1 + 1n} {vdd} {t_latch1 + 1n + tedge} 0
+ {t_select2} 0 {t_select2 + tedge} {vdd} {t_latch2 + 1n} {vdd} {t_latch2 + 1n + tedge} 0)
vstrobe strobe_in 0 pwl(0 0
+ {t_strobe1} 0 {t_strobe1 + tedge} {vdd} {t_latch1} {vdd} {t_latch1 + tedge} 0
+ {t_strobe2} 0 {t_strobe2 + tedge} {vdd} {t_latch2} {vdd} {t_latch2 + tedge} 0)
vwblb wblb_in 0 pwl(0 0 {t_data} 0 {t_data + tedge} {vdd} {t_write_end + 1n} {vdd} {t_write_end + 1n + tedge} 0)
vwwl wwl_in 0 pwl(0 0 {t_write} 0 {t_write + tedge} {vdd} {t_write_end} {vdd} {t_write_end + tedge} 0)

* bench buffers; WBL stays low, so the write stores 0
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_rin rin_in rin vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_wbl 0 wbl vpwr_bench 0 drive
xdrive_wblb wblb_in wblb vpwr_bench 0 drive
xdrive_wwl wwl_in wwl vpwr_bench 0 drive

* read wordline, with the other 31 cells of the row
xwl rin rwl vpwr_wl 0 wl_driver
xrow rwl 0 vpwr 0 row_load

* selected cell and the 63 unselected cells
xcell rbl wbl wblb rwl wwl vpwr 0 bitcell9t
xload1 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload2 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload3 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload4 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload5 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload6 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload7 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload8 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload9 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload10 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload11 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload12 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload13 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload14 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload15 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload16 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload17 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload18 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload19 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload20 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload21 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload22 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload23 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload24 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload25 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload26 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload27 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload28 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload29 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload30 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload31 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload32 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload33 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload34 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload35 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload36 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload37 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload38 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload39 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload40 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload41 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload42 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload43 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload44 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload45 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload46 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload47 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload48 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload49 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload50 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload51 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload52 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload53 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload54 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload55 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload56 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload57 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload58 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload59 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload60 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload61 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload62 rbl wbl wblb 0 0 vpwr 0 bitcell9t
xload63 rbl wbl wblb 0 0 vpwr 0 bitcell9t

* read bitline wire of the drawn column, 33.7 fF in its extraction (signoff run signoff/column.toml)
crbl_wire rbl 0 33.7f

* periphery
xprecharge pchb rbl vpwr precharge
xbuffer rbl rbx vpwr 0 read_buffer
xlatch rbx strobe dout vpwr 0 latch

* data output load: next stage and 20 fF of global data line
xdout_load dout dout_next vpwr_bench 0 drive
cdout dout 0 20f

* trip-point probe, open during the transients
vprobe probe 0 {vdd}
rprobe probe rbl 1e12

* cell states; the latch starts at 0 so that the first read must flip it
.ic v(xcell.q) = {vdd} v(xcell.qb) = 0
.ic v(xlatch.n) = {vdd}
.ic v(xload1.q) = {vdd * background} v(xload1.qb) = {vdd * (1 - background)}
.ic v(xload2.q) = {vdd * background} v(xload2.qb) = {vdd * (1 - background)}
.ic v(xload3.q) = {vdd * background} v(xload3.qb) = {vdd * (1 - background)}
.ic v(xload4.q) = {vdd * background} v(xload4.qb) = {vdd * (1 - background)}
.ic v(xload5.q) = {vdd * background} v(xload5.qb) = {vdd * (1 - background)}
.ic v(xload6.q) = {vdd * background} v(xload6.qb) = {vdd * (1 - background)}
.ic v(xload7.q) = {vdd * background} v(xload7.qb) = {vdd * (1 - background)}
.ic v(xload8.q) = {vdd * background} v(xload8.qb) = {vdd * (1 - background)}
.ic v(xload9.q) = {vdd * background} v(xload9.qb) = {vdd * (1 - background)}
.ic v(xload10.q) = {vdd * background} v(xload10.qb) = {vdd * (1 - background)}
.ic v(xload11.q) = {vdd * background} v(xload11.qb) = {vdd * (1 - background)}
.ic v(xload12.q) = {vdd * background} v(xload12.qb) = {vdd * (1 - background)}
.ic v(xload13.q) = {vdd * background} v(xload13.qb) = {vdd * (1 - background)}
.ic v(xload14.q) = {vdd * background} v(xload14.qb) = {vdd * (1 - background)}
.ic v(xload15.q) = {vdd * background} v(xload15.qb) = {vdd * (1 - background)}
.ic v(xload16.q) = {vdd * background} v(xload16.qb) = {vdd * (1 - background)}
.ic v(xload17.q) = {vdd * background} v(xload17.qb) = {vdd * (1 - background)}
.ic v(xload18.q) = {vdd * background} v(xload18.qb) = {vdd * (1 - background)}
.ic v(xload19.q) = {vdd * background} v(xload19.qb) = {vdd * (1 - background)}
.ic v(xload20.q) = {vdd * background} v(xload20.qb) = {vdd * (1 - background)}
.ic v(xload21.q) = {vdd * background} v(xload21.qb) = {vdd * (1 - background)}
.ic v(xload22.q) = {vdd * background} v(xload22.qb) = {vdd * (1 - background)}
.ic v(xload23.q) = {vdd * background} v(xload23.qb) = {vdd * (1 - background)}
.ic v(xload24.q) = {vdd * background} v(xload24.qb) = {vdd * (1 - background)}
.ic v(xload25.q) = {vdd * background} v(xload25.qb) = {vdd * (1 - background)}
.ic v(xload26.q) = {vdd * background} v(xload26.qb) = {vdd * (1 - background)}
.ic v(xload27.q) = {vdd * background} v(xload27.qb) = {vdd * (1 - background)}
.ic v(xload28.q) = {vdd * background} v(xload28.qb) = {vdd * (1 - background)}
.ic v(xload29.q) = {vdd * background} v(xload29.qb) = {vdd * (1 - background)}
.ic v(xload30.q) = {vdd * background} v(xload30.qb) = {vdd * (1 - background)}
.ic v(xload31.q) = {vdd * background} v(xload31.qb) = {vdd * (1 - background)}
.ic v(xload32.q) = {vdd * background} v(xload32.qb) = {vdd * (1 - background)}
.ic v(xload33.q) = {vdd * background} v(xload33.qb) = {vdd * (1 - background)}
.ic v(xload34.q) = {vdd * background} v(xload34.qb) = {vdd * (1 - background)}
.ic v(xload35.q) = {vdd * background} v(xload35.qb) = {vdd * (1 - background)}
.ic v(xload36.q) = {vdd * background} v(xload36.qb) = {vdd * (1 - background)}
.ic v(xload37.q) = {vdd * background} v(xload37.qb) = {vdd * (1 - background)}
.ic v(xload38.q) = {vdd * background} v(xload38.qb) = {vdd * (1 - background)}
.ic v(xload39.q) = {vdd * background} v(xload39.qb) = {vdd * (1 - background)}
.ic v(xload40.q) = {vdd * background} v(xload40.qb) = {vdd * (1 - background)}
.ic v(xload41.q) = {vdd * background} v(xload41.qb) = {vdd * (1 - background)}
.ic v(xload42.q) = {vdd * background} v(xload42.qb) = {vdd * (1 - background)}
.ic v(xload43.q) = {vdd * background} v(xload43.qb) = {vdd * (1 - background)}
.ic v(xload44.q) = {vdd * background} v(xload44.qb) = {vdd * (1 - background)}
.ic v(xload45.q) = {vdd * background} v(xload45.qb) = {vdd * (1 - background)}
.ic v(xload46.q) = {vdd * background} v(xload46.qb) = {vdd * (1 - background)}
.ic v(xload47.q) = {vdd * background} v(xload47.qb) = {vdd * (1 - background)}
.ic v(xload48.q) = {vdd * background} v(xload48.qb) = {vdd * (1 - background)}
.ic v(xload49.q) = {vdd * background} v(xload49.qb) = {vdd * (1 - background)}
.ic v(xload50.q) = {vdd * background} v(xload50.qb) = {vdd * (1 - background)}
.ic v(xload51.q) = {vdd * background} v(xload51.qb) = {vdd * (1 - background)}
.ic v(xload52.q) = {vdd * background} v(xload52.qb) = {vdd * (1 - background)}
.ic v(xload53.q) = {vdd * background} v(xload53.qb) = {vdd * (1 - background)}
.ic v(xload54.q) = {vdd * background} v(xload54.qb) = {vdd * (1 - background)}
.ic v(xload55.q) = {vdd * background} v(xload55.qb) = {vdd * (1 - background)}
.ic v(xload56.q) = {vdd * background} v(xload56.qb) = {vdd * (1 - background)}
.ic v(xload57.q) = {vdd * background} v(xload57.qb) = {vdd * (1 - background)}
.ic v(xload58.q) = {vdd * background} v(xload58.qb) = {vdd * (1 - background)}
.ic v(xload59.q) = {vdd * background} v(xload59.qb) = {vdd * (1 - background)}
.ic v(xload60.q) = {vdd * background} v(xload60.qb) = {vdd * (1 - background)}
.ic v(xload61.q) = {vdd * background} v(xload61.qb) = {vdd * (1 - background)}
.ic v(xload62.q) = {vdd * background} v(xload62.qb) = {vdd * (1 - background)}
.ic v(xload63.q) = {vdd * background} v(xload63.qb) = {vdd * (1 - background)}

.tran 200p {tstop}
.save v(rbl) v(rbx) v(dout) v(strobe) v(rin) v(rwl) v(vpwr) v(xcell.q)

.control
let errors = 0
let one_min = 1e3
let slack_min = 1e3
let zero_max = 0
let latch_max = 0

let background = 0
while background < 2
  alterparam background = $&background
  reset
  run
  let vsup = v(vpwr)[0]
  let half = vsup / 2

  meas tran t_open_one when v(strobe)=$&half rise=1
  meas tran t_latch_one when v(strobe)=$&half fall=1
  meas tran rbl_level find v(rbl) at=$&t_latch_one
  meas tran dout_one find v(dout) at=$&t_check1
  meas tran q_written find v(xcell.q) at=$&t_written
  meas tran t_select when v(rin)=$&half rise=2
  meas tran t_rwl when v(rwl)=$&half rise=2
  meas tran t_open_zero when v(strobe)=$&half rise=2
  meas tran t_latch_zero when v(strobe)=$&half fall=2
  meas tran dout_zero find v(dout) at=$&t_check2
  meas tran rbx_end find v(rbx) at=$&t_check2

  if dout_one < half
    let errors = errors + 1
    echo "wrong read of 1 on background $&background: dout $&dout_one"
  else
    if rbl_level < one_min
      let one_min = rbl_level
    end
    meas tran t_dout when v(dout)=$&half cross=1 from=$&t_open_one
    if t_dout - t_open_one > latch_max
      let latch_max = t_dout - t_open_one
    end
  end

  * a held '0' shows only once RBX has returned low
  if q_written > half
    let errors = errors + 1
    echo "the write of 0 failed on background $&background: q $&q_written"
  else
    let wrong = 0
    if dout_zero > half
      let wrong = 1
    end
    if rbx_end > half
      let wrong = 1
    end
    if wrong = 1
      let errors = errors + 1
      echo "wrong read of 0 on background $&background: dout $&dout_zero, rbx $&rbx_end"
    else
      meas tran t_zero when v(rbx)=$&half rise=1 from=$&t_select
      if t_latch_zero - t_zero < slack_min
        let slack_min = t_latch_zero - t_zero
      end
      if t_zero - t_rwl > zero_max
        let zero_max = t_zero - t_rwl
      end
      * DOUT moves only when the '1' before it was read
      meas tran dout_before find v(dout) at=$&t_open_zero
      if dout_before > half
        meas tran t_dout when v(dout)=$&half cross=1 from=$&t_open_zero
        if t_dout - t_open_zero > latch_max
          let latch_max = t_dout - t_open_zero
        end
      end
    end
  end
  let background = background + 1
end

* trip point of the same read buffer, RBL forced through the probe
* 8 mV steps at 0.8 V move the interpolated trip point by under 1 mV and take a fifth of the time of 2 mV steps
alter rprobe = 1
let sweep_start = 0.25 * vsup
let sweep_step = vsup / 100
dc vprobe $&sweep_start $&vsup $&sweep_step
let half = v(vpwr)[0] / 2
meas dc trip find v(rbl) when v(rbx)=$&half cross=1

echo "bit_errors = $&errors"
if errors = 0
  let margin_one_v = one_min - trip
  let zero_slack_ns = slack_min * 1e9
  let zero_cross_ns = zero_max * 1e9
  let latch_ns = latch_max * 1e9
  echo "margin_one_v = $&margin_one_v"
  echo "zero_slack_ns = $&zero_slack_ns"
  echo "zero_cross_ns = $&zero_cross_ns"
  echo "latch_ns = $&latch_ns"
  echo "one_level_v = $&one_min"
  echo "trip_v = $&trip"
else
  echo "$&errors wrong reads or writes, so no margin or slack is printed"
end
.endc
.end
