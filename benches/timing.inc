* read and write timing of the column, a function of the supply alone
* each entry is given at 0.6 V, 0.7 V, 0.8 V and 1.0 V and interpolated linearly in vdd between them
.func supply_table(at_0v6, at_0v7, at_0v8, at_1v0) {vdd < 0.7 ? at_0v6 + (vdd - 0.6) / 0.1 * (at_0v7 - at_0v6) : vdd < 0.8 ? at_0v7 + (vdd - 0.7) / 0.1 * (at_0v8 - at_0v7) : at_0v8 + (vdd - 0.8) / 0.2 * (at_1v0 - at_0v8)}

* strobe delay from the row select
* from 0.8 V up it is set by a four-sigma weak cell reading '0' at ss_cold, taken as twice the nominal discharge time
* at 0.6 V and 0.7 V it was set from the mean plus four sigma of the time from the row select to RBX rising
* on a '0' (212.6 ns and 43.4 ns) in 100 mismatch samples of one cell at ss_cold, which is slower than fs_cold,
* from a scratch deck
* cell_margin_mc now prints that time as zero_time_ns, and its goal zero_time_0v6_ss_cold_p4s_ns gives 195.2 ns
* (clean-clone sign-off run of commit bde6319), 19.8 ns inside the 0.6 V entry
* at 0.7 V it gave 42.1 ns (signoff sim signoff/rocky.toml cell_margin_mc --corner ss_cold --at vdd=0.7
* --samples 100, commit c5731ab)
.param tstb = {supply_table(215n, 44n, 25n, 10n)}

* strobe pulse, which reaches the latch's STROBE pin at least 39.0 ns, 9.9 ns and 5.0 ns wide at 0.6, 0.7 and 0.8 V (fs_cold)
* below 0.8 V the latch takes longer to follow RBX, up to 24.3 ns at sf_cold, 0.6 V
.param tstrobe = {supply_table(40n, 10n, 5n, 5n)}

* precharge release ahead of the row select
.param trelease = 2n

* precharge phase, from a fully discharged RBL at sf_cold
* at 0.6 V and 0.7 V it is the least time that brings RBL within 5 mV of VDD there (37.4 ns and 15.2 ns),
* which leaves 0.7 V shorter than the 0.8 V entry
.param tprecharge = {supply_table(40n, 16n, 20n, 10n)}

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
