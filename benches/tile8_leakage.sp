tile8_leakage: standby supply leakage of one tile, all-0 and all-1

.include ../cells/tile8.spice
.include lib/drive.spice

* 0 for all-0, 1 for all-1
.param pattern = 0

vcolumn vpwr 0 {vdd}
vbench vpwr_bench 0 {vdd}

* RBL is held high from the column supply, as the precharge device holds it in standby,
* so the read-port leakage is counted with the cells. vrbl measures it alone.
vrbl vpwr rbl_held 0
rrbl rbl_held rbl 5k

* write bitlines held high from the bench, which leaves their access leakage out
rwbl vpwr_bench wbl 5k
rwblb vpwr_bench wblb 5k

* idle wordlines
xdrive_rwl 0 rwl vpwr_bench 0 drive
xdrive_wwl 0 wwl vpwr_bench 0 drive

xtile rbl wbl wblb rwl rwl rwl rwl rwl rwl rwl rwl wwl wwl wwl wwl wwl wwl wwl wwl vpwr 0 tile8

.ic v(xtile.xcell0.q) = {vdd * pattern} v(xtile.xcell0.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell1.q) = {vdd * pattern} v(xtile.xcell1.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell2.q) = {vdd * pattern} v(xtile.xcell2.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell3.q) = {vdd * pattern} v(xtile.xcell3.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell4.q) = {vdd * pattern} v(xtile.xcell4.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell5.q) = {vdd * pattern} v(xtile.xcell5.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell6.q) = {vdd * pattern} v(xtile.xcell6.qb) = {vdd * (1 - pattern)}
.ic v(xtile.xcell7.q) = {vdd * pattern} v(xtile.xcell7.qb) = {vdd * (1 - pattern)}

.tran 200p 60n
.save i(vcolumn) i(vrbl) v(vpwr) v(rbl)
.save v(xtile.xcell0.q) v(xtile.xcell1.q) v(xtile.xcell2.q) v(xtile.xcell3.q)
.save v(xtile.xcell4.q) v(xtile.xcell5.q) v(xtile.xcell6.q) v(xtile.xcell7.q)

.control
let worst = 0
let unsettled = 0
let rbl_leak = vector(2)
let pattern = 0
while pattern < 2
  alterparam pattern = $&pattern
  reset
  run
  let end_index = length(time) - 1
  let t_end = time[$&end_index]
  let t_start = t_end - 20n
  let t_early = t_end - 40n
  meas tran current avg i(vcolumn) from=$&t_start to=$&t_end
  meas tran current_early avg i(vcolumn) from=$&t_early to=$&t_start
  meas tran rbl_current avg i(vrbl) from=$&t_start to=$&t_end
  let per_bit = -current / 8
  let per_cell = rbl_current / 8
  let rbl_leak[pattern] = per_cell

  * the current must have stopped moving before it counts as leakage
  if abs(current_early - current) > 0.05 * abs(current)
    let unsettled = unsettled + 1
    echo "pattern $&pattern: current still moving, $&current_early A then $&current A"
  end

  * every cell must still hold its pattern
  let vsup = v(vpwr)[0]
  let q_end = vector(8)
  let q_end[0] = v(xtile.xcell0.q)[end_index]
  let q_end[1] = v(xtile.xcell1.q)[end_index]
  let q_end[2] = v(xtile.xcell2.q)[end_index]
  let q_end[3] = v(xtile.xcell3.q)[end_index]
  let q_end[4] = v(xtile.xcell4.q)[end_index]
  let q_end[5] = v(xtile.xcell5.q)[end_index]
  let q_end[6] = v(xtile.xcell6.q)[end_index]
  let q_end[7] = v(xtile.xcell7.q)[end_index]
  let q_off = vecmax(abs(q_end - pattern * vsup))
  if q_off > 0.1 * vsup
    let unsettled = unsettled + 1
    echo "pattern $&pattern: a cell lost its value, q off by $&q_off V"
  end
  echo "pattern $&pattern: $&per_bit A a bit, RBL $&per_cell A a cell"
  if per_bit > worst
    let worst = per_bit
  end
  let pattern = pattern + 1
end
if unsettled = 0
  let leakage_na = worst * 1e9
  let rbl_spread_pct = 100 * abs(rbl_leak[1] - rbl_leak[0]) / vecmax(abs(rbl_leak))
  echo "leakage_na = $&leakage_na"
  echo "rbl_spread_pct = $&rbl_spread_pct"
end
.endc
.end
