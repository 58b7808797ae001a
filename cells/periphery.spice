* read and write periphery at the foot of the column

.subckt periphery PCHB WE D WA STROBE RBL WBL WBLB DOUT VDD VSS
xprecharge PCHB RBL VDD precharge
xwrite WE D WBL WBLB VSSW VDD VSS write_driver
xassist WA VSSW VDD VSS write_assist
xbuffer RBL RBX VDD VSS read_buffer
xlatch RBX STROBE DOUT VDD VSS latch
.ends
