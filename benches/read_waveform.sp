read_waveform: precharge and read a '0' and then a '1' in row 63, waveforms for the datasheet

.include ../cells/tile8.spice
.include ../cells/periphery.spice
.include ../cells/column.spice
.include ../cells/row_drivers.spice
.include lib/drive.spice
.include lib/row_load.spice
.include lib/column_state.spice
.include timing.inc

* rows 0 and 63 start at the complement of the background, so row 63 holds a '0' in the all-1
* pattern and a '1' in the all-0 pattern, and row 0 is the one other cell off the background
.param flip_ends = 1

* supplies
vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule: precharge, one read of row 63, precharge, the read phase of column_rw
.param tedge = 200p
.param t_release = {tprecharge}
.param t_select = {t_release + trelease}
.param t_strobe = {t_select + tstb}
.param t_latch = {t_strobe + tstrobe}
.param t_deselect = {t_latch + 1n}
.param t_close = {t_deselect + 1n}
.param tstop = {t_close + tprecharge}

vpchb pchb_in 0 pwl(0 0 {t_release} 0 {t_release + tedge} {vdd} {t_close} {vdd} {t_close + tedge} 0)
vrin63 rin63_in 0 pwl(0 0 {t_select} 0 {t_select + tedge} {vdd} {t_deselect} {vdd} {t_deselect + tedge} 0)
vstrobe strobe_in 0 pwl(0 0 {t_strobe} 0 {t_strobe + tedge} {vdd} {t_latch} {vdd} {t_latch + tedge} 0)

* bench buffers
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_rin63 rin63_in rin63 vpwr_bench 0 drive
xdrive_we 0 we vpwr_bench 0 drive
xdrive_d 0 d vpwr_bench 0 drive
xdrive_wa 0 wa vpwr_bench 0 drive

* row drivers, idle row selects tied low
xrows 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rin63 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4
+ rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21
+ rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37
+ rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53
+ rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6
+ wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22
+ wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38
+ wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54
+ wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 vpwr_wl 0 row_drivers

* the other 31 cells of the read row
xload63 rwl63 wwl63 vpwr 0 row_load

* column
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31
+ rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47
+ rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31
+ wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47
+ wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ pchb we d wa strobe dout rbl vpwr 0 column

* data output load: next stage and 20 fF of global data line
xdout_load dout dout_next vpwr_bench 0 next_stage
cdout dout 0 20f

* the latch starts at the complement of row 63, so that each read must flip it
.ic v(dout) = {vdd * (1 - start63)}

* gear integration with a 20 ps maximum step (the .tran step), because the trapezoidal rule at
* column_rw's 500 ps step rings after the PCHB and STROBE falls (design review, finding V5)
.options method=gear
.param max_step = 20p
.csparam max_step_ps = {max_step * 1e12}
.tran {max_step} {tstop}
.save v(rbl) v(xcol.xperiphery.rbx) v(dout) v(strobe) v(rwl63) v(pchb) v(rin63) v(vpwr)

.control
let errors = 0
let one_level = 0
let lift_zero = 0
let lift_one = 0
let zero_time = 0
let access = 0
let undershoot = 0

set wr_singlescale
set wr_vecnames

* read 0 is a '0' against all-1 (pattern 2), read 1 a '1' against all-0 (pattern 1)
let read = 0
while read < 2
  let pattern = 2 - read
  alterparam pattern = $&pattern
  reset
  run
  let vsup = v(vpwr)[0]
  let half = vsup / 2
  let expect = 1 - expect63

  meas tran t_release when v(pchb)=$&half rise=1
  meas tran t_select when v(rin63)=$&half rise=1
  meas tran t_rwl when v(rwl63)=$&half rise=1
  meas tran t_open when v(strobe)=$&half rise=1
  meas tran t_latch when v(strobe)=$&half fall=1
  meas tran t_close when v(pchb)=$&half fall=1
  let t_sample = t_latch + 2n
  meas tran dout_level find v(dout) at=$&t_sample
  meas tran rbl_level find v(rbl) at=$&t_latch

  * lift of RBL above VDD through the precharge device's overlap, up to the wordline
  let t_lift = t_release - 1n
  meas tran rbl_peak max v(rbl) from=$&t_lift to=$&t_rwl
  let lift = (rbl_peak - vsup) * 1e3

  * the rails after each fall, where the trapezoidal rule rings
  let t_end = t_latch + 5n
  meas tran strobe_floor min v(strobe) from=$&t_latch to=$&t_end
  let t_end = t_close + 5n
  meas tran pchb_floor min v(pchb) from=$&t_close to=$&t_end
  let dip = -1e3 * strobe_floor
  if dip > undershoot
    let undershoot = dip
  end
  let dip = -1e3 * pchb_floor
  if dip > undershoot
    let undershoot = dip
  end

  let got = 0
  if dout_level > half
    let got = 1
  end
  if got = expect
    meas tran t_dout when v(dout)=$&half cross=1 from=$&t_open
    if t_dout - t_rwl > access
      let access = t_dout - t_rwl
    end
    if expect = 1
      let one_level = rbl_level
      let lift_one = lift
    else
      meas tran t_zero when v(xcol.xperiphery.rbx)=$&half rise=1 from=$&t_select
      let zero_time = t_zero - t_select
      let lift_zero = lift
    end
  else
    let errors = errors + 1
    echo "wrong read of pattern $&pattern: dout $&dout_level, expected $&expect"
  end

  * every stored value after the read, rows 0 and 63 at the complement of the pattern
  let end_index = length(time) - 1
  let row = 0
  while row < 64
    set expected = expect{$&row}
    let stored_expect = $expected
    if row = 0 | row = 63
      let stored_expect = 1 - stored_expect
    end
    let stored = v(state{$&row})[$&end_index]
    if (stored > half) <> stored_expect
      let errors = errors + 1
      echo "row $&row of pattern $&pattern holds $&stored, expected $&stored_expect"
    end
    let row = row + 1
  end

  if read = 0
    wrdata read_zero.data v(rbl) v(xcol.xperiphery.rbx) v(dout) v(strobe) v(rwl63) v(pchb)
  else
    wrdata read_one.data v(rbl) v(xcol.xperiphery.rbx) v(dout) v(strobe) v(rwl63) v(pchb)
  end
  let read = read + 1
end

echo "bit_errors = $&errors"
if errors = 0
  let access_ns = access * 1e9
  let zero_ns = zero_time * 1e9
  echo "one_level_v = $&one_level"
  echo "rbl_lift_zero_mv = $&lift_zero"
  echo "rbl_lift_one_mv = $&lift_one"
  echo "zero_ns = $&zero_ns"
  echo "access_ns = $&access_ns"
  echo "rail_undershoot_mv = $&undershoot"
  echo "max_step_ps = $&max_step_ps"
end
.endc
.end
