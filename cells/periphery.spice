* read and write periphery at the foot of the column

.subckt periphery PCHB WE D STROBE RBL WBL WBLB DOUT VDD VSS
xprecharge PCHB RBL VDD precharge
xwrite WE D WBL WBLB VDD VSS write_driver
xbuffer RBL RBX VDD VSS read_buffer
xlatch RBX STROBE DOUT VDD VSS latch
.ends
