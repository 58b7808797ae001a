* xcell0 is row 0, next to the periphery
* rows are drawn mirrored in pairs (1 over 0, 3 over 2 and so on), which has no electrical effect in SPICE

.subckt tile8 RBL WBL WBLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 VDD VSS
xcell0 RBL WBL WBLB RWL0 WWL0 VDD VSS bitcell9t
xcell1 RBL WBL WBLB RWL1 WWL1 VDD VSS bitcell9t
xcell2 RBL WBL WBLB RWL2 WWL2 VDD VSS bitcell9t
xcell3 RBL WBL WBLB RWL3 WWL3 VDD VSS bitcell9t
xcell4 RBL WBL WBLB RWL4 WWL4 VDD VSS bitcell9t
xcell5 RBL WBL WBLB RWL5 WWL5 VDD VSS bitcell9t
xcell6 RBL WBL WBLB RWL6 WWL6 VDD VSS bitcell9t
xcell7 RBL WBL WBLB RWL7 WWL7 VDD VSS bitcell9t
.ends
