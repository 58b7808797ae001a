Design notes
============

Failures met while the column was built, each with its cause and fix,
and the recorded attempts at limits that are still missed.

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
