Design notes
============

Failures met while the column was built, each with its cause and fix,
and the recorded attempts at limits that are still missed. A figure from
a committed testbench names its command and corner. A figure from a
scratch testbench, run while a block was designed and not kept, says so.

Testbench
---------

Unpowered column
   The first ``column_rw`` and ``column_standby`` runs showed RBL, Q and
   QB near 0 V and no current from the column supply. The supply node
   was named ``vdd``, like the supply parameter, and ngspice replaced
   the node name on the subcircuit instance line with ``{vdd}``, so
   every block below the testbench sat on a floating net. The supply
   nodes of the testbenches are now ``vpwr``, ``vpwr_wl`` and
   ``vpwr_bench``, and no node shares a name with a parameter.

Lost control vectors
   The trip-point measurement after the DC sweep failed with "no such
   variable". A vector first assigned inside a transient plot is not
   visible once the DC plot is current. Every vector that outlasts a run
   is now assigned before the first run, which places it in the
   constant plot.

Circuit fault voided, not caught
   Once the column was simulated from its layout, the N3 source fault
   was aimed at a row on the '1' margin of ``cell_margin_mc`` at
   ``tt``. Under the fault the testbench printed an error line and no
   margin, and its latch-time measurement of the '0' read found no DOUT
   edge, because the failed '1' read had left DOUT low. The sign-off
   command counts a run that gives no value as voided, which is no
   catch. The testbench now prints ``bit_errors`` on every run and
   measures the latch time of the '0' read only when DOUT was high
   before it. The fault is aimed at the project row ``cell_read_tt`` on
   that count, and the patched cell gives 2 wrong reads
   (``signoff sim signoff/rocky.toml cell_margin_mc --corner tt
   --samples 0`` on a patched copy).

Failure count reset by a test
   The project's test runner kept its pass and fail counts in global
   variables, and test bodies run at global level. The SNM test set a
   variable named ``failed`` for its ngspice run, so a test that failed
   in a file read before it was printed as FAIL while the summary said
   0 failed and the runner exited 0. The counts now live in a namespace
   of their own, the SNM test's variable was renamed, and a planted
   failing test ahead of it makes the runner exit 1.

Bitcell
-------

Write at fs_cold
   The first cell (0.42 um access devices against 0.42 um high-Vt
   pull-ups) did not write row 63 at ``fs_cold``. With WBL held low for
   11 ns, Q fell only to 0.74 V, because the access device and the
   pull-up both carried about 0.48 uA. The access devices were widened
   to 1.26 um. At 0.84 um, 2 of 40 mismatch samples still failed to
   write at ``fs_cold``. At 1.26 um all 100 wrote, with a mean of 2.3 ns
   and a worst of 5.9 ns from WWL to Q at 10 % (scratch testbench with
   2 kohm and 100 fF on the bitline, like every figure of this note).

Slow recovery with high-Vt pull-ups
   After a write at ``sf_cold`` the node lifted by the access device
   took 76 to 233 ns to come within 10 % of VDD with high-Vt pull-ups
   0.42 to 0.84 um wide. A read in the next cycle would find N2 barely
   on. The pull-ups are regular-Vt pfet_01v8 0.64/0.15, which recover in
   3.45 ns after a 20 ns pulse (23 ns for the worst of 100 mismatch
   samples). The cost is cell leakage of 2.1 nA a bit at ``ff_hot``,
   1.0 V, against 93 pA with high-Vt pull-ups (scratch testbenches).

Read-port length
   The '0' current at ``ss_cold`` and ``fs_cold`` rises with length up
   to about 0.35 um, because the pocket implants raise the threshold of
   short devices. Measured on one cell with RBL and RWL at VDD, in a
   scratch testbench:

   ======== ================== ==================
   L (um)   ss_cold (uA)       fs_cold (uA)
   ======== ================== ==================
   0.15     5.46               4.27
   0.25     6.98               6.04
   0.35     7.31               6.86
   0.50     6.37               6.12
   ======== ================== ==================

   N1, N2 and N3 are 1.0/0.35 um.

PDK model hazard
   pfet_01v8_hvt at 0.42/0.5 um fails the model's parameter check at
   ``ss``, which the sign-off command's start-up file hides, and returns
   a current of no physical meaning. That size is not used.

Drivers
-------

Slow falls at fs_cold
   With nfet_01v8 pull-downs, WBL took about 10 ns to fall at
   ``fs_cold``, the bench buffer's fall took 2.3 ns and the RWL fall
   5.3 ns (scratch testbenches). The write driver, the wordline driver
   and the bench buffer use nfet_01v8_lvt.

Wordline driver leakage
   The first wordline driver (pfet_01v8_lvt 6/0.35 output pull-up)
   leaked 753 nA with its output low at ``ff_hot``, 1.0 V. At 12/0.5 it
   leaks 62 nA and still rises in 3.1 ns at ``sf_cold`` (scratch
   testbench with 32 cells and their wire on the line). The 128
   drivers of a column draw 7.9 uA from VDDWL at ``ff_hot``, 1.0 V,
   which is 3.9 nA a bit over a 2048-bit macro. VDDWL is outside the
   column's standby row, so this figure is recorded here only.

Read energy of the wordline drivers
   At fs, 70 C, 0.8 V a read took 1.28 pJ, 1.13 pJ of it leakage of the
   128 wordline drivers' pfet_01v8_lvt 12/0.5 pull-ups (181 nA each)
   over the 54 ns read window. Three attempts were made. The first two
   are estimates from a scratch testbench (one driver, its 32-cell row,
   one cell and the bench buffer), the third is ``column_rw``.

   ===== ================================================= ========== =============== ==========
   Try   Read driver                                       Leakage,   RWL rise,       Read
                                                           fs, 70 C   ss_cold/sf_cold energy
   ===== ================================================= ========== =============== ==========
   1     two pfet_01v8_lvt 16/0.5 in series                60.7 nA    4.15/4.95 ns    0.52 pJ
   2     one pfet_01v8_lvt 32/1.0                          48.4 nA    4.06/3.94 ns    0.53 pJ
   3     pfet_01v8_lvt 16/1.0 with an NMOS lift from the   24.4 nA    see below       0.424 pJ
         row select, and a write driver of its own
   ===== ================================================= ========== =============== ==========

   The stack of the first try cut leakage 3.5 times but slowed the rise
   2.5 times, and its larger gate, which swings inside the read window,
   added about 55 fC a read. The long device of the second cost 163 fC
   of its own charge a read. In the third, an nfet_01v8_lvt 8/0.15
   from VDDWL to RWL, gated by the row select, carries the first 0.3 V
   of the rise, where the PMOS is weakest at ``sf_cold``, and leaks
   almost nothing with its gate and source at 0 V. The write wordline
   is driven by its own cell (wwl_driver) with a pfet_01v8_lvt 12/1.5
   pull-up, which leaks 8.7 nA at fs, 70 C, because WWL is outside the
   read path. ``signoff sim signoff/rocky.toml column_rw --corner
   fs_cold,ff_hot --at vdd=0.8 --at temp=70`` (schematic column, with
   the repaired periphery) gave 0.424 pJ at fs, 70 C and 0.305 pJ at
   ff, 70 C. The RWL delay at 0.8 V is at most 2.78 ns, at
   ``sf_cold``. The costs are a slower full rise (90 % after 5.9 ns at
   ``sf_cold`` against 4.0 ns), 0.222 pJ in place of 0.181 pJ at
   ``tt``, and about 3.8 times the gate area on each row select.

Periphery
---------

Latch lost the '0'
   The first latch, with nfet_01v8 devices and a minimum-length keeper,
   lost the '0' in 48 of 100 mismatch samples at ``ss_cold``
   (``signoff sim signoff/rocky.toml cell_margin_mc --corner ss_cold
   --samples 100``). Its
   storage node stayed at 0.3 V while RBX was at 0.81 V. The 0.5/0.15
   nfet_01v8 of the strobe inverter pulled STROBEB down in about 4 ns,
   so the keeper's transmission gate stayed on and overpowered the
   input gate. The strobe inverter, the input gate and the output
   inverter use nfet_01v8_lvt, and the keeper inverter is 1.0 um long.
   All 100 samples then read correctly, and the latch opens within
   3.6 ns at ``ss_cold`` and ``fs_cold``.

Periphery standby current
   At ``ff_hot``, 1.0 V the first periphery drew about 616 nA in
   standby, twice the plan's 0.3 uA budget: 324 nA in the latch's output
   pull-up (pfet_01v8_lvt 2.0/0.35, off with DOUT low), 160 nA in the
   read buffer's pull-up (1.0/0.35, off with RBL high) and 130 nA in the
   PMOS of the latch's input gate (``signoff sim signoff/rocky.toml
   column_standby --corner ff_hot``, device drain currents at the end of
   the all-0 run, schematic column). A low-threshold PMOS leaks far less when it is longer
   (1 um wide at ff, 70 C, 1.0 V: 160 nA at L = 0.35, 24 nA at 0.5,
   6.2 nA at 0.7), while a regular-threshold pfet_01v8 carries only
   0.58 uA at ``sf_cold`` and is too slow. The attempts, on scratch
   copies of the ``cell_margin_mc`` deck at ``ss_cold`` and ``fs_cold``
   (latch opening 2.76 ns and 2.56 ns before the change):

   ===== ================================================ ================ ===========
   Try   Change                                           Latch opening    Periphery
   ===== ================================================ ================ ===========
   1     MPB 1.0/0.5, MPT1 1.0/0.5, MPO 2.0/0.5           4.22, 3.45 ns    not taken
   2     MPB 2.0/0.5, MPT1 2.0/0.5, MPO 3.0/0.5           3.49, 3.08 ns    not taken
   3     as 2, MPO 2.5/0.45, MNO 1.5/0.15                 2.87, 2.35 ns    115 nA
   4     as 3, MPB 3.0/0.5, MNB 1.2/0.5                   2.61, 2.15 ns    120 nA
   ===== ================================================ ================ ===========

   The fourth is used. ``signoff sim signoff/rocky.toml column_standby
   --corner ff_hot`` (schematic column) then gave 4.00 nA a bit in
   place of 11.7. Device drain currents at the end of the all-0 run
   (scratch copy of that deck) give 119 nA for the periphery: 60 nA in
   MPO, 32 nA in MPB and 26 nA in MPT1. The larger read-buffer gates
   also bring the trip sigma from 8.2 mV to 5.3 mV
   (``cell_margin_mc --corner ss_cold --samples 100``), and the trip
   point at fs, 70 C, 0.8 V falls from 0.677 V to 0.644 V, which raises
   the least '1' margin from 128 mV to 162 mV (``column_rw --corner
   fs_cold --at vdd=0.8 --at temp=70``, schematic column).

Latch opening grown by the output load
   With the write assist drawn into the periphery, the latch of the
   extracted periphery opened in 4.59 ns of the 5 ns strobe pulse at
   ``ss_cold`` against 3.39 ns before (``signoff sim
   signoff/periphery.toml periphery_read --corner ss_cold``). The
   assist is not the cause. The bench buffer was re-sized at the same
   time for 0.6 V (lvt 16/0.35 at its input in place of 2/0.35 and
   1/0.15), and the testbenches load DOUT with one such buffer as the
   next stage, so DOUT now drives about 11 um2 of gate in place of
   0.85 um2 besides its 20 fF of global data line. With the former
   buffer as the DOUT load alone, on the same extracted periphery, the
   latch opens in 3.36 ns at ``ss_cold`` and at most 3.36 ns over the
   five corners (scratch copy of ``periphery_read``, ``signoff sim
   signoff/periphery.toml periphery_read``). The DOUT load of the
   testbenches is to be set back to a next stage of realistic size
   with the latch's re-sizing for the low-voltage read path.

Slow mismatch run
   The first ``cell_margin_mc`` took 10 to 16 s of CPU a run, mostly in
   two extra transients, whose ``reset`` re-parses the deck, and a DC
   sweep in 2 mV steps (``/usr/bin/time ngspice -b run.sp`` on the deck
   of ``signoff sim`` at ``tt``). The bench runs one transient a background and
   sweeps the trip point in VDD/100 steps from 0.25 VDD, which moves the
   interpolated trip point by less than 1 mV. A run takes 3.6 s.

Testbench hazard
   ``dc vprobe 0 $&v(vdd)[0] 2m`` made ngspice print "dc: too many
   args." and skip the sweep without an error line. The benches pass
   sweep limits through plain vectors assigned beforehand.

Timing
------

Writes at 0.7 V
   With a 20 ns write pulse and a 10 ns write-to-read gap at every
   supply, ``column_rw`` at 0.7 V had 12, 16 and 3 bit errors at
   ``ss_cold``, ``fs_cold`` and ``sf_cold``, several of them stored
   values (``signoff sim signoff/rocky.toml column_rw --corner C``). At ``sf_cold`` row 63 ended at 0.316 V, still recovering from
   its write. The timing table now gives the write pulse, the gap and
   the precharge time a value for each supply (60, 40 and 40 ns at
   0.7 V), and every write error is gone.

Write-to-read gap at 0.8 V
   In a scratch testbench at ``sf_cold``, a node written high reaches 95 % of VDD about 55 ns
   after WWL rises, nearly whatever the pulse width, because the
   access device lifts it only to VDD - Vt and the pull-up completes
   it. Mismatch samples scaled to about four sigma (PDK mismatch factor
   1.6, 40 seeds, scratch testbench) recovered within 30.6 ns after a
   25 ns pulse. The gap from the write select's fall to the next row
   select is 30 ns at 0.8 V, and ``column_rw`` and ``cell_margin_mc``
   both schedule it exactly so.

Precharge after a '0'
   In the first schedule of ``column_rw`` a write always came between
   two reads, so a read never started after the precharge time alone.
   The two end rows are now read back to back after their first
   writes, which in the checkerboard pattern places a '1' read exactly
   ``tprecharge`` after a '0' read.

Latch at 0.7 V
   At 0.7 V, ``ss_cold`` and ``fs_cold``, 8 reads in each run are wrong
   although RBX has switched before the strobe (``signoff sim
   signoff/rocky.toml column_rw --corner C``, and a scratch rerun for
   the strobe width). DOUT does not change,
   because the 5 ns strobe shrinks to 3.35 ns at its 50 % points through
   the bench buffer and the latch needs about 10 ns there. The 0.7 V
   row is a stretch row at ``tt``, where every read is correct, so this
   is recorded and not fixed. A longer strobe at 0.7 V, or a stronger
   input gate, would be the fix. The longer pull-ups of the repaired
   periphery leave it as it was: 8 wrong reads each at ``ss_cold`` and
   ``fs_cold``, 0.7 V (``signoff sim signoff/rocky.toml column_rw
   --corner C``, schematic column).

Access measurement on a late DOUT
   At 0.7 V and ss, 70 C (``make crossings``) a ``column_rw`` run was
   voided because the access measurement found no DOUT edge after the
   strobe. The testbench looked for an edge whenever the value read
   differed from the previous read, but the previous DOUT had still
   been settling when it was sampled and crossed over before the next
   strobe. The testbench now looks for an edge only when DOUT at the
   strobe's rise differs from the value read.

Scratch simulations
   Scratch decks run without the sign-off command's ngspice start-up
   file gave figures that differed from its runs of the same sample.
   Scratch decks use a copy of that start-up file (``SPICE_USERINIT_DIR``).

Layout
------

Contact overhang in the cell
   The first drawn bitcell had 60 errors in Magic's full rules (li.5
   and met1.5). Local interconnect must overhang a contact by 0.08 um on
   two opposite sides, and at the minimum gate pitch the two
   cross-coupling contacts had no room for it. The inverter gates were
   moved 0.21 um apart, and the metal1 around two li-to-metal1 contacts
   was widened.

Taps in every cell
   The tile was to carry the well and substrate taps, but the sign-off
   command runs Magic's full rules, latch-up distances included, on the
   bitcell alone, and a cell without taps fails there. Each bitcell
   carries its own n-tap and p-tap, and the tile adds none.

GDS top cell named by path
   The first GDS of the bitcell had its top cell named
   ``build/layout/bitcell9t``, because the cell was saved by path. The
   scripts now build and save every cell inside build/layout.

Magic exits 0 on a script error
   Magic in batch returns 0 when a script stops on an error, so a
   half-drawn cell could pass for a built one. The make rule deletes the
   GDS first and fails when it was not written.

N-well enclosure at the periphery's sides
   The first periphery had 12 errors in Magic's full rules, because
   p diffusion 0.135 um from a side edge lay only 0.135 um inside the
   n-well, which must enclose it by 0.18 um. The side margin is now
   0.18 um.

Latch row wider than the column
   After the periphery's standby repair the latch row reached
   x = 5.41 um, past the 5.285 um that the pitch allows. The contact
   spacing was brought to the exact rules and the strobe inverter was
   moved beside the read buffer, with STROBEB brought down on local
   interconnect through a gap in the middle VSS tap row. The latch row
   now ends at 4.335 um. Every periphery device is drawn as one gate,
   and the script stops on a finger count other than 1.

Rebuilt column lost its periphery
   A second ``make layout`` in the same tree drew a column 184.96 um
   tall with 6,338 errors in Magic's full rules, while a clean build
   gave 207.75 um and none. The scripts loaded the cell's old .mag,
   whose subcells ``erase`` leaves in place, so the new instances were
   placed beside the old ones and the periphery's height was read
   wrongly. Each script now deletes its own cell's .mag before loading
   it.

Probe names on an extracted block
   The sign-off command maps literal names such as
   ``v(xtile.xcell0.q)`` in ``.ic``, ``.save`` and control lines onto
   the flat extracted netlist, but not names built from a loop variable
   in the control section, which voided the run ("no such variable").
   The tile testbench writes its eight names out, and the pattern state
   of the column copies each stored value to a top-level node
   (``stateN``), which the control loop reads by a built name.

Model
-----

The figures below come from ``signoff sim signoff/rocky.toml
model_access --corner C``, which characterises the blocks, reads the
extracted column and replays the same edges on the model.

Read current switched on at the wordline's midpoint
   The first comparison at ``tt`` gave a model '0' time (RWL to RBL at
   the trip point) of 2.30 ns against 3.46 ns on the extracted column,
   38 % early. The model turned the full read current on at the RWL
   50 % point, while the cell's current builds up over the wordline's
   rise. The characterisation now selects a '0' cell through a
   wordline driver and its row load, and replaces its current by a step
   of the final value that carries the same charge. The step starts
   ``t_select`` after the RWL edge (1.19 ns at ``tt``). The error fell
   to 0.25 % at ``tt`` and is at most 2.6 % (``ff_hot``).

Lift lost on the first read
   The first read of each replay crossed the trip point 0.15 ns early.
   The model raised RBL at a PCHB rise only when PCHB had been low
   before, and at time zero its previous value was unknown. Any rise to
   1 that does not follow a 1 now applies the lift.

Slow charge of a selected '1'
   The first run at every corner gave a '1' level error of 8.7 mV at
   ``ff_hot``, against a limit of 10 mV, with the model high. On the
   extracted column RBL kept falling by 7 mV for 12 ns after the RWL
   rise, as the selected cell's X node charges through N1 in a
   subthreshold tail that is largest at 70 C and 1.0 V. The leaf
   testbench counted that charge over 8 ns and took the current left at
   the end as the cell's DC current. The charge is now taken on the
   extracted column itself, from the row select to the latch instant,
   less the leakage of the other 63 cells, and the error fell to
   0.14 mV at ``ff_hot``.

Update dropped on half a picosecond
   The first mismatch record (``make records``, 10,000 columns at
   ``ss_cold``) had one failing column, whose '0' read gave an unknown
   DOUT with 15 ns of slack. The model served a pending RBX or DOUT
   change only when the time had reached its due time less 0.5 ps, and
   a delay that ended on exactly half a picosecond woke up 0.5 ps early
   and was dropped for good. Each wake-up now carries its request's
   number, and the newest request is served when its own wake-up comes.

Wordline slower than the timing testbench
   The characterisation at ``sf_cold``, 0.7 V failed in the first
   records, because the row driver took 11 ns to raise RWL and the
   timing testbench stopped 15 ns after the row select. The read
   current is now taken as settled 8 ns plus twice the wordline delay
   after RWL's midpoint. A first repair ran the testbench for the
   strobe delay after the row select, which stopped short of that point
   at 1.0 V, where the strobe delay is 10 ns, and four corners failed
   there in the second records. The testbench now runs 10 ns longer.

Read port at minimum length as the circuit fault
   N1 drawn at the minimum length of 0.15 um was the first candidate for
   the circuit fault that must move a model figure. On the bitcell's
   schematic at ``tt``, 0.8 V it changed the read current by -6 % to
   +4 % across the RBL range (scratch run of the characterisation deck
   on a patched netlist), because the shorter channel offsets the
   higher threshold of the pocket implants in a stack whose N2 stays at
   0.35 um. That would not move the '0' time past the 10 % agreement
   row. The fault placed instead is N2 drawn as the core's
   regular-threshold nfet_01v8, which lowers the read current at the
   trip point by 39 % at ``tt``.

Inner nodes of the extracted column in a command testbench
   A command testbench includes the netlist itself, so the sign-off
   command does not map its probe names. The initial state of the 64
   cells was first written with the extraction's flat names
   (``xcol.xtile0_xcell0_q``). Under the circuit fault the run stopped
   on an ``.ic`` syntax error, because those names come from the LVS
   match, and with the bitcell's schematic patched the extraction kept
   names such as ``net_0_57_23_025``. The storage nodes of each row are
   now found from the read port's connections (N1 from RBL to X under
   RWL, N3 from X to RWL, N2 from X to VSS), whatever the nets are
   called. A column without devices of its own, the schematic, takes
   the hierarchical names.

Low-voltage write path
----------------------

The supply floor moves to 0.6 V in a low-voltage mode. Below threshold
the kit's short nfet_01v8_lvt is weakest: at ``ss_cold``, 0.6 V a
0.15 um device carries 0.23 uA a micrometre of width, a 0.35 um one
0.87 uA, and nfet_01v8 at 0.15 um only 0.065 uA (scratch DC testbench,
Vgs = Vds = 0.6 V). pfet_01v8_lvt behaves the usual way, 2.2 uA at
0.35 um against 0.21 uA at 1.0 um. Every new or changed NMOS of the
write path is therefore an lvt device of 0.35 um or longer.

Choice of write assist
   A negative write bitline was chosen. It needs no second supply, acts
   on the written column alone and leaves the hold margin of the
   unselected cells nearly untouched: with the kicked bitline held
   200 mV below VSS the hold margin at fs, 70 C, 0.6 V is 107.7 mV mean
   with a 11.5 mV sigma against 108.1 mV and 11.5 mV without the kick
   (``signoff sim signoff/rocky.toml cell_disturb`` and ``snm_hold``
   ``--corner fs_cold --at vdd=0.6 --at temp=70 --samples 100
   --schematic``). A collapse of the cell supply was rejected because
   the hold SNM of the 63 unselected cells at fs, 70 C, 0.6 V already
   leaves only 62 mV at four sigma, with no room for a lower supply. A
   write wordline above VDD needs a second supply.

Bench buffer at 0.6 V
   The bench buffer (lvt 2/0.35 and 1/0.15, then 6/0.35 and 3/0.15) did
   not pass a 5 ns pulse at ``ss_cold``, 0.6 V, because its 0.15 um
   NMOS carry almost nothing there. It is now lvt 16/0.35 and 16/0.35,
   then 16/0.35 and 24/0.35. Into 60 fF at ``ss_cold``, 0.6 V it delays
   3.4 ns, its edges take about 2 ns and a 5 ns pulse leaves 5.1 ns
   wide (scratch testbench). At 0.8 V its edges are faster than before.

Wordline drivers at 0.6 V
   For the lvt PMOS the on-current at 0.6 V, ``sf_cold`` is only 17 to
   27 times its off-current at fs, 70 C, 0.8 V at any length from 1 um
   to 4 um, so a plain pull-up sized for a 15 ns rise at 0.6 V would
   cost about 0.4 pJ a read in leakage at 0.8 V. A stack of two PMOS
   behaves like one device of twice the length. Each driver now puts a
   native header (nfet_03v3_nvt, gate on the row select) between VDDWL
   and a short lvt pull-up. When the row is idle the node between them
   settles 0.13 V to 0.3 V below VDDWL, which puts the pull-up's gate
   above its source, and when the row is selected the header passes the
   full supply. The NMOS lift of the read driver is gone. The header
   stays at 0.5 um, because its model steps by two times in current at
   the bin edge of 0.6 um. Figures from a scratch testbench (driver, its
   32-cell row, the former bench buffer), from the input's 50 % to the
   output's 50 %:

   ===== ================================================ ============== ============== ========== ==========
   Try   Change                                           RWL rise       WWL rise       RWL fall   RWL idle
                                                          ss/sf_cold     ss/sf_cold     ss_cold    ff, 70 C
   ===== ================================================ ============== ============== ========== ==========
   0     16/1.0 and 12/1.5 pull-ups, NMOS lift            49.9/52.7 ns   101.7/83.0 ns  74.7 ns    7.2 nA
   1     header 4/0.5, pull-up 8/0.35                     21.9/11.9 ns   19.3/8.9 ns    28.2 ns    10.2 nA
   2     header 16/0.5, pull-up 10/0.35, NMOS at 0.35 um  14.5/9.8 ns    13.2/7.8 ns    20.4 ns    23.4 nA
   3     pull-up 5 um to 6 um                             16.6-18.1 ns   14.5-15.5 ns   19-21 ns   12-16 nA
   4     RWL header 6, pull-up 14; WWL header 4,          14.2/8.1 ns    13.9/7.6 ns    21.8 ns    16.6 nA
         pull-up 10 (kept)
   ===== ================================================ ============== ============== ========== ==========

   The fall at ``ss_cold``, 0.6 V was aimed at 3 ns and three attempts
   reached 16.5 ns at best, because the former bench buffer needed
   9.9 ns to bring the row select from 50 % to 10 % there. WE and WA
   therefore fall ``twehold`` after the write select, 20 ns at 0.6 V,
   8 ns at 0.7 V and 3 ns as before from 0.8 V up. At 0.8 V the drivers
   draw about 73 nA from VDDWL at fs, 70 C, against 2.1 uA before, and
   ``signoff sim signoff/rocky.toml column_rw --corner fs_cold --at
   vdd=0.8 --at temp=70`` (extracted column) gave 0.331 pJ in place of
   0.440 pJ. At 0.6 V the idle leakage is no lower than before at every
   corner (16.6 nA a read driver at ff, 70 C), so the read energy at
   0.6 V will need a further change.

First cut of the assist
   The first cut (lvt 3/0.15 pull-down pairs over an nfet_01v8 4/0.15
   footer, WA 10 ns after WE) failed every write at ``tt``, 0.6 V, and
   on the extracted column at ``tt``, 0.7 V, where the column had
   written right without an assist, 13 bits were wrong
   (``signoff sim signoff/rocky.toml column_rw --corner tt``). The
   pull-down carried about 1.7 uA, so WA turned the footer off while
   the low bitline was still near 0.5 V, and its charge lifted VSSW to
   0.19 V instead of kicking it below VSS. The pull-down pairs are now
   lvt 8/0.35, the footer lvt 14/0.5, and WA rises ``tassist`` after
   WE, 50 ns at 0.6 V and 20 ns at 0.7 V, after the low bitline has
   settled at ``fs_cold`` (``settle_ns`` of ``cell_write_mc`` at most
   28.5 ns in 100 samples).

Kick drained by leakage
   With the pull-down pairs at 8/0.35 and the pull-ups at 3/0.35, the
   off pull-up of the low side leaked about 0.5 uA into the kicked
   bitline at fs, 70 C and drove it 264 mV above VSS by the end of the
   pulse (scratch run of ``cell_write_mc``). The data pull-ups MPBLD and
   MPBLBD are now 4/0.5, which leak an eighth as much. The enable
   pull-ups stay at 0.35 um, because they are on while the kick is held.
   At fs, 70 C, 0.6 V the kick is 113 mV and 32 mV are left at the end
   of the pulse. At ``ff_hot`` and sf, 70 C only about 1 mV is left,
   because the flipped cell's own pull-down drains the kick through its
   access device once the write is done (7.5 ns and 5.9 ns after WWL).

Kick timing
   A scratch run with WA 10 ns after WE gave a kick of only 8 mV at
   ``fs_cold``, because the bitline had not settled. With a plate
   delay of pfet_01v8_lvt 1/1.0 the kick finished 73 ns after WA at
   ``sf_cold``, and MPDL is now 0.5/0.45, narrow and long, so the plate
   falls after the footer is off at every corner but within 44 ns.

Periphery layout
   The footer and the 8 um pull-down pairs are drawn as single tall
   strips, and the periphery grew from 22.79 um to 46.665 um. A 16 um
   footer put the far end of its n diffusion more than 15 um from the
   nearest substrate tap (LU.2), so it is 14 um. The longer data
   pull-ups and the plate delay pushed the p diffusion of two rows past
   the n-well's margin at the right edge, so the enable pull-ups are
   0.35 um long and MPDL 0.45 um. The capacitor was 3.9 um by 6.4 um,
   about 50 fF (now 7.4 um long, see Kick at the MIM capacitor's
   sections), because the bottom plates of neighbouring columns must
   keep 1.2 um apart, which leaves 3.985 um across. VSSW lies on the
   top plate, which couples less to the substrate. The extraction of
   the first-cut assist gave VSSW 4.5 fF of wire and PLATE 6.6 fF
   (``signoff run signoff/column.toml``, capacitance only).

Standby current settling at ss_cold
   With the assist in the periphery, ``column_leakage`` at ``ss_cold``
   printed no figure, because the column current of about 0.3 nA moved
   by 15 % between the two 50 ns windows after 150 ns of settling. With
   600 ns it settles within 1 %, and the testbench now waits 500 ns
   after the read. The row binds at ``ff_hot``, where the current is
   four orders of magnitude larger.

Kick at the MIM capacitor's sections
   Every cold corner of signoff/rocky.toml loads the kit's capacitor
   section high and only ``ff_hot`` its low one, so the kick had never
   met a small capacitor against the cell that fights it hardest.
   signoff/kick.toml runs ``cell_write_mc`` at 0.6 V with the low
   section against fs at 0 C and at 70 C, and with the high section
   against sf at 0 C. The kick's floor is the shallower of the two
   writes, up to the earlier of WWL's and WE's fall: WBLB carries
   57.9 fF of wire against 37.1 fF on WBL and kicks less. Its ceiling is
   the deepest level of the low bitline up to the next write, because
   once WE falls the bitline floats at its kicked level until the next
   write. Figures from ``signoff run signoff/kick.toml`` with the sizes
   of each try in cells/write_assist.sch:

   ===== ================================ ================= ================== ============
   Try   Change                           floor, fs, 70 C,  ceiling, sf, 0 C,  least write
                                          MIM low           MIM high           slack
   ===== ================================ ================= ================== ============
   0     MNK 2/0.35, CK 3.9 um x 6.4 um   84.1 mV           178.2 mV           97.6 ns
   1     CK 3.9 um x 7.4 um               94.1 mV           191.9 mV           97.7 ns
   2     MNK 6/0.35, CK 3.9 um x 6.4 um   98.0 mV           174.8 mV           101.1 ns
   3     MNK 6/0.35, CK 3.9 um x 7.4 um   107.1 mV          186.8 mV           101.4 ns
         (kept)
   ===== ================================ ================= ================== ============

   The larger capacitor alone pushes the ceiling up nearly as much as
   the floor (10.0 mV against 13.7 mV). The wider plate pull-down steps
   the plate faster and lifts the floor by 13.9 mV while the ceiling
   falls by 3.4 mV. The capacitor keeps its 3.9 um across the
   column pitch and grows by 1 um along it, over the write driver. The
   periphery and the column pass DRC and LVS with the new sizes
   (``signoff run signoff/periphery.toml`` and ``signoff/column.toml``).
   At the five corners of signoff/rocky.toml, 0.6 V, nominal devices,
   the floor is 130.2 mV (``ff_hot``) to 175.9 mV (``sf_cold``) and the
   ceiling 138.5 mV to 186.8 mV (``signoff sim signoff/rocky.toml
   cell_write_mc --corner C --at vdd=0.6 --samples 0``).

   The wider MNK loads the kick-delay node WAD with three times the
   gate, so the kick comes later: at ``ss_cold``, 0.6 V with nominal
   devices the low bitline reaches -50 mV 24.5 ns after WA, against
   17.7 ns before (a ``meas`` added to the deck of ``signoff sim
   signoff/rocky.toml cell_write_mc --corner ss_cold --at vdd=0.6
   --samples 0``). A nominal cell flips there before the kick, 9.5 ns
   after WA, but a weak one waits for it. Over the same 100 mismatch
   samples at ``ss_cold``, 0.6 V (31 separate row-load cells, ``--samples
   100``) the write slack was 100.5 ns mean with a 7.3 ns sigma before
   and 98.2 ns with 9.5 ns after, 71.4 ns and 60.4 ns at mean less four
   sigma. The row holds with 62.1 ns in the sign-off, and the kick delay
   (MPDL) is unchanged.

Recovery of the node written high at sf_cold
   ``cell_write_mc`` prints ``lifted_gap_v``, the level of the node
   written high at the end of the write-to-read gap, the least of the
   two writes. In 30 mismatch samples at ``sf_cold``, 0.6 V (``signoff
   sim signoff/rocky.toml cell_write_mc --corner sf_cold --at vdd=0.6
   --samples 30``) it was 568.8 mV mean with a sigma of 12.2 mV, and
   536.8 mV (89 % of VDD) at the least; nominal devices give 582.2 mV.
   Four of the 30 samples took 27.8 ns to 60.9 ns past WWL's fall to
   reach 90 % of VDD. A read of '0' right after such a write
   finds N2's gate short of VDD, so the '0' slack with mismatch at
   0.6 V is to run at ``sf_cold`` as well as at ``ss_cold`` and
   ``fs_cold``. That row belongs to the read path at 0.6 V, which is
   not built yet, and stands in signoff/pending. The gap stays 60 ns
   until that row reads it.

Crossings
---------

``make crossings`` runs ``column_rw`` and ``snm_hold`` (nominal devices)
at the crossings that the sign-off corners leave out, all at 0 C or
70 C against the opposite process skew, from the configuration
sweeps/crossings.toml. The column uses no PDK resistor and one PDK
capacitor, the MIM kick capacitor of the write assist, which acts at
0.6 V and 0.7 V only. Its sections are crossed with the skewed
transistor corners in signoff/kick.toml (see Kick at the MIM
capacitor's sections). Before the write assist, the column held no PDK
passive at all. The target runs both benches at 0.6 V, 0.7 V, 0.8 V,
0.9 V and 1.0 V at each crossing's own temperature. Its last run
(``make crossings`` at commit 1533205, extracted column, schematic
drivers and cell) gave:

========= ======= ====== ========== ======== ======== ======= ========= ========
Crossing  Supply  Errors '1' margin Access   Energy   Trip    '0' time  Hold SNM
========= ======= ====== ========== ======== ======== ======= ========= ========
ss, 70 C  0.6 V   0      244.1 mV   219.7 ns 0.136 pJ 0.364 V 52.0 ns   196 mV
ss, 70 C  0.7 V   0      304.3 mV   45.5 ns  0.182 pJ 0.408 V 18.8 ns   252 mV
ss, 70 C  0.8 V   0      364.0 mV   25.5 ns  0.247 pJ 0.452 V 9.9 ns    310 mV
ss, 70 C  1.0 V   0      487.2 mV   9.9 ns   0.399 pJ 0.536 V 4.8 ns    420 mV
ff, 0 C   0.6 V   0      219.4 mV   218.2 ns 0.121 pJ 0.390 V 26.2 ns   207 mV
ff, 0 C   0.7 V   0      283.2 mV   45.1 ns  0.175 pJ 0.432 V 9.7 ns    262 mV
ff, 0 C   0.8 V   0      345.9 mV   25.5 ns  0.230 pJ 0.474 V 5.4 ns    316 mV
ff, 0 C   1.0 V   0      476.0 mV   10.0 ns  0.386 pJ 0.552 V 2.7 ns    419 mV
fs, 70 C  0.6 V   0      119.3 mV   220.0 ns 0.413 pJ 0.479 V 34.5 ns   117 mV
fs, 70 C  0.7 V   0      181.1 mV   45.6 ns  0.263 pJ 0.521 V 12.7 ns   174 mV
fs, 70 C  0.8 V   0      246.5 mV   25.7 ns  0.331 pJ 0.560 V 7.1 ns    232 mV
fs, 70 C  1.0 V   0      382.0 mV   10.1 ns  0.480 pJ 0.633 V 3.7 ns    343 mV
sf, 70 C  0.6 V   0      302.9 mV   218.6 ns 0.139 pJ 0.302 V 21.7 ns   237 mV
sf, 70 C  0.7 V   0      364.9 mV   45.3 ns  0.170 pJ 0.347 V 10.4 ns   282 mV
sf, 70 C  0.8 V   0      424.6 mV   25.5 ns  0.231 pJ 0.391 V 6.3 ns    324 mV
sf, 70 C  1.0 V   0      548.1 mV   10.1 ns  0.380 pJ 0.476 V 3.4 ns    403 mV
========= ======= ====== ========== ======== ======== ======= ========= ========

Every read and write is right at every crossing from 0.6 V to 1.0 V,
0.9 V included (not tabled). The '1' margin is least at fs, 70 C,
0.6 V, where the trip point is highest for that supply, and the read
energy is greatest at fs, 70 C, 1.0 V. Below 0.8 V the access time
follows the strobe delay of the timing table. The hold SNM figures
are nominal and least at fs, 70 C, 0.6 V (117 mV), where the SNM rows
bind mean less four sigma. Against the run of the column before the
low-voltage mode, the read energy at fs, 70 C fell from 0.440 pJ to
0.331 pJ at 0.8 V and from 0.575 pJ to 0.480 pJ at 1.0 V with the
re-sized wordline drivers, and the '1' margin there at 0.7 V rose
from 97 mV to 181 mV with the re-sized read buffer.

The first run, on the schematic column with estimated wire loads, gave
1.28 pJ at fs, 70 C, 0.8 V, of which 1.13 pJ was charge from VDDWL over
the 54 ns read window, about 200 nA for each of the 128 wordline
drivers. The repair is described under Drivers, and the case is held
by the project rows ``energy_fs_hot`` and ``margin_one_fs_hot``.

CI time
   A clean-clone run of ``.ci/run`` took 18 min 33 s on 8 cores with
   121 min of CPU time. Most of it was ``column_rw`` (17 runs and one
   fault run of 1.5 to 4 minutes each) and the 300 runs of
   ``cell_margin_mc`` (9.2 s each). The transient of ``column_rw`` now
   has 500 ps output steps in place of 100 ps, which bounded the
   internal step. Against 100 ps the figures at ``tt``, 0.8 V moved by
   less than 0.5 mV and 15 ps, at 2.4 times the speed. Output steps of
   1 ns gave no further gain and moved the RWL delay by 40 ps. In
   ``cell_margin_mc`` the output step does not bound the run time.
   Every CPU time in the README is measured with the ngspice that CI
   runs, the only one on the machine.

   With the wider step a clean-clone run of ``.ci/run`` took 13 min 39 s
   on 8 cores with 94.6 min of CPU time, now mostly the 300 runs of
   ``cell_margin_mc``.

   With the column simulated from its extraction, ``column_rw`` carries
   about 3,000 more capacitors, and a clean-clone run of ``.ci/run``
   with the three configurations of kind analog took 21 min 42 s on 8
   cores with 149 min of CPU time, of which ``signoff run
   signoff/rocky.toml`` spent 1,245 s on its rows. A run limited to 2
   cores was not made.

   The model's comparison adds five runs of ``model_access`` of about
   250 s each and one fault run. A clean-clone run of ``.ci/run`` took
   33 min 9 s on 8 cores with 177 min of CPU time, with ``make
   records`` running on 3 cores beside it.

Verification budget
-------------------

A clean-clone run of ``.ci/run`` with an empty home folder took 29 min
50 s of wall time and 214.8 min of CPU time (210.5 min user, 4.3 min
system) on 8 cores (``time bash .ci/run``, commit 0470443), which
makes 107 CPU minutes the budget of the run. From the run folders of
that sign-off, ``cell_margin_mc`` took 102 of those minutes (301 runs),
``column_rw`` 65 (18 runs), ``cell_write_mc`` 26 (207 runs) and
``model_access`` 14 (5 runs), and every other testbench about 4. Each
testbench was then changed as below and checked against its old form
with nominal devices before the old form went.

Slow mismatch run, again
   One nominal run of ``cell_margin_mc`` took 16.3 to 17.4 s of CPU at
   ``ss_cold`` and ``tt`` (``/usr/bin/time ngspice -b run.sp`` on the
   deck of ``signoff sim signoff/rocky.toml cell_margin_mc --corner C
   --samples 0``, with one other ngspice running). Each transient had
   about 980 time points, and the time went into the 567 devices of the
   63 unselected cells, the 279 of the row load, and two resets that
   read the PDK again. The unselected cells are now their read ports
   alone, with Q and QB driven by two sources that ``alter`` switches
   between the backgrounds, and the 31 cells of the row are their read
   ports and the 49.6 fF RWL wire. The deck loads the PDK once. With the
   unselected cells reduced to read port and access devices, a run took
   12.1 s and the '0' slack at ``ss_cold`` was 17.365 ns (old
   17.369 ns). Reducing the row load too gave 7.2 s and 17.388 ns, and
   leaving out the access devices of the unselected cells, which only
   load the write bitlines that a bench buffer drives, 5.1 s and
   17.392 ns. The trip sweep spent 1,868 iterations, about 24 a point.
   A 32 mV sweep now finds the crossing, and only the 8 mV points of
   the three coarse steps around it are run, which gives the same trip
   point in 803 iterations. Output steps of 400 ps and 1 ns moved the
   '0' slack at ``ss_cold`` by 0.046 ns and 0.107 ns and were not taken.
   tests/test_loads.tcl checks the reduced loads against bitcell9t's
   devices.

   ================ ============ ============ ============ ============ ============ ============
   Figure           ss_cold old  ss_cold new  fs_cold old  fs_cold new  tt old       tt new
   ================ ============ ============ ============ ============ ============ ============
   bit_errors       0            0            0            0            0            0
   margin_one_v     0.320184     0.32018      0.201071     0.20142      0.27949      0.27948
   zero_slack_ns    17.3686      17.392       21.5444      21.524       23.527       23.526
   zero_cross_ns    10.3724      10.38        7.3516       7.3703       5.3333       5.3319
   latch_ns         3.76309      3.7631       2.9827       2.9801       2.22961      2.2296
   one_level_v      0.80923      0.80923      0.815029     0.81504      0.813747     0.81374
   trip_v           0.489046     0.48905      0.613958     0.61361      0.534258     0.53426
   ================ ============ ============ ============ ============ ============ ============

   Ten mismatch samples at ``ss_cold`` (``--samples 10``) of the deck
   with read port and access devices gave a '1' margin of 318.8 mV with
   a sigma of 5.0 mV before and 321.7 mV with 5.1 mV after, and a '0'
   slack of 17.30 ns with 0.45 ns before and 17.33 ns with 0.44 ns
   after. The samples do not pair up, because the devices are drawn in
   another order.

Testbench hazard, plots
   After the trip sweep was split in two, the second ``dc`` line failed
   with 'RHS ... invalid' and '&half: no such variable', and the run was
   void. Each analysis opens its own plot, and a vector made with
   ``let`` in one plot is out of reach in the next. Only vectors made
   before the first analysis stay visible. The testbench takes the
   sweep window from ``v(vpwr)`` of the coarse sweep and computes the
   half-supply again after each sweep.

Background without reset
   ``alter`` on the two background sources replaces ``alterparam`` with
   ``reset``, and the ``.ic`` of the selected cell and of the latch
   still set the start of the second transient. With both ``.ic`` lines
   reversed in a scratch copy, both runs started at Q = 0 and
   DOUT = VDD (``cell_margin_mc --corner ss_cold``). The testbench
   prints Q, DOUT and the unselected cells' Q at the start of each run.

Circuit fault through the reduced loads
   The unselected cells are no longer bitcell9t, so a schematic fault
   reaches only the selected cell. The N3 source tied to VSS still gives
   2 wrong reads of '1' (``signoff sim signoff/rocky.toml cell_margin_mc
   --corner tt --samples 0`` with tests/faults/n3_source_vss.patch
   applied to a copy).

Machine of the runs
   The baseline run above and the later runs were made on two boots of
   machines of the same kind (8 cores, AMD EPYC, 23 GB). On the later
   one a nominal run of the baseline's ``cell_margin_mc`` at ``ss_cold``
   took 16.2 s and 15.6 s of CPU alone, as in the baseline's
   measurements, so the baseline stands as the measure of the budget.

Write wordline load of cell_write_mc
   The 31 other cells of the written row were whole bitcell9t. They are
   now their access devices with the pull-up of Q and the pull-down of
   QB that hold their 1, and the storage nodes stay real nodes because
   WWL couples into them (benches/lib/wwl_row_load.spice, checked
   against bitcell9t by tests/test_loads.tcl). With KLU as well, a run
   at ``fs_cold``, 0.6 V took 5.5 s in place of 9.9 s of CPU (with
   other runs beside it). Nominal figures at 0.6 V, old deck against
   new, on the write assist of that time (``signoff sim
   signoff/rocky.toml cell_write_mc --corner C --at vdd=0.6 --samples
   0``):

   ============== ============ ============ ============ ============
   Figure         fs_cold old  fs_cold new  ss_cold old  ss_cold new
   ============== ============ ============ ============ ============
   write_slack_ns 97.8163      97.8073      103.447      103.424
   kick_mv        132.55       132.55       156.829      156.826
   kick_end_mv    85.7805      85.7837      72.9755      72.9827
   flip_ns        64.467       64.4725      52.4446      52.457
   settle_ns      24.8827      24.8827      19.2716      19.2715
   wwl_rise_ns    3.7221       3.7163       7.8676       7.85
   ============== ============ ============ ============ ============

Row loads of one cell
   Every cell of a row load holds the same state on the same nodes, so
   one cell of multiplicity 31 (``m=31`` on the instance) carries
   exactly the current of the 31. A scratch deck of row_load driven by
   RWL and WWL pulses at ``tt`` gave the same charges from VDD, RWL and
   WWL to six digits with 31 cells and with one of multiplicity 31.
   With mismatch the 31 share one draw, which bears only on the
   wordline's edge. The change was made in row_load (``column_rw``,
   ``model_access``, ``read_waveform``), in the RWL load of
   ``cell_margin_mc`` and in the WWL load of ``cell_write_mc``. ngspice
   hands an instance's multiplicity on to an ``.ic`` line inside the
   subcircuit, where it is a syntax error, so the state of the WWL load
   is set one level up. CPU of one nominal run, with one or two other
   runs beside it:

   ================ ======================= ========== ==========
   Testbench        Corner                  Before     After
   ================ ======================= ========== ==========
   column_rw        tt, 0.8 V               143.5 s    107.6 s
   cell_margin_mc   ss_cold                 5.21 s     3.44 s
   cell_write_mc    fs_cold, 0.6 V          4.15 s     2.31 s
   ================ ======================= ========== ==========

   The figures of ``cell_margin_mc`` at ``ss_cold``, ``fs_cold`` and
   ``tt`` and of ``cell_write_mc`` at ``fs_cold``, 0.6 V are the same
   to every printed digit. ``column_rw`` at ``tt``, 0.8 V moved by
   0.008 mV in the '1' margin, 1 ps in the access time, 1.3 ps in the
   '0' time and 0.4 % in the read energy (0.2298 pJ to 0.2289 pJ),
   because the time steps fall elsewhere. With every change of this
   section, ``column_rw`` at 0.8 V against the baseline's deck (``signoff
   sim signoff/rocky.toml column_rw --corner C``, old, and the
   clean-clone sign-off run of commit e175fe3, new):

   ================ ============ ============ ============ ============
   Figure           tt old       tt new       ss_cold old  ss_cold new
   ================ ============ ============ ============ ============
   bit_errors       0            0            0            0
   margin_one_v     0.285412     0.285404     0.325885     0.325881
   access_ns        26.3553      26.3563      27.0215      27.023
   energy_pj        0.229833     0.228938     0.217552     0.217452
   trip_v           0.53419      0.53419      0.489046     0.489046
   t_zero_ns        6.9252       6.9265       13.4557      13.4583
   rwl_delay_ns     1.2093       1.2092       2.4518       2.4518
   ================ ============ ============ ============ ============

KLU on this machine
   In the extracted column's testbenches the matrix is not what bounds
   the run on this machine. A pattern of ``column_rw`` at ``tt`` spent
   30.3 s of its 43.2 s transient in loading the devices and 9.5 s in
   factoring and solving (``rusage`` after the run), and KLU cut the
   latter to 5.9 s but left the whole run at 143.5 s against 143.4 s.
   With the row loads of one cell KLU took 89.1 s against 107.6 s, with
   the same figures. KLU also took ``model_access`` at ``tt`` from
   65.5 s to 56.6 s, ``column_leakage`` at ``tt`` from 41.5 s to
   35.9 s, ``column_standby`` at ``ff_hot`` from 43.7 s to 38.5 s and
   ``cell_write_mc`` at ``fs_cold``, 0.6 V from 2.39 s to 2.30 s, each
   with the same figures, and stays in those testbenches. It is not used
   in ``cell_margin_mc``, where the design review measured 80 % more CPU
   with it.

Reload of the first pattern
   ``column_rw``, ``column_standby``, ``column_leakage`` and the reads of
   ``model_access`` loaded the deck and then reloaded it with ``reset``
   for their first pattern or background. The first one now runs on the
   deck as loaded. With KLU as well, ``column_rw`` gave the same figures
   as before to every printed digit at ``tt`` and ``ss_cold``, 0.8 V and
   1.0 V, apart from 0.00002 pJ of read energy at ``ss_cold``, 1.0 V.
   ``model_access`` moved by at most 0.027 ns (model access time at
   ``ss_cold``) and 0.03 mV in the '1' level, and ``column_leakage`` and
   ``column_standby`` moved by at most 0.5 % (0.0043 nA at ``ss_cold``),
   which includes the re-sized write assist.

Budget met
   A clean-clone run of ``.ci/run`` with an empty home folder (commit
   e175fe3) took 10 min 24 s of wall time and 70.5 min of CPU time
   (68.8 min user, 1.7 min system) on 8 cores, a third of the baseline
   and within the 107 minutes of the budget, with SIGNOFF PASS on all
   five configurations. From the run folders' times under CI's load,
   the 18 runs of ``column_rw`` took 1,893 s, the 301 of
   ``cell_margin_mc`` 1,098 s and the 207 of ``cell_write_mc`` 508 s.
   Limited to 2 cores (``taskset -c 0,1 bash .ci/run``, commit 78627b4,
   which differs only in documents and a schematic comment) the run took
   40 min 54 s of wall time and 79.3 min of CPU time, with smaller runs
   of other work on two of the other cores. Its CPU time was an eighth
   more than on 8 cores, and its cause was not looked into.

Output step below 0.8 V
   The read schedule at 0.7 V is about twice as long as at 0.8 V, and
   the 500 ps output step bounds the time step of ``column_rw``. Below
   0.8 V the step now grows with the strobe delay (1.2 ns at 0.7 V,
   1.9 ns at 0.6 V), and from 0.8 V up it stays 500 ps. At ``tt``,
   0.7 V a run took 129.9 s of CPU in place of 159.2 s (alone, ``taskset
   -c 0``), and against the 500 ps step the '1' margin moved by
   0.017 mV, the access time by 0.010 ns, the '0' time by 0.056 ns and
   the read energy by 0.9 % (0.1702 pJ to 0.1686 pJ) (``signoff sim
   signoff/rocky.toml column_rw --corner tt --at vdd=0.7``, extracted).
Statistics from tcllib
----------------------

scripts/records_lib.tcl takes the mean, the sample sigma and the median
from tcllib's math::statistics (version 1.6.1 here), and the normal
distribution from math::special's erfc. Three of tcllib's own functions
were tried and not taken. math::statistics::Inverse-cdf-normal gives
1.96096 at 0.975 against 1.959964, and -4.2719 at 1e-5 against
-4.2649, and its cdf-normal gives 0.974972 at 1.959964, so the normal
quantile is the bisection of 0.5 erfc(|x|/sqrt 2), which meets the old
tests to 1e-6. math::special::erfc returns 0 in place of 2 from -10
down, which first drove the bisection to its bound, so it is taken at
positive arguments alone. math::statistics has no binomial
distribution, and its incomplete beta function raised a domain error
for the upper bound of 0 failures in 10,000 trials, so the exact
binomial interval keeps its own summed binomial distribution. The
records' tests pass with the same limits as before (``tclsh
tests/run.tcl``).

Read path at 0.6 V
------------------

The read buffer and the latch now read down to 0.6 V. Every NMOS of
the latch that conducts at 0.6 V is an lvt device of 0.35 um or
longer, the read buffer's pull-down is lvt, and the strobe delay, the
strobe pulse and the precharge time have their own entries at 0.6 V
and 0.7 V. The sizes that changed are:

======= ========================= =================== ===================
Device  Function                  Before              Now
======= ========================= =================== ===================
MNB     read buffer pull-down     nfet_01v8 1.2/0.5   nfet_01v8_lvt 2.0/0.5
MNS     strobe inverter           lvt 1.0/0.15        lvt 3.0/0.35
MPT1    input gate, PMOS          lvt 2.0/0.5         lvt 2.0/0.45
MNT1    input gate, NMOS          lvt 1.0/0.15        lvt 2.0/0.35
MPO     output inverter, PMOS     lvt 2.5/0.45        lvt 2.0/0.45
MNO     output inverter, NMOS     lvt 1.5/0.15        lvt 2.0/0.35
MNF     keeper inverter, NMOS     nfet_01v8 0.42/1.0  nfet_01v8_lvt 0.42/1.0
MNT2    keeper gate, NMOS         nfet_01v8 0.42/0.15 nfet_01v8_lvt 0.42/0.35
======= ========================= =================== ===================

MPS, MPF, MPT2, MPB and the precharge are unchanged. The periphery
grows from 46.665 um to 48.465 um in height, because MNS is a 3 um
strip in the read row, and the latch row stays within the column
pitch. The timing entries below 0.8 V are:

======== ================ ============ ==============
Supply   Strobe delay     Strobe pulse Precharge time
======== ================ ============ ==============
0.6 V    215 ns (was 95)  40 ns (5)    40 ns (60)
0.7 V    44 ns (was 60)   10 ns (5)    16 ns (40)
======== ================ ============ ==============

The entries at 0.8 V and 1.0 V are unchanged. Unless stated
otherwise, a figure marked scratch comes from a copy of
``periphery_read`` on the schematic read buffer and latch, with 1.5 fF
on N, 2.5 fF on RBX and 8 fF on DOUT for the wires, which was run
while the latch was sized and not kept.

DOUT load of the testbenches
   Every testbench loaded DOUT with the bench buffer, whose input
   devices grew to lvt 16/0.35 for 0.6 V, so the latch drove about
   11 um2 of gate besides the 20 fF of global data line. The load is
   now ``next_stage`` in benches/lib/drive.spice, an lvt inverter of
   1.0/0.35 devices, on every ``xdout_load`` line. With the former
   latch on the extracted periphery it opens in 3.36 ns at ``ss_cold``
   and 2.59 ns at ``fs_cold``, 0.8 V, against 4.59 ns with the bench
   buffer as its load (``signoff sim signoff/periphery.toml
   periphery_read --corner C`` on a copy of the former commit with the
   new load).

Voided periphery read at 0.6 V
   With the former latch ``periphery_read`` printed no figure at any
   of the five corners at 0.6 V, nor at ``ss_cold`` and ``fs_cold``,
   0.7 V. The '1' read failed, DOUT stayed low, and the testbench then
   looked for a DOUT edge on the '0' read that followed, found none and
   voided the run. It now looks for an edge only when DOUT at the
   strobe's rise differs from the value read, as ``column_rw`` does, so
   a failed read is counted as a bit error.

'1' margin at fs
   With the former read buffer the trip point at fs, 70 C, 0.6 V is
   0.554 V while a '1' holds RBL at 0.600 V at the latch instant, which
   leaves 45 mV (scratch testbench of one schematic cell against 63
   leaking read ports, with the RBL wire of ``cell_margin_mc``). At
   ``fs_cold`` it leaves 82 mV. A lower trip point needs a stronger
   pull-down against the lvt pull-up. The trip points of the options
   tried, from a DC sweep of the two devices alone:

   =================================== ========= ========= ========= ========= =========
   Pull-down (pull-up lvt 3.0/0.5)     fs, 70 C  fs_cold   ss_cold   sf_cold   fs, 70 C
                                       0.6 V     0.6 V     0.6 V     0.6 V     0.8 V
   =================================== ========= ========= ========= ========= =========
   nfet_01v8 1.2/0.5 (before)          0.554 V   0.523 V   0.394 V   0.334 V   0.644 V
   nfet_01v8 6.0/0.5                   0.500 V   0.481 V   0.359 V   0.306 V   0.580 V
   nfet_01v8 1.2/0.5, pull-up 3.0/1.0  0.504 V   0.479 V   0.357 V   0.297 V   0.593 V
   nfet_01v8_lvt 1.2/0.5               0.496 V   0.467 V   0.348 V   0.283 V   0.580 V
   nfet_01v8_lvt 2.0/0.5 (kept)        0.479 V   0.454 V   0.335 V   0.273 V   0.560 V
   =================================== ========= ========= ========= ========= =========

   The lvt pull-down also carries about 1.9 uA at ``ss_cold``, 0.6 V,
   where the former one carried 0.12 uA, and it must take the charge of
   the latch's node N on a '1'. A longer pull-up would slow the charge
   of N on a '0' at ``sf_cold``. The trip sigma over 40 mismatch
   samples is 5.4 mV at ``ss_cold``, 0.8 V, against 5.8 mV before.

Latch at 0.6 V
   The former latch with the new DOUT load did not change DOUT within
   the 5 ns strobe at ``ss_cold`` or ``fs_cold``, 0.6 V. STROBEB fell
   3.6 ns after STROBE at ``ss_cold`` and not at all at ``fs_cold``,
   where the bench buffer passed the pulse only 3.9 ns wide (scratch).
   The attempts, at 0.6 V (scratch), with the latching time from
   STROBE's rise to DOUT's 50 % on the '1' and the '0' read:

   ===== ============================================ ========= ================================
   Try   Change                                       Strobe    Result
   ===== ============================================ ========= ================================
   1     MNS 2/0.35, MNT1 2/0.35, MNO 3/0.35, keeper  5 ns,     STROBEB falls in 1.75 ns at
         NMOS lvt, former read buffer                 10 ns     ``ss_cold``, but N does not
                                                                cross on the '1' in 5 ns at any
                                                                corner. With 10 ns, '1' in
                                                                12.3 ns and the '0' lost at
                                                                ``ss_cold``
   2     as 1 with MNB lvt 2.0/0.5, MNO 1.5 to 3 um   20 ns     slowest read 19.0 ns to 26.9 ns,
         at 0.35 um, MPO 1.0/0.35 to 2.5/0.45, MPT1             and the '0' lost at ``sf_cold``
         2 to 3 um                                              with MPO 2.5/0.45
   3     MPT1 3 and 4 um at 0.45 um, in place of 2 um 30 ns     '0' read at ``sf_cold`` 20.6 ns
                                                                and 21.1 ns against 21.4 ns
   kept  MNS 3/0.35, MPT1 2/0.45, MNT1 2/0.35,        30 ns,    13.4/18.1 ns at ``ss_cold``,
         MPO 2/0.45, MNO 2/0.35, keeper NMOS lvt      40 ns     7.1/11.8 ns at ``fs_cold``,
                                                                15.9/21.4 ns at ``sf_cold``
   ===== ============================================ ========= ================================

   The first try failed on the former read buffer's pull-down, which
   could not take N's charge through the input gate. The second showed
   the '0' read as the slow one. When the input gate opens, the charge
   of N pulls RBX from 0.6 V to 0.49 V, so the input gate's PMOS has
   only 0.49 V of gate drive, and at ``sf_cold`` MPB recharges both
   nodes at about 36 mV/ns. The output inverter's gate is N's load, so
   a wider output inverter is no faster. A wider MPT1 adds junction to
   N without more drive (third try). MPT1 at 0.35 um reads the '0' at
   ``sf_cold`` in 16.2 ns, but leaks 320 nA at ff, 70 C, 1.0 V with a
   '0' latched, against 78 nA at 0.45 um, so the pulse is widened to
   40 ns at 0.6 V in its place. A 0.6 V read takes about 300 ns, so
   the wider pulse costs little. The keeper NMOS are lvt as
   well, because they hold N low at 0.6 V against the input gate's PMOS
   leakage while RBX is high for the 215 ns before a '0' is strobed.

Strobe delay at 0.6 V and 0.7 V
   The strobe delay is the mean plus four sigma of the time from the
   row select to RBX's rise on a '0', over 100 mismatch samples of one
   schematic cell with its wordline driver and row, 63 leaking read
   ports, the precharge and the read buffer (scratch testbench). With
   the 33.7 fF RBL wire of ``cell_margin_mc`` the nominal time at
   ``ss_cold``, 0.6 V was 131.4 ns, while the extracted column gave
   139.45 ns (``signoff sim signoff/rocky.toml column_rw --corner
   ss_cold --at vdd=0.6``), so the wire was raised by 7.3 fF, which
   gives 139.5 ns there and 86.7 ns against 87.9 ns at ``fs_cold``:

   ========= ======= ========= ======= ======== ======== ===============
   Corner    Supply  Nominal   Mean    Sigma    Worst    Mean + 4 sigma
   ========= ======= ========= ======= ======== ======== ===============
   ss_cold   0.6 V   139.5 ns  142.4   17.6     203.7    212.6 ns
   fs_cold   0.6 V   86.7 ns   88.7    11.9     130.3    136.2 ns
   ss_cold   0.7 V   33.1 ns   33.4    2.5      42.1     43.4 ns
   fs_cold   0.7 V   21.7 ns   22.0    1.8      28.1     29.1 ns
   ========= ======= ========= ======= ======== ======== ===============

   The entries are 215 ns and 44 ns. With the 33.7 fF wire the same
   seeds gave 199.8 ns at ``ss_cold``, 0.6 V, and a first entry of
   200 ns, which the worst sample with the raised wire (203.7 ns) would
   have missed. At
   ``sf_cold``, 0.6 V a cell whose QB starts at 0.537 V, the least level
   left by a write at the end of the write-to-read gap, reads '0' in
   68.3 ns at mean plus four sigma (40 samples, same testbench).

Precharge time at 0.6 V and 0.7 V
   From a fully discharged RBL with 64 read ports, the RBL wire and the
   read buffer, the precharge brings RBL within 5 mV of VDD in 37.4 ns
   at ``sf_cold``, 0.6 V and in 15.2 ns at 0.7 V, measured from PCHB's
   fall at the bench buffer's input (scratch testbench). ``ss_cold`` is
   faster (26.2 ns and 13.2 ns). The entries are 40 ns and 16 ns. The
   0.8 V entry of 20 ns stays as it is, although its own 5 mV time is
   8.4 ns.

Figures of the low-voltage read
   Latching time from STROBE's rise to DOUT's 50 %, worst of the '1'
   and the '0' read, on the extracted periphery (``signoff sim
   signoff/periphery.toml periphery_read --corner C --at vdd=V``), with
   the width of the strobe at the STROBE pin at ``fs_cold``:

   ============ ========= ========= ========= ===================
   Corner       0.6 V     0.7 V     0.8 V     0.8 V, former latch
   ============ ========= ========= ========= ===================
   ss_cold      20.1 ns   6.0 ns    2.70 ns   4.59 ns
   fs_cold      12.6 ns   3.5 ns    1.78 ns   3.58 ns
   sf_cold      24.3 ns   6.6 ns    2.65 ns   4.15 ns
   tt           6.8 ns    2.9 ns    1.68 ns   2.66 ns
   ff, 70 C     3.6 ns    1.9 ns    0.71 ns   1.05 ns
                                    (1.0 V)   (1.0 V)
   strobe pulse 39.0 ns   9.9 ns    5.0 ns    5.0 ns
   ============ ========= ========= ========= ===================

   The former latch's figures are those of the README, with the bench
   buffer as its DOUT load. ``column_rw`` on the extracted column
   (``signoff sim signoff/rocky.toml column_rw --corner C --at vdd=V
   --at temp=T``), nominal devices:

   ========= ======= ====== ========== ========== ========= ========== =========
   Corner    Supply  Errors '1' margin Trip point '0' time  Access     Energy
   ========= ======= ====== ========== ========== ========= ========== =========
   tt        0.6 V   0      235.6 mV   0.374 V    40.4 ns   219.3 ns   0.129 pJ
   ss_cold   0.6 V   0      272.7 mV   0.335 V    139.5 ns  227.5 ns   0.127 pJ
   fs_cold   0.6 V   0      150.8 mV   0.455 V    87.9 ns   224.6 ns   0.142 pJ
   sf_cold   0.6 V   0      330.4 mV   0.273 V    50.6 ns   232.2 ns   0.127 pJ
   ff, 70 C  0.6 V   0      181.7 mV   0.416 V    13.6 ns   217.3 ns   0.589 pJ
   fs, 70 C  0.6 V   0      119.3 mV   0.479 V    34.2 ns   220.2 ns   0.584 pJ
   tt        0.7 V   0      295.9 mV   0.418 V    13.9 ns   45.4 ns    0.175 pJ
   ss_cold   0.7 V   0      328.9 mV   0.380 V    32.9 ns   46.3 ns    0.163 pJ
   fs_cold   0.7 V   0      217.3 mV   0.496 V    21.9 ns   46.1 ns    0.186 pJ
   sf_cold   0.7 V   0      386.5 mV   0.319 V    16.1 ns   47.4 ns    0.150 pJ
   ff, 70 C  0.7 V   0      248.3 mV   0.458 V    6.7 ns    45.0 ns    0.260 pJ
   fs, 70 C  0.7 V   0      181.1 mV   0.521 V    12.4 ns   45.6 ns    0.299 pJ
   ========= ======= ====== ========== ========== ========= ========== =========

   At 0.8 V the same testbench gives, before and after the change
   (the former figures from a copy of the former commit):

   ========= ====== ========== ========= ========= =========
   Corner    Errors '1' margin Access    Energy    '0' time
   ========= ====== ========== ========= ========= =========
   tt        0, 0   285.4 mV,  26.36 ns, 0.229 pJ, 6.93 ns,
                    357.5 mV   25.52 ns  0.239 pJ  7.28 ns
   ss_cold   0, 0   325.9 mV,  27.02 ns, 0.217 pJ, 13.46 ns,
                    388.6 mV   25.34 ns  0.223 pJ  13.97 ns
   ========= ====== ========== ========= ========= =========

   At fs, 70 C, 0.8 V the '1' margin is 246.5 mV and the read energy
   0.347 pJ, and at ff, 70 C, 0.8 V the energy is 0.285 pJ. The read
   energy at 70 C, 0.6 V is above the 0.5 pJ that the specification
   binds at 0.8 V. It is charge drawn over a read window of about
   300 ns. The standby current of the column is 4.64 nA a bit at
   ``ff_hot`` (``signoff run signoff/column.toml``), against 4.40 nA
   before. One ``column_rw`` run at ``tt``, 0.6 V took 260.6 s of CPU
   time and 663 MB (``/usr/bin/time ngspice -b run.sp`` on the deck
   alone, with other jobs on the machine).

   ``signoff run signoff/rocky.toml`` passes with the new sizes and
   timing, every row from 0.8 V to 1.0 V included. The least '1'
   margin at 0.8 V is 280.7 mV at ``fs_cold`` (206 mV before), the
   mismatch margin at mean less four sigma is 364.6 mV at ``ss_cold``,
   the '0' slack at mean less four sigma is 14.65 ns at ``ss_cold`` and
   19.14 ns at ``fs_cold``, the standby current is 4.66 nA a bit at
   ``ff_hot``, 1.0 V, and the model's access time is within 1.4 % of
   the extracted column's at ``tt``.

Rows of the read at 0.6 V
   The read path at 0.6 V and 0.7 V is held by project rows of
   signoff/rocky.toml (function at 0.6 V at every corner and fs,
   70 C, function at 0.7 V at ``ss_cold`` and ``fs_cold``, '1' margin
   and read energy at 0.6 V) and of signoff/periphery.toml (read and
   latch opening within the 40 ns pulse at 0.6 V). A clean-clone run of
   ``.ci/run`` (commit a08aaa7) met every one but the read energy at
   0.6 V and 70 C, with the output step that grows below 0.8 V:
   0.601 pJ at ff, 70 C and 0.581 pJ at fs, 70 C, against 0.126 pJ at
   ``tt``. The wordline drivers draw 0.458 pJ and 0.331 pJ of that from
   VDDWL, most of it their leakage over the read cycle, and the column
   0.143 pJ and 0.251 pJ. Both rows stood in signoff/pending with these
   figures until the cut described under Read energy at 0.6 V. The run took
   18 min 50 s and 124.4 CPU minutes on 8 cores. In it ``column_rw``
   at ``tt``, 0.8 V took 175.0 s of CPU alone (two other runs on other
   cores) against 89.1 s before the latch's re-sizing, and its first
   pattern took 49.5 s for 6,568 iterations against 41.0 s for 6,654.

CPU time of column_rw under load
   The fifth more CPU for each iteration of ``column_rw`` after the
   latch's re-sizing is the machine's load, not the circuit. The decks
   that ``signoff sim signoff/rocky.toml column_rw --corner tt --at
   vdd=0.8`` wrote at commit 5b92be9 (before the DOUT load and the
   latch's re-sizing) and at 5c2daa3 were run side by side with
   ``rusage`` after each pattern, while five to seven other ngspice
   runs shared the machine. They took 126.7 s and 126.4 s of CPU, and their first
   patterns 41.0 s for 6,654 iterations and 40.9 s for 6,590. The same
   deck took 89.1 s alone, so CPU time under CI's load can be 1.4 to
   2 times the figure alone, which also accounts for most of the spread
   between clean-clone runs of one design (94 to 140 CPU minutes).

Read energy at 0.6 V
   At 70 C, 0.6 V the 128 idle wordline drivers drew 1.88 uA from
   VDDWL at ff and 0.99 uA at fs (``column_rw``, averaged over the
   precharge phase). Each idle driver leaks through its header and
   pull-up in series. The native header's gate sits at 0 V and still
   conducts, so the node between the two settles only 0.13 V to 0.2 V
   below VDDWL. At fs, 70 C the selected read driver added 0.60 uA
   while its row was high, the off-current of its lvt 4/0.35 input
   pull-up (MP1) at a fast-PMOS corner. The headers are now longer and
   MP1 is longer and wider:

   ========== ============================= =========================
   Device     Before                        Now
   ========== ============================= =========================
   MNH, read  nfet_03v3_nvt 6/0.5           nfet_03v3_nvt 10/0.55
   MP1, read  pfet_01v8_lvt 4/0.35          pfet_01v8_lvt 8/0.45
   MNH, write nfet_03v3_nvt 4/0.5           nfet_03v3_nvt 8/0.55
   ========== ============================= =========================

   Within the native's model bin from L=0.5 um to 0.6 um the idle
   leakage falls three times from 0.5 um to 0.55 um, and the wider
   header restores most of the rise. The next bin, from 0.6 um, gives
   half the current at the edge, and with a 6/0.8 header RWL was still
   29 mV short of VDD 185 ns after the select at ``ss_cold``, 0.6 V,
   which would starve the read port. A scratch
   testbench of one driver with its 32-cell row and the bench buffer
   gave, before and after:

   ================================ ==================== ====================
   Figure                           Before               Now
   ================================ ==================== ====================
   idle read driver, ff, 70 C       16.6 nA              6.9 nA
   idle write driver, ff, 70 C      11.2 nA              5.2 nA
   selected read driver, fs, 70 C   603 nA               174 nA
   RWL rise, ss_cold, 0.6 V / 0.8 V 8.1 ns / 2.45 ns     9.5 ns / 2.83 ns
   WWL rise, ss_cold, 0.6 V / 0.8 V 8.2 ns / 2.24 ns     9.1 ns / 2.39 ns
   RWL fall, sf_cold, 0.6 V         7.6 ns               12.9 ns
   ================================ ==================== ====================

   The rise and fall are from the input's 50 % to the output's 50 %.
   The first attempt had MP1 at 4/0.5, which leaked 79 nA but took
   23.7 ns to bring RWL down at ``sf_cold``, 0.6 V. The cell that read
   '0' then fought the precharge for longer, RBL ended the 40 ns
   precharge phase 32 mV below VDD in ``cell_margin_mc`` (nominal), and
   the '1' margin at ``sf_cold``, 0.6 V fell from 330.7 mV to
   311.3 mV. At 8/0.45 the fall is 5.3 ns longer than before, RBL is
   back within 3.2 mV of VDD when the read after a '0' releases the
   precharge at ``sf_cold``, 0.6 V (``column_rw``, extracted), and
   lengths of 0.4 um to 0.5 um and stacks of two lay on the same trade
   between the fall and the leakage. ``signoff sim signoff/rocky.toml
   column_rw --corner C --at vdd=V --at temp=T`` on the extracted
   column gave, before (clean-clone run of commit 7a65748), with MP1 at
   4/0.5, and now (the same figures as the clean-clone sign-off run of
   commit bde6319):

   ========= ======= ===================== ===================== ===================
   Corner    Supply  Energy                VDDWL part            '1' margin
   ========= ======= ===================== ===================== ===================
   ff, 70 C  0.6 V   0.601, 0.385, 0.390   0.458, 0.238, 0.247   181.6 mV (all)
   fs, 70 C  0.6 V   0.581, 0.413, 0.432   0.331, 0.164, 0.183   119.3 mV (all)
   sf_cold   0.6 V   0.125, 0.134, 0.124   0.067, 0.066, 0.065   330.7, 311.3, 327.7
   ========= ======= ===================== ===================== ===================

   Energies are in pJ. Every run read and wrote right. With MP1 at
   4/0.5, which changes neither the rise nor the '0' read, the '0'
   time at ``ss_cold`` went from 139.1 ns to 142.7 ns at 0.6 V and from
   13.97 ns to 15.47 ns at 0.8 V, more than the RWL delay (7.95 ns to
   9.33 ns and 2.45 ns to 2.83 ns), because the slower header delays
   the last part of the rise.

'0' slack with mismatch at 0.6 V
   ``cell_margin_mc`` first printed no figure at 0.6 V. It counted every
   '0' read as wrong, because RBX was still high 10 ns after the latch
   instant, where the run ended, and once the run was longer the write
   of 0 failed at ``fs_cold``, because the bench wrote its cell from
   bench buffers without the assist. The cell is now written through
   the column's own write wordline driver and row load, write driver and
   write assist, with the drawn write bitline wires and the 63 unselected
   access devices on each write bitline, and below 0.8 V the run ends
   two precharge phases after the second read. At 0.8 V the '1' margin
   did not move and the '0' figures moved by under 0.01 ns at ``tt``,
   ``ss_cold``, ``fs_cold`` and ``ff_hot``, and the planted circuit
   fault still gives 2 wrong reads. A run at 0.8 V now takes 4.1 s of
   CPU against 3.2 s.

   With the bench-buffer write the output step that grows with the
   strobe delay moved the slack at ``sf_cold``, 0.6 V by 2.7 ns, because
   the node written high recovered slowly from about 0.31 V after a WWL
   fall that overshot by 150 mV. With the column's write path the
   grown step (1.72 ns at 0.6 V) moves every figure by at most 0.21 ns
   and 0.3 mV against a 200 ps step at ``ss_cold`` and ``sf_cold``
   (nominal devices), and a run takes 3.6 s in place of 12 s.

   The clean-clone sign-off run of commit bde6319 gave, over 100
   samples at 0.6 V:

   ================ ========= ======== ====================
   Figure           Corner    Mean     Sigma
   ================ ========= ======== ====================
   '0' slack        ss_cold   119.4 ns 14.96 ns
   '0' slack        fs_cold   169.0 ns 10.15 ns
   '0' slack        sf_cold   208.1 ns 8.21 ns
   '0' time         ss_cold   135.2 ns 14.99 ns
   '0' time         fs_cold   84.7 ns  10.17 ns
   ================ ========= ======== ====================

   The slack at mean less four sigma is 59.5 ns, 128.4 ns and 175.3 ns,
   and the '0' time from the row select at mean plus four sigma is
   195.2 ns at ``ss_cold``, so the 215 ns strobe delay has 19.8 ns to
   spare. It was set from 212.6 ns in a scratch deck that was not kept,
   and the difference was not traced. At 0.7 V ``signoff sim
   signoff/rocky.toml cell_margin_mc --corner ss_cold --at vdd=0.7
   --samples 100`` at commit c5731ab gave 42.1 ns against the 44 ns
   entry (29.4 ns at ``fs_cold``). The '0' time is skewed toward slow
   cells, and the slowest of the 100 samples at ``ss_cold``, 0.6 V
   (195.8 ns) lies past the four-sigma point, so mean plus four sigma
   understates the tail somewhat. With the column's write path
   ``sf_cold`` reads its '0' fastest, because the node written high is at 0.58 V when the row
   is selected, against 0.42 V with the bench-buffer write.


Hold SNM at 0.5 V
   The core stops above 0.5 V. ``signoff sim signoff/rocky.toml
   snm_hold --corner fs_cold --at vdd=0.5 --samples 100`` (schematic
   cell, run once outside CI, with its 70 C variant) gave:

   ========= ========= ======= ======= ==================== ==============
   Corner    Nominal   Mean    Sigma   Mean less 4 sigma    Least sample
   ========= ========= ======= ======= ==================== ==============
   fs, 0 C   83.2 mV   75.1 mV 11.1 mV 30.7 mV              51.5 mV
   fs, 70 C  60.0 mV   51.7 mV 11.3 mV 6.5 mV               27.6 mV
   ========= ========= ======= ======= ==================== ==============

   Against the 60 mV at mean less four sigma that holds at 0.6 V
   (84.5 mV and 62.3 mV there), both fail, and at 70 C even the mean
   fails. At fs the fast PMOS and slow NMOS skew both inverters'
   switching points, and below threshold their gain is low, so the
   smaller eye of the butterfly closes first. A lower floor needs a new
   core with its own layout.
