* wordline-side load of 31 more cells of one row

* Every load cell holds 1 and its write bitlines hold it there (WBL at VDD, WBLB at VSS), so a
* write pulse rewrites the same value and no DC path opens. A '1' row is the heavier RWL load,
* because N3 ties each X node to RWL.

.subckt row_load RWL WWL VDD VSS
x0 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x1 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x2 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x3 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x4 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x5 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x6 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x7 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x8 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x9 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x10 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x11 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x12 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x13 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x14 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x15 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x16 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x17 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x18 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x19 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x20 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x21 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x22 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x23 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x24 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x25 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x26 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x27 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x28 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x29 VDD VDD VSS RWL WWL VDD VSS bitcell9t
x30 VDD VDD VSS RWL WWL VDD VSS bitcell9t

* wire of 31 drawn cells, 1.60 fF (RWL) and 1.66 fF (WWL) a cell in the extracted tile
* (signoff run signoff/tile8.toml), resistance negligible
cwire_rwl RWL VSS 49.6f
cwire_wwl WWL VSS 51.5f

* set state, so that the operating point can't stop between the two stable states
.ic v(x0.q)={vdd} v(x0.qb)=0
.ic v(x1.q)={vdd} v(x1.qb)=0
.ic v(x2.q)={vdd} v(x2.qb)=0
.ic v(x3.q)={vdd} v(x3.qb)=0
.ic v(x4.q)={vdd} v(x4.qb)=0
.ic v(x5.q)={vdd} v(x5.qb)=0
.ic v(x6.q)={vdd} v(x6.qb)=0
.ic v(x7.q)={vdd} v(x7.qb)=0
.ic v(x8.q)={vdd} v(x8.qb)=0
.ic v(x9.q)={vdd} v(x9.qb)=0
.ic v(x10.q)={vdd} v(x10.qb)=0
.ic v(x11.q)={vdd} v(x11.qb)=0
.ic v(x12.q)={vdd} v(x12.qb)=0
.ic v(x13.q)={vdd} v(x13.qb)=0
.ic v(x14.q)={vdd} v(x14.qb)=0
.ic v(x15.q)={vdd} v(x15.qb)=0
.ic v(x16.q)={vdd} v(x16.qb)=0
.ic v(x17.q)={vdd} v(x17.qb)=0
.ic v(x18.q)={vdd} v(x18.qb)=0
.ic v(x19.q)={vdd} v(x19.qb)=0
.ic v(x20.q)={vdd} v(x20.qb)=0
.ic v(x21.q)={vdd} v(x21.qb)=0
.ic v(x22.q)={vdd} v(x22.qb)=0
.ic v(x23.q)={vdd} v(x23.qb)=0
.ic v(x24.q)={vdd} v(x24.qb)=0
.ic v(x25.q)={vdd} v(x25.qb)=0
.ic v(x26.q)={vdd} v(x26.qb)=0
.ic v(x27.q)={vdd} v(x27.qb)=0
.ic v(x28.q)={vdd} v(x28.qb)=0
.ic v(x29.q)={vdd} v(x29.qb)=0
.ic v(x30.q)={vdd} v(x30.qb)=0
.ends
