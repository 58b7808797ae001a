Design review
=============

The plan of the column was reviewed before design work by reviewers who
had only the specification and the plan. They worked concrete cases
through it by hand and from the PDK's model files, without simulation. A
second reading of the plan added the cases S1 to S3, a reading of the
schematic first cut added V1 to V6, and a reading of the plan of the
drawn column added L1 to L6. A reading of the drawn column and the model
added X5, a reading of the plan of the low-voltage mode added M1, M2 and
M6, a reading of the low-voltage write path added W1 to W6, and a
reading of the documents added D1. Each finding, its severity, the fix
and the test or run that covers it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The skewed sections were read the wrong way round. Section ``sf``
       is fast NMOS with slow PMOS and ``fs`` the reverse, so the write of
       row 63 with a slow access device and a fast pull-up (0 C, 0.8 V)
       was never run.
     - serious
     - Corners ``fs_cold`` (write, read current, highest trip point) and
       ``sf_cold`` (PMOS edges, lowest trip point) are named by the PDK's
       sections. The cell is sized to write at ``fs_cold``.
     - row ``function`` at ``fs_cold`` and ``sf_cold``
   * - R2
     - No corner stood at 1.0 V, so a read at ff, 70 C, 1.0 V with the
       1.0 V strobe delay was never simulated, and ``access_1v0`` could
       print as met from wrong reads.
     - serious
     - ``ff_hot`` is at 1.0 V, the 0.8 V rows carry ``vdd = 0.8``, and
       ``column_rw`` prints times and margins only when every read and
       every stored value is correct.
     - row ``function_fast``
   * - R3
     - Standby and pattern states were assumed. A metastable latch, a
       released RBL or a background cell left unset by a failed
       operating point would go unseen.
     - serious
     - RBL stays precharged in standby, a strobed read sets the latch
       before the leakage window, and ``column_standby`` prints no
       figure when DOUT is off its rail or RBL is more than 10 mV below
       VDD. ``bit_errors`` counts all 64 stored values after every
       pattern.
     - rows ``function`` and ``leakage_ff_hot``
   * - R4
     - With a fixed strobe the access time is the strobe delay plus the
       latch delay, so a model with its read current 2 times off still
       matches on access time.
     - serious
     - The model is characterised at every corner from the leaves, the
       periphery and the extracted column, and is compared with the
       extracted column on the '1' level at the latch instant and the
       '0' time (RWL to RBL at the trip point) as well as on access
       time. The circuit fault that the model must show is aimed at the
       '0' time.
     - project rows ``model_one_level``, ``model_zero_time``,
       ``model_access_corners`` and ``model_reads``, and the fault
       ``n2_regular_threshold`` (a '0' time 36.5 % off at ``tt``)
   * - R5
     - A '0' read of row 63 at ss, 0 C, 0.8 V with a minimum read port
       needs a 25 to 60 ns strobe and breaks the 50 ns access time.
     - serious
     - Wide read port, high trip point, strobe delay from the weakest
       cell's '0' time at ``ss_cold`` and ``fs_cold``.
     - rows ``access_ss_cold``, ``function``, ``margin_mc``; the printed
       ``t_zero_ns`` and ``trip_v``
   * - R6
     - A 1 ns rise of a 32-cell RWL is not possible at ``sf_cold``.
     - serious
     - The wordline rise target is 5 ns, the window includes tRWL, and
       access time is measured from RWL.
     - row ``function`` at ``sf_cold``; printed ``rwl_delay_ns``
   * - R7
     - The standard-cell buffers of the testbench pull up through
       high-threshold PMOS and are too slow at 0.8 V.
     - serious
     - Control inputs go through inverter pairs of PDK devices with
       low-threshold pull-ups on the bench supply, and the strobe pulse
       is 5 ns.
     - row ``function_tt``
   * - R8
     - The CI time budget did not close on a 2-core machine.
     - serious
     - Idle row selects are tied low, only the two active rows carry a
       row load, standby keeps RBL precharged, and circuit faults aim at
       ``function_tt``. CPU times are recorded in the README.
     - the recorded CI run
   * - R9
     - The '1' droops from precharge release to the latch instant, not
       over the strobe delay alone.
     - minor
     - The window counts tP + tSTB + 5 ns. ``column_rw`` measures the
       '1' level at the latch instant itself.
     - row ``margin_one``
   * - R10
     - With both end rows at the complement, no read saw an exact
       background.
     - minor
     - Both end rows are written to the pattern first, and the idle end
       row holds its pattern value during every read.
     - row ``function``
   * - R11
     - The strobe is timed from the row select, not from RWL.
     - minor
     - Kept, because the timing block launches the row select and the
       strobe together and a tracking delay is ruled out. The driver's
       delay spread is printed.
     - printed ``rwl_delay_ns``
   * - R12
     - Design quantities had no bench.
     - minor
     - ``column_rw`` prints ``trip_v``, ``t_zero_ns`` and
       ``rwl_delay_ns`` at every corner.
     - ``column_rw``
   * - R13
     - The trip point moves with the skew.
     - minor
     - Each corner's margin uses its own trip point, measured on the
       same read buffer in the same run.
     - rows ``margin_one`` and ``margin_mc``
   * - R14
     - Mismatch raises the mean leakage of 63 cells.
     - minor
     - The margin of result 4 is taken from the mismatch run's own
       mean.
     - rows ``margin_mc``
   * - R15
     - Hold SNM is the tightest of the closing budgets.
     - minor
     - Pull-downs stay above minimum area.
     - rows ``snm_hold``
   * - S1
     - No bench read a '0' with mismatch. With the plan's figures (90 fF,
       2.5 uA, a 5 ns wordline and a 20 ns strobe) a four-sigma cell at
       half the current crosses after the latch has closed at ss, 0 C.
     - serious
     - ``cell_margin_mc`` also reads a '0' through the read buffer and the
       latch and prints the time left from the buffer switching to the
       latch instant. Project rows bind its mean less four sigma at
       ``ss_cold`` and ``fs_cold``. The wide read port carries 7.2 uA at
       ``ss_cold`` (scratch testbench), and ``signoff run
       signoff/rocky.toml`` leaves 17.1 ns there at four sigma.
     - project rows ``zero_slack_ss_cold_*`` and ``zero_slack_fs_cold_*``
       with their goals
   * - S2
     - The 1.0 V strobe delay was never tested at a slow corner, so a
       delay fitted to ff and tt could close the latch before a '0' at
       ss, 0 C, 1.0 V had crossed.
     - serious
     - Project rows hold ``column_rw.bit_errors`` at 1.0 V and at 0.9 V
       on every corner. The 1.0 V delay is chosen from ``ss_cold``, the
       slowest corner at 1.0 V, and times between table points are
       interpolated linearly in VDD.
     - project rows ``function_1v0`` and ``function_0v9``
   * - S3
     - No write pulse or write-to-read gap was set, so a long bench could
       hide the slow completion of a node written high at ``sf_cold``.
     - serious
     - The write pulse, the write-to-read gap and the precharge time are
       given for each supply in the timing table, and ``column_rw`` runs
       every corner at exactly those values, with two reads back to back
       so that a read follows the precharge time alone.
     - rows ``function``, ``function_1v0`` and ``function_0v9``
   * - V1
     - Read energy away from ``tt`` was off its limit: 0.53 pJ at ff,
       70 C, 0.8 V and 1.28 pJ at fs, 70 C, 0.8 V, most of it leakage of
       the 128 wordline drivers' low-threshold pull-ups on VDDWL.
     - serious
     - The read wordline driver has a long pull-up with an NMOS lift from
       the row select, and the write wordline has a driver of its own
       with a longer pull-up. Project rows hold the energy at both
       conditions.
     - project rows ``energy_ff_hot_0v8`` and ``energy_fs_hot``
   * - V2
     - The least '1' margin (128 mV, trip point 0.677 V) was at fs,
       70 C, 0.8 V, which no row ran.
     - serious
     - A project row holds the '1' margin there. The periphery repair
       lowered the trip point at that condition to 0.644 V.
     - project row ``margin_one_fs_hot``
   * - V3
     - The periphery drew about 616 nA in standby at ff, 70 C, 1.0 V
       against a 0.3 uA budget.
     - serious
     - The low-threshold pull-ups of the read buffer and the latch are
       0.45 to 0.5 um long and wider, which leaves about 120 nA. The
       latch still opens within 3.4 ns at ``ss_cold``.
     - rows ``leakage_ff_hot`` (rocky and column), ``margin_mc``,
       ``zero_slack`` and the periphery's ``latch_open``
   * - V4
     - The CPU table of the README named a faster simulator build that
       CI does not run.
     - minor
     - Every CPU time is measured with the ngspice that CI runs.
     - the README's CPU table
   * - V5
     - Trapezoidal ringing at 500 ps output steps after the PCHB and
       STROBE falls.
     - minor
     - Numerical, under 0.5 mV on every figure. The datasheet's
       waveforms come from ``read_waveform``, which integrates with gear
       and a largest step of 20 ps. The rail dips by 0.75 mV after the
       falls there, the same as with gear at 50 ps, so what is left is
       coupling and not ringing.
     - the datasheet's waveform plot (``make plots``)
   * - V6
     - RBL rises 14 to 18 mV above VDD at precharge release through the
       precharge device's overlap, and every '1' margin includes it.
     - minor
     - Physical and kept. The model carries it as ``v_lift``, taken
       from the extracted column at each corner (17 mV at ``tt`` and
       31 mV at ``ff_hot``, 1.0 V), and the datasheet states it.
     - project row ``model_one_level``
   * - L1
     - A longer or weaker wordline pull-up alone cannot give both the
       5 ns RWL rise at ``sf_cold`` and 0.5 pJ at fs, 70 C.
     - serious
     - The structure changed as proposed: a write driver of its own
       (pfet_01v8_lvt 12/1.5), and a read driver whose 16/1.0 pull-up
       leaks 24 nA at fs, 70 C, with an nfet_01v8_lvt lift from the row
       select carrying the start of the rise. Three recorded attempts
       are in the design notes.
     - project rows ``energy_ff_hot_0v8`` and ``energy_fs_hot``; row
       ``function`` at ``sf_cold`` and ``fs_cold`` for the writes
   * - L2
     - Once the column is drawn, the circuit fault in the bitcell's
       schematic no longer reaches ``column_rw``, which simulates the
       extracted column.
     - serious
     - The fault is aimed at the project row ``cell_read_tt``, whose
       testbench keeps the selected cell on its schematic.
     - fault ``n3_source_vss``
   * - L3
     - A row of kind analog fails when its testbench holds a listed
       block that has no layout, such as the wordline drivers.
     - serious
     - The tile, the periphery and the column each have a
       configuration of kind analog with a testbench of their own,
       holding only drawn blocks and PDK devices placed in the deck.
     - signoff/tile8.toml, signoff/periphery.toml, signoff/column.toml
   * - L4
     - The latch and the wordline driver are slowest at ``ss_cold``,
       not ``sf_cold``.
     - minor
     - The periphery repair was checked at ``ss_cold`` and ``fs_cold``
       with mismatch, and the periphery's configuration includes both.
     - row ``latch_open`` of signoff/periphery.toml
   * - L5
     - A layout fault cannot be caught through ``column_rw``, because
       its testbench sets and reads inner nodes.
     - minor
     - The layout fault draws N3's source contact to the VSS rail and
       is aimed at LVS.
     - fault ``n3_source_drawn_to_vss`` of signoff/tile8.toml
   * - L6
     - The sign-off tables call every ``column_rw`` figure schematic,
       because the wordline drivers and row loads stay schematic.
     - minor
     - The README and the datasheet name each figure's source from the
       configuration, and name the model where a figure comes from it.
     - the README's results table and the datasheet
   * - X1
     - The hold SNM is bound at ``ss_cold``, while fs is its worst
       corner: 256 mV at ``fs_cold`` and 232 mV at fs, 70 C against
       329 mV at ``ss_cold`` (0.8 V, nominal devices).
     - minor
     - The datasheet gives the hold SNM at every corner at 0.8 V and
       0.6 V and names fs as the worst. The rows of the low-voltage mode
       bind it with mismatch at ``fs_cold`` and fs, 70 C.
     - rows ``snm_hold_0v6_fs_cold_mean`` and
       ``snm_hold_0v6_fs_hot_mean`` with their goals; datasheet, Hold
       static noise margin
   * - X3
     - The records computed their statistics by hand, where tcllib
       provides them.
     - minor
     - scripts/records_lib.tcl takes mean, sigma and median from
       math::statistics and the normal distribution from math::special,
       and .ci/run installs tcllib. math::statistics's normal quantile
       is 1e-3 off at 0.975 and its incomplete beta function fails at
       10,000 trials, so the quantile inverts math::special's erfc and
       the binomial interval keeps its own summed distribution.
     - tests/test_records.tcl
   * - X2
     - Two thirds of the read energy is the read wordline driver, and no
       document said so.
     - minor
     - The datasheet splits the read energy into the column's part
       (VDD) and the wordline drivers' part (VDDWL) at ``tt`` and at
       ff and fs, 70 C, at 0.8 V and 0.6 V: 0.097 pJ against 0.147 pJ
       at ``tt``, 0.8 V, and 0.143 pJ against 0.247 pJ at ff, 70 C,
       0.6 V (clean-clone sign-off run of commit bde6319).
     - figures ``energy_column_pj`` and ``energy_wordline_pj`` of
       ``column_rw``
   * - X4
     - The latch opened late in the strobe pulse (3.39 ns of 5 ns at
       ``ss_cold``, 0.8 V), and at 0.6 V it never opened.
     - serious
     - The latch's conducting NMOS are lvt of 0.35 um, the read
       buffer's pull-down is lvt 2.0/0.5, DOUT drives a small next
       stage, and the strobe pulse is a table entry, 40 ns at 0.6 V and
       10 ns at 0.7 V. The extracted periphery's latch opens in 2.70 ns
       at ``ss_cold``, 0.8 V and 24.3 ns at ``sf_cold``, 0.6 V.
     - rows ``latch_open``, ``latch_open_0v6``, ``read_0v6``,
       ``function_0v6``, ``function_0v6_fs_hot`` and ``function_0v7``
   * - X5
     - The wordline drivers are too slow at 0.6 V and 0 C. The write
       wordline with its 32-cell row reached half of VDD 69 ns after its
       input at ``fs_cold`` and more than 120 ns at ``ss_cold``, through
       a pfet_01v8_lvt 12/1.5 pull-up made long for leakage.
     - serious
     - Each driver now has a native header (nfet_03v3_nvt, gate on the
       row select) above a short lvt pull-up, so the idle pull-up is cut
       off and the selected one is short. The rise at 0.6 V (scratch
       testbench of one driver with its row) is 14.2 ns
       (RWL) and 13.9 ns (WWL) at ``ss_cold`` and 8.1 ns and 7.6 ns at
       ``sf_cold``, and the read energy at fs, 70 C, 0.8 V fell from
       0.440 pJ to 0.331 pJ.
     - rows ``write_0v6``, ``write_0v6_hot``, ``energy_fs_hot``,
       ``energy_ff_hot_0v8`` and ``function``
   * - M1
     - An unchanged write driver cancels a negative write bitline,
       because its pull-down is still on when the kick comes and
       conducts in reverse.
     - serious
     - The pull-down stacks of the write driver end on VSSW, which the
       footer of write_assist (nfet_01v8_lvt 14/0.5) connects to VSS.
       WA turns the footer off before the plate falls, VSSW carries no
       substrate tap and crosses the VSS rail through a gap in its taps,
       and the kick of 113 to 178 mV at 0.6 V lasts until the cell
       has flipped at every corner.
     - rows ``assist_kick_floor_0v6``, ``write_0v6_fs_cold_mean`` and
       ``write_0v6_ss_cold_mean`` with their goals, fault
       ``footer_gate_on_wa``
   * - M2
     - A disturb check at ``fs_cold`` cannot see the disturb of an
       unselected cell on the kicked bitline, which is worst at sf and
       fs, 70 C, and counting flips sees a four-sigma flip with about
       18 % probability.
     - serious
     - ``cell_disturb`` takes the hold margin of an unselected cell with
       one write bitline held 200 mV below VSS (above the deepest kick
       at 0.6 V, which ``assist_kick_ceiling_0v6`` bounds) and the other at VDD,
       for both bitlines, as a static margin that holds for any pulse
       length, with 100 mismatch samples.
     - rows ``disturb_0v6_sf_hot_mean`` and ``disturb_0v6_fs_hot_mean``
       with their goals
   * - M3
     - The 0.6 V energy row at ``tt`` could not fail, and the hot corners
       exceed 0.5 pJ because the 128 wordline drivers leak over the long
       read cycle.
     - serious
     - Energy rows at ``tt`` and ``ff_hot``, 0.6 V, and at fs, 70 C,
       0.6 V. The drivers' headers are now longer, and the read driver's
       input pull-up too, which cut their leakage at 70 C by more than
       half (design notes, Read energy at 0.6 V).
     - rows ``energy_0v6`` and ``energy_0v6_fs_hot``
   * - M4
     - CI time would not close with the rows at 0.6 V, which run a
       schedule three to ten times longer at the same time steps.
     - serious
     - Below 0.8 V the output steps of ``column_rw`` and
       ``cell_margin_mc`` grow with the strobe delay, no '1'-margin
       mismatch row is added at 0.6 V,
       0.7 V runs in CI at ``ss_cold`` and ``fs_cold`` only, and each
       new deck is timed before its rows land (README).
     - the clean-clone runs in the README
   * - M6
     - The bench buffers eat the strobe and the row selects at 0.6 V.
     - minor
     - The bench buffer is now sized at 0.6 V, ``ss_cold``, with lvt
       devices at 0.35 um, and a 5 ns pulse into 60 fF leaves it 5.1 ns
       wide there.
     - every testbench at 0.6 V
   * - W1
     - Verification no longer fit its budget: a clean-clone run of
       ``.ci/run`` took 29 min 50 s and 214.8 CPU minutes on 8 cores
       here, and a machine with 2 cores could not finish it within
       CI's limit.
     - serious
     - The unselected cells of ``cell_margin_mc`` are their read ports
       with the storage nodes on switched sources, the row loads are one
       cell of multiplicity 31, the write wordline load of
       ``cell_write_mc`` is reduced to the devices that WWL sees, the
       extracted column's testbenches use KLU and run their first
       pattern without a reload. Every row, corner, sample count and
       limit still runs. A clean-clone run took 10 min 24 s and
       70.5 CPU minutes on 8 cores, and 40 min 54 s and 79.3 CPU minutes on 2 cores.
     - the clean-clone runs in the README; each changed testbench's
       figures before and after in the design notes, Verification
       budget
   * - W2
     - The node written high may not recover within the write-to-read
       gap at ``sf_cold``, 0.6 V, where a weak pull-up finishes it below
       threshold, and a '0' read right after that write finds N2 short
       of its gate drive. No row read the recovery.
     - serious
     - ``cell_write_mc`` prints ``lifted_gap_v``, the level of the node
       written high at the end of the 60 ns gap: 568.8 mV mean, 12.2 mV
       sigma and 536.8 mV at the least in 30 samples at ``sf_cold``,
       0.6 V. ``cell_margin_mc`` now writes its cell through the
       column's write wordline driver, write driver and assist, and its
       '0' slack with mismatch at 0.6 V runs at ``sf_cold`` as well as
       ``ss_cold`` and ``fs_cold``: 175.3 ns at mean less four sigma at
       ``sf_cold``.
     - figure ``lifted_gap_v`` of ``cell_write_mc``; rows
       ``zero_slack_0v6_sf_cold_mean`` and ``_sigma`` with their goal
   * - W3
     - The kick was never run with the MIM capacitor at its low
       section, where the floor at fs, 70 C, 0.6 V fell to 84 mV on the
       shallower write, and the design notes said that the column used
       no PDK capacitor.
     - minor
     - signoff/kick.toml crosses the MIM's low section with fs at 0 C
       and 70 C and its high section with sf at 0 C. The plate's
       pull-down MNK went from 2/0.35 to 6/0.35 and the capacitor from
       3.9 um by 6.4 um to 3.9 um by 7.4 um (three tries in the design
       notes): floor 107.1 mV, ceiling 186.8 mV. The design notes name
       the capacitor.
     - rows ``assist_kick_floor`` and ``assist_kick_ceiling`` of
       signoff/kick.toml
   * - W4
     - The kick was read on the deeper write, while WBLB carries more
       wire and kicks less, and the low bitline stays kicked after WE
       falls until the next write.
     - minor
     - The floor is the shallower write up to the earlier of WWL's and
       WE's fall, the ceiling the deepest level up to the next write.
       The datasheet says that an assisted write leaves its low bitline
       below VSS, and ``cell_disturb`` holds unselected cells at 200 mV
       below VSS, above the ceiling.
     - rows ``assist_kick_floor_0v6``, ``assist_kick_ceiling_0v6``,
       ``assist_kick_floor_tt`` and ``assist_kick_ceiling_tt``, fault
       ``footer_gate_on_wa`` on the floor
   * - W5
     - The kick rises above 200 mV at 0.7 V and 0.75 V at ``sf_cold``,
       above the level at which ``cell_disturb`` holds unselected cells.
     - minor
     - No fix. Runs made for the review, with half of the unselected
       cells holding 0, found no flipped cell at ``sf_cold``, sf, 70 C
       or fs, 70 C at either supply. They are not held in the project
       and were not repeated. The disturb row binds 0.6 V only, and the
       README lists the kick at 0.7 V and 0.75 V.
     - none; recorded under Open items of the README
   * - W6
     - The latch of the extracted periphery opened in 4.59 ns of the
       5 ns strobe pulse at ``ss_cold`` against 3.39 ns before the
       assist was drawn into it, with no cause found.
     - minor
     - The cause is the bench buffer re-sized for 0.6 V, which the
       testbenches also use as the next stage on DOUT: about 11 um2 of
       gate in place of 0.85 um2. With the former buffer as that load
       the latch opens in 3.36 ns at ``ss_cold``. The DOUT load is to be
       set to a next stage of realistic size with the latch's re-sizing
       for the read path at 0.6 V.
     - design notes, Latch opening grown by the output load; row
       ``periphery_read`` at every corner of signoff/periphery.toml
   * - D1
     - Standby figures were given as the worst pattern, but the
       testbenches hold D low, which standby leaves free.
     - minor
     - The figures are given with D low, and D high adds the data
       inverter's PMOS leakage.
     - none with D high
