Rocky-bitline read column
=========================

Rocky-bitline is one read column of a low-voltage SRAM macro on SKY130.
A read bitline (RBL) carries 64 9T cells, each a 6T core with a
three-device read port. N1 connects RBL to the inner node X under the
read wordline, N2 pulls X to VSS when QB is high, and N3 ties X to RWL
when Q is high. In an unselected row X therefore sits at 0 V whatever
the cell stores, and every unselected cell leaks onto RBL alike (the 9T
read port of *A 9T SRAM with data-independent read-bitline leakage and
RBL boosting for ultra-low-voltage operation*, Section III.A). A PMOS
precharge, a tri-state write driver, read and write wordline drivers, a
skewed-inverter read buffer and a strobed static latch complete the
column. It reads any data pattern at 0.8 V and works from 0.8 V to
1.0 V between 0 C and 70 C. Below 0.8 V a low-voltage mode, with its
own strobe delay, strobe pulse and precharge time and a negative-bitline
write assist under the input WA, reads and writes the column at 0.6 V at
every corner and at 0.7 V at the corners run there (README, Low-voltage
read path and Low-voltage write path). All margins are untrimmed.

Block diagram
-------------

::

      RIN0..63   WIN0..63
          |          |
     +------------------------+
     | row_drivers            |  64 wl_driver (RWL), 64 wwl_driver (WWL), on VDDWL
     +------------------------+
          | RWL0..63 | WWL0..63
     +------------------------+
     | tile8 x 8              |  row 63 at the top
     |   bitcell9t x 8 each   |  RBL, WBL and WBLB run the full height
     +------------------------+
     | periphery              |  row 0 next to it
     |   precharge       RBL  |
     |   write_driver    WBL, WBLB
     |   write_assist    VSSW |
     |   read_buffer     RBX  |
     |   latch                |
     +------------------------+
        PCHB WE D WA STROBE   DOUT

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - RWL0..RWL63
     - in
     - read wordlines, active high
   * - WWL0..WWL63
     - in
     - write wordlines, active high
   * - PCHB
     - in
     - RBL precharge, active low
   * - WE
     - in
     - write enable, WBL and WBLB are driven while it is high
   * - D
     - in
     - write data, WBL follows D and WBLB its complement
   * - WA
     - in
     - write assist, asserted by the timing block during every write
       below 0.8 V, held low from 0.8 V to 1.0 V
   * - STROBE
     - in
     - the latch is transparent while STROBE is high, and its falling
       edge is the latch instant
   * - DOUT
     - out
     - latched read data, equal to the stored Q
   * - RBL
     - inout
     - read bitline, brought out for the trip-point measurement
   * - VDD, VSS
     - supply
     - column and periphery supply, wells and substrate
   * - RIN0..63, WIN0..63
     - in
     - row selects of row_drivers, from the macro's decoder
   * - VDDWL
     - supply
     - wordline supply of row_drivers

Operation
---------

A read starts with PCHB low, which holds RBL at VDD. PCHB rises, and the
row select RIN rises trelease later, at t0. A cell holding 0 turns on N1
and N2 and discharges RBL. A cell holding 1 keeps N2 off while N3 lifts X
toward RWL, so RBL stays high apart from leakage and the charge that X
takes. The read buffer switches RBX high when RBL falls below its trip
point. STROBE rises at t0 + tSTB and falls tstrobe later, after which
DOUT holds the stored value. The row select falls 1 ns after the latch
instant, and PCHB falls 1 ns later for the precharge phase.

The precharge device's gate overlap couples the PCHB edge onto RBL, so
RBL sits 12 mV to 31 mV above VDD from the precharge release until the
read (``v_lift`` of the model's characterisation, ``sf_cold`` to
``ff_hot`` at 1.0 V). Every '1' margin below includes this lift.

A write raises WE with D valid, pulses the row's write select for the
write pulse, and drops WE the hold time after the write select falls.
The next read's row select may rise the write-to-read gap after the
write select falls. Outside writes WBL and WBLB float.

Below 0.8 V WA rises the assist delay after WE and falls with WE. It
first turns off the footer between the write driver's pull-down stacks
(VSSW) and VSS, and then drops the plate of a MIM capacitor, which kicks
VSSW and the low write bitline below VSS. From 0.8 V up WA is held low
and the footer stays on.

An assisted write leaves its low write bitline below VSS. Once WE falls
the driver lets go of both bitlines, and the low one floats at its
kicked level until the next write. At 0.6 V with nominal devices the
shallower write (WBLB, which carries 57.9 fF of wire against 37.1 fF on
WBL) is kicked at least 130 mV below VSS, and the deepest level up to
the next write is at most 187 mV, at the five corners (``signoff run
signoff/rocky.toml``, rows ``assist_kick_floor_0v6`` and
``assist_kick_ceiling_0v6``). With the MIM capacitor's low section
against fs at 0 C and 70 C and its high section against sf at 0 C the
kick spans 107 mV to 187 mV (``signoff run signoff/kick.toml``). The
unselected cells on the kicked bitline are held by the static disturb
rows, which take their hold margin with the bitline 200 mV below VSS.

In standby every wordline and WE are low and PCHB stays low, so RBL is
held at VDD and no node of the read path floats. The standby figures
hold with D low.

Timing
~~~~~~

The strobe delay depends on the supply alone and is the same at every
corner and temperature. The macro's timing block launches the row
select and the strobe together. Between table points every time is
interpolated linearly in VDD (the 0.9 V column is interpolated). Times
are measured between the row selects, WE, WA and the strobe at the
inputs of identical buffers.

.. list-table::
   :header-rows: 1

   * - Supply
     - Strobe delay tSTB
     - Strobe pulse
     - Precharge release to row select
     - Precharge time
     - Write pulse
     - Write-to-read gap
     - WE hold after the write select
     - Assist delay, WE to WA
   * - 0.6 V
     - 215 ns
     - 40 ns
     - 2 ns
     - 40 ns
     - 150 ns
     - 60 ns
     - 20 ns
     - 50 ns
   * - 0.7 V
     - 44 ns
     - 10 ns
     - 2 ns
     - 16 ns
     - 80 ns
     - 40 ns
     - 8 ns
     - 20 ns
   * - 0.8 V
     - 25 ns
     - 5 ns
     - 2 ns
     - 20 ns
     - 25 ns
     - 30 ns
     - 3 ns
     - WA low
   * - 0.9 V
     - 17.5 ns
     - 5 ns
     - 2 ns
     - 15 ns
     - 17.5 ns
     - 20 ns
     - 3 ns
     - WA low
   * - 1.0 V
     - 10 ns
     - 5 ns
     - 2 ns
     - 10 ns
     - 10 ns
     - 10 ns
     - 3 ns
     - WA low

Every entry is a minimum at every corner. The strobe pulse is the width
at the latch's STROBE pin, at least 39.0 ns, 9.9 ns and 5.0 ns at
0.6 V, 0.7 V and 0.8 V at ``fs_cold`` after the bench buffer.

The strobe delay at 0.8 V and 1.0 V is set by the slow-NMOS corners,
where a four-sigma weak cell still leaves more than 12 ns before the
latch closes at 0.8 V. At 0.6 V and 0.7 V it covers the mean plus four
sigma of the '0' time from the row select to RBX at ``ss_cold`` over
100 mismatch samples of ``cell_margin_mc``, 195.2 ns in the clean-clone
sign-off run of commit bde6319 and 42.1 ns in ``signoff sim
signoff/rocky.toml cell_margin_mc --corner ss_cold --at vdd=0.7
--samples 100``, and the precharge
time brings RBL within 5 mV of VDD at ``sf_cold``. The strobe pulse at
0.6 V covers the latch's 24.3 ns at ``sf_cold``. The write pulse covers the slowest cell flip at
``fs_cold``, and the write pulse with the gap covers the recovery of the
node written high at ``sf_cold``.

Electrical characteristics
--------------------------

The tables and curves of this section and of the model and records
sections come from runs made before the wordline drivers, the write
driver, the bench buffers, the latch and the read buffer were changed
for the low-voltage mode. The figures of the sign-off run after the
change are in the README (``signoff run signoff/rocky.toml`` on a clean
clone of commit bde6319). They differ most in the read energy at 70 C
(0.325 pJ in place of 0.440 pJ at fs, 70 C, 0.8 V), the '1' margin,
which rose by about 70 mV with the read buffer's lower trip point, the
RWL delay, and the wordline drivers' standby current, which the split
table overstates many times over (18.5 nA in place of 843 nA at ff,
1.0 V, 70 C, schematic drivers, in ``signoff sim sweeps/datasheet.toml
standby_split --corner ff_hot`` of commit 55ad0a4).

The corners are the PDK's process sections with the supply and
temperature below. Section ``fs`` is slow NMOS with fast PMOS, and
``sf`` the reverse.

========= ======= ====== ============ ===========
Corner    Process VDD    Temperature  Resistors and capacitors
========= ======= ====== ============ ===========
tt        tt      0.8 V  27 C         typical
ss_cold   ss      0.8 V  0 C          high
ff_hot    ff      1.0 V  70 C         low
fs_cold   fs      0.8 V  0 C          high
sf_cold   sf      0.8 V  0 C          high
========= ======= ====== ============ ===========

Unless stated otherwise, the figures come from the whole sign-off run
``signoff run signoff/rocky.toml``, as the clean-clone ``.ci/run``
calls it, with testbench ``column_rw``. In that testbench the column is
simulated from its extraction (capacitance only), while the wordline
drivers and the 31 other cells of each active row are schematic
transistors. This source is written "extracted" below.

Read at 0.8 V
~~~~~~~~~~~~~

Access time runs from the selected RWL's 50 % rise at its driver to
DOUT's 50 % transition, and the '0' time from the row select's 50 % rise
to RBX's 50 % rise. The '1' margin is the least '1' level less the trip
point at the latch instant, with the 63 unselected cells all-0 and
all-1. Read energy is the charge drawn from VDD and VDDWL over one read
cycle times VDD, with the whole RWL driver of the selected row charged
to the column.

.. list-table::
   :header-rows: 1

   * - Corner
     - '1' margin
     - Access time
     - Read energy
     - Trip point
     - '0' time from row select
     - RWL delay
   * - tt
     - 285 mV
     - 25.4 ns
     - 0.244 pJ
     - 0.534 V
     - 7.21 ns
     - 1.41 ns
   * - ss_cold
     - 325 mV
     - 25.3 ns
     - 0.234 pJ
     - 0.489 V
     - 13.99 ns
     - 3.09 ns
   * - ff_hot at 0.8 V
     - 230 mV
     - 25.3 ns
     - 0.321 pJ
     - 0.584 V
     - 4.07 ns
     - 0.79 ns
   * - fs_cold
     - 205 mV
     - 25.9 ns
     - 0.265 pJ
     - 0.614 V
     - 8.26 ns
     - 1.61 ns
   * - sf_cold
     - 385 mV
     - 24.2 ns
     - 0.216 pJ
     - 0.430 V
     - 11.26 ns
     - 3.16 ns
   * - fs_cold at 70 C
     - 163 mV
     - 25.8 ns
     - 0.440 pJ
     - 0.644 V
     - 6.04 ns
     - 1.34 ns

The read energy splits into the column's part, drawn from VDD, and the
wordline driver's part, drawn from VDDWL, which holds the selected RWL
driver's charge and the leakage of all 128 drivers over the read cycle.
Figures of the read with the most energy, from the clean-clone
sign-off run of commit bde6319 (extracted column, schematic drivers):

.. list-table::
   :header-rows: 1

   * - Condition
     - Column (VDD)
     - Wordline drivers (VDDWL)
     - Read energy
   * - tt, 27 C, 0.8 V
     - 0.097 pJ
     - 0.147 pJ
     - 0.244 pJ
   * - ff, 70 C, 0.8 V
     - 0.111 pJ
     - 0.167 pJ
     - 0.278 pJ
   * - fs, 70 C, 0.8 V
     - 0.156 pJ
     - 0.168 pJ
     - 0.325 pJ
   * - tt, 27 C, 0.6 V
     - 0.053 pJ
     - 0.074 pJ
     - 0.127 pJ
   * - ff, 70 C, 0.6 V
     - 0.143 pJ
     - 0.247 pJ
     - 0.390 pJ
   * - fs, 70 C, 0.6 V
     - 0.249 pJ
     - 0.183 pJ
     - 0.432 pJ

At 0.6 V and 70 C most of the read energy is charge drawn over the
300 ns read cycle, mostly by the wordline drivers at ff and by the
column at fs.

All reads and writes of rows 0 and 63 in the checkerboard, all-0, all-1
and worst-case leakage patterns are correct at every corner at 0.8 V,
0.9 V and 1.0 V (extracted). With the latch and read buffer re-sized
for the low-voltage mode they are also correct at 0.6 V at every corner
and at fs, 70 C, and at 0.7 V at ``tt``, ``ss_cold`` and ``fs_cold``
(README, low-voltage read path). Before that change the latch failed at
0.7 V at ``ss_cold`` (8 wrong reads) and at ``fs_cold``.

Against supply
~~~~~~~~~~~~~~

With a fixed strobe delay a supply, the access time follows the timing
table and is nearly the same at every corner. Read energy grows with the
supply and, at ``ff_hot``, with the wordline drivers' leakage over the
read cycle. Figures from ``signoff run signoff/rocky.toml``
(``column_rw``, extracted), at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access time, 0.8 / 0.9 / 1.0 V
     - Read energy, 0.8 / 0.9 / 1.0 V
     - '1' margin, 0.8 / 0.9 / 1.0 V
   * - tt
     - 25.4 / 17.7 / 10.2 ns
     - 0.244 / 0.322 / 0.409 pJ
     - 285 / 344 / 404 mV
   * - ss_cold
     - 25.3 / 17.7 / 10.1 ns
     - 0.234 / 0.305 / 0.390 pJ
     - 325 / 383 / 441 mV
   * - ff_hot
     - 25.3 / 17.7 / 10.2 ns
     - 0.321 / 0.395 / 0.476 pJ
     - 230 / 291 / 355 mV
   * - fs_cold
     - 25.9 / 17.9 / 10.3 ns
     - 0.265 / 0.350 / 0.439 pJ
     - 205 / 266 / 328 mV
   * - sf_cold
     - 24.2 / 17.5 / 10.2 ns
     - 0.216 / 0.293 / 0.364 pJ
     - 385 / 442 / 501 mV

At ``tt``, 0.7 V the access time is 60.9 ns, the read energy 0.174 pJ and
the '1' margin 227 mV.

.. figure:: plot_supply.png

   Access time and read energy against supply at ``tt``, ``ss_cold``
   and ``ff_hot`` (``make plots``, from ``signoff sim
   signoff/rocky.toml column_rw --corner C``, extracted). The failed
   point is ``ss_cold`` at 0.7 V.

Standby current
~~~~~~~~~~~~~~~

The column's standby current, periphery included, is 4.66 nA a bit at
``ff_hot``, 1.0 V, against the specification's 20 nA
(``column_standby``, extracted, worst of three data patterns), and
4.64 nA a bit for the column alone (``signoff run signoff/column.toml``,
``column_leakage``, extracted), both with D low and from the clean-clone
sign-off run of commit bde6319. With D high the write driver's data
inverter adds the leakage of its PMOS (pfet_01v8_lvt, 1.5 um by
0.35 um), which is then off with the whole supply across it. The tile
of 8 cells alone draws 2.12 nA a bit at ``ff_hot`` (``signoff run
signoff/tile8.toml``).

The split below comes from ``make plots`` (``signoff sim
sweeps/datasheet.toml standby_split --corner C --at temp=T``). The
column is extracted, the periphery a schematic copy in the same state
on its own supply, and the cells the difference. The wordline drivers
are the whole VDDWL current of the 64 read and 64 write drivers with
every row select low, which the macro shares among its columns. Currents
are per column of 64 bits, in the worst data pattern, with D low.

.. list-table::
   :header-rows: 1

   * - Condition
     - Column
     - Cells
     - Periphery
     - Wordline drivers
   * - tt, 0.8 V, 27 C
     - 2.93 nA
     - 1.54 nA
     - 1.39 nA
     - 6.94 nA
   * - tt, 0.8 V, 70 C
     - 35.5 nA
     - 20.2 nA
     - 15.3 nA
     - 103 nA
   * - ff, 1.0 V, 27 C
     - 31.4 nA
     - 15.1 nA
     - 16.4 nA
     - 79.3 nA
   * - ff, 1.0 V, 70 C
     - 256 nA
     - 137 nA
     - 119 nA
     - 843 nA

.. figure:: plot_leakage.png

   Standby current against temperature at ``tt``, 0.8 V and ``ff_hot``,
   1.0 V (``make plots``).

Hold static noise margin
~~~~~~~~~~~~~~~~~~~~~~~~

The hold SNM of the 6T core with nominal devices, the lesser lobe of the
butterfly curve (``signoff sim signoff/rocky.toml snm_hold --corner C
--at vdd=V --samples 0``, and ``--at temp=70`` for the hot columns,
schematic). fs, slow NMOS with fast PMOS, is the worst corner at both
supplies and worst at 70 C, and the mismatch rows of the low-voltage
mode bind it there (Mismatch). The specification's row at ``ss_cold``
holds the best corner at 0.8 V.

.. list-table::
   :header-rows: 1

   * - Supply
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
     - fs, 0 C
     - sf, 0 C
     - ss, 70 C
     - fs, 70 C
     - sf, 70 C
   * - 0.8 V
     - 317 mV
     - 329 mV
     - 289 mV
     - 256 mV
     - 317 mV
     - 310 mV
     - 232 mV
     - 324 mV
   * - 0.6 V
     - 204 mV
     - 218 mV
     - 182 mV
     - 139 mV
     - 238 mV
     - 196 mV
     - 117 mV
     - 237 mV

Waveforms
~~~~~~~~~

.. figure:: plot_read_waveforms.png

   RBL, RBX, DOUT and STROBE of a '0' read of row 63 against an all-1
   background and a '1' read against an all-0 background, at
   ``ss_cold`` (slowest '0') and ``fs_cold`` (highest trip point), 0.8 V
   (``make plots``, from ``signoff sim sweeps/datasheet.toml
   read_waveform --corner C``, extracted). The transient uses gear
   integration with a largest time step of 20 ps, which does not ring.

Mismatch
--------

The mismatch figures come from 100 fixed-seed samples of schematic
transistors in ``signoff run signoff/rocky.toml``. ``cell_margin_mc``
reads one bitcell9t with the precharge, read buffer and latch against
the read ports of 63 leaking cells, whose storage nodes two sources set
to the background pattern, and drives its RWL into the read ports of
the 31 other cells of the row as one read port of multiplicity 31, which
gives those 31 one mismatch draw. The devices of the cells that the
testbench leaves out touch neither RBL nor RWL. ``snm_hold`` holds one
bitcell9t.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Mean less four sigma
     - Limit
   * - '1' margin at the latch instant
     - ss_cold
     - 319 mV
     - 5.4 mV
     - 298 mV
     - 40 mV
   * - '1' margin at the latch instant
     - ff_hot at 0.8 V
     - 227 mV
     - 5.2 mV
     - 206 mV
     - 40 mV
   * - time from RBX switching on a '0' to the latch instant
     - ss_cold
     - 16.2 ns
     - 0.41 ns
     - 14.6 ns
     - 0 ns
   * - the same
     - fs_cold
     - 21.9 ns
     - 0.29 ns
     - 20.7 ns
     - 0 ns
   * - hold static noise margin of the 6T core
     - ss_cold
     - 320 mV
     - 9.0 mV
     - 284 mV
     - 60 mV

Model
-----

model/rocky_column.sv is a real-number SystemVerilog model of the column
for the chip's simulations, with the ports above and RBL as a real
output. It covers 0.8 V to 1.0 V with WA low. It is not characterised
for the low-voltage mode yet, so a write with WA not low stores an
unknown bit. It stores the 64 bits and integrates RBL in steps of 10 ps.
The precharge charges RBL with its own current while PCHB is low, and
RBL steps up by ``v_lift`` at the precharge release. A selected row
draws its read current ``t_select`` after its RWL rises, a selected '1'
takes the charge ``q_select1`` at its RWL rise, and every unselected row
leaks by its bit, each current a table against the RBL voltage divided
by the RBL capacitance at that voltage. RBX switches after the buffer
delay when RBL crosses the trip point, and DOUT follows RBX through the
latch while STROBE is high.

The model gives an unknown DOUT, never a guess, when RBL lies between
the buffer's 10 % and 90 % input levels at the latch instant, when RBX
changed within the latch delay before it, or when the selected bit is
unknown. A write pulse shorter than ``t_write`` or a write wordline high
with WE low stores an unknown bit.

The parameters are characterised at each corner by
``scripts/model_characterise.tcl``: the read current, select current and
leakage of the bitcell9t leaf against the RBL voltage, the precharge
current, the trip point, band and delays of the read buffer and latch,
the read current's delay under a rising wordline through a wl_driver and
its row load, and the RBL capacitance, lift and '1' charge of the
extracted column. The parameter file is passed as ``+params=FILE``.

The model is compared with the extracted column by ``model_access``
(``signoff run signoff/rocky.toml``), which reads row 63 ('0'), row 0
('1') and row 63 ('0') against all-0 and all-1 backgrounds on the
schedule of ``column_rw`` and replays the same edges on the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access time, transistors / model
     - '1' level at the latch instant, transistors / model
     - '0' time, RWL to RBL at the trip point, transistors / model
     - Largest error: access, '1' level, '0' time
   * - tt
     - 25.36 / 25.09 ns
     - 819.31 / 819.37 mV
     - 3.465 / 3.473 ns
     - 1.6 %, 0.06 mV, 0.25 %
   * - ss_cold
     - 25.28 / 24.57 ns
     - 814.37 / 814.50 mV
     - 6.342 / 6.330 ns
     - 3.3 %, 0.13 mV, 0.19 %
   * - ff_hot (1.0 V)
     - 10.19 / 10.10 ns
     - 1024.29 / 1024.42 mV
     - 1.227 / 1.259 ns
     - 1.0 %, 0.14 mV, 2.6 %
   * - fs_cold
     - 26.11 / 25.59 ns
     - 818.36 / 818.72 mV
     - 3.707 / 3.720 ns
     - 2.3 %, 0.36 mV, 0.34 %
   * - sf_cold
     - 24.21 / 23.73 ns
     - 815.04 / 814.77 mV
     - 5.501 / 5.562 ns
     - 2.5 %, 0.27 mV, 1.1 %

The specification holds the access time within 10 % at ``tt``. The
project holds it within 10 % at every corner, the '1' level within
10 mV, which is a tenth of the least '1' margin that the specification
allows, and the '0' time within 10 %, because with a fixed strobe the
access time alone would not show a read current that is off by a
factor.

.. figure:: plot_corners.png

   The '1' margin and the '0' time at each corner on the extracted
   column and on the model (``make plots``, from ``signoff sim
   signoff/rocky.toml model_access --corner C``).

Records through the model
~~~~~~~~~~~~~~~~~~~~~~~~~

``make records`` runs the model far longer than CI can, characterising
it at each corner and supply. Its results, the commands that made them
and its failures are in doc/records/records.rst.

From 0.75 V to 1.0 V the model reads every bit right at every corner.
Its least '1' margin is 174 mV (``fs_cold``, 0.75 V) and its least '0'
slack, from RBX switching to the latch instant, is 10.8 ns
(``ss_cold``, 1.0 V). At 0.7 V the latch does not open within the 5 ns
strobe pulse at ``ss_cold`` and ``fs_cold``, so those points cannot be
characterised, while ``tt``, ``ff_hot`` and ``sf_cold`` read right.

.. figure:: plot_records_supply.png

   Access time, '1' margin and '0' slack against supply at every
   corner, from the model (``make records``).

At 0.8 V a '0' is still latched right with a strobe delay of 10 ns at
every corner but ``ss_cold``, which needs 12.5 ns, and the '1' margin
moves by under 0.4 mV from 10 ns to 40 ns.

.. figure:: plot_records_strobe.png

   '1' margin and '0' slack against the strobe delay at 0.8 V, from the
   model (``make records``).

A mismatch estimate of the whole column through the model draws
10,000 columns at ``ss_cold`` and at ``ff_hot``, 0.8 V, each with 64
read-current and leakage factors and one trip offset from the spreads
of 100 transistor samples of the leaves (read current 6.2 % and 4.1 %
relative sigma, trip point 5.1 mV and 5.0 mV sigma). No column fails
at either corner, which bounds the failure rate below 0.037 % at 95 %
confidence. The worst columns keep 15.0 ns of '0' slack at ``ss_cold``
and 212 mV of '1' margin at ``ff_hot``.

Drawn area
----------

The bitcell, the tile, the periphery and the column are drawn under the
PDK's logic rules in Magic.

============ =========== ============ ===========
Block        Width       Height       Area
============ =========== ============ ===========
bitcell9t    5.465 um    2.89 um      15.79 um2
tile8        5.465 um    23.12 um     126.35 um2
periphery    5.465 um    46.665 um    255.02 um2
column       5.465 um    231.625 um   1265.8 um2
============ =========== ============ ===========

.. figure:: layout_bitcell9t.png

   The bitcell (``make pictures``).

Conditions of use
-----------------

- Supply 0.8 V to 1.0 V and temperature 0 C to 70 C, with WA low.
- In the low-voltage mode, with WA asserted in every write and the
  timing table's entries for the supply, the column reads and writes
  at 0.6 V at every corner and at fs, 70 C, and at 0.7 V at ``tt``,
  ``ss_cold`` and ``fs_cold`` (README, Low-voltage read path).
  ``ff_hot`` and ``sf_cold`` are not run at 0.7 V in the sign-off.
- The strobe delay, precharge time, write pulse and write-to-read gap
  of the timing table are minimums for the supply, at every corner.
- VDD and VDDWL are at the same voltage.
- DOUT drives one inverter of the macro and up to 20 fF of global data
  line.
- The write bitlines float outside writes, and the macro must not rely
  on their level.
- Read energy charges the whole RWL driver of the selected row to the
  column, so it overstates a column's share in a macro of 32 columns.
