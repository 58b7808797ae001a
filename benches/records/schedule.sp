* records: the read schedule of the timing table at the supply of the calling deck

.include ../timing.inc

vsupply supply 0 {vdd}
rsupply supply 0 1k

.csparam tstb = {tstb}
.csparam tstrobe = {tstrobe}
.csparam trelease = {trelease}
.csparam tprecharge = {tprecharge}
.csparam twrite = {twrite}
.csparam tgap = {tgap}

.control
op
echo "tstb = $&tstb"
echo "tstrobe = $&tstrobe"
echo "trelease = $&trelease"
echo "tprecharge = $&tprecharge"
echo "twrite = $&twrite"
echo "tgap = $&tgap"
.endc
