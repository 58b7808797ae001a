* read and write timing of the column, a function of the supply alone
* each entry is given at 0.6 V, 0.7 V, 0.8 V and 1.0 V and interpolated linearly in vdd between them
.func supply_table(at_0v6, at_0v7, at_0v8, at_1v0) {vdd < 0.7 ? at_0v6 + (vdd - 0.6) / 0.1 * (at_0v7 - at_0v6) : vdd < 0.8 ? at_0v7 + (vdd - 0.7) / 0.1 * (at_0v8 - at_0v7) : at_0v8 + (vdd - 0.8) / 0.2 * (at_1v0 - at_0v8)}

* strobe delay from the row select
* set by a four-sigma weak cell reading '0' at ss_cold, taken as twice the nominal discharge time
* the read entries at 0.6 V continue the line from 0.8 V to 0.7 V and bind no row yet
.param tstb = {supply_table(95n, 60n, 25n, 10n)}

* strobe pulse and precharge release ahead of the row select
.param tstrobe = 5n
.param trelease = 2n

* precharge phase, from a fully discharged RBL at sf_cold
.param tprecharge = {supply_table(60n, 40n, 20n, 10n)}

* write wordline pulse and the gap from its fall to the next row select
* at sf_cold the node written high reaches only VDD - Vt through the access device and the slow pull-up finishes it,
* so twrite + tgap must cover that recovery or the next '0' read sees N2 only partly on
.param twrite = {supply_table(150n, 80n, 25n, 10n)}
.param tgap = {supply_table(60n, 40n, 30n, 10n)}

* write assist, asserted below 0.8 V from tassist after WE until WE falls
* tassist lets the driver settle the low write bitline at fs_cold before the footer opens, because
* charge left on it when the footer turns off is shared into the kick
.param assist = {vdd < 0.8 ? 1 : 0}
.param tassist = {supply_table(50n, 20n, 5n, 5n)}

* WE and WA fall twehold after the write select, once WWL is down at ss_cold
.param twehold = {supply_table(20n, 8n, 3n, 3n)}
