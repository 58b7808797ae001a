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
.ends

* WWL load of the 31 other cells of the written row
.subckt wwl_row_load WWL VDD VSS
* the 31 cells hold the same state on the same nodes, so one cell of multiplicity 31 carries
* exactly their current with nominal devices, and with mismatch the 31 share one draw
x0 WWL VDD VSS write_port m=31

* wire of 31 drawn cells, 1.66 fF a cell in the extracted tile (signoff run signoff/tile8.toml)
cwire WWL VSS 51.5f

* set state, so that the operating point can't stop between the two states
* (here and not in write_port, because ngspice hands the multiplicity on to an .ic line)
.ic v(x0.Q)={vdd} v(x0.QB)=0
.ends
