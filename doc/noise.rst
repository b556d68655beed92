Unity noise gain
================

The unity noise gain (UNG) of a cell is the input level, applied to all its
inputs together, at which the output excursion equals the input. It is
checked on the netlists that ``signoff extract`` writes, at tt (1.2 V, 25 C)
and ss (1.08 V, 125 C), with 5 fF on Z.

DC sweep
--------

``benches/ung.sp`` sweeps all eight inputs of both OR8 cells from 0 to VDD
with CLK high and the keeper loop closed. With CLK high and MPRE off, the
keeper loop also has a middle operating point (DYN near 0.55 V, Z near VDD),
so the deck holds DYN at VDD and Z at 0 with ``.nodeset`` and reports whether
the sweep starts on the precharged branch (DYN above 0.9 VDD and Z below
0.1 VDD). The specification rows are:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
   * - ung_fl, ung_ss
     - UNG of isb_dor8_fl_1 and isb_dor8_ss_1
     - at least 0.40 V
   * - precharged_fl, precharged_ss
     - 1 when the sweep starts on the precharged branch
     - at least 1

The planted fault ``ung_without_nodeset`` removes the ``.nodeset``. The
footless cell then starts at DYN 0.55 V and Z 1.15 V at tt, and the
``precharged_fl`` row fails.

With the sizes of the records (schematic estimates, before the sizing loop),
``signoff sim signoff/isobleed.toml ung`` gave:

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ss
   * - isb_dor8_fl_1
     - 0.566 V
     - 0.528 V
   * - isb_dor8_ss_1
     - 0.566 V
     - 0.528 V

The two cells agree to 0.1 mV. With CLK high the bleeder M1 holds FOOT at
ground, and at the balance point the leg current is only the keeper's
sub-threshold current, so M1 adds no noticeable source drop. MN and MP are
both off on the precharged branch.

Check by a second method
------------------------

``benches/checks/ung_pulse_fl.sp`` precharges the extracted isb_dor8_fl_1 at
tt and then holds all eight inputs at one amplitude for 38 ns. At 0.566 V the
output settles at 25 mV, and at 0.568 V it switches to VDD. The flat-top
threshold therefore lies between 0.566 V and 0.568 V, within 0.3% of the DC
figure. The pulse bisection of the sizing loop and its 3% agreement with the
DC rows are not built yet (``plan:bench:ung_pulse`` in ``signoff/pending``).
