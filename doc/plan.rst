Timing and upset rules
======================

A domino cell evaluates while CLK is high and precharges while CLK is low.
Three timing rules follow from that. A compare partition makes its
complements inside the cell, so its legs are not monotonic in A and B, and
its inputs must not move while CLK is high. Every domino cell needs a
shortest CLK low time in which the precharge completes, whatever the inputs
do while CLK is low. A setup found at one pair of slews, with one input
moving, must hold at every other pair in the tables and when several inputs
move together. A fourth rule covers upsets. The critical charge of a cell is
the least over every net that carries a diffusion, not over DYN, FOOT and Z
only.

The rules below are written for the parts that will apply them, which are
characterisation, the upset benches and the isb_tag8 block. None of these
parts is built yet, so each rule is also a row in ``signoff/pending``. The
figures come from the decks in ``benches/cases``. They were simulated at tt
(1.2 V, 25 C) on schematics, with one ngspice thread per run::

    python3 -m isobleed.ngspice --cases benches/cases/DECK.sp

The runner writes the netlists of the cells that a deck includes from their
records into a run folder under ``build/ngspice/`` and prints the deck's
``name = number`` lines. ``--size DEVICE=WIDTH`` changes a width in um for one
run, in each of those cells that has the device. The compare cell
isb_dcmp4_ss_1 is not built, so the decks on it use
``benches/cases/dcmp4_stand_in.inc``. This is a 4-bit schematic stand-in, not
the cell. It takes the isb_dor8_ss_1 sizes, with 0.5 um leg devices and
complement inverters of 0.42 um (PMOS) and 0.30 um (NMOS). Its figures show
the mechanisms, and the cell's own values will differ.

In this page, a slew is 20% to 80% and an edge time is a 50% point. The kit's
slew index runs from 18.6 ps to 2.5074 ns.

Characterisation
----------------

Compare input window
~~~~~~~~~~~~~~~~~~~~

Every A and B input of a compare cell has a no-change window. From the setup
time before the CLK rising edge until the hold time after the CLK falling
edge, the input must not change. A bit that matches before and after an edge
still opens a leg (A·BN or AN·B) for the skew between A and B plus one
complement-inverter delay. That leg pulls DYN down. Once Z has risen the
keeper is off, and DYN cannot recover before the next precharge.

``compare_input_window.sp`` runs the stand-in from A = B = 0000 to
A = B = 1111. The edges are 18.6 ps, and A moves 150 ps after CLK rises.

.. list-table::
   :header-rows: 1

   * - inputs
     - least DYN while CLK is high
     - Z 50 ps before CLK falls
   * - all bits, during precharge, B 50 ps after A
     - 1.191 V
     - 0.00 V
   * - all bits, B 50 ps after A
     - 0.335 V
     - 1.196 V (false miss)
   * - all bits, A and B together
     - 0.771 V
     - 0.00 V
   * - bit 0 only, B 50 ps after A
     - 0.814 V
     - 0.00 V
   * - bit 0 only, B 50 ps before A
     - 0.867 V
     - 0.00 V
   * - bit 0 only, A and B together
     - 1.047 V
     - 0.00 V

With all four bits moving, Z ends high for a skew of 37.9 ps or more. Every
edge while CLK was high took DYN below 0.9 VDD, including a single bit with
no skew.

The window is characterised for each edge of each A and B input.

.. list-table::
   :header-rows: 1

   * - limit
     - definition
   * - start
     - the setup of that edge to the CLK rising edge (see Setup over the slew
       range)
   * - end
     - the earliest edge after the CLK falling edge for which Z stays at or
       below 0.1 VDD until CLK rises again, and DYN is at or above 0.9 VDD
       when CLK rises. The other input of the bit is set so that the edge
       opens a leg. The value is bisected like a setup and may be negative.

In Liberty, each A and B pin carries ``nochange_high_high`` and
``nochange_low_high`` groups related to CLK, giving the window for an input
held high and for one held low. The first word of the type is the level of
the input and the second the level of CLK over whose pulse it holds, so both
groups name the high pulse. A ``nochange_high_low`` group would hold the input
still over the low pulse instead, which is when isb_tag8 changes it. Each pin
also carries the ``setup_rising`` groups of both edges and a
``hold_falling`` group with the end value. OpenSTA's Liberty reader makes no
timing check from nochange groups, so the block relies on the setup and hold
groups together with its own launch check (see Block).

The Verilog model gives each A and B input a ``$nochange(posedge CLK, ...)``
check with the same two values. Icarus Verilog and Verilator accept the check
and ignore it (Icarus warns only with ``-gspecify``), as
``tests/cases/review_nochange.v`` shows, so the model also reports the window
itself. An A or B edge while CLK is high prints an error
and sets Z to x until CLK falls. The model's test runs iverilog with A0 and
B0 rising together while CLK is high, which must give the error and x on Z,
and with the same edges while CLK is low, which must give neither.

The project's own bench holds the cell with an edge at each end of the
window, and the cell must fail 5% (or 2 ps) inside it.

Minimum CLK low pulse
~~~~~~~~~~~~~~~~~~~~~

Every domino cell has a minimum CLK low pulse, measured from the CLK falling
edge to the CLK rising edge. It is the shortest low pulse after an
evaluation that discharged DYN, at whose end DYN is at or above 0.9 VDD and Z
at or below 0.1 VDD. Only the slowest single leg is on in that evaluation. In
a footless cell the leg turns off before CLK falls, as the footless input rule
requires. Footed, stack-scheme and compare cells accept any input level while
CLK is low, so in those cells the inputs that turned the leg on keep their
levels through the low pulse and change with their 50% points at the CLK
rise, or at the setup before it where the setup is positive. FOOT, STK and the
middle net of a compare leg are then charged through the leg together with
DYN. The load is the largest in the cell's tables. The pulse is bisected to
1 ps.

The limit grows with the CLK slew. ``precharge_low_pulse.sp`` on
isb_dor8_fl_1 with 5 fF gave these results.

.. list-table::
   :header-rows: 1

   * - CLK slew
     - low pulse
     - result
   * - 18.6 ps
     - 150.4 ps
     - DYN at 0.9 VDD and Z at 0.1 VDD when CLK rises (the limit)
   * - 18.6 ps
     - 100 ps
     - DYN 0.985 V and Z 0.912 V when CLK rises. Z falls only after the next
       evaluation has started, so a domino stage that Z drives sees a high
       input at the start of its evaluation.
   * - 18.6 ps
     - below 66.8 ps
     - DYN stays below the inverter threshold, the keeper stays off and Z
       stays high through the next evaluation, which is a match
   * - 0.5 ns
     - 390.4 ps
     - the limit

``review_precharge_held_inputs.sp`` gave 159.1 ps on isb_dor8_ss_1 (tt,
18.6 ps edges, 5 fF) with A0 low again before CLK falls, and 184.7 ps with A0
held high until the CLK rise. At 159.1 ps the held input left DYN at 1.048 V
and Z at 0.463 V when CLK rose, and DYN fell to 1.020 V in the next
evaluation. With a 1 ns low pulse the same input left DYN above 1.17 V. The
final stage of isb_tag8 precharges with a leg on for part of the low pulse on
every miss cycle, because its inputs fall one precharge delay after CLK falls.

The CLK pin of every domino cell carries a ``max_transition``. It is the
largest CLK slew in the cell's tables. The pin also carries
``min_pulse_width_low``, the limit found at that slew. Note that OpenSTA
(3.1.0, ``tests/cases/review_clkd.tcl``) checks a pulse width only on the
clock pin of a register. A domino cell's statetable with a ``rising_edge``
arc counts as one, so OpenSTA checks the limit of isb_dor8_ss_1 (found by the
review of the characterisation, case M9), but it never checks the limit of a
footless cell, whose CLK has no ``rising_edge`` arc, whether it is written as
this attribute, as a ``min_pulse_width`` timing group or by
``set_min_pulse_width``. The block checks those pins with its own script
(see CLKD low pulse). The characteriser also runs the fastest CLK
slew at the stated value and fails if the cell does not hold there. The
project's own bench holds the cell at the stated value and fails 5% (or
2 ps) short of it.

Setup over the slew range
~~~~~~~~~~~~~~~~~~~~~~~~~

A setup is a scalar, so it must hold at every pair of data slew and CLK slew
in the cell's tables. Timing analysis checks it on each pin alone, so it must
also hold when other inputs of the cell move in the same cycle. The CLK slews
run up to the pin's ``max_transition``.

The characteriser first bisects the setup with the fastest data slew and the
fastest CLK slew. Every input whose edge turns a leg off moves together with
the measured one, which means all inputs of an OR cell falling, or every bit
of a compare cell going from a mismatch to a match. It then runs that value at
every other pair of index points in the tables, not only at the corners. At
any pair where DYN falls below 0.9 VDD, it bisects again. The largest value is
written, together with the slew pair that gave it. The project's setup bench
checks that pair with the same inputs moving. With a 5 by 5 grid this costs
24 runs per setup when the fast pair is the worst (see Cost).

The setups below are in ps, and a negative value means that the input may
fall after CLK rises. ``setup_slow_edge.sp`` gave the A0 fall setup of
isb_dor8_ss_1 with the other inputs low.

.. list-table::
   :header-rows: 1

   * - CLK slew
     - A0 18.6 ps
     - A0 0.5 ns
     - A0 2.5074 ns
   * - 18.6 ps
     - -45.5
     - -167.0
     - -489.3
   * - 2.5074 ns
     - -372.7
     - -715.1
     - -1238.8

Held at -45.5 ps, the least DYN was 1.082 V with both edges fast. At the
other five pairs it was between 1.150 V and 1.194 V, and Z never passed
3 mV. ``review_setup_all_inputs.sp`` ran the same setup with other inputs
falling at the same time. It was -38.8 ps with A1 and +40.5 ps with all eight
inputs, and held at -45.5 ps the eight inputs took DYN to 0.656 V.

``setup_slow_edge_compare.sp`` gave the A0 rise setup of the stand-in with
B0 = 1 and an 18.6 ps CLK slew. It was -54.1 ps at 18.6 ps, -57.7 ps at
0.5 ns and -97.4 ps at 2.5074 ns. ``review_setup_interior_compare.sp`` ran
the kit's index points between them. It was -52.2 ps at 96.6 ps and -52.9 ps
at 174 ps, and held at -54.1 ps those slews left DYN at 1.074 V and 1.077 V.
So the rise setup is not monotonic in the data slew, and the four corners of
the slew range miss its largest value. In a cell whose setup is positive (the
input falls before CLK rises), the tail of a slow edge still conducts after
CLK rises. For these reasons every pair of the grid is run and none is
assumed.

Cost
~~~~

The runs these rules add are counted below for ten cells at tt and ss. The
CPU time per run is that of the page's decks at tt on schematics, with one
thread: the ``cpu_s`` line that ``python3 -m isobleed.ngspice --cases DECK``
prints, divided by the deck's number of transient runs (1.19 s in
``precharge_low_pulse.sp``, 1.27 s in ``compare_input_window.sp``, 0.53 s in
``setup_slow_edge.sp`` and 1.27 s in ``review_setup_interior_compare.sp``). The first two rows are therefore low
for extracted netlists. The last is high for the faster slew pairs, whose
runs can be shorter than the decks' 13 ns.

.. list-table::
   :header-rows: 1

   * - rule
     - runs
     - CPU-s
   * - minimum CLK low pulse, 9 domino cells at two corners, 15 runs each
     - 270
     - 320
   * - window end, 24 compare-cell edges at two corners, 8 runs each
     - 384
     - 490
   * - setup grid, 44 OR-cell and 24 compare-cell setups at two corners,
       24 runs each
     - 3,264
     - 2,580
   * - total
     - 3,918
     - 3,390

The characterisation budget of about 1,600 CPU-s for ten cells at two
corners, and the CI line of 14 minutes on two cores, hold none of this. The
rules are built with their counted runs printed, measured on two cores, and
the CI budget table is rebalanced from that measurement before
``isobleed.characterise`` is accepted.

The characteriser now runs the rules on the two OR8 cells, together with a
hold of the legs and the midpoint probes that the review of the
characterisation asked for. It took 1,041 CPU-s for both cells at tt and ss
(the page Characterisation, section Cost). The setup search of isb_dor8_ss_1
took 148 runs at tt and 262 at ss, the hold search 209 and 208, and each
low-pulse search 27 to 32. Scaled by cell, ten cells would take about
5,200 CPU-s, more than twice the 2,400 CPU-s of the rebalanced CI line, before
the compare cells' window rules. The overrun stands in ``signoff/pending`` as
``plan:rule:char_budget`` with this figure, to be cut in how the runs are made.

With the compare partition and the latch the four central cells take
7,784 CPU-s at tt and ss in CI on two cores, of which isb_dcmp4_ss_1 takes
5,674 and isb_dlat_1 1,174, and the kit reference with sg13g2_dlhq_1 another
1,461 (the page Characterisation, section Cost). The characterisation took
4,060 s and the kit reference 787 s of that CI run, together beyond the 60
minutes of the CI line before the tests and signoff. The cuts made so far (a failing value bracketed from just above it, no
value run twice, short lead-ins, refinements to a thousandth of a long value,
the latch's tables refined only where they bind) took the OR8 cells from
1,041 to 593 CPU-s and the kit latch from about 1,900 to 827. The compare
cell's runs are three times longer than they would be on a netlist with
capacitance only, because FOOT crosses its inverters on GatPoly
(``plan:layout:dcmp4_foot``), so that row is also the largest cut left.

Upset
-----

The upset bench strikes every internal net that carries a drain or source
diffusion. The polarity follows the diffusion on the net, so n+ pulls the net
down and p+ pulls it up, and a net with both is struck both ways. These nets
are:

.. list-table::
   :header-rows: 1

   * - net
     - cells
     - diffusions
   * - DYN, Z
     - all
     - n+ and p+
   * - FOOT
     - footed, stack-scheme
     - n+ (and p+ from MP in stack-scheme cells)
   * - STK
     - stack-scheme
     - n+ (MN) and p+ (MP)
   * - ANn, BNn
     - compare
     - n+ and p+ (complement inverters)
   * - the middle net of each series leg
     - compare
     - n+

The states are precharge, hold-evaluate and evaluate with one leg on. A
compare cell is run in hold-evaluate in both match states (every A = B = 0
and every A = B = 1), and in evaluate with one bit mismatched. Each bit of a
compare cell is struck on its own, because its extracted capacitances differ
from those of the other bits. The cell's critical charge is the least over
every net, state and polarity. It is reported with the net and state that
gave it, beside the full list. The ``--qcrit`` constraint of the sizing loop
applies to that least value. The loop then cannot report a cell as meeting
its target when a net it does not size is the weakest. The full set is 24
bisections a corner on isb_dor8_ss_1 and about 128 on isb_dcmp4_ss_1, each
of about 12 runs, against about 12 s for a whole evaluation of the loop. So
during the search an UNG-feasible candidate is struck only at the net, state
and polarity that gave the least charge on the starting sizes and on the best
candidate so far. The candidate that the loop reports is struck on the full
set, and if its least charge misses the target it is scored as infeasible and
the next best is struck in full. The count of runs is printed, as for
characterisation.

``upset_stack_node.sp`` gave these values on isb_dor8_ss_1 in hold-evaluate.
The current is double-exponential, with a 5 ps rise and a 50 ps fall, and an
upset is Z crossing VDD/2. STK sits at 0.75 V before the strike.

.. list-table::
   :header-rows: 1

   * - net, direction
     - MK 0.3 um (record)
     - MK 0.6 um (``--size MK=0.6``)
   * - DYN, down
     - 11.2 fC
     - 16.5 fC
   * - STK, down
     - 15.2 fC
     - 55.4 fC
   * - FOOT, down
     - 54.5 fC
     - 61.8 fC
   * - STK, up
     - above 1 pC (Z peaks at 9 mV)
     -

``upset_compare_nodes.sp`` gave these values on the stand-in in
hold-evaluate.

.. list-table::
   :header-rows: 1

   * - net, direction
     - state
     - legs 0.5 um
     - legs 2.5 um
   * - DYN, down
     - A = B = 1
     - 13.4 fC
     - 31.8 fC
   * - AN0, up
     - A = B = 1
     - 55.5 fC
     - 21.8 fC
   * - MIDX0 (A0 leg), down
     - A = B = 1
     - 13.5 fC
     -
   * - MIDY0 (B0 leg), down
     - A = B = 1
     - 73.3 fC
     -
   * - MIDY0 (B0 leg), down
     - A = B = 0
     - 13.4 fC
     -
   * - STK, down
     - A = B = 1
     - 21.7 fC
     -
   * - FOOT, down
     - A = B = 1
     - 66.1 fC
     -

STK upsets at 28% to 33% of the charge that FOOT needs, and its critical
charge rises with the keeper. A middle net that connects to DYN through a conducting device is
as weak as DYN, and which middle net that is depends on the match state. With
wider legs and unchanged complement inverters, AN0 becomes the weakest net
of the stand-in, below DYN.

Block
-----

Compare input launch
~~~~~~~~~~~~~~~~~~~~

An input launched by the CLK rising edge changes while CLK is high. Timing
analysis passes such an input against the next rising edge, so isb_tag8
launches every A and B of its partitions from the CLK falling edge. The
block's SDC gives the tag inputs ``set_input_delay -clock CLK -clock_fall``.
The block's timing script then runs three checks:

* the ``setup_rising`` and ``hold_falling`` checks on every A and B pin of a
  compare cell, which together keep a falling-edge input inside the window
  and must show no negative slack;
* a search for any timing path to those pins that starts at a rising edge
  of any clock (``find_timing_paths -rise_from [all_clocks] -to`` the pins)
  or at a falling edge of a clock other than CLK. Each such path is an error;
* a count of the paths to each pin that start at the CLK falling edge
  (``-fall_from [get_clocks CLK]``), with ``-path_delay max`` and ``min``. A
  pin with none is an error, because a pin that the SDC leaves unconstrained
  has no path for the other two checks to see.

Any error fails the block. The test runs the script on a small netlist in
which a rising-edge kit flip-flop drives A0 of a partition, and the script
must fail. It must also fail with a tag input that has no input delay and
with one whose input delay is on a rising edge of a virtual clock. A
falling-edge input delay on CLK must pass.

CLKD low pulse
~~~~~~~~~~~~~~

CLKD is the OR of CLK and a delayed CLK, so its low pulse is the CLK low
pulse less the delay. The footless stage on CLKD needs at least its
``min_pulse_width_low``. CLKD is a propagated clock through the kit's delay
and OR cells, and is not an ideal clock at the OR output.

OpenSTA's own pulse check (``report_check_types -min_pulse_width``) is not
used for the footless cells. It skips their CLK pins (see Minimum CLK low
pulse), and on the
pins that it does check it gives the OR's reconvergence back as pessimism
credit. In ``tests/cases/review_clkd.tcl``, on the kit's typical Liberty
with CLK low for 0.5 ns and a kit delay cell of about 0.4 ns, it read
0.45 ns at a latch on CLKD whose low pulse is 0.10 ns, and a generated CLKD
with its falling edge shifted by the delay counted the delay twice
(0.05 ns). So the block's timing script measures the low pulse at every
domino CLK pin from OpenSTA's propagated clock arrivals, as the CLK period
plus the earliest rising arrival (``arrival_min_rise``) less the latest
falling arrival (``arrival_max_fall``). It compares that with the pin's
``min_pulse_width_low`` from the Liberty file and fails on a shorter pulse or
on a domino CLK pin with no clock arrival. The test sets a CLK low time
shorter than the delay plus the footless cell's limit, and the script must
report it. A low time 5% above that sum must pass.

``benches/tag8.sp`` also prints the CLKD low pulse at the footless stage's
CLK pin and its margin to ``min_pulse_width_low``, which must be at least 0
at tt and ss. The bench changes the tag inputs only while CLK is low.
