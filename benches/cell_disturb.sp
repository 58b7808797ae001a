cell_disturb: hold margin of an unselected cell on the kicked write bitline

* deepest kick of the low write bitline below VSS at 0.6 V, from cell_write_mc
.param kick = 0.2

vsupply vpwr 0 {vdd}

* wordlines low, RBL at VDD, one write bitline kicked and the other driven high
vwbl wbl 0 {-kick}
vwblb wblb 0 {vdd}
xcell vpwr wbl wblb 0 0 vpwr 0 bitcell9t

* storage node forcing, as in snm_hold
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq xcell.q 1
rforceqb forceqb xcell.qb 1e12

* snm_v, the least lobe over the two cases, is printed by scripts/snm.tcl afterwards
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vpwr)
let increment = supply / 160
let below = -v(wbl)
set top = $&supply
set step = $&increment
set low = $&below

* WBL kicked, which pulls on the Q=1 lobe
dc vforceq 0 $top $step
wrdata wbl_right.data v(xcell.q) v(xcell.qb)
alter rforceq = 1e12
alter rforceqb = 1
dc vforceqb 0 $top $step
wrdata wbl_left.data v(xcell.q) v(xcell.qb)

* WBLB kicked, which pulls on the Q=0 lobe
alter vwbl dc = $top
alter vwblb dc = -$low
alter rforceq = 1
alter rforceqb = 1e12
dc vforceq 0 $top $step
wrdata wblb_right.data v(xcell.q) v(xcell.qb)
alter rforceq = 1e12
alter rforceqb = 1
dc vforceqb 0 $top $step
wrdata wblb_left.data v(xcell.q) v(xcell.qb)
.endc

.end
