hold static noise margin of the bitcell9t core

vsupply vpwr 0 {vdd}

* wordlines low, bitlines at VDD
xcell vpwr vpwr vpwr 0 0 vpwr 0 bitcell9t

* storage node forcing
* alter switches each resistor between 1 ohm (node forced) and 1 Tohm (node free),
* so that both half-curves come from the one mismatch draw of this run
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq xcell.q 1
rforceqb forceqb xcell.qb 1e12

* snm_v is printed by scripts/snm.tcl, which the bench runs on the two files afterwards
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vpwr)
let increment = supply / 160
set top = $&supply
set step = $&increment

* Q forced
dc vforceq 0 $top $step
wrdata snm_right.data v(xcell.q) v(xcell.qb)

* QB forced
alter rforceq = 1e12
alter rforceqb = 1
dc vforceqb 0 $top $step
wrdata snm_left.data v(xcell.q) v(xcell.qb)
.endc

.end
