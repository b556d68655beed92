Unity noise gain
================

The unity noise gain (UNG) of a cell is the input level, applied to all its
inputs together, at which the output excursion equals the input. It is
checked on the netlists that ``signoff extract`` writes, at tt (1.2 V, 25 C)
and ss (1.08 V, 125 C), with 5 fF on Z.

DC sweep
--------

``benches/ung_fl.sp`` and ``benches/ung_ss.sp`` sweep all eight inputs of one
cell from 0 to VDD with CLK high and the keeper loop closed. Each deck holds
one cell, because the keeper loop is bistable: with two cells in one sweep,
the jump of the first cell to switch pulled the second onto its other branch
as well, and both read 0.566 V at tt. With CLK high and MPRE off, the keeper
loop also has a middle operating point (DYN near 0.55 V, Z near VDD), so each
deck holds DYN at VDD and Z at 0 with ``.nodeset`` and reports whether the
sweep starts on the precharged branch (DYN above 0.9 VDD and Z below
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

The planted fault ``ung_without_nodeset`` removes the ``.nodeset`` from the
footless cell's deck. The cell then starts at DYN 0.55 V and Z 1.15 V at tt,
and the ``precharged_fl`` row fails. The stack-scheme cell stays on the
precharged branch without the ``.nodeset`` at tt and ss, so the fault is
planted in the footless deck only.

With the sizes of the records (schematic estimates, before the sizing loop),
``signoff sim signoff/isobleed.toml ung_fl`` and ``ung_ss`` gave:

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ss
   * - isb_dor8_fl_1
     - 0.566 V
     - 0.528 V
   * - isb_dor8_ss_1
     - 0.638 V
     - 0.593 V

The same decks run on the schematics by ``python3 -m isobleed.ngspice
benches/ung_fl.sp isb_dor8_fl_1 CORNER``, which includes the models and the
cell as signoff does, and give the same values to 1 mV, because the extracted
capacitances play no part in a DC sweep. The stack-scheme cell
reads higher with the same legs and keeper, because the bleeder M1 is in
series with every leg.

Check by a second method
------------------------

``benches/checks/ung_pulse_fl.sp`` precharges the extracted isb_dor8_fl_1 at
tt and then holds all eight inputs at one amplitude for 38 ns. At 0.566 V the
output settles at 25 mV, and at 0.568 V it switches to VDD. The flat-top
threshold therefore lies between 0.566 V and 0.568 V, within 0.3% of the DC
figure. The pulse bisection of the sizing loop and its 3% agreement with the
DC rows are not built yet (``plan:bench:ung_pulse`` in ``signoff/pending``).
