Design review
=============

The plan of the column was reviewed before design work by reviewers who
had only the specification and the plan. They worked concrete cases
through it by hand and from the PDK's model files, without simulation.
A second reading of the plan added the cases S1 to S3. Each finding,
its severity, the fix and the test or run that covers it are listed
below.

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
     - The model is compared on the '1' level at the latch instant and
       the '0' crossing time as well, and is characterised at every
       corner. The model is not built yet.
     - listed in signoff/pending (``model``)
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
