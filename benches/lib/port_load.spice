* loads of cell_margin_mc, reduced from bitcell9t

* A cell that is not written reaches RBL and RWL only through its read port, while its core just holds
* Q and QB. These subcircuits keep the read port with Q and QB as ports, and tests/test_loads.tcl checks
* it against build/spice/bitcell9t.spice. The access devices of the unselected cells load only the
* write bitlines, where the bench places them as one device of multiplicity 63 on each side.

.subckt read_port RBL RWL Q QB VSS
* read port, sized as in bitcell9t
XMN1 RBL RWL X VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 X QB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 X Q RWL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* RWL load of the 31 other cells of the selected row, in place of row_load
.subckt row_port_load RWL VDD VSS
* the 31 read ports hold the same state on the same nodes, so one port of multiplicity 31 carries
* exactly their current with nominal devices, and with mismatch the 31 share one draw
x0 VDD RWL VDD VSS VSS read_port m=31

* wire of 31 drawn cells, 1.60 fF a cell in the extracted tile (signoff run signoff/tile8.toml)
cwire_rwl RWL VSS 49.6f
.ends
