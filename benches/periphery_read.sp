periphery_read: a '1' and a '0' read of the periphery alone, RBL driven from the bench

.include ../cells/periphery.spice
.include lib/drive.spice
.include timing.inc

* supplies
vcolumn vpwr 0 {vdd}
vbench vpwr_bench 0 {vdd}

* schedule: precharge, read a '1', precharge, read a '0', precharge
.param tedge = 200p
.param tfall = 5n
.param t_release1 = {tprecharge}
.param t_select1 = {t_release1 + trelease}
.param t_strobe1 = {t_select1 + tstb}
.param t_latch1 = {t_strobe1 + tstrobe}
.param t_close1 = {t_latch1 + 2n}
.param t_release2 = {t_close1 + tprecharge}
.param t_select2 = {t_release2 + trelease}
.param t_strobe2 = {t_select2 + tstb}
.param t_latch2 = {t_strobe2 + tstrobe}
.param t_close2 = {t_latch2 + 2n}
.param tstop = {t_close2 + tprecharge}

vpchb pchb_in 0 pwl(0 0
+ {t_release1} 0 {t_release1 + tedge} {vdd} {t_close1} {vdd} {t_close1 + tedge} 0
+ {t_release2} 0 {t_release2 + tedge} {vdd} {t_close2} {vdd} {t_close2 + tedge} 0)
vstrobe strobe_in 0 pwl(0 0
+ {t_strobe1} 0 {t_strobe1 + tedge} {vdd} {t_latch1} {vdd} {t_latch1 + tedge} 0
+ {t_strobe2} 0 {t_strobe2 + tedge} {vdd} {t_latch2} {vdd} {t_latch2 + tedge} 0)

* bench buffers; WE stays low, so the write driver leaves the write bitlines floating
xdrive_pchb pchb_in pchb vpwr_bench 0 drive
xdrive_strobe strobe_in strobe vpwr_bench 0 drive
xdrive_we 0 we vpwr_bench 0 drive
xdrive_d 0 d vpwr_bench 0 drive
xdrive_wa 0 wa vpwr_bench 0 drive
cwbl wbl 0 60f
cwblb wblb 0 60f

* read bitline: a source through 5 kohm and 70 fF, about the column's bitline
* it holds RBL at VDD for the '1' and falls to 0 within tfall of the row select for the '0'
vrbl rbl_source 0 pwl(0 {vdd} {t_select2} {vdd} {t_select2 + tfall} 0 {t_close2} 0 {t_close2 + tedge} {vdd})
rrbl rbl_source rbl 5k
crbl rbl 0 70f

xper pchb we d wa strobe rbl wbl wblb dout vpwr 0 periphery

* data output load: next stage and 20 fF of global data line
xdout_load dout dout_next vpwr_bench 0 next_stage
cdout dout 0 20f

* trip-point probe, open during the transient
vprobe probe 0 {vdd}
rprobe probe rbl 1e12

* the latch starts at 0, so that each read must flip it
.ic v(dout) = 0

.tran 100p {tstop}
.save v(rbl) v(dout) v(strobe) v(pchb) v(vpwr) v(xper.rbx)

.control
let errors = 0
let latch_max = 0

run
let vsup = v(vpwr)[0]
let half = vsup / 2

let read = 1
while read < 3
  * read 1 expects a '1', read 2 a '0'
  let expect = 2 - read
  meas tran t_open when v(strobe)=$&half rise=$&read
  meas tran t_latch when v(strobe)=$&half fall=$&read
  let t_sample = t_latch + 2n
  meas tran dout_level find v(dout) at=$&t_sample
  let got = 0
  if dout_level > half
    let got = 1
  end
  if got = expect
    * DOUT moves only when the read before it left the other value
    meas tran dout_before find v(dout) at=$&t_open
    if (dout_before > half) <> got
      meas tran t_dout when v(dout)=$&half cross=1 from=$&t_open
      if t_dout - t_open > latch_max
        let latch_max = t_dout - t_open
      end
    end
  else
    let errors = errors + 1
    echo "wrong read $&read: dout $&dout_level, expected $&expect"
  end
  let read = read + 1
end

* trip point of the read buffer, RBL forced through the probe
alter rprobe = 1
let sweep_start = 0.25 * vsup
let sweep_step = vsup / 100
dc vprobe $&sweep_start $&vsup $&sweep_step
let half = v(vpwr)[0] / 2
meas dc trip find v(rbl) when v(xper.rbx)=$&half cross=1

echo "bit_errors = $&errors"
if errors = 0
  let latch_ns = latch_max * 1e9
  echo "latch_ns = $&latch_ns"
  echo "trip_v = $&trip"
end
.endc
.end
