column standby leakage, three data patterns

.include ../cells/tile8.spice
.include ../cells/periphery.spice
.include ../cells/column.spice
.include ../cells/row_drivers.spice
.include lib/drive.spice
.include lib/column_state.spice
.include timing.inc

.param flip_ends = 0

vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* one strobed read of row 0 sets the latch, then every control input rests low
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

* KLU takes about an eighth less CPU than the default solver here (38.5 s against 43.7 s a run at ff_hot), with the same figure
.option klu

.tran 200p {tsettle + twindow}
.save v(rbl) v(dout) v(strobe) v(vpwr) i(vcolumn)

.control
let vsup = 0
let worst = 0
let unsettled = 0
let pattern = 0
* checkerboard, all-0 and all-1
while pattern < 3
  * pattern 0 is the deck as loaded, so only the later patterns reload it
  if pattern > 0
    alterparam pattern = $&pattern
    reset
  end
  run
  let end_index = length(time) - 1
  let t_end = time[$&end_index]
  let t_start = t_end - 50n
  let t_early = t_end - 100n
  meas tran current avg i(vcolumn) from=$&t_start to=$&t_end
  meas tran current_early avg i(vcolumn) from=$&t_early to=$&t_start
  let per_bit = -current / 64

  * the current must have stopped moving before it counts as leakage
  if abs(current_early - current) > 0.05 * abs(current)
    let unsettled = unsettled + 1
    echo "pattern $&pattern: current still moving, $&current_early A then $&current A"
  end

  * a latch or bitline left off its rail would draw more than a settled column
  let vsup = v(vpwr)[0]
  let dout_end = v(dout)[$&end_index]
  let rbl_end = v(rbl)[$&end_index]
  if dout_end > 0.1 * vsup & dout_end < 0.9 * vsup
    let unsettled = unsettled + 1
    echo "pattern $&pattern: dout at $&dout_end V"
  end
  if rbl_end < vsup - 0.01
    let unsettled = unsettled + 1
    echo "pattern $&pattern: rbl at $&rbl_end V"
  end
  echo "pattern $&pattern: $&per_bit A a bit"
  if per_bit > worst
    let worst = per_bit
  end
  let pattern = pattern + 1
end
if unsettled = 0
  let leakage_na = worst * 1e9
  echo "leakage_na = $&leakage_na"
end
.endc
.end
