Records of the column model
===========================

These records run the real-number model of the column far longer than
CI can. Each run characterises the model from the leaf cells, the
periphery and the extracted column at its own corner and supply, takes
the read schedule of the timing table at that supply, and reads the
model in Icarus on the schedule of ``column_rw``. The row select
rises ``trelease`` after PCHB is released, RWL follows the row driver's
characterised delay ``t_wordline`` later, STROBE rises ``tSTB`` after
the row select and falls ``tstrobe`` later, the row select falls 1 ns
after that and PCHB falls 1 ns later for ``tprecharge``. The records
are made once with ``make records`` from a built tree
(``make netlists layout``), and the tables and plots below are the
output of that one run.

The figures are the ones of ``column_rw``. Access runs from RWL at
50 % to DOUT's transition and is the worst over the reads that flip
DOUT. The '1' margin is the least RBL at the latch instant less the
trip point over the '1' reads. The '0' slack is the least time from
RBX switching on a '0' read to the latch instant. A read whose DOUT is
wrong or unknown is counted in ``model_bit_errors``, and a run that
gives no figures stays in the tables as a failed run, never as a zero.

Supply
------

``model_supply`` reads rows 0 and 63 as '0' and as '1' over all-0 and
all-1 backgrounds, eight reads in an order that flips DOUT on every
read. Every corner is swept from 0.7 V to 1.0 V in 0.05 V steps at its
own temperature (``ff_hot`` at 70 C, ``tt`` at 27 C, the others at
0 C). Every completed run read all eight bits right.

Access time, RWL to DOUT (ns):

========= ====== ====== ====== ====== ====== ====== ======
Corner    0.7 V  0.75 V 0.8 V  0.85 V 0.9 V  0.95 V 1.0 V
========= ====== ====== ====== ====== ====== ====== ======
tt        60.7   42.7   25.1   21.3   17.6   13.8   10.1
ss_cold   failed 41.8   24.5   20.9   17.3   13.7   10.0
ff_hot    60.5   42.8   25.2   21.4   17.6   13.9   10.1
fs_cold   failed 43.6   25.6   21.6   17.7   13.9   10.1
sf_cold   53.6   39.7   23.8   20.7   17.3   13.7   10.1
========= ====== ====== ====== ====== ====== ====== ======

'1' margin, RBL above the trip point at the latch instant (mV):

========= ====== ====== ====== ====== ====== ====== ======
Corner    0.7 V  0.75 V 0.8 V  0.85 V 0.9 V  0.95 V 1.0 V
========= ====== ====== ====== ====== ====== ====== ======
tt        227    256    285    314    344    374    404
ss_cold   failed 298    326    354    382    411    440
ff_hot    166    197    230    261    292    324    356
fs_cold   failed 174    205    235    266    297    328
sf_cold   329    357    385    413    441    470    500
========= ====== ====== ====== ====== ====== ====== ======

'0' slack, RBX switching to the latch instant (ns):

========= ====== ====== ====== ====== ====== ====== ======
Corner    0.7 V  0.75 V 0.8 V  0.85 V 0.9 V  0.95 V 1.0 V
========= ====== ====== ====== ====== ====== ====== ======
tt        50.7   37.9   23.1   21.0   18.3   15.3   12.1
ss_cold   failed 26.2   16.5   17.0   15.7   13.5   10.8
ff_hot    58.6   42.6   26.1   23.0   19.8   16.4   12.9
fs_cold   failed 35.7   22.2   20.6   18.2   15.3   12.1
sf_cold   32.5   29.8   19.2   18.9   17.2   14.7   11.8
========= ====== ====== ====== ====== ====== ====== ======

Access follows the strobe delay of the table, less the row driver's
delay and plus the latch's own delay, because every '0' has switched
RBX well before the strobe. At 0.8 V the model's access and '1' margin
lie within 0.8 ns and 1 mV of the transistor-level figures of the
extracted column in the project's results. The '0' slack at
``ss_cold`` is larger at 0.85 V than at 0.8 V, because the strobe
delay falls by 3.75 ns between the two points while the discharge
speeds up by more.

.. image:: ../plot_records_supply.png

Two runs at 0.7 V failed in the characterisation, so the model was
never run there.

========= ================================================================
Corner    Reason
========= ================================================================
ss_cold   DOUT never rises in the latch timing testbench. The strobe pulse
          of 5 ns, through the bench buffer, does not open the latch.
fs_cold   The same as ``ss_cold``.
========= ================================================================

This is a failure of the circuit on the 0.7 V schedule, since the latch
cannot capture within the strobe pulse. The specification's range
starts at 0.8 V, and the stretch read at 0.7 V is held at ``tt`` only,
where the run passed. At ``sf_cold``, 0.7 V the row driver takes 11 ns
to raise RWL, and the column still reads right with 32.5 ns of slack.

Strobe delay
------------

``model_strobe`` characterises each corner once at 0.8 V and reads the
same eight bits with the strobe delay swept from 10 ns to 40 ns in
2.5 ns steps, with the rest of the 0.8 V schedule unchanged.

========= ============================ =============================== ============================
Corner    '0' reads right from (ns)    '1' reads right up to (ns)      '0' slack at 10 ns (ns)
========= ============================ =============================== ============================
tt        10                           40                              8.08
ss_cold   12.5                         40                              1.55
ff_hot    10                           40                              11.06
fs_cold   10                           40                              7.16
sf_cold   10                           40                              4.17
========= ============================ =============================== ============================

Only the '0' side fails inside the sweep, at ``ss_cold`` with a 10 ns
strobe delay. RBX switches 1.55 ns before the latch instant there,
which is less than the latch's own delay of 2.53 ns, so the four '0'
reads latch an unknown DOUT. The '1' margin drops by at most 0.34 mV
(``ff_hot``) from 10 ns to 40 ns, because the leakage of 63 cells moves
RBL by microvolts a nanosecond, so the '1' side holds far beyond the
sweep at every corner. The slack grows one for one with the strobe
delay, and a '0' is latched right once the slack exceeds the latch
delay of its corner.

.. image:: ../plot_records_strobe.png

Mismatch yield
--------------

``cell_spread`` measures one mismatch sample of the leaves a run, as
schematics, with 100 samples at ``ss_cold`` and ``ff_hot``, 0.8 V. It
prints the bitcell's read current with RWL high at the sample's own
trip point, the bitcell's leakage onto RBL at VDD with RWL low, and the
read buffer's trip point, loaded by the latch as in the model's
characterisation. The spread of each current is fitted as normal and
as log-normal, and the fit with the straighter normal probability plot
is kept.

========================== ================= =================
Figure (100 samples)       ss_cold           ff_hot
========================== ================= =================
read current, median       6.934 uA          14.07 uA
read current, sigma/mean   6.23 %            4.12 %
read current, fit          log-normal        log-normal
leakage, median            0.825 pA          14.97 pA
leakage, sigma/mean        0.92 %            21.5 %
leakage, fit               log-normal        log-normal
leakage, sigma of ln       0.0092            0.208
trip point, mean           488.8 mV          583.6 mV
trip point, sigma          5.13 mV           4.98 mV
cells flipped              0                 0
========================== ================= =================

``model_yield`` then draws 10,000 columns a corner with seed 1. A
column takes 64 read-current factors, 64 leakage factors and one trip
offset from these spreads, each factor relative to the model's own
nominal value at that corner. Its weakest cell is read as a '0' with
every other cell holding 1, and the cell whose selection leaves the
most current off RBL is read as a '1' against the other 63 cells. A
column fails on a wrong or unknown read, on a '0' slack below zero or
on a '1' margin below zero. The yield interval is the exact binomial
(Clopper-Pearson) interval at 95 %.

=============================== ==================== ==================
Figure (10,000 columns)         ss_cold              ff_hot
=============================== ==================== ==================
failing columns                 0                    0
yield                           100 %                100 %
yield, 95 % interval            99.963 to 100 %      99.963 to 100 %
worst '0' slack                 15.00 ns             25.73 ns
'0' slack, mean and sigma       15.82 ns, 0.150 ns   25.93 ns, 0.044 ns
worst '1' margin                307 mV               212 mV
'1' margin, mean and sigma      326 mV, 5.1 mV       230 mV, 5.0 mV
=============================== ==================== ==================

No column fails at either corner, so 10,000 columns bound the failure
rate below 0.037 % at 95 % confidence, and the worst columns keep
15 ns of '0' slack and 212 mV of '1' margin. The first run of this
record had one failing column at ``ss_cold``, a fault of the model's
event timing that dropped an RBX change, which is described in the
design notes.

The median read current at ``ss_cold`` lies 2.6 % below the model's
nominal read current at the trip point (7.12 uA), and the median
leakage at ``ff_hot`` 3.6 % above the nominal (14.45 pA). The factors
carry these shifts into the columns. The leakage at ``ss_cold`` hardly
depends on mismatch, and neither fit is straight (probability plot
correlation 0.970 normal, 0.971 log-normal).

Commands and files
------------------

=============================== =================================================================================== ===================================
Record                          Command (in ``make records``)                                         Tables
=============================== =================================================================================== ===================================
supply sweep                    ``signoff sim sweeps/records.toml model_supply --corner tt,ss_cold,ff_hot,fs_cold,  supply.dat, supply.failed
                                sf_cold --at vdd=0.7,0.75,0.8,0.85,0.9,0.95,1.0 -j 3``
strobe sweep                    ``signoff sim sweeps/records.toml model_strobe --corner tt,ss_cold,ff_hot,fs_cold,  strobe.dat, strobe_limits.dat,
                                sf_cold --at vdd=0.8 -j 3``                                                         strobe.failed
leaf spreads                    ``signoff sim sweeps/records.toml cell_spread --corner ss_cold,ff_hot --at vdd=0.8  cell_spread.dat, spread.dat,
                                --samples 100 -j 3``                                                                spread.failed
column Monte Carlo              ``signoff sim sweeps/records.toml model_yield --corner ss_cold,ff_hot --at vdd=0.8   yield.dat, yield.failed
                                -j 3``
=============================== =================================================================================== ===================================

Each run writes its folder under ``build/records/``, and
``scripts/records_collect.tcl`` turns the folders into the tables in
this folder. The plots are drawn from the tables by
``scripts/plot_records_supply.gp`` and ``scripts/plot_records_strobe.gp``.
The number of columns and the seed of the Monte Carlo are entries of
``[vars]`` in ``sweeps/records.toml``.

CPU time
--------

Measured on 8 cores with at most 3 simulations at a time, while a
clean-clone CI run shared the machine for the first 20 minutes. A
bench's own time counts its characterisation and every ngspice and
Icarus run it started.

=============================== ====== ================ =============================
Record                          Runs   CPU time         Per run
=============================== ====== ================ =============================
supply sweep                    35     1,970 s          41 s to 78 s, 33 completed
strobe sweep                    5      216 s            42 s to 44 s
leaf spreads                    200    not measured     under 2 s
column Monte Carlo              2      1,728 s          940 s at ss_cold, 788 s at ff_hot
whole ``make records`` run                              38 min of wall time
=============================== ====== ================ =============================

A characterisation takes about a minute. The Monte Carlo reads the
model at 39 ms to 47 ms a read, two reads a column, so 10,000 columns
take 13 to 16 minutes of one core beyond the characterisation.
