column read and write, nearest and farthest rows, four patterns

.include ../cells/tile8.spice
.include ../cells/periphery.spice
.include ../cells/column.spice
.include ../cells/row_drivers.spice
.include lib/drive.spice
.include lib/row_load.spice
.include lib/column_state.spice
.include timing.inc

.param flip_ends = 1

* supplies, column and wordlines apart from the bench buffers
vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* operation schedule
* write: D and WE at the start, row select 1 ns later for twrite, WE held twehold past the row select,
* and the next row select tgap after this one falls
* read: PCHB released, row select trelease later, strobe tstb after the row select
* the two reads of ops 3 and 4 follow each other, so the second one starts after tprecharge alone
.param tedge = 200p
.param twrite_op = {1n + twrite + tgap - trelease}
.param tselect = {tstb + tstrobe + 1n}
.param tread_op = {trelease + tselect + 1n + tprecharge}
.csparam read_window = {tread_op}
.param t1 = 10n
.param t2 = {t1 + twrite_op}
.param t3 = {t2 + twrite_op}
.param t4 = {t3 + tread_op}
.param t5 = {t4 + tread_op}
.param t6 = {t5 + twrite_op}
.param t7 = {t6 + tread_op}
.param t8 = {t7 + twrite_op}
.param t9 = {t8 + twrite_op}
.param t10 = {t9 + tread_op}
.param tstop = {t10 + twrite_op}

* ops: 1 write row 0, 2 write row 63, 3 read row 0, 4 read row 63,
* 5 flip row 0, 6 read row 0, 7 restore row 0, 8 flip row 63, 9 read row 63, 10 restore row 63

vd d_in 0 pwl(0 0
+ {t1} {vdd * (1 - value0)} {t1 + tedge} {vdd * value0}
+ {t2} {vdd * value0} {t2 + tedge} {vdd * value63}
+ {t5} {vdd * value63} {t5 + tedge} {vdd * (1 - value0)}
+ {t7} {vdd * (1 - value0)} {t7 + tedge} {vdd * value0}
+ {t8} {vdd * value0} {t8 + tedge} {vdd * (1 - value63)}
+ {t10} {vdd * (1 - value63)} {t10 + tedge} {vdd * value63})

.param twe = {1n + twrite + twehold}
vwe we_in 0 pwl(0 0
+ {t1} 0 {t1 + tedge} {vdd} {t1 + twe} {vdd} {t1 + twe + tedge} 0
+ {t2} 0 {t2 + tedge} {vdd} {t2 + twe} {vdd} {t2 + twe + tedge} 0
+ {t5} 0 {t5 + tedge} {vdd} {t5 + twe} {vdd} {t5 + twe + tedge} 0
+ {t7} 0 {t7 + tedge} {vdd} {t7 + twe} {vdd} {t7 + twe + tedge} 0
+ {t8} 0 {t8 + tedge} {vdd} {t8 + twe} {vdd} {t8 + twe + tedge} 0
+ {t10} 0 {t10 + tedge} {vdd} {t10 + twe} {vdd} {t10 + twe + tedge} 0)

* write assist, low from 0.8 V up
vwa wa_in 0 pwl(0 0
+ {t1 + tassist} 0 {t1 + tassist + tedge} {vdd * assist} {t1 + twe} {vdd * assist} {t1 + twe + tedge} 0
+ {t2 + tassist} 0 {t2 + tassist + tedge} {vdd * assist} {t2 + twe} {vdd * assist} {t2 + twe + tedge} 0
+ {t5 + tassist} 0 {t5 + tassist + tedge} {vdd * assist} {t5 + twe} {vdd * assist} {t5 + twe + tedge} 0
+ {t7 + tassist} 0 {t7 + tassist + tedge} {vdd * assist} {t7 + twe} {vdd * assist} {t7 + twe + tedge} 0
+ {t8 + tassist} 0 {t8 + tassist + tedge} {vdd * assist} {t8 + twe} {vdd * assist} {t8 + twe + tedge} 0
+ {t10 + tassist} 0 {t10 + tassist + tedge} {vdd * assist} {t10 + twe} {vdd * assist} {t10 + twe + tedge} 0)

.param tw0 = 1n
.param tw1 = {1n + twrite}
vwin0 win0_in 0 pwl(0 0
+ {t1 + tw0} 0 {t1 + tw0 + tedge} {vdd} {t1 + tw1} {vdd} {t1 + tw1 + tedge} 0
+ {t5 + tw0} 0 {t5 + tw0 + tedge} {vdd} {t5 + tw1} {vdd} {t5 + tw1 + tedge} 0
+ {t7 + tw0} 0 {t7 + tw0 + tedge} {vdd} {t7 + tw1} {vdd} {t7 + tw1 + tedge} 0)
vwin63 win63_in 0 pwl(0 0
+ {t2 + tw0} 0 {t2 + tw0 + tedge} {vdd} {t2 + tw1} {vdd} {t2 + tw1 + tedge} 0
+ {t8 + tw0} 0 {t8 + tw0 + tedge} {vdd} {t8 + tw1} {vdd} {t8 + tw1 + tedge} 0
+ {t10 + tw0} 0 {t10 + tw0 + tedge} {vdd} {t10 + tw1} {vdd} {t10 + tw1 + tedge} 0)

.param tr0 = {trelease}
.param tr1 = {trelease + tselect}
.param ts0 = {trelease + tstb}
.param ts1 = {trelease + tstb + tstrobe}
.param tp1 = {trelease + tselect + 1n}
vpchb pchb_in 0 pwl(0 0
+ {t3} 0 {t3 + tedge} {vdd} {t3 + tp1} {vdd} {t3 + tp1 + tedge} 0
+ {t4} 0 {t4 + tedge} {vdd} {t4 + tp1} {vdd} {t4 + tp1 + tedge} 0
+ {t6} 0 {t6 + tedge} {vdd} {t6 + tp1} {vdd} {t6 + tp1 + tedge} 0
+ {t9} 0 {t9 + tedge} {vdd} {t9 + tp1} {vdd} {t9 + tp1 + tedge} 0)
vrin0 rin0_in 0 pwl(0 0
+ {t3 + tr0} 0 {t3 + tr0 + tedge} {vdd} {t3 + tr1} {vdd} {t3 + tr1 + tedge} 0
+ {t6 + tr0} 0 {t6 + tr0 + tedge} {vdd} {t6 + tr1} {vdd} {t6 + tr1 + tedge} 0)
vrin63 rin63_in 0 pwl(0 0
+ {t4 + tr0} 0 {t4 + tr0 + tedge} {vdd} {t4 + tr1} {vdd} {t4 + tr1 + tedge} 0
+ {t9 + tr0} 0 {t9 + tr0 + tedge} {vdd} {t9 + tr1} {vdd} {t9 + tr1 + tedge} 0)
vstrobe strobe_in 0 pwl(0 0
+ {t3 + ts0} 0 {t3 + ts0 + tedge} {vdd} {t3 + ts1} {vdd} {t3 + ts1 + tedge} 0
+ {t4 + ts0} 0 {t4 + ts0 + tedge} {vdd} {t4 + ts1} {vdd} {t4 + ts1 + tedge} 0
+ {t6 + ts0} 0 {t6 + ts0 + tedge} {vdd} {t6 + ts1} {vdd} {t6 + ts1 + tedge} 0
+ {t9 + ts0} 0 {t9 + ts0 + tedge} {vdd} {t9 + ts1} {vdd} {t9 + ts1 + tedge} 0)

* bench buffers
xdrive_d d_in d vpwr_bench 0 drive
xdrive_we we_in we vpwr_bench 0 drive
xdrive_wa wa_in wa vpwr_bench 0 drive
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_rin0 rin0_in rin0 vpwr_bench 0 drive
xdrive_rin63 rin63_in rin63 vpwr_bench 0 drive
xdrive_win0 win0_in win0 vpwr_bench 0 drive
xdrive_win63 win63_in win63 vpwr_bench 0 drive

* row drivers, active rows, column and output load
.include lib/read_column.spice

* trip-point probe, open during the transients
vprobe probe 0 0
rprobe probe rbl 1e12

* KLU takes a sixth less CPU than the default solver here (89.1 s against 107.6 s a run at tt), with the same figures
.option klu

* 500 ps output steps: against 100 ps the figures moved by under 0.5 mV and 15 ps at tt, at 2.4 times the speed
* below 0.8 V the step grows with the strobe delay, so that the longer schedule takes no more steps
.param tstep = {500p * max(1, tstb / 25n)}
.tran {tstep} {tstop}
.save v(rbl) v(dout) v(strobe) v(pchb) v(we) v(rin0) v(rin63) v(rwl0) v(rwl63) v(vpwr)
.save v(xcol.xperiphery.rbx) i(vcolumn) i(vwordline)

.control
* vectors made before the first run live in the constant plot and outlast every later plot
let vsup = 0
let half = 0
let trip = 0
let sweep_start = 0
let sweep_step = 0
let errors = 0
let one_min = 1e3
let access = 0
let zero_time = 0
let energy = 0
let energy_column = 0
let energy_wordline = 0
let rwl_delay = 0

let pattern = 0
while pattern < 4
  * pattern 0 is the deck as loaded, so only the later patterns reload it
  if pattern > 0
    alterparam pattern = $&pattern
    reset
  end
  run
  let vsup = v(vpwr)[0]
  let half = vsup / 2

  let read = 1
  while read < 5
    * reads 1 and 3 on row 0, 2 and 4 on row 63; the second read of a row sees it flipped
    let count = 1
    if read > 2
      let count = 2
    end
    if read = 1 | read = 3
      let expect = expect0
      meas tran t_select when v(rin0)=$&half rise=$&count
      meas tran t_rwl when v(rwl0)=$&half rise=$&count
    else
      let expect = expect63
      meas tran t_select when v(rin63)=$&half rise=$&count
      meas tran t_rwl when v(rwl63)=$&half rise=$&count
    end
    if count = 2
      let expect = 1 - expect
    end
    meas tran t_release when v(pchb)=$&half rise=$&read
    meas tran t_open when v(strobe)=$&half rise=$&read
    meas tran t_latch when v(strobe)=$&half fall=$&read
    let t_next = t_release + read_window
    let t_sample = t_latch + 2n
    meas tran dout_level find v(dout) at=$&t_sample
    meas tran rbl_level find v(rbl) at=$&t_latch

    let got = 0
    if dout_level > half
      let got = 1
    end
    if got = expect
      if expect = 1
        if rbl_level < one_min
          let one_min = rbl_level
        end
      else
        meas tran t_zero when v(xcol.xperiphery.rbx)=$&half rise=1 from=$&t_select
        if t_zero - t_select > zero_time
          let zero_time = t_zero - t_select
        end
      end
      meas tran dout_before find v(dout) at=$&t_open
      if (dout_before > half) <> got
        meas tran t_dout when v(dout)=$&half cross=1 from=$&t_open
        if t_dout - t_rwl > access
          let access = t_dout - t_rwl
        end
      end
    else
      let errors = errors + 1
      echo "wrong read $&read of pattern $&pattern: dout $&dout_level, expected $&expect"
    end
    if t_rwl - t_select > rwl_delay
      let rwl_delay = t_rwl - t_select
    end

    meas tran charge_vdd integ i(vcolumn) from=$&t_release to=$&t_next
    meas tran charge_wl integ i(vwordline) from=$&t_release to=$&t_next
    let read_energy = -(charge_vdd + charge_wl) * vsup
    if read_energy > energy
      let energy = read_energy
      let energy_column = -charge_vdd * vsup
      let energy_wordline = -charge_wl * vsup
    end
    let read = read + 1
  end

  * every stored value at the end of the pattern
  let end_index = length(time) - 1
  let row = 0
  while row < 64
    set expected = expect{$&row}
    let expect = $expected
    let stored = v(state{$&row})[$&end_index]
    if (stored > half) <> expect
      let errors = errors + 1
      echo "row $&row of pattern $&pattern holds $&stored, expected $&expect"
    end
    let row = row + 1
  end
  let pattern = pattern + 1
end

* trip point of the same read buffer, RBL forced through the probe
* steps of VDD/100 from a quarter of VDD move the interpolated trip point by less than 1 mV
alter rprobe = 1
let sweep_start = 0.25 * vsup
let sweep_step = vsup / 100
dc vprobe $&sweep_start $&vsup $&sweep_step
meas dc trip find v(rbl) when v(xcol.xperiphery.rbx)=$&half cross=1

echo "bit_errors = $&errors"
if errors = 0
  let margin_one_v = one_min - trip
  let access_ns = access * 1e9
  let energy_pj = energy * 1e12
  let energy_column_pj = energy_column * 1e12
  let energy_wordline_pj = energy_wordline * 1e12
  let t_zero_ns = zero_time * 1e9
  let rwl_delay_ns = rwl_delay * 1e9
  echo "margin_one_v = $&margin_one_v"
  echo "access_ns = $&access_ns"
  echo "energy_pj = $&energy_pj"
  echo "energy_column_pj = $&energy_column_pj"
  echo "energy_wordline_pj = $&energy_wordline_pj"
  echo "trip_v = $&trip"
  echo "t_zero_ns = $&t_zero_ns"
  echo "rwl_delay_ns = $&rwl_delay_ns"
end
.endc
.end
