Unity noise gain
================

The unity noise gain (UNG) of a cell is the input level, applied to all its
inputs together (to one operand at a time for the compare partition), at which
the output excursion equals the input. It is checked on the netlists that
``signoff extract`` writes, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), with
5 fF on Z.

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

Compare partition
-----------------

isb_dcmp4_ss_1 holds its inputs through the evaluation in one of two legal
match states, A = B = 0 or A = B = 1. In either state every leg has one device
on and the other off, so noise that turns the off device on opens the leg.

.. list-table::
   :header-rows: 1

   * - match state
     - devices on
     - noise that opens a leg
   * - A = B = 0
     - MXnB (BNn high), MYnA (ANn high)
     - An or Bn rising from 0 V
   * - A = B = 1
     - MXnA (An high), MYnB (Bn high)
     - An or Bn falling from VDD, which raises ANn or BNn

The noise is applied to one operand at a time, the four A inputs or the four B
inputs, with the other operand held at the state's level. Noise on all eight
inputs together is the milder case, because the complement inverters cancel
it. As An and Bn rise together, BNn and ANn fall and turn off the series
partner of each device that the noise turns on, so the sweep of all eight
inputs never switches the cell. With a single operand noisy, every bit opens
exactly one leg whose partner is fully on. A bit with both inputs noisy opens
less than one leg, and a bit with one noisy input opens a leg of one kind or
the other, so the sweep of the A inputs and the sweep of the B inputs bound
every other choice up to the small differences between bits.

``benches/ung_dcmp4_0.sp`` (A = B = 0) and ``benches/ung_dcmp4_1.sp``
(A = B = 1) hold one cell each with CLK high and 5 fF on Z, and run three DC
sweeps from the same ``.nodeset`` as the OR8 decks: the A inputs, the B inputs
and all eight inputs together. In the A = B = 1 deck the inputs are swept as
VDD less the noise amplitude. In every sweep UNG is the amplitude at which Z
comes back up through the noise, as for the OR8 cells. The deck reports the
lesser of the A and B sweeps as ``ung``, the least DYN of the sweep of all
eight inputs as ``dyn_both_least``, and ``precharged`` as 1 only when all
three sweeps start with DYN above 0.9 VDD and Z below 0.1 VDD. Run without
the ``.nodeset``, both decks start precharged at tt, but at ss the cell starts
at DYN 0.235 V and Z 1.08 V in both states. ``precharged`` is then 0, and
because Z never comes up through the noise the UNG measures fail as well,
which voids the run.

A spec row takes one figure of one bench, so the UNG of the cell, the lesser
of the two states, is bound by holding both rows to the same limit:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
   * - ung_dcmp4_0, ung_dcmp4_1
     - UNG of isb_dcmp4_ss_1 with A = B = 0 and with A = B = 1
     - at least 0.40 V
   * - precharged_dcmp4_0, precharged_dcmp4_1
     - 1 when every sweep of the state starts on the precharged branch
     - at least 1

``signoff sim signoff/isobleed.toml ung_dcmp4_0`` and ``ung_dcmp4_1`` gave,
on the netlist extracted with RC and the schematic-estimate sizes:

.. list-table::
   :header-rows: 1

   * - match state
     - noisy inputs
     - tt
     - ss
   * - A = B = 0
     - A0 to A3 rising
     - 0.733 V
     - 0.682 V
   * - A = B = 0
     - B0 to B3 rising
     - 0.725 V
     - 0.679 V
   * - A = B = 1
     - A0 to A3 falling
     - 0.608 V
     - 0.544 V
   * - A = B = 1
     - B0 to B3 falling
     - 0.608 V
     - 0.544 V

The UNG of the cell is therefore 0.608 V at tt and 0.544 V at ss, both set by
A = B = 1. In that state the noise reaches the leg through a complement
inverter, whose gain drives ANn or BNn high once the input passes the
inverter's switching point, so the figure follows VDD less the switching point
of the complement inverters (MCAP with MCAN, MCBP with MCBN). With all eight
inputs noisy, DYN falls no lower than 1.006 V at tt and 0.936 V at ss in either
state.

``benches/checks/ung_pulse_dcmp4.sp`` precharges the extracted cell at ss with
A = B = 1 and then lowers the four B inputs by a flat amplitude for 20 ns.
With the amplitudes 3% either side of the DC figure, as
``tests/test_ung_dcmp4.py`` runs it, Z ends at 7 uV below and at VDD above.
With ``below`` at 0.5434 V and ``above`` at 0.5438 V, Z ended at 6 mV and at
VDD, so the flat-top threshold lies within 0.1% of the DC figure (0.5435 V
before rounding).
