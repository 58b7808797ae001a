* model_access: read port, precharge and read buffer against the RBL voltage

.include ../timing.inc

* supplies
vcolumn vpwr 0 {vdd}
vselect rwl_on 0 {vdd}

* read port: selected and unselected cells storing 0 and 1, on one swept RBL
* the write bitlines sit at VDD with the write wordline low, as after a precharge of the floating bitlines
vrbl rbl 0 0
vsel0 rbl rbl_sel0 0
vsel1 rbl rbl_sel1 0
vleak0 rbl rbl_leak0 0
vleak1 rbl rbl_leak1 0
xsel0 rbl_sel0 vpwr vpwr rwl_on 0 vpwr 0 bitcell9t
xsel1 rbl_sel1 vpwr vpwr rwl_on 0 vpwr 0 bitcell9t
xleak0 rbl_leak0 vpwr vpwr 0 0 vpwr 0 bitcell9t
xleak1 rbl_leak1 vpwr vpwr 0 0 vpwr 0 bitcell9t
.nodeset v(xsel0.q)=0 v(xsel0.qb)={vdd} v(xsel1.q)={vdd} v(xsel1.qb)=0
.nodeset v(xleak0.q)=0 v(xleak0.qb)={vdd} v(xleak1.q)={vdd} v(xleak1.qb)=0

* precharge with PCHB low
vpre rbl rbl_pre 0
xpre 0 rbl_pre vpwr precharge

* read buffer loaded by the latch, strobe closed
vbuffer rbl_buffer 0 0
xbuffer rbl_buffer rbx_buffer vpwr 0 read_buffer
xlatch rbx_buffer 0 dout_buffer vpwr 0 latch

* the RBL grid reaches 50 mV above VDD, to cover the lift at the precharge release
.csparam grid_step = {(vdd + 0.05) / 32}
.csparam grid_stop = {vdd + 0.05 + (vdd + 0.05) / 64}
.csparam sweep_step = {vdd / 400}
.csparam sweep_stop = {vdd * 1.001}

.control
set wr_singlescale
set wr_vecnames
dc vrbl 0 $&grid_stop $&grid_step
let v_rbl = v(rbl)
let i_read = i(vsel0)
let i_select1 = i(vsel1)
let i_leak0 = i(vleak0)
let i_leak1 = i(vleak1)
let i_precharge = -i(vpre)
let q0 = v(xsel0.q)
let q1 = v(xsel1.q)
let q2 = v(xleak0.q)
let q3 = v(xleak1.q)
wrdata read_port.data v_rbl i_read i_select1 i_leak0 i_leak1 i_precharge q0 q1 q2 q3
dc vbuffer 0 $&sweep_stop $&sweep_step
wrdata read_buffer.data v(rbl_buffer) v(rbx_buffer)
.endc
