cell_spread: read current, leakage and trip point of one mismatch sample of the leaves

* supplies
vcolumn vpwr 0 {vdd}
vselect rwl 0 {vdd}

* a cell storing 0 on a swept RBL, selected for the read current and unselected for the leakage
* the write bitlines sit at VDD with the write wordline low, as in the model's characterisation
vrbl rbl 0 {vdd}
vcell rbl rbl_cell 0
xcell rbl_cell vpwr vpwr rwl 0 vpwr 0 bitcell9t
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* read buffer loaded by the latch, strobe closed
vbuffer rbl_buffer 0 0
xbuffer rbl_buffer rbx_buffer vpwr 0 read_buffer
xlatch rbx_buffer 0 dout_buffer vpwr 0 latch

.csparam sweep_step = {vdd / 400}
.csparam sweep_stop = {vdd * 1.001}

.control
* vectors made before the first analysis live in the constant plot and outlast every later plot
let half = 0
let trip = 0
let i_read = 0
let q_read = 0
let errors = 0

* trip point, where RBX falls through half the supply
dc vbuffer 0 $&sweep_stop $&sweep_step
let half = v(vpwr)[0] / 2
meas dc trip_sweep find v(rbl_buffer) when v(rbx_buffer)=$&half fall=1
let trip = trip_sweep

* read current at the trip point
dc vrbl 0 $&sweep_stop $&sweep_step
meas dc i_cell find i(vcell) at=$&trip
meas dc q_cell find v(xcell.q) at=$&trip
let i_read = i_cell
let q_read = q_cell

* leakage onto RBL at VDD with the read wordline low
alter vselect dc = 0
op
let i_leak = i(vcell)
let q_leak = v(xcell.q)

* a cell that flipped gives no figures
if q_read > half | q_leak > half
  let errors = 1
  echo "the cell flipped: q $&q_read V selected, $&q_leak V unselected"
end
echo "flipped_cells = $&errors"
if errors = 0
  let i_read_ua = i_read * 1e6
  let i_leak_pa = i_leak * 1e12
  echo "i_read_ua = $&i_read_ua"
  echo "i_leak_pa = $&i_leak_pa"
  echo "trip_v = $&trip"
end
.endc
.end
