* write wordline load of cell_write_mc, reduced from bitcell9t

* A cell of the selected row that is not written reaches WWL through its access devices, whose other
* ends are its storage nodes and the write bitlines of its own column. Each load cell holds 1, with WBL
* at VDD and WBLB at VSS, and keeps the two devices that hold that state, MPL on Q and MNR on QB. The
* storage nodes stay real nodes, because WWL couples into them: with the access devices on ideal
* rails the write slack moved by 0.14 ns at ss_cold, 0.6 V. tests/test_loads.tcl checks the devices
* against build/spice/bitcell9t.spice.

.subckt write_port WWL VDD VSS
* access devices, sized as in bitcell9t, on the bitlines of a column that holds 1
XMAL VDD WWL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAR VSS WWL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the pull-up of Q and the pull-down of QB, which hold the 1
XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* set state, so that the operating point can't stop between the two states
.ic v(Q)={vdd} v(QB)=0
.ends

* WWL load of the 31 other cells of the written row
.subckt wwl_row_load WWL VDD VSS
x0 WWL VDD VSS write_port
x1 WWL VDD VSS write_port
x2 WWL VDD VSS write_port
x3 WWL VDD VSS write_port
x4 WWL VDD VSS write_port
x5 WWL VDD VSS write_port
x6 WWL VDD VSS write_port
x7 WWL VDD VSS write_port
x8 WWL VDD VSS write_port
x9 WWL VDD VSS write_port
x10 WWL VDD VSS write_port
x11 WWL VDD VSS write_port
x12 WWL VDD VSS write_port
x13 WWL VDD VSS write_port
x14 WWL VDD VSS write_port
x15 WWL VDD VSS write_port
x16 WWL VDD VSS write_port
x17 WWL VDD VSS write_port
x18 WWL VDD VSS write_port
x19 WWL VDD VSS write_port
x20 WWL VDD VSS write_port
x21 WWL VDD VSS write_port
x22 WWL VDD VSS write_port
x23 WWL VDD VSS write_port
x24 WWL VDD VSS write_port
x25 WWL VDD VSS write_port
x26 WWL VDD VSS write_port
x27 WWL VDD VSS write_port
x28 WWL VDD VSS write_port
x29 WWL VDD VSS write_port
x30 WWL VDD VSS write_port

* wire of 31 drawn cells, 1.66 fF a cell in the extracted tile (signoff run signoff/tile8.toml)
cwire WWL VSS 51.5f
.ends
