cell_margin_mc: '1' margin and '0' slack of one 9T cell against 63 leaking cells

.include timing.inc
.include lib/drive.spice
.include lib/port_load.spice
.include lib/wwl_row_load.spice

* supplies
vcolumn vpwr 0 {vdd}
vwordline vpwr_wl 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule: read the stored '1', write the cell to 0, read the '0'
* the write follows the column's, with D and WE at t_data, the row select 1 ns later for twrite,
* and WE held twehold past the row select
.param tedge = 200p
.param t_release1 = {tprecharge}
.param t_select1 = {t_release1 + trelease}
.param t_strobe1 = {t_select1 + tstb}
.param t_latch1 = {t_strobe1 + tstrobe}
.param t_data = {t_latch1 + 3n}
.param t_write = {t_data + 1n}
.param t_write_end = {t_write + twrite}
.param twe = {1n + twrite + twehold}
.param t_release2 = {max(t_latch1 + 2n + tprecharge, t_write_end + tgap - trelease)}
.param t_select2 = {t_release2 + trelease}
.param t_strobe2 = {t_select2 + tstb}
.param t_latch2 = {t_strobe2 + tstrobe}

* the held '0' is checked only once RBX is low again, and below 0.8 V RBL comes back only after the read
* wordline has fallen, 13.9 ns after the latch instant at sf_cold, 0.6 V (signoff sim signoff/rocky.toml
* cell_margin_mc --corner sf_cold --at vdd=0.6 --samples 0), so the run ends two precharge phases after the read
* to leave the slowest samples time to settle
.param tend = {vdd < 0.8 ? 2n + 2 * tprecharge : 10n}
.param tstop = {t_latch2 + tend}
.csparam t_check1 = {t_data}
.csparam t_written = {t_release2}
.csparam t_check2 = {tstop - 0.2n}
.csparam vsupply = {vdd}

vpchb pchb_in 0 pwl(0 0
+ {t_release1} 0 {t_release1 + tedge} {vdd} {t_latch1 + 2n} {vdd} {t_latch1 + 2n + tedge} 0
+ {t_release2} 0 {t_release2 + tedge} {vdd} {t_latch2 + 2n} {vdd} {t_latch2 + 2n + tedge} 0)
vrin rin_in 0 pwl(0 0
+ {t_select1} 0 {t_select1 + tedge} {vdd} {t_latch1 + 1n} {vdd} {t_latch1 + 1n + tedge} 0
+ {t_select2} 0 {t_select2 + tedge} {vdd} {t_latch2 + 1n} {vdd} {t_latch2 + 1n + tedge} 0)
vstrobe strobe_in 0 pwl(0 0
+ {t_strobe1} 0 {t_strobe1 + tedge} {vdd} {t_latch1} {vdd} {t_latch1 + tedge} 0
+ {t_strobe2} 0 {t_strobe2 + tedge} {vdd} {t_latch2} {vdd} {t_latch2 + tedge} 0)
vwe we_in 0 pwl(0 0 {t_data} 0 {t_data + tedge} {vdd} {t_data + twe} {vdd} {t_data + twe + tedge} 0)
vwa wa_in 0 pwl(0 0
+ {t_data + tassist} 0 {t_data + tassist + tedge} {vdd * assist} {t_data + twe} {vdd * assist} {t_data + twe + tedge} 0)
vwin win_in 0 pwl(0 0 {t_write} 0 {t_write + tedge} {vdd} {t_write_end} {vdd} {t_write_end + tedge} 0)

* bench buffers; D stays low, so the write stores 0
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_rin rin_in rin vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_d 0 d vpwr_bench 0 drive
xdrive_we we_in we vpwr_bench 0 drive
xdrive_wa wa_in wa vpwr_bench 0 drive
xdrive_win win_in win vpwr_bench 0 drive

* write path of the column
* below 0.8 V the cell can't be written at fs_cold without the assist, and the recovery of the node
* written high, which sets the next '0' read, follows the WWL edge and WE held past it, so the cell is
* written through the column's own drivers and not from bench buffers
xwwl win wwl vpwr_wl 0 wwl_driver
xrow_write wwl vpwr 0 wwl_row_load
xwrite we d wbl wblb vssw vpwr 0 write_driver
xassist wa vssw vpwr 0 write_assist

* read wordline, with the other 31 cells of the row
xwl rin rwl vpwr_wl 0 wl_driver
xrow rwl vpwr 0 row_port_load

* selected cell and the 63 unselected cells
* the unselected cells keep only their read port, and the control section
* switches their Q and QB between the two backgrounds through vbackground and vbackground_bar
xcell rbl wbl wblb rwl wwl vpwr 0 bitcell9t
vbackground q_load 0 0
vbackground_bar qb_load 0 {vdd}
xload1 rbl 0 q_load qb_load 0 read_port
xload2 rbl 0 q_load qb_load 0 read_port
xload3 rbl 0 q_load qb_load 0 read_port
xload4 rbl 0 q_load qb_load 0 read_port
xload5 rbl 0 q_load qb_load 0 read_port
xload6 rbl 0 q_load qb_load 0 read_port
xload7 rbl 0 q_load qb_load 0 read_port
xload8 rbl 0 q_load qb_load 0 read_port
xload9 rbl 0 q_load qb_load 0 read_port
xload10 rbl 0 q_load qb_load 0 read_port
xload11 rbl 0 q_load qb_load 0 read_port
xload12 rbl 0 q_load qb_load 0 read_port
xload13 rbl 0 q_load qb_load 0 read_port
xload14 rbl 0 q_load qb_load 0 read_port
xload15 rbl 0 q_load qb_load 0 read_port
xload16 rbl 0 q_load qb_load 0 read_port
xload17 rbl 0 q_load qb_load 0 read_port
xload18 rbl 0 q_load qb_load 0 read_port
xload19 rbl 0 q_load qb_load 0 read_port
xload20 rbl 0 q_load qb_load 0 read_port
xload21 rbl 0 q_load qb_load 0 read_port
xload22 rbl 0 q_load qb_load 0 read_port
xload23 rbl 0 q_load qb_load 0 read_port
xload24 rbl 0 q_load qb_load 0 read_port
xload25 rbl 0 q_load qb_load 0 read_port
xload26 rbl 0 q_load qb_load 0 read_port
xload27 rbl 0 q_load qb_load 0 read_port
xload28 rbl 0 q_load qb_load 0 read_port
xload29 rbl 0 q_load qb_load 0 read_port
xload30 rbl 0 q_load qb_load 0 read_port
xload31 rbl 0 q_load qb_load 0 read_port
xload32 rbl 0 q_load qb_load 0 read_port
xload33 rbl 0 q_load qb_load 0 read_port
xload34 rbl 0 q_load qb_load 0 read_port
xload35 rbl 0 q_load qb_load 0 read_port
xload36 rbl 0 q_load qb_load 0 read_port
xload37 rbl 0 q_load qb_load 0 read_port
xload38 rbl 0 q_load qb_load 0 read_port
xload39 rbl 0 q_load qb_load 0 read_port
xload40 rbl 0 q_load qb_load 0 read_port
xload41 rbl 0 q_load qb_load 0 read_port
xload42 rbl 0 q_load qb_load 0 read_port
xload43 rbl 0 q_load qb_load 0 read_port
xload44 rbl 0 q_load qb_load 0 read_port
xload45 rbl 0 q_load qb_load 0 read_port
xload46 rbl 0 q_load qb_load 0 read_port
xload47 rbl 0 q_load qb_load 0 read_port
xload48 rbl 0 q_load qb_load 0 read_port
xload49 rbl 0 q_load qb_load 0 read_port
xload50 rbl 0 q_load qb_load 0 read_port
xload51 rbl 0 q_load qb_load 0 read_port
xload52 rbl 0 q_load qb_load 0 read_port
xload53 rbl 0 q_load qb_load 0 read_port
xload54 rbl 0 q_load qb_load 0 read_port
xload55 rbl 0 q_load qb_load 0 read_port
xload56 rbl 0 q_load qb_load 0 read_port
xload57 rbl 0 q_load qb_load 0 read_port
xload58 rbl 0 q_load qb_load 0 read_port
xload59 rbl 0 q_load qb_load 0 read_port
xload60 rbl 0 q_load qb_load 0 read_port
xload61 rbl 0 q_load qb_load 0 read_port
xload62 rbl 0 q_load qb_load 0 read_port
xload63 rbl 0 q_load qb_load 0 read_port

* read bitline wire of the drawn column, 33.7 fF in its extraction (signoff run signoff/column.toml)
crbl_wire rbl 0 33.7f

* write bitline wires of the drawn column (signoff run signoff/column.toml)
cwire_wbl wbl 0 37.1f
cwire_wblb wblb 0 57.9f

* access devices of the 63 unselected cells, storage side at VDD, with half of each junction as in cell_write_mc
* one device of multiplicity 63 carries their current exactly with nominal devices, and with mismatch the 63
* share one draw, which costs little because leaving them out moved the '0' figures by under 0.2 ns
* (signoff sim signoff/rocky.toml cell_margin_mc --at vdd=0.6 --samples 0, ss_cold and sf_cold)
xaccess_wbl wbl 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=63
xaccess_wblb wblb 0 vpwr 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.17955 pd=1.545 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 mult=1 m=63

* periphery
xprecharge pchb rbl vpwr precharge
xbuffer rbl rbx vpwr 0 read_buffer
xlatch rbx strobe dout vpwr 0 latch

* data output load: next stage and 20 fF of global data line
xdout_load dout dout_next vpwr_bench 0 next_stage
cdout dout 0 20f

* trip-point probe, open during the transients
vprobe probe 0 {vdd}
rprobe probe rbl 1e12

* cell states; the latch starts at 0 so that the first read must flip it
.ic v(xcell.q) = {vdd} v(xcell.qb) = 0
.ic v(xlatch.n) = {vdd}

* below 0.8 V the step grows with the strobe delay, so that the longer schedule takes no more steps
.param tstep = {200p * max(1, tstb / 25n)}
.tran {tstep} {tstop}
.save v(rbl) v(rbx) v(dout) v(strobe) v(rin) v(rwl) v(vpwr) v(xcell.q) v(q_load) v(probe)

.control
let errors = 0
let one_min = 1e3
let slack_min = 1e3
let zero_max = 0
let select_max = 0
let latch_max = 0

* alter switches the background without a reset, which would read the PDK again, and .ic still applies at every run
let background = 0
while background < 2
  let q_level = background * vsupply
  let qb_level = (1 - background) * vsupply
  alter vbackground dc = $&q_level
  alter vbackground_bar dc = $&qb_level
  run
  let vsup = v(vpwr)[0]
  let half = vsup / 2
  let q_start = v(xcell.q)[0]
  let dout_start = v(dout)[0]
  let q_load_start = v(q_load)[0]
  echo "background $&background starts with q at $&q_start V, dout at $&dout_start V and the unselected q at $&q_load_start V"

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
      if t_zero - t_select > select_max
        let select_max = t_zero - t_select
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
* each point takes about 24 iterations, so 32 mV steps find the crossing first, and only the 8 mV
* points of the three coarse steps around it are run, which are points of the whole 8 mV sweep
alter rprobe = 1
let sweep_start = 0.25 * vsup
let coarse_step = vsup / 25
dc vprobe $&sweep_start $&vsup $&coarse_step
let half = v(vpwr)[0] / 2
meas dc probe_coarse find v(probe) when v(rbx)=$&half cross=1

* each analysis opens a plot of its own, where the vectors of the one before are out of reach
let sweep_step = v(vpwr)[0] / 100
let coarse_index = floor((probe_coarse / v(vpwr)[0] - 0.25) * 25)
let fine_start = (0.25 + (coarse_index - 1) / 25) * v(vpwr)[0]
let fine_stop = fine_start + 12 * sweep_step
dc vprobe $&fine_start $&fine_stop $&sweep_step
let half = v(vpwr)[0] / 2
meas dc trip find v(rbl) when v(rbx)=$&half cross=1

echo "bit_errors = $&errors"
if errors = 0
  let margin_one_v = one_min - trip
  let zero_slack_ns = slack_min * 1e9
  let zero_cross_ns = zero_max * 1e9
  let zero_time_ns = select_max * 1e9
  let latch_ns = latch_max * 1e9
  echo "margin_one_v = $&margin_one_v"
  echo "zero_slack_ns = $&zero_slack_ns"
  echo "zero_cross_ns = $&zero_cross_ns"
  echo "zero_time_ns = $&zero_time_ns"
  echo "latch_ns = $&latch_ns"
  echo "one_level_v = $&one_min"
  echo "trip_v = $&trip"
else
  echo "$&errors wrong reads or writes, so no margin or slack is printed"
end
.endc
.end
