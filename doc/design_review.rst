Design review
=============

The plan of isobleed was reviewed once before any design work, and its
changed parts were read again after the fixes (the design review of the
architecture, and its section Review of the changes). This table is the
project's record of that review. Each finding is listed in the order of the
review with its failing case, its severity, the fix the project carries or the
reason it has none yet, and what covers it now. A part that is not built yet
is stood for by its row in ``signoff/pending``, which CI prints, and a later
issue builds the part and replaces the row by the check named here. Note that
every signoff check named below that needs Liberty stays open until
``isobleed.characterise`` exists. Of the findings, only L1 is closed by
passing checks so far, and only for the DC sweep.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 29 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - O1, L4
     - With ``precharge = "!CLK"`` alone, signoff drives the footless cell
       with CLK low and inputs high. MPRE then fights the legs and Z stays
       high, so the logic check and the CLK to Z fall arc fail. The rule that
       inputs fall before the falling CLK edge has no point at which the cell
       fails.
     - high
     - Carried in ``signoff/isobleed.toml``. The ``[[cell]]`` entry of
       isb_dor8_fl_1 has ``legal`` (inputs low while CLK is low) and
       ``vectors``, beside ``precharge = "!CLK"`` in ``[library]``. The
       statetable Liberty (CLK low clears, any leg sets, otherwise Z holds),
       with no CLK to Z rise arc and no falling-edge constraint for the
       footless cell, is not built.
     - Not covered now. Signoff run ``signoff/isobleed.toml``: logic,
       liberty and arcs on isb_dor8_fl_1, open in ``signoff/pending`` as
       ``isobleed:logic``, ``isobleed:liberty`` and ``isobleed:arcs`` until
       Liberty and Verilog exist (``plan:views:liberty``,
       ``plan:views:verilog``, built by a later issue).
   * - O2
     - A clock tree that takes only the latches as sinks delays their CLK
       behind the domino CLK pins. The latch then closes after the final
       stage's Z has fallen, and MISS is lost.
     - high
     - None yet, because the block is not built. Its flow must add no skew
       between the latch and domino CLK pins (one balanced tree or one
       driver), and the capture margin is measured on a Magic extraction of
       the routed GDS.
     - Not covered. ``plan:block:isb_tag8`` (``benches/tag8.sp`` on the
       routed block at tt and ss, capture margin above 0) and
       ``plan:cell:isb_dlat_1``, built by a later issue. Signoff's routed
       check (``isobleed:routed``, open) judges DRC and LVS of the block, not
       the skew.
   * - O1 (block)
     - The footless final stage of the block is fed by partition outputs
       that fall one precharge delay after CLK falls, so its inputs are still
       high in precharge on every miss cycle.
     - high
     - None yet, because the block is not built. The footless stage is to be
       clocked by CLKD, the OR of CLK and a delayed CLK, so that its
       precharge starts after its inputs are low.
     - Not covered. ``plan:block:isb_tag8``, whose ``benches/tag8.sp``
       prints the footless stage's input-low margin, built by a later issue.
   * - O3
     - A combinational Liberty function Z = CLK & (A0 | ... | A7) ends at
       Z = 0 in either order of an input fall and the rising CLK, so signoff
       sees no race and never simulates the setups.
     - medium
     - The statetable model of O1, L4 gives signoff the race. It comes with
       ``isobleed.characterise``, which is not built. The setup definition is
       the project's own (see C4).
     - Not covered. Signoff arcs on the setups of isb_dor8_ss_1, open as
       ``isobleed:arcs`` until Liberty exists (``plan:views:liberty``), and
       the project's setup bench ``plan:bench:setup``, both built by later
       issues.
   * - O4, L3
     - Charge injected on FOOT toward the rail it is not held to never
       upsets Z, so the bisection has no bracket and the 5% agreement with
       the sweep is undefined. The rule also gave no polarity in precharge
       and never tried the sensitive direction, which is down (upset at 50 to
       70 fC).
     - high
     - None yet, because ``isobleed.upset`` is not built. It is to take the
       polarity from the diffusions on the node, check both bracket ends
       first and report "above Qmax" as a result that both methods must
       agree on. The wrong-polarity fault is planted on DYN.
     - Not covered. ``plan:bench:qcrit`` (unit tests of bracket handling,
       bisection against sweep on DYN and FOOT) and
       ``plan:fault:upset_polarity``, built by a later issue.
   * - L1
     - Started with CLK high and MPRE off, the keeper loop of the footless
       OR8 settles at a middle point (DYN 0.53 V, Z 1.17 V). A DC sweep from
       there reads UNG 18% to 21% low, and the pulse bisection collapses to
       its lower bound.
     - high
     - ``benches/ung_fl.sp`` and ``benches/ung_ss.sp`` (run by signoff on
       the extracted netlists, and by ``isobleed.ngspice`` on the
       schematics) each hold one cell, set ``.nodeset`` on DYN (VDD) and Z
       (0 V), and report whether the sweep starts with DYN above 0.9 VDD and
       Z below 0.1 VDD. The
       pulse bench, which precharges first and checks DYN and Z before the
       pulse, is not built.
     - Covered for the DC sweep: the ``precharged_fl`` and
       ``precharged_ss`` specification rows in ``signoff/isobleed.toml``
       (tt and ss), the planted fault ``ung_without_nodeset``, which removes
       the ``.nodeset`` from the footless deck and must fail
       ``precharged_fl``, and ``tests/test_ngspice.py`` with the case
       ``tests/cases/ung_fl_no_nodeset.sp`` on the schematic. UNG
       agreement within 3% between pulse and DC sweep waits for
       ``plan:bench:ung_pulse``.
   * - L2, B4
     - UNG is not worst at ss, because fs at 1.08 V and 125 C reads lower.
       The pulse method reads 0.5% to 1.3% above the DC sweep, so a loop that
       stops at the target leaves the DC figure below it. Noise on all 16
       compare inputs from 0 is an illegal state and overstates the
       partition's UNG by 12%.
     - high
     - None yet, because the sizing loop, the pulse bench and the compare
       cell are not built. The loop is to hold pulse UNG to at least 1.03
       times the target at tt and ss with the flat top set from each
       corner's time constant, fs and sf at 125 C are reported, and compare
       cells take noise in both legal match states.
     - Partly. The UNG rows ``ung_fl`` and ``ung_ss`` (DC sweep, at least
       0.40 V at tt and ss) run in every signoff run. The 1.03 margin on the
       pulse figure, the fs and sf corners and the compare cell's match
       states wait for ``plan:bench:ung_pulse``, ``plan:sizing``,
       ``plan:corners``, ``plan:study:or8`` and
       ``plan:cell:isb_dcmp4_ss_1``, built by later issues.
   * - L5, B1, O3 (CI)
     - Characterisation as first planned needs 15,000 to 42,000 ngspice
       runs, about 2 h on two cores, and the central cells alone take 57 min
       on two cores, against a CI limit of 60 min.
     - high
     - None yet, because ``isobleed.characterise`` is not built. It is to
       run one ngspice session a table (``alterparam`` and ``reset``),
       bracket scalar setups from the delay runs, print its counted runs and
       keep to about 1,600 CPU-s for ten cells at two corners.
     - Not covered. ``plan:views:liberty``. ``.ci/run`` prints its total
       time, but no step counts ngspice runs or CPU seconds on two cores yet.
   * - B2
     - The sizing loop with eight widths and scipy's default population
       takes 120 candidates a generation at about 36 s each, 61 CPU-h for 50
       generations.
     - high
     - None yet, because ``isobleed size`` is not built. It is to take at
       most five widths, a population of 6 per variable, 15 generations, no
       polish, a DC screen before the pulse bisection and critical charge
       only for UNG-feasible candidates (about 500 evaluations).
     - Not covered. ``plan:sizing``, whose run report is to print the
       evaluation count and time.
   * - B3
     - A fault test for "optimiser maximises" that runs the real loop on a
       clean and on a patched copy costs about 24 min on 8 cores.
     - medium
     - None yet. The optimiser is to be tested on a closed-form objective
       with a known minimum, and the real optimum is held by the 2%
       re-simulation of the rebuilt cell.
     - Not covered. ``plan:fault:optimiser_maximises``,
       ``plan:bench:recheck`` and ``plan:sizing``, built by a later issue.
   * - B5
     - A dual-rail compare partition needs 18 signal pins, more than the
       Metal2 access grid gives over an 18-site cell, and its eight
       complement inverters sit outside it. Alone it looks 55% smaller than
       the static tree, but as used it is about 13% larger.
     - medium
     - None yet, because the compare cell is not built. It is to take one
       rail of each bit with the complement inverters inside, and area is
       reported per compared bit for both designs.
     - Not covered. ``plan:cell:isb_dcmp4_ss_1`` and
       ``plan:views:datasheet``. No pending row names the study table of the
       compare partition yet (``plan:study:or8`` covers the OR8 only).
   * - C1
     - A footless trial cell with ``vectors`` and no ``legal`` fails
       signoff's completeness check with a missing CLK rise to Z rise arc at
       tt and ss, because without the rule signoff expects CLK to start an
       evaluation.
     - high
     - Carried in ``signoff/isobleed.toml``. The ``[[cell]]`` entry of
       isb_dor8_fl_1 keeps ``legal`` (CLK high, or every input low) beside
       ``vectors``.
     - Not covered now. Signoff run ``signoff/isobleed.toml``: liberty and
       arcs on isb_dor8_fl_1, open as ``isobleed:liberty`` and
       ``isobleed:arcs`` until Liberty exists (``plan:views:liberty``).
   * - C2
     - Footless vectors that evaluate all inputs in one phase, or whose first
       phase starts from a DC operating point with CLK high, leave the A to Z
       arcs not simulated without changing the verdict, so eight tables would
       ship unchecked.
     - high
     - Carried in ``signoff/isobleed.toml``. The ``vectors`` of
       isb_dor8_fl_1 start with a precharge step (``CLK=0``, ``CLK=1``),
       give each of A0 to A7 its own evaluation cycle and end in precharge.
       An arc that signoff notes as not simulated is to become a pending row.
     - Not covered now. The notes of signoff's arcs check on every landing,
       open as ``isobleed:arcs`` until Liberty exists
       (``plan:views:liberty``).
   * - C3
     - On a 2-bit compare trial cell at tt, A0 rising with B0 = 1 keeps leg b
       on for one complement-inverter delay and glitches Z about 30 ps
       earlier than the falling case. Setups of the fall alone pass signoff's
       completeness check.
     - medium
     - None yet, because no compare cell is built. Compare cells are to get
       setups of both edges on every A and B input, in Liberty and in the
       Verilog specify blocks.
     - Not covered. ``plan:cell:isb_dcmp4_ss_1``, ``plan:views:liberty``
       and ``plan:views:verilog``, after which signoff arcs judge the rise
       setups.
   * - C4
     - The plan's setup bench repeated signoff's own test and passed a setup
       padded by 40%. Signoff's definition looks only at Z, and on a footed
       trial cell it let an input fall 70 ps after CLK rose while DYN drooped
       to 0.66 V.
     - high
     - None yet. A setup is to be the latest input edge that keeps DYN above
       0.9 VDD through the evaluation, declared in ``models.differs`` with
       the reason, which ``signoff/isobleed.toml`` does not carry yet. The
       project's bench is to hold at the stated setup and fail 5% (or 2 ps)
       short of it.
     - Not covered. ``plan:bench:setup``, with its own tests, built by a
       later issue.
   * - C5
     - The kit reference run was paid for by cutting an unchanged line of
       the CI budget, and CI did not run it, so it gated nothing. The kit's
       own 7 by 7 tables miss signoff's 5% test between grid points at 21 of
       128 items, and kind models cannot hold such a miss as pending.
     - medium
     - None yet, because ``signoff/kitref.toml`` is not written. CI is to run
       both configurations whole, the CI reference run covers sg13g2_or4_1
       and sg13g2_dlhq_1 on the full kit index with points at bends,
       ``make kitref`` covers the rest, and the budget is measured on two
       cores.
     - Not covered. ``plan:kitref``. ``.ci/run`` runs
       ``signoff/isobleed.toml`` whole and prints its total time, but runs no
       kit reference configuration.

Cases from the second review of the plan
----------------------------------------

The cases found in the second review of the plan, and what covers each, are
listed below.

The three cases below held when simulated at tt on schematics (the decks in
``benches/cases``, run by ``python3 -m isobleed.ngspice --cases DECK``). The
compare cell does not exist yet, so its cases ran on a 4-bit schematic
stand-in (``benches/cases/dcmp4_stand_in.inc``). The rules they add are in
the project's plan page, and none of the parts that apply them is built.

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 24 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The tag moves from 0000 to 1111 150 ps into evaluation, B 50 ps
       behind A. The A·BN legs conduct for the skew plus one inverter delay,
       DYN falls to 0.34 V and Z ends at 1.20 V, a false miss. Four bits fail
       from a skew of 38 ps. A rise-launched input passes a setup-only check.
     - high
     - A no-change window on each edge of every A and B input (Liberty
       nochange, setup_rising and hold_falling groups, a window check in the
       Verilog model, own bench). isb_tag8 launches compare inputs on the
       falling edge and fails any rise-launched path to an A or B pin. The
       groups and the Verilog check were corrected by V1 and V3 below.
     - Not built: ``plan:rule:compare_window`` and
       ``plan:rule:tag8_input_launch``.
   * - R2
     - Precharge after a discharge needs 150 ps of CLK low on the footless
       OR8 with 18.6 ps edges and 390 ps with 0.5 ns edges. Below 67 ps Z
       stays high through the next matching cycle. CLKD is low for less than
       CLK, and no check bounds either.
     - high
     - ``min_pulse_width_low``, found at the CLK ``max_transition`` after a
       discharging evaluation at the largest load, on every domino CLK pin,
       with an own bench. The block checks it on CLK and CLKD.
     - Not built: ``plan:rule:clk_low_pulse`` and
       ``plan:rule:tag8_clkd_pulse``.
   * - R3
     - In hold-evaluate on the stack-scheme OR8, STK pulled down upsets Z at
       15 fC against 54 fC on FOOT, and the plan never strikes STK. On the
       compare stand-in the mid-leg net on the DYN side is as weak as DYN,
       and with 2.5 um legs AN0 (22 fC) falls below DYN (32 fC).
     - medium
     - Strike every net with a diffusion in every state and both match
       states, report the least with its net and state, and let the sizing
       loop constrain it.
     - Not built: ``plan:rule:upset_all_nets`` and ``plan:bench:qcrit``.

The fourth case, a slow input fall meeting a setup found with fast edges on
isb_dor8_ss_1, did not fail: with a 0.5 ns fall at the fast setup the least
DYN was 1.16 V, and the fastest pair of slews gave the strictest setup on
both the OR8 and the stand-in. The plan named no slew point, so a rule still
asks for the setup over all four corners of the slew range
(``plan:rule:setup_slew_corners``).

Review of the plan's rules
--------------------------

The rules that answer R1 to R3 and the fourth case were read again before any
of them is built, by a reading that had no part in writing them. Each finding
below was shown at tt by a schematic deck in ``benches/cases`` (run by
``python3 -m isobleed.ngspice --cases``), by OpenSTA 3.1.0 on the kit's typical
Liberty or Icarus Verilog 13.0 with an input in ``tests/cases``, or by exact
reading. The two OpenSTA cases run as
``KIT_LIB=<kit typical Liberty> CASES=tests/cases sta -no_init -exit
tests/cases/CASE.tcl``. The fixes are in the project's plan page, and none of
the parts that apply them is built.

.. list-table::
   :header-rows: 1
   :widths: 8 36 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The plan gave each compare input ``nochange_high_high`` and
       ``nochange_high_low`` groups, "giving the window for an input held
       high and for one held low". The Liberty user guide, in its
       description of the no-change timing arcs, defines
       ``nochange_high_low`` as "a positive pulse on the constrained pin and
       a negative pulse on the related pin". So the second group holds the
       input high over CLK's low pulse, when isb_tag8 changes it, and no
       group covers an input held low while CLK is high. OpenSTA reads
       nochange groups without a message and checks nothing from them, so
       no tool here shows the mistake.
     - medium
     - ``nochange_high_high`` and ``nochange_low_high``, both over CLK's
       high pulse.
     - Not built: ``plan:rule:compare_window``.
   * - V2
     - ``tests/cases/review_clkd.tcl``: CLK low for 0.5 ns reaches a
       statetable domino cell and a latch through a kit delay cell and an
       OR2, so CLKD is low for 0.10 ns against a limit of 0.40 ns.
       ``report_check_types -min_pulse_width -violators``, the plan's check,
       prints nothing. The domino pin is never checked, whether the limit is
       the attribute, a ``min_pulse_width`` group or ``set_min_pulse_width``,
       and the latch reads 0.45 ns because the OR's reconvergence is
       credited back. The plan's fallback, a generated CLKD with its falling
       edge shifted, reads 0.05 ns, the delay counted twice.
     - high
     - The block's script measures the low pulse at each domino CLK pin from
       ``arrival_max_fall`` and ``arrival_min_rise`` and compares it with
       ``min_pulse_width_low``. A pin with no clock arrival fails. The plan
       no longer says that OpenSTA checks the attribute.
     - Not built: ``plan:rule:tag8_clkd_pulse``. Its test must fail on the
       netlist of ``review_clkd.v``.
   * - V3
     - ``tests/cases/review_nochange.v``: A0 and B0 rise together 150 ps
       after CLK rises, inside the ``$nochange`` window of each. iverilog runs
       it with no message (with ``-gspecify`` it warns "Timing checks are not
       supported"), Verilator's lint ignores the specify construct, and Z
       stays 0. No simulator here reports the window from the model that the
       plan describes.
     - medium
     - The model also reports the window itself, with an error and x on Z
       for an A or B edge while CLK is high, and an iverilog test both ways.
     - Not built: ``plan:rule:verilog_window`` and ``plan:views:verilog``.
   * - V4
     - ``tests/cases/review_launch.tcl`` runs the block's two checks as the
       plan words them on partitions whose A0 comes from a rising-edge kit
       flip-flop, a falling-edge input delay, a port without an input delay
       and a port delayed from a rising edge of a virtual clock. Only the
       flip-flop fails. The last two have no path from the CLK rising edge
       and no negative slack (the unconstrained pin has no check at all),
       though either may change while CLK is high.
     - medium
     - A path from a rising edge of any clock, or from a falling edge of
       another clock, is an error, and each pin needs max and min paths from
       the CLK falling edge. The test adds both inputs.
     - Not built: ``plan:rule:tag8_input_launch``.
   * - V5
     - ``review_precharge_held_inputs.sp``, isb_dor8_ss_1: the plan's
       recipe, with the leg off before CLK falls, gives 159.1 ps. With A0
       held high through that pulse, as a stack-scheme cell allows, and
       falling at the CLK rise, 45.5 ps inside its setup, DYN is at 1.048 V
       and Z at 0.463 V when CLK rises, and DYN falls to 1.020 V in the next
       evaluation. The limit in that state is 184.7 ps. isb_tag8's final
       stage precharges with its inputs high for part of the pulse on every
       miss cycle.
     - high
     - In footed, stack-scheme and compare cells the inputs that turned the
       leg on keep their levels through the pulse and change at the CLK
       rise, or at a positive setup before it.
     - Not built: ``plan:rule:clk_low_pulse``.
   * - V6
     - ``review_setup_interior_compare.sp``, the stand-in, A0 rise setup
       with B0 = 1 and an 18.6 ps CLK slew: -54.1 ps at 18.6 ps, but
       -52.2 ps at 96.6 ps and -52.9 ps at 174 ps, between the corners of
       the slew range. Held at -54.1 ps, the value that the four-corner rule
       writes, those slews leave DYN at 1.074 V and 1.077 V.
     - medium
     - The stated value is run at every pair of index points in the tables,
       and bisected again where DYN falls below 0.9 VDD.
     - Not built: ``plan:rule:setup_slew_corners``.
   * - V7
     - ``review_setup_all_inputs.sp``, isb_dor8_ss_1, A0 fall setup with
       fast edges: -45.5 ps alone, -38.8 ps with A1 falling at the same time
       and +40.5 ps with all eight. Held at -45.5 ps, eight inputs falling
       together take DYN to 0.656 V, and timing analysis, which checks each
       pin's setup alone, accepts them.
     - medium
     - Setups are bisected with every input whose edge turns a leg off
       moving together, and the setup bench holds them so.
     - Not built: ``plan:rule:setup_all_inputs``.
   * - V8
     - The runs the rules add for ten cells at tt and ss, at the CPU time per
       run of the decks (one thread, schematics): minimum pulse 270 runs
       (320 CPU-s), window end 384 (490 CPU-s) and setup corners as written
       408 (320 CPU-s), about 1,130 CPU-s against a budget of about
       1,600 CPU-s whose CI line (14 minutes on two cores) leaves about
       80 CPU-s spare. With the grid of V6 the setups alone take 3,264 runs
       (2,580 CPU-s). The upset rule raises the bisections for one
       UNG-feasible candidate from 15 to 24 a corner on isb_dor8_ss_1 and to
       about 128 on isb_dcmp4_ss_1, against about 12 s for a whole
       evaluation of the sizing loop.
     - high
     - The plan page counts the runs (section Cost), and the CI budget table
       is to be rebalanced from a measurement on two cores before
       ``isobleed.characterise`` is accepted. Nothing in the plan brings the
       runs inside the present budget. During the search the sizing loop
       strikes only the weakest net, state and polarity, and it strikes the
       candidate it reports on the full set.
     - Not covered: ``plan:rule:char_budget``, ``plan:rule:qcrit_search``
       and ``plan:sizing``.

No fault was found in the upset states beyond the cost in V8. The one case
tried, STK struck after a discharging cycle, left STK at 0.719 V instead of
0.748 V before the strike and its critical charge at 15.2 fC
(``review_upset_stack_history.sp``, isb_dor8_ss_1, tt). OpenSTA found
the flip-flop path with ``-rise_from`` as the plan expects, and Yosys
``read_liberty -lib`` read the nochange, ``min_pulse_width_low`` and
statetable groups of ``tests/cases/review_domino.lib`` without a message. The
definition of the window end was read and not simulated.

Review of the generator and timing changes
------------------------------------------

The design review of the architecture, in its section Review of the generator
and timing changes, read the generator, the sizing box, the four timing rules,
the delay metric of the study and the CI table once more. Its ids are R1 to
R5 in that section, which are not the R1 to R3 above. The generator of
``isobleed.domino`` answers R1 and R5, and the rest stay open with the parts
that apply them.

.. list-table::
   :header-rows: 1
   :widths: 8 36 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Candidates of the sizing loop pass only the LVS match of ``signoff
       extract``. isb_dor8_ss_1 with a single 0.80 um leg gave 15 M1.b errors
       with intact nets, so a DRC-dirty optimum could reach the record.
     - high
     - Every device that the box lets fold is a box point at its fold width
       and 10 nm past it, judged by the kit's DRC and LVS on every landing.
       The loop is to judge every improving candidate by DRC.
     - The box points of ``signoff/box.toml`` (``make boxpoints`` in
       ``.ci/run``), all 82 clean at this landing. The loop's part is open as
       ``plan:rule:candidate_drc``.
   * - R2
     - The four timing rules add about 3,400 CPU-s to a characterisation
       budgeted at 1,600 CPU-s.
     - high
     - The CI table carries the rules with the cuts of the architecture's CI
       section.
     - Not covered: ``plan:rule:char_budget``.
   * - R3
     - The CLK low pulse with the leg inputs held, applied to the footless
       cell, ends with DYN at 0.197 V after 5 ns, so the bisection never
       converges.
     - medium
     - Legs held only in footed, stack-scheme and compare cells.
     - Not covered: ``plan:rule:clk_low_pulse``.
   * - R4
     - The study set the domino rise beside the static OR8's worse edge.
     - medium
     - Edge for edge in the study.
     - Not covered: ``plan:study:or8``.
   * - R5
     - Folding at the template's device bound left widths below it that
       could not be drawn (ss MA 0.80 and 0.90, fl MIP 1.2).
     - high
     - The generator folds each device at the height of its band, which the
       frame computes from the wiring levels, refuses a size that it cannot
       draw with the reason, and the fold widths are box points.
     - Box points ``fold_*`` and ``past_*`` (and ``fold2_*`` and on, at the
       later folds) of every cell; the finger split tests in
       ``tests/test_domino.py``.

Review of the generator
-----------------------

The generator, the sizing box and the box points were read by two independent
readings that had no part in writing them, each hunting for sizes that the
generator draws wrong. The first was given the plan, the project's pages and
the code, and through an error in its brief not the issue that asked for the
generator. Its findings are G1 to G7. Each was shown by a run of the kit's
DRC and LVS through ``signoff run`` on the variant named, or by running the
generator, and each is mended. The cases stay as inputs in ``tests/cases``
(``review_gen_*``), in the tests of the generator, or as points of the box
list.

.. list-table::
   :header-rows: 1
   :widths: 8 36 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - isb_dor8_ss_1 with every device at its least and MIP from 2.01 to
       3.00 um (three fingers), and with MK 1.00, MPRE 2.00 and MIP 3.00:
       M1.b at (9.012, 1.741), a notch of 0.165 um between the Z pad and
       the drain column of MIN. 12 of 1,500 random stack-scheme draws failed
       so. The box points folded each device only once.
     - high
     - The Z pad grows to any Metal1 of its own net closer than M1.b,
       beside, above or below it.
     - Box points ``notch_mip201`` and ``notch_mk100`` of isb_dor8_ss_1,
       and the points at every later fold; the pad tests in
       ``tests/test_domino.py``.
   * - G2
     - Keeper lengths off the 10 nm grid (0.135, 0.145, 0.495 um), inside
       the box: Cnt.f at (6.247, 2.27), because the gate after the keeper
       lands 2.5 nm off the grid.
     - medium
     - Sizes off the 10 nm grid of the sizing loop are refused with the
       reason.
     - ``review_gen_keeper_odd_length.toml`` and the grid tests.
   * - G3
     - A keeper or MP of 0.10 um under a box widened to allow it is drawn,
       and fails Act.a, where a leg finger of that width is refused.
     - low
     - Every device below Act.a is refused.
     - ``review_gen_keeper_below_act_a.toml``,
       ``review_gen_mp_below_act_a.toml``.
   * - G4
     - ``w = [0.30, inf]`` in a box is taken, and drawing its greatest point
       stops with an OverflowError.
     - low
     - A range must be a pair of finite numbers.
     - ``review_gen_box_inf.toml``.
   * - G5
     - The template page said that a finger is snapped below the record's
       width, while the generator rounds to the nearest 5 nm (MA 1.99 um is
       drawn as four fingers of 0.50 um).
     - low
     - The page says above or below, at most 2.5 nm a finger.
     - The template page.
   * - G6
     - With a leg length range added to the box (outside the box of today),
       MA 2.00 um at l = 0.40 stopped the build on a short of A0 and DYN:
       the pull-up was placed from the left side of the cell and its DYN bar
       crossed the input risers.
     - low
     - The output stage is placed from the CLK riser.
     - ``review_gen_pull_up_left_of_legs.toml`` and its test.
   * - G7
     - With ``pmos_share = 0.61`` the NMOS band is 0.645 um, a width that the
       10 nm check then refuses, so the fold box point could not be drawn.
     - low
     - The bands are floored to the 10 nm size grid.
     - A test that moves the share.

With G1 mended the first reading found these clean in DRC and LVS: the box
points, 300 random draws inside the boxes, 648 points at and beside every
fold, every keeper length on the 10 nm grid in three bases, and input counts
1 to 5 and 16. Before that fix, one of 300 random draws (isb_dcmp4_ss_1) had
the notch of G1, and every other was clean. Abutment, LEF and original
passed on a sample of 500 junctions of the first box points. It read the
compare cell only through random draws.

The second reading was given the issue, the plan and the code. It found again
the notch of G1, the odd keeper lengths of G2 and the unbounded range of G4,
each on a commit before its fix and clean after it, and these faults besides.

.. list-table::
   :header-rows: 1
   :widths: 8 36 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - FOOT of isb_dcmp4_ss_1 is five Metal1 pieces joined by GatPoly
       bridges under the complement inverters, where isb_dor8_ss_1 has one.
       From bit 0 to the bleeder the discharge crosses about 600 ohm.
       Extracted at record sizes, CLK to Z with a mismatch on bit 0 is
       548.1 ps with capacitance only and 580.9 ps with resistance (tt), and
       1006.7 against 1048.4 ps at ss. The netlist that the library is
       characterised on had no resistance.
     - medium
     - isb_dcmp4_ss_1 is extracted with ``parasitics = "rc"``. Carrying FOOT
       on Metal1 past the inverters is not built.
     - ``tests/test_review_cases.py``, a strict expected failure that names
       the miss, and ``plan:layout:dcmp4_foot``.
   * - H2
     - A record with ``inputs = "eight"``, 0, -1 or 7.9, or ports without
       VSS, was drawn or stopped with a KeyError or ValueError.
     - low
     - The input count must be a whole number of at least 1, and the
       generator checks the ports. The box points write a schematic only for
       a record that they can draw.
     - ``review3_garbled_inputs.py`` through
       ``tests/test_review_cases.py``.
   * - H3
     - The reason of isb_dor8_fl_1's leg range named four fingers at 2.00 um,
       where three of 0.665 um are drawn, and the keeper's reason named the
       band where the range stops at 1.00 um.
     - low
     - Reasons and the template page corrected.
     - ``tests/test_box_reasons.py`` holds every finger count that a reason
       names to the generator.
   * - H4
     - A range given as strings or with a boolean end was taken as numbers.
     - low
     - Each end of a range must be a number.
     - The garbled record cases of ``tests/test_domino.py``.

The second reading drew about 6,000 cells through ``signoff run``, all clean
in DRC and LVS but the cases above: every width of every device on the 10 nm
grid over its box and keeper lengths at four widths (isb_dor8_fl_1 and
isb_dor8_ss_1 on the first generator commit, isb_dcmp4_ss_1 on a later one),
every pair of box ends, input counts 1 to 6 and 16, and 353 box points and
random draws at its last commit. Abutment, LEF and original passed on the box
points. It did not run pex or the UNG benches of the compare cell, nor CI.

Review of the characterisation
------------------------------

The characteriser, its Liberty and Verilog views, the project's setup and
pulse benches and the second simulations were read by two independent
readings that had no part in writing them, each hunting for a figure or a
view that misleads a user, shown by a run. The first was given the plan, the
pages and the code, and through an error in its brief (an unfilled
placeholder) not the issue that asked for the characteriser. Its findings are
K1 to K14. The second, the reading of record, was given the issue as well. Its
findings are M1 to M10. Where both found the same fault it is listed once, as
K. The cases are in ``tests/test_review_char.py`` and
``tests/test_review_record.py`` with their inputs in ``tests/cases``
(``review_char_*``, ``review_record_*``). A case of a fault that is mended is
now an ordinary test. A case that still fails is a strict expected failure
and is listed as open below.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - state
   * - K1
     - The low pulse of isb_dor8_ss_1 was searched with one leg held, but
       every leg may be held. With all eight held, the stated 4.648 ns left
       DYN at 0.861 VDD at ss, and the least pulse was 6.02 ns.
     - high
     - The pulse is searched with the legs of the slowest precharge state
       held, which the precharge scan finds (all eight at both corners). The
       sidecar and the pulse bench name the legs.
     - mended: 3.029 ns at tt, 5.207 ns at ss
   * - K2, M3
     - ``timing_type : clear`` is a preset or clear arc, which OpenSTA leaves
       untimed by default. No path timed the precharge, and the hold of a
       latch closing on the CLK fall saw the next CLK rise.
     - high
     - The precharge arc is ``falling_edge``.
     - mended
   * - M1
     - At ss the stated 101.4 ps setup failed at data slews of 102.5 to 133 ps
       (2.5074 ns CLK): the inputs' coupled dip on DYN is deepest in the
       window when their edge ends at the CLK 50% point, a data slew of 1.2
       times the setup, which lies between index points.
     - high
     - After the grid, data slews about 1.2 times the setup are run at every
       CLK slew until the setup stops moving, then again with the fine
       settings.
     - mended: 111.5 ps at ss (data 131.4 ps), tt unchanged
   * - M6
     - A leg high at the CLK rise that falls 150 ps later leaves Z low at tt,
       where the statetable and the model set it. Nothing in the views asked
       the leg to stay high.
     - high
     - ``hold_rising`` on every leg of isb_dor8_ss_1 and ``$hold`` in the
       model, at the largest load, declared in ``models.differs``.
     - mended in the views, with the own bench ``hold_ss``; the model's own
       X for a leg that falls inside the hold is open (as K5)
   * - K3
     - No ``leakage_power`` for CLK high, inputs low and Z high, the state
       after an evaluation, where DYN floats to 0.32 V at DC and the cell
       draws 68 nW.
     - medium
     - The state is listed, from an operating point with DYN low and Z high.
     - mended
   * - K4
     - With CLK low and A0 high the footless model cleared Z, where the
       transistors keep Z high and draw 102 uA.
     - medium
     - Z is X in the model and in the statetable of the footless cell.
     - mended
   * - K6, M4
     - A transient that stopped with "time step too small" still gave
       figures from its truncated waveform.
     - medium
     - "too small" and "aborted" void a run.
     - mended
   * - K7
     - The settle window was short for the kit's sg13g2_nor4_1 at ss.
     - medium
     - Kit cells settle for 60 kohm times the load.
     - mended
   * - K8, K9, M7, M8
     - Tables interpolated badly inside their first interval or at a skipped
       index point: 7.2% at 0.6408 ns (CLK to Z fall), 5.2% at 25 ps and 6 fF
       (A0 to Z), 5.2% at 6 fF on the kit reference's fall slew, 13% on
       sg13g2_nand2_1.
     - medium
     - The bend rule now simulates the midpoint of every interval along
       three lines of each axis and adds it where the table misses it by 3%
       and 1 ps.
     - mended for the OR8 cells and sg13g2_or4_1; sg13g2_nand2_1 is not
       characterised here, so K8's case stays open
   * - K10, M5
     - With two legs tied high the CLK to Z rise arc, which held a ``when``
       of the single-leg states, was disabled.
     - low
     - A second arc for two or more legs, at the slowest pair.
     - mended; OpenSTA still reports the CLK to Z fall as disabled by
       constant in that case, which stays open
   * - K11, M2
     - No input pin had a slew limit; the setup fails past 2.5074 ns.
     - low
     - ``max_transition`` on every input pin and ``default_max_transition``.
     - mended
   * - K12
     - A footless leg that falls at the CLK fall's 50% point needed a longer
       pulse than stated (2.683 against 2.611 ns at tt at that time).
     - low
     - none yet: the footless input rule has no time
     - open
   * - K13
     - The energy rows bound the rise energy at 1 fF, where an error of one
       C VDD^2 stays inside 0.35 to 0.85.
     - low
     - none yet
     - open
   * - K5
     - iverilog ignores ``$setup`` and ``$hold``, so a fall inside either
       simulates clean.
     - low
     - none yet (a check in the model itself, as planned for the compare
       cell's window)
     - open
   * - K14, M10
     - The review cases read built files but ran before the build, and no
       target extracted the static OR8's cells.
     - low
     - ``.ci/run`` builds before ``make test``; ``make kitref`` extracts
       sg13g2_nor4_1 and sg13g2_nand2_1.
     - mended
   * - M9
     - The plan said OpenSTA checks no pulse width on a statetable. The
       ``rising_edge`` arc makes isb_dor8_ss_1 a register, so its
       ``min_pulse_width_low`` is checked, while the footless cell's is not.
     - low
     - The plan page and the pending row say so.
     - the footless cell's pulse stays with the block script (open)

Both readings ran their own sessions of the characteriser's point functions,
OpenSTA and iverilog cases, and the second a rebuild on two cores, which gave
files identical to the committed ones. Neither ran a whole ``signoff run`` nor
CI. The figures in the state column are from the characterisation run at this
landing.

Review of the compare and latch views
-------------------------------------

The Liberty and Verilog views of isb_dcmp4_ss_1 and isb_dlat_1, the window,
latch hold and latch pulse benches and the pending rows were read by one
reading that had no part in writing them. The cases are in
``tests/test_review_views.py`` with their inputs in ``tests/cases``
(``review4_*``). A case that still fails is a strict expected failure and is
listed as open.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - state
   * - W1
     - ``signoff/pending`` said that ``min_pulse_width_high`` of isb_dlat_1
       had no own bench or second simulation, while the bench pulse_dlat and
       its two rows were in ``signoff/isobleed.toml``.
     - low
     - The row is gone from the working tree.
     - mended
   * - W2
     - ``models.differs`` is keyed by kind, so its ``setup`` and ``hold``
       entries apply to every cell. ``signoff run --only arcs`` notes "setup
       was not compared" and "hold was not compared", and no constraint of
       isb_dlat_1 is simulated by signoff. The page Characterisation says
       that signoff asks each latch table for a disturbance 30% short of the
       stated value and that the latch needs no ``models.differs`` entry.
       The hold has its own bench at the greatest entry, and the setup tables
       have none.
     - medium
     - The latch setup bench (setup_dlat, ``python3 -m
       isobleed.latch_setup isb_dlat_1``) simulates the greatest entry of
       both ``setup_falling`` tables on a deck of its own, and the rows
       ``setup_dlat_captures`` and ``setup_dlat_fails_short`` ask for capture
       at the stated value and a miss 5% (at least 2 ps) short of it. The
       page Characterisation names the setup and hold benches.
     - mended
   * - W3
     - The B fall setup is -14.8 ps and the A rise window end -85.8 ps at tt,
       yet the model reports a B fall 10 ps after the CLK rise and an A0 rise
       50 ps before the CLK fall, and gives Z = x. A block that timing
       analysis passes can show x in simulation.
     - low
     - None yet. The plan asks for an error at every edge while CLK is high,
       so either the plan states the window no narrower than the CLK high
       pulse and the Liberty values are held at zero, or the model checks the
       stated values.
     - open
   * - W4
     - The window tables of the page Characteriser cross-checks (58.19 ps,
       220.88 ps, -85.91 ps, -74.39 ps at tt) differ from the committed
       Liberty (58.12, 220.99, -85.84, -74.24 ps).
     - low
     - The tables are written again from ``signoff sim`` runs of both
       benches on the Liberty files that this landing commits, and the case
       now checks four of their figures against the Liberty file.
     - mended
   * - W5
     - Found later: isb_dlat_1 lost D at its stated setups with 12.2 fF or
       more on Q, whose level fed its feedback inverter.
     - high
     - The loop closes through SB, and Q follows SB through two inverters.
       Bench setup_dlat_loaded.
     - mended
   * - W6
     - Found later: the compare cell's CLK to Z rise slew read 5.5% off
       ngspice at 5 fF (ss), because bends were probed in one pass.
     - medium
     - Intervals that joined points make are probed in turn. Bench
       transition_dcmp4.
     - mended
   * - W7
     - Found later: isb_dcmp4_ss_1 fails to evaluate at sf, 1.08 V, -40 C;
       OR8 Z falls with CLK held high at ff. Neither was written.
     - medium
     - README and Model section state the corners and the limited hold.
     - documented

Every coarse entry of the ``hold_falling`` tables of isb_dlat_1 held on the
deck of the latch hold bench at both corners (glitches of 7.9% to 9.8% at
tt), so the coarse entries are on the safe side there. The tt run is a plain
case in the same file. The reading ran ``signoff run --only arcs`` on two
cores in a folder of its own, the iverilog cases and the hold deck. It did not
run the window bench, the window sweep, the UNG decks, the latch pulse bench,
a coarse setup entry on an accurate deck, a whole ``signoff run`` or CI, and
it did not check OpenSTA's reading of the nochange groups.
