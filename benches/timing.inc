* read and write timing of the column, a function of the supply alone
* values between table points are interpolated linearly in vdd

* strobe delay from the row select, at 0.7 V, 0.8 V and 1.0 V
.param tstb_0v7 = 60n
.param tstb_0v8 = 25n
.param tstb_1v0 = 10n
.param tstb = {vdd < 0.8 ? tstb_0v7 + (vdd - 0.7) / 0.1 * (tstb_0v8 - tstb_0v7) : tstb_0v8 + (vdd - 0.8) / 0.2 * (tstb_1v0 - tstb_0v8)}

* strobe pulse, precharge release ahead of the row select, precharge phase
.param tstrobe = 5n
.param trelease = 2n
.param tprecharge = 20n

* write wordline pulse and the gap from its fall to the next row select
.param twrite = 20n
.param tgap = 10n
