* wordline-side load of 31 more cells of one row

* Every load cell holds 1 and its write bitlines hold it there (WBL at VDD, WBLB at VSS), so a
* write pulse rewrites the same value and no DC path opens. A '1' row is the heavier RWL load,
* because N3 ties each X node to RWL.

.subckt row_load RWL WWL VDD VSS
* the 31 cells hold the same state on the same nodes, so one cell of multiplicity 31 carries
* exactly their currents with nominal devices; a mismatch run would give all 31 one draw
x0 VDD VDD VSS RWL WWL VDD VSS bitcell9t m=31

* wire of 31 drawn cells, 1.60 fF (RWL) and 1.66 fF (WWL) a cell in the extracted tile
* (signoff run signoff/tile8.toml), resistance negligible
cwire_rwl RWL VSS 49.6f
cwire_wwl WWL VSS 51.5f

* set state, so that the operating point can't stop between the two stable states
.ic v(x0.q)={vdd} v(x0.qb)=0
.ends
