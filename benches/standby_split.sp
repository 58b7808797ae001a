standby_split: standby current of the column, of a schematic periphery in the same state, and of the row drivers

.include ../cells/tile8.spice
.include ../cells/periphery.spice
.include ../cells/column.spice
.include ../cells/row_drivers.spice
.include lib/drive.spice
.include lib/column_state.spice
.include timing.inc

.param flip_ends = 0

* supplies, the lone periphery on its own
vcolumn vpwr 0 {vdd}
vperiphery vpwr_alone 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* one strobed read of row 0 sets the column's latch, then every control input rests low
.param tedge = 200p
.param t1 = 5n
.param tr0 = {t1 + trelease}
.param tr1 = {tr0 + tstb + tstrobe + 1n}
.param ts0 = {tr0 + tstb}
.param ts1 = {ts0 + tstrobe}
.param tp1 = {tr1 + 1n}
.param tsettle = {tp1 + 150n}
.param twindow = 50n
vpchb pchb_in 0 pwl(0 0 {t1} 0 {t1 + tedge} {vdd} {tp1} {vdd} {tp1 + tedge} 0)
vrin0 rin0_in 0 pwl(0 0 {tr0} 0 {tr0 + tedge} {vdd} {tr1} {vdd} {tr1 + tedge} 0)
vstrobe strobe_in 0 pwl(0 0 {ts0} 0 {ts0 + tedge} {vdd} {ts1} {vdd} {ts1 + tedge} 0)

xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_rin0 rin0_in rin0 vpwr_bench 0 drive
xdrive_we 0 we vpwr_bench 0 drive
xdrive_d 0 d vpwr_bench 0 drive
xdrive_wa 0 wa vpwr_bench 0 drive

xrows rin0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3
+ rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19
+ rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34
+ rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49
+ rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 wwl0 wwl1
+ wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18
+ wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33
+ wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48
+ wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ vpwr_wl 0 row_drivers

xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31
+ rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47
+ rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31
+ wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47
+ wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ pchb we d wa strobe dout rbl vpwr 0 column

xdout_load dout dout_next vpwr_bench 0 next_stage
cdout dout 0 20f

* lone periphery in the standby state from the start, its latch holding what row 0 gives the column
* its inputs are tied low and its write bitlines float, as in the column outside writes
xalone 0 0 0 0 0 rbl_alone wbl_alone wblb_alone dout_alone vpwr_alone 0 periphery
crbl_alone rbl_alone 0 35f
cwbl_alone wbl_alone 0 60f
cwblb_alone wblb_alone 0 60f
xdout_alone_load dout_alone dout_alone_next vpwr_bench 0 drive
cdout_alone dout_alone 0 20f
.ic v(dout_alone) = {vdd * value0}

.tran 200p {tsettle + twindow}
.save v(rbl) v(dout) v(rbl_alone) v(dout_alone) v(vpwr) i(vcolumn) i(vperiphery) i(vwordline)

.control
let vsup = 0
let unsettled = 0
let column_current = vector(3)
let periphery_current = vector(3)
let rows_current = vector(3)

let pattern = 0
* checkerboard, all-0 and all-1
while pattern < 3
  alterparam pattern = $&pattern
  reset
  run
  let end_index = length(time) - 1
  let t_end = time[$&end_index]
  let t_start = t_end - 50n
  let t_early = t_end - 100n
  meas tran column_late avg i(vcolumn) from=$&t_start to=$&t_end
  meas tran column_early avg i(vcolumn) from=$&t_early to=$&t_start
  meas tran periphery_late avg i(vperiphery) from=$&t_start to=$&t_end
  meas tran periphery_early avg i(vperiphery) from=$&t_early to=$&t_start
  meas tran rows_late avg i(vwordline) from=$&t_start to=$&t_end
  meas tran rows_early avg i(vwordline) from=$&t_early to=$&t_start

  * each current must have stopped moving before it counts as leakage
  if abs(column_early - column_late) > 0.05 * abs(column_late)
    let unsettled = unsettled + 1
    echo "pattern $&pattern: column current still moving, $&column_early A then $&column_late A"
  end
  if abs(periphery_early - periphery_late) > 0.05 * abs(periphery_late)
    let unsettled = unsettled + 1
    echo "pattern $&pattern: periphery current still moving, $&periphery_early A then $&periphery_late A"
  end
  if abs(rows_early - rows_late) > 0.05 * abs(rows_late)
    let unsettled = unsettled + 1
    echo "pattern $&pattern: row driver current still moving, $&rows_early A then $&rows_late A"
  end

  * both latches on their rails and both bitlines precharged, or the two would not be in one state
  let vsup = v(vpwr)[0]
  let dout_end = v(dout)[$&end_index]
  let alone_end = v(dout_alone)[$&end_index]
  if abs(dout_end - alone_end) > 0.1 * vsup | (dout_end > 0.1 * vsup & dout_end < 0.9 * vsup)
    let unsettled = unsettled + 1
    echo "pattern $&pattern: dout at $&dout_end V, lone periphery's at $&alone_end V"
  end
  let rbl_end = v(rbl)[$&end_index]
  let alone_end = v(rbl_alone)[$&end_index]
  if rbl_end < vsup - 0.01 | alone_end < vsup - 0.01
    let unsettled = unsettled + 1
    echo "pattern $&pattern: rbl at $&rbl_end V, lone periphery's at $&alone_end V"
  end

  let column_current[$&pattern] = -column_late
  let periphery_current[$&pattern] = -periphery_late
  let rows_current[$&pattern] = -rows_late
  let pattern = pattern + 1
end

echo "unsettled = $&unsettled"
if unsettled = 0
  let column_na = column_current * 1e9
  let periphery_na = periphery_current * 1e9
  let rows_na = rows_current * 1e9
  let pattern = 0
  while pattern < 3
    let column_now = column_na[$&pattern]
    let periphery_now = periphery_na[$&pattern]
    let rows_now = rows_na[$&pattern]
    echo "column_na_$&pattern = $&column_now"
    echo "periphery_na_$&pattern = $&periphery_now"
    echo "rows_na_$&pattern = $&rows_now"
    let pattern = pattern + 1
  end
end
.endc
.end
