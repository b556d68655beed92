Characterisation
================

``python3 -m isobleed.characterise CELL ...`` writes the Liberty files of the
library from ngspice runs on the netlists that ``signoff extract`` wrote to
``build/extracted``. ``make lib`` runs it on the timed cells at tt (mos_tt,
1.2 V, 25 C) and ss (mos_ss, 1.08 V, 125 C), and ``make verilog`` writes the
Verilog models from the typical file. The outputs are
``build/lib/isobleed_typ_1p20V_25C.lib`` and
``build/lib/isobleed_slow_1p08V_125C.lib``, with a sidecar ``.json`` of each
that holds the slew pairs and states behind the constraints and the run
counts. The committed copies in ``lib/`` and ``verilog/`` are held equal to
the rebuilt ones by signoff's ``rebuilt`` check.

Sessions
--------

Each table is one ngspice session in pipe mode (``ngspice -p``). The deck is
sourced once, with every breakpoint time and level of every source and the
load as a parameter. Each point then sets its parameters with ``alterparam``,
rebuilds the circuit with ``reset``, runs its transient and prints its
measures, so the PSP models are read once a table. The sessions run in a
process pool with one worker a core of the process's CPU set, each in its own
folder under ``build/char/CELL/CORNER``, and each ngspice runs one thread
(``set num_threads=1`` in the copied ``.spiceinit``, because ngspice ignores
``OMP_NUM_THREADS`` and starts two threads by default). The transients use
``method=gear reltol=1e-4 trtol=0.1``. With the default ``trtol`` the step
grows across a fast output edge, and a 28.7 ps slew read 40.8 ps.

Tables use the kit's thresholds (delay at 50%, slew from 20% to 80%) and a
straight input ramp, whose 0% to 100% time is the slew over 0.6. The index is
five of the kit's seven points on each axis.

=============  ================================================
axis           points
=============  ================================================
input slew     0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns
output load    0.001, 0.0234, 0.0648, 0.18, 0.3 pF
=============  ================================================

Points are added where a table bends. After the first pass, the midpoint of
every interval is simulated along the first, middle and last line of the
other axis, and a midpoint joins the index where the table interpolates its
delay or slew worse than 3% and 1 ps (signoff allows 5% or 2 ps). The rows and
columns that join are then simulated in full, and the midpoints of the
intervals that they make are probed in the next round, on the same three
lines of the grown index, until no midpoint joins. A table that still gains
points after six rounds stops the characteriser with an error. At this
landing the compare partition took four rounds at ss and three at tt, and
every other cell three or fewer. Most tables of the OR8 cells gained
0.7962 ns and 12.2 fF, a few also 0.213, 0.5628 and 1.8852 ns and 6.6 fF. Most
tables of isb_dcmp4_ss_1 gained 6.6 and 12.2 fF, and at ss also 3.8 fF, and
every table of isb_dlat_1 gained 0.7962 ns. The kit reference uses the kit's
full seven-point index with the same rule, which added 6.6 and 12.2 fF to
every table of sg13g2_or4_1 and 12.2 fF to every table of sg13g2_dlhq_1 at tt
and to half of them at ss. Every input pin carries a ``max_transition`` of the
greatest index slew, and so does the library.

Arcs
----

=============  ====================================  =============================================
cell           arc                                   stimulus
=============  ====================================  =============================================
both           An to Z rise (combinational)          CLK high, the other inputs low, An rises
both           CLK to Z fall (falling_edge)          an evaluation, then CLK falls
isb_dor8_ss_1  CLK to Z rise, one leg (rising_edge)  the slowest single leg held high, CLK rises
isb_dor8_ss_1  CLK to Z rise, several legs           the slowest pair of legs held high, CLK rises
isb_dor8_ss_1  setup of every An fall to CLK rise    every input falls together
isb_dor8_ss_1  hold of every An fall to CLK rise     the slowest leg high from the precharge falls
both           min_pulse_width_low on CLK            an evaluation, then a low pulse
=============  ====================================  =============================================

isb_dcmp4_ss_1 has the arcs of the stack-scheme OR8 with states of its own,
setups of both edges of every A and B input, the end of each input's no-change
window, and an arc from every A and B input to Z for each edge.

===============================  ============================================================
arc or constraint                stimulus
===============================  ============================================================
CLK to Z rise, one leg           the slowest state with one bit mismatched, CLK rises
CLK to Z rise, several legs      the slowest state with two bits mismatched, CLK rises
CLK to Z fall                    the slowest precharge state, after an evaluation
An or Bn to Z rise, each edge    CLK high, every bit matched, the pin's edge opens a leg
setup of each edge to CLK rise   every A (or B) input moves together, a mismatch to a match
window end after the CLK fall    every A (or B) input moves together, a match to a mismatch
min_pulse_width_low on CLK       the precharge state's mismatched inputs held through the pulse
===============================  ============================================================

The precharge arc is a ``falling_edge`` arc. A ``clear`` arc is a preset or
clear arc to OpenSTA, which leaves such arcs untimed by default.

The states come from scans at the middle of the table (0.3294 ns, 0.0648 pF),
one session a scan. The slowest single leg is the one with the greatest CLK to
Z rise delay (footless cell: An to Z rise), and the slowest pair the one of
the 28 pairs with the greatest. The precharge state of the stack-scheme cell
is the slowest of the eight single legs and all eight held high, which at
both corners is all eight high. In the footless cell the leg falls 0.2 ns
before CLK starts to fall, because its inputs must be low while CLK is low.

The CLK to Z rise of isb_dor8_ss_1 is two arcs, one with a ``when`` that lists
the eight single-leg states and one for two or more legs, each at its slowest
state. signoff takes the slowest side state that an arc's ``when`` allows.
With one unconditional arc it sampled two-leg states, which are faster than a
single leg by 8.7% (tt) and 10.8% (ss) at 300 fF, and with the single-leg arc
alone OpenSTA disabled the arc when two legs were tied high.

Pin capacitance is the charge into the pin over its edge divided by VDD, the
median over the table's points, with rise and fall apart. Leakage is the
power that every source delivers at a DC operating point of each standing
state, with ``.nodeset`` on DYN and Z where the keeper loop is bistable. The
states are the precharge, CLK high with Z still low, an evaluated leg, CLK
high with the inputs low again after an evaluation (where DYN floats and at
DC settles near 0.32 V, 68 nW at tt), and in the stack-scheme cell the
precharge with every input high. A transient does not serve here, because the stack node of isb_dor8_ss_1 is
still settling after 100 ns (127 pW at 100 ns, 104 pW at DC). Internal energy
is the supply energy of an event less the quiet current times its window and
less C VDD^2 where the output rises.

Each leg of a compare cell is the series pair An·BNn (leg a) or ANn·Bn (leg
b), so a state names every input. The single-leg state is the slowest of the
64 with one bit mismatched and the others matched at either level, the
several-leg state the slowest of the 96 with two, and the precharge state the
slowest of the 16 with every bit mismatched and the 16 with one bit
mismatched and the others matched at 0 or at 1. Each arc from an input to Z
has a ``when`` that matches every other bit and sets the pin's partner so
that the edge opens a leg (``!B0&!(A1^B1)&...`` for A0 rising), and is taken
at the slowest of the eight such states. These arcs describe an edge while
CLK is high, which the no-change window forbids. signoff's completeness check
asks for them, because under ``precharge = "!CLK"`` an input may rise during
an evaluation, and they keep an STA run honest about what such an edge would
do.

Setups and pulses
-----------------

A setup of isb_dor8_ss_1 is the CLK rise's 50% time less the inputs' fall 50%
time, with all eight inputs falling together, at the least load. The cell
holds when DYN stays at or above 0.9 VDD from the CLK rise's 50% point to 1 ns
after the later edge has ended. The window opens at the 50% point and not at
the start of the CLK ramp. Eight inputs falling with an 18.6 ps edge couple
DYN down by more than 0.1 V while MPRE is still fully on and restores it, and
a window that opened at the ramp's start charged that dip to the setup, which
came to 2.12 ns at a 2.5074 ns CLK slew. signoff's own definition looks only
at Z, so the definition is declared in ``models.differs``.

The search bisects the fastest pair to 1 ps, runs that value at every other
pair of the 25 and, at any pair where it fails, brackets the new value by
steps above it that double from 2 ps and bisects that bracket. A search never
runs the same value at the same pair twice. The earlier of the CLK and data
ramps starts 0.2 ns into the run, because the fine runs keep their 1 ps step
over any flat lead-in. The dip that the
falling inputs couple onto DYN is deepest in the window when their edge ends
at the CLK 50% point, at a data slew of 1.2 times the setup, which lies
between index points. So data slews of 0.9 to 1.14 times that are run at
every CLK slew, and the setup bisected again where one fails, until it stops
moving. The pair that bound it is then bisected again to 0.25 ps with
``reltol=1e-5`` and a 1 ps largest step, the settings of the project's own
benches, and the aligned data slews at the binding CLK slew are run once more
with those settings. The
margin at the bisected value is a fraction of a millivolt, and the coarse
settings misplace DYN by about that much, so the stated value is 1% (at
least 0.5 ps) on the safe side of the fine result. This search goes further
than the cut of the plan, a full bisection at the binding pair and its
neighbours, because the binding slew of the ss corner lies between index
points.

isb_dcmp4_ss_1 has four setups, each with every bit going from a mismatch to
a match together: A rising with B high, A falling with B low, and the same
for B. A rising A turns leg b off only through the complement inverter, so
the search starts 0.3 ns further from the CLK rise than for a falling input.
The ``setup_rising`` group of each A pin takes the A rising setup as its
``rise_constraint`` and the falling one as its ``fall_constraint``, and the
B pins likewise. The window end is the earliest edge after the CLK fall's 50%
point, every bit moving together from a match to a mismatch (A rising with B
low, A falling with B high, and the same for B), at which Z stays at or below
0.1 VDD from the evaluation until CLK rises again and DYN is at or above 0.9
VDD when it does. CLK stays low until every edge that the search tries has
settled, and then rises with an 18.6 ps edge. It is searched at every pair of
the 25 at the least load, where Z moves most for a given charge, refined and
guarded as the setup is, and may be negative, before the CLK fall. It is the
``hold_falling`` group of each pin. The ``nochange_high_high`` group opens
with the rising edge's setup and closes with the falling edge's end, and
``nochange_low_high`` the other way round. signoff notes nochange groups as
not simulated and OpenSTA reads none, so the setup and hold groups carry the
window for timing analysis, and the project's own window bench and the
Verilog model's own check carry it otherwise.

A leg that is high at the CLK rise must stay high until Z has risen, or the
keeper, held on by the low Z, restores DYN. The hold of isb_dor8_ss_1 is the
least time from the CLK rise's 50% point to the leg's fall 50% point at which
Z still rises to the rail with its 50% point at most 1% later than with the
leg held, the definition signoff uses. It is searched with the slowest single
leg at every pair of the 25 and at the largest load, where Z rises slowest,
so it is not tight at smaller loads and is declared in ``models.differs``.

The CLK low pulse is measured from the CLK fall's 50% point to the CLK rise's
50% point, after an evaluation, at the largest load and at the largest CLK
slew, which is also the CLK pin's ``max_transition``. The cell holds when, at
the CLK rise's 50% point, DYN is at or above 0.9 VDD and Z at or below 0.1
VDD. The footless cell evaluates through its slowest leg, which is low again
before CLK falls. The stack-scheme cell evaluates with the legs of its
slowest precharge state (all eight), which stay high through the pulse and
fall at the CLK rise's 50% point, or the setup before it. A pulse shorter
than the CLK ramp is a triangle with a 1 ps flat at its bottom.
The search bisects to 1 ps, refines and guards as the setup does, and then
runs the fastest CLK slew at the stated value, which must hold too. A
refinement stops at 0.25 ps or a thousandth of the value, whichever is
larger, a tenth of the guard. isb_dcmp4_ss_1 holds the mismatched inputs of
its precharge state through the pulse and releases them at the later of its
two falling setups, while its matched bits keep their levels.

The project's own benches (``python3 -m isobleed.benches``, spec rows
``setup_ss_*``, ``hold_ss_*`` and ``pulse_*``) hold each stated value at its
slew pair and show the cell failing 5% (at least 2 ps) short of it. At tt the
hold bench read a push-out of 0.86% at the stated 3.553 ns and Z still at the
rail but later than 1% at 3.375 ns, and at ss 0.86% at 4.199 ns, at the last
landing, whose values were within 0.03% of these. The second simulations
of leakage, energy and capacitance are described in the page Characteriser
cross-checks.

Latches
-------

isb_dlat_1 and the kit's sg13g2_dlhq_1 are characterised alike, with the
enable pin named CLK in the first and GATE in the second. A latch is
transparent while CLK is high and closes on the falling edge. Its Liberty cell
has a ``latch (IQ,IQN)`` group with Q as ``IQ``.

===================================  ======================================================
arc or constraint                    stimulus
===================================  ======================================================
D to Q (combinational)               CLK high, D rises and falls
CLK to Q (rising_edge), both edges   D moves while the latch is closed, CLK rises 0.5 ns later
setup_falling of D, both edges       D leaves Q's level before the CLK fall
hold_falling of D, both edges        D leaves Q's level after the CLK fall
min_pulse_width_high on CLK          D moves while the latch is closed, then a CLK high pulse
===================================  ======================================================

The setup of a D edge is the latest time of its 50% point before the CLK
fall's 50% point at which Q ends at the new level and Q's 50% point comes at
most 1% later after D's than with D well before the CLK fall. The hold is the
earliest time of the D edge's 50% point after the CLK fall's 50% point at
which Q keeps its old level and moves less than 10% of VDD towards the new
one. A negative hold lets D move before the CLK fall. signoff judges a
constraint by a push-out of more than 1% or a glitch, so these are its own
definitions, and ``signoff/kitref.toml`` simulates them on sg13g2_dlhq_1 with
no ``models.differs`` entry. In ``signoff/isobleed.toml`` the entries that the
domino cells need apply to every cell of the library, so signoff does not
simulate the latch's constraints there, and the project's own latch setup and
hold benches hold the greatest entry of each table instead.

Setups and holds are tables on the kit's CONSTRAINT_4x4 index (0.0186,
0.51636, 1.263 and 2.5074 ns for both the D and the CLK slew). The setup at
18.6 ps slews is about a twentieth of the one at 2.5074 ns, so a scalar at the
worst pair would cost a block most of its CLK high time, and in the kit
reference signoff simulates a constraint at one grid point of its table and
asks for a disturbance 30% short of the stated value there, which a worst-pair
scalar would not show at the milder pairs. The tables are also compared
entry by entry with the kit's. Each entry is taken at the least load of the
index (1 fF), where signoff simulates constraints too. The first entry of a
row is bisected to 1 ps between D far before the CLK ramp and D far after it,
both ends tried first, and each next entry from a bracket found by steps that
double from 2 ps either side of its neighbour's value. Each row of a table is
one session. The greatest entry of each table is then bisected again to
0.25 ps with the accurate settings of the project's benches within 5 ps of
the first result, until the greatest is a refined one, and every entry is
stated 1% (at least 0.5 ps) later than found. The other entries keep the
coarse settings, because the fine runs at the slow slews cost ten times as
much and only the binding entry is held by the hold bench. The sidecar keeps
the greatest entry of the setup and of the hold tables with its edge and slew
pair.

The CLK high pulse is measured between the 50% points of its edges, with D at
the new level from before the pulse, and passes when Q ends at the new level
0.5 ns plus 60 kohm times the load after CLK has fallen. It is searched for
both Q edges at the largest CLK slew and load, refined and guarded as the
setup is, the wider is stated as ``min_pulse_width_high``, and the fastest
CLK slew must pass at that width too. A pulse shorter than its ramps is a
triangle, as the domino low pulse is.

Leakage is taken in the six states that can stand (CLK high with Q equal to
D, and CLK low with either D and either Q). The loop is bistable while CLK is
low, so each state is first reached by a transient from the open latch, and
its operating point starts (``.nodeset`` on every internal net) from where the
transient ends. The operating point of the open latch is no good start,
because its CLKN is at the other rail and the loop can flip on the way. Q
must stand at the state's level, or the run fails. The input pins' internal
energy is a table over the input slew for each Q level: D moving away from Q
and back while CLK is low, and CLK falling and rising with D at Q's level.
Pin capacitance of D comes from the D to Q table and that of CLK from the CLK
to Q table. The project's own benches of the latch's setup, hold and CLK high
pulse are described in the page Characteriser cross-checks.

The figures below are from ``python3 -m isobleed.characterise isb_dlat_1`` and
``python3 -m isobleed.characterise --kit --name kitref --out build/kitref
sg13g2_or4_1 sg13g2_dlhq_1`` at this landing, with delays at 50 ps input slew
and 5 fF. The kit column is the kit's own Liberty.

==================================  ===============  ===============  ===============
figure (tt / ss)                    isb_dlat_1       sg13g2_dlhq_1    kit
==================================  ===============  ===============  ===============
area (um2)                          27.216           30.8448          30.8448
D to Q rise (ps)                    204.2 / 337.7    200.8 / 310.6    201.9 / 307.9
D to Q fall (ps)                    215.8 / 352.2    174.7 / 270.6    179.7 / 273.6
CLK to Q rise (ps)                  177.5 / 291.4    185.1 / 287.3    176.0 / 267.6
CLK to Q fall (ps)                  208.8 / 340.8    196.0 / 307.2    184.5 / 283.7
setup, D rise, 18.6 ps slews (ps)   114.5 / 194.0    105.6 / 171.3    102.7 / 158.9
setup, D fall, 18.6 ps slews (ps)   140.5 / 234.5    104.0 / 171.3    46.5 / 75.8
hold, D rise, 18.6 ps slews (ps)    -87.3 / -144.9   -89.7 / -142.3   -95.4 / -146.7
hold, D fall, 18.6 ps slews (ps)    -82.3 / -138.8   -28.9 / -48.6    -36.7 / -61.1
greatest hold (ps)                  -65.8 / -103.1   270.4 / 368.6    228.5 / 309.5
min_pulse_width_high (ps)           443.8 / 699.3    437.3 / 671.0
leakage, mean of six states (pW)    135.2 / 731.1    334.2 / 1678.8   368.5 / 1700.6
D capacitance (fF)                  1.26 / 1.23      2.68 / 2.59      2.28 / 2.13
==================================  ===============  ===============  ===============

Every hold of isb_dlat_1 is negative. Its greatest is the D fall at an
18.6 ps D slew and a 1.263 ns CLK slew, so D may already move 66 ps (tt) or
103 ps (ss) before the CLK fall's 50% point. The greatest setups, 2.317 ns
(tt) and 2.448 ns (ss), both of a D fall at 2.5074 ns on both slews, are
nearly half the CLK ramp. Q is driven from the storage loop through two
inverters, which makes D to Q and CLK to Q about as slow as in sg13g2_dlhq_1,
and a load on Q no longer stretches the setup. The setups at the fastest slew
pair are held at every load of Q by a bench of the page Characteriser
cross-checks, and the other entries are not run loaded. Against the kit's own constraint tables, the
median error of the 64 entries of sg13g2_dlhq_1 is 18% at tt and 17% at ss.
By table it is 72% and 56% for the setup of a D rise, which grows with the
CLK slew as in isb_dlat_1, 17% and 9% for the setup of a D fall, 6% and 4%
for the hold of a D rise and 22% for the hold of a D fall, which lies 4 to
59 ps later than the kit's. The kit states
``min_pulse_width`` on the full ramp (4.138 ns at a 2.5074 ns CLK slew, tt),
not between 50% points. Of the 448 (tt) and 420 (ss) delay and slew entries
of sg13g2_dlhq_1 that signoff compares with the kit's, the median error is
0.89% and 0.77%. The worst is the CLK to Q rise at a 2.5074 ns CLK slew and
1 fF, 472.3 ps against 414.7 ps (tt) and 705.8 ps against 625.7 ps (ss), and
the CLK to Q delays are 4% to 6% above the kit's at the median.

Model
-----

The domino cells are a statetable in Liberty (CLK low clears Z, CLK high with
any input high sets it, otherwise Z holds) and the same behaviour in Verilog.
Z holds with CLK high only for a limited time after the inputs fall: DYN then
floats low and the off precharge PMOS outleaks the off legs, and Z of
isb_dor8_fl_1 and isb_dor8_ss_1 is seen to fall at ff, 1.2 V, 25 C. CLK must
therefore not be held high indefinitely.
In the footless cell a leg high while CLK is low makes Z unknown (X), because
it fights MPRE. ``python3 -m isobleed.verilog`` takes every specify delay,
setup and hold from the typical Liberty file, interpolated at 50 ps input
slew and 5 fF, and of two arcs split by ``when`` the slower. The footless
cell keeps its ``legal`` rule and its own ``vectors``, which now end with one
more CLK rise and fall with the inputs low, so that signoff can see the CLK
pin's energy.

The model was first run through ``signoff run --only logic,liberty,arcs``
with scalar rough values. Logic passed at both corners (33 steps of the
footless cell's vectors, 561 steps of the stack-scheme cell), and so did
liberty's completeness, senses, pins and area. arcs simulated every delay and
slew, the pin capacitances, the leakage states, the setups and the energies,
and noted these as not simulated:

===================================  ==============================================  ===========================
note                                 reason                                          row of signoff/pending
===================================  ==============================================  ===========================
min_pulse_width entries              signoff does not simulate this entry type       plan:tool:min_pulse_width
energy/CLK of isb_dor8_fl_1          no allowed sequence toggled CLK with the        none, the vectors now reach
                                     inputs low                                      it
energy/Z of isb_dor8_fl_1            Z rises only from an input and falls only       plan:tool:energy_z_fl
                                     from CLK, so no related pin has both edges
setup (not compared)                 declared in ``models.differs``                  none, the own setup bench
hold (not compared)                  declared in ``models.differs``, stated at the   none, the own hold bench
                                     largest load
===================================  ==============================================  ===========================

OpenSTA checks ``min_pulse_width_low`` on the CLK pin of isb_dor8_ss_1,
because its ``rising_edge`` arc makes the cell a register, and not on the
footless cell, which has none.

The compare partition's statetable sets Z when any bit differs. Its Verilog
model also checks each A and B input against its window, because Icarus
Verilog and Verilator ignore ``$nochange``, ``$setup`` and ``$hold``: an edge
while CLK is high, inside its setup before the CLK rise, or before a positive
window end after the CLK fall prints an error with the pin and the time and
makes Z unknown until CLK falls again. An edge in the same time step as the
CLK fall is not reported, because the block launches these inputs from that
edge. The model is stricter than the Liberty values where a setup or a window
end is negative (finding W3 of the design review). The latch's model follows
D while CLK is high and holds while it is low.

A probe of the compare partition with rough scalar values showed what signoff
asks of it. Under ``precharge = "!CLK"`` an input may rise while CLK is high,
so the completeness check asked for an arc from every A and B input to Z for
each edge, which the Liberty now has with the ``when`` of the state that the
edge turns into a single-leg evaluation. logic passed at both corners, and
noted that it did not compare the steps that the model gives as unknown,
which are the edges inside the window. arcs notes ``nochange_high_high`` and
``nochange_low_high`` as not simulated (row ``plan:tool:nochange``). The
latch takes ``precharge = ""``, so that signoff moves D both ways while CLK is
high and simulates the D to Q fall.

Figures
-------

Delays at 50 ps input slew and 5 fF, from the Liberty files and from the bench
``python3 -m isobleed.delays``, which runs each arc on the extracted netlist at
that point. The static OR8 is two sg13g2_nor4_1 and one sg13g2_nand2_1 on
their extracted layouts under the same bench, through the first NOR4's A pin
(its slowest input). The least CLK low pulse is the one of the definition above
at 50 ps and 5 fF.

======================  ==========  ========  ==========  ========
arc (ps)                tt Liberty  tt bench  ss Liberty  ss bench
======================  ==========  ========  ==========  ========
isb_dor8_fl_1 A0 to Z   102.5       103.7     155.6       158.3
isb_dor8_fl_1 CLK fall  126.5       126.4     190.5       193.3
isb_dor8_ss_1 A0 to Z   163.8       167.6     266.8       275.0
isb_dor8_ss_1 CLK fall  179.3       184.7     274.5       282.8
isb_dor8_ss_1 CLK rise  185.2       189.7     304.9       313.1
static OR8 rise                     82.7                  121.5
static OR8 fall                     210.0                 328.9
======================  ==========  ========  ==========  ========

========================================  ==========  ==========
figure                                    tt          ss
========================================  ==========  ==========
isb_dor8_fl_1 least CLK low pulse, bench  161.0 ps    248.8 ps
isb_dor8_ss_1 least CLK low pulse, bench  221.5 ps    388.3 ps
isb_dor8_fl_1 min_pulse_width_low         2.612 ns    4.355 ns
isb_dor8_ss_1 min_pulse_width_low         3.031 ns    5.201 ns
isb_dor8_ss_1 setup                       194.7 ps    111.7 ps
setup slew pair (data, CLK)               2.5074 ns,  0.1317 ns,
                                          0.0186 ns   2.5074 ns
isb_dor8_ss_1 hold (300 fF)               3.552 ns    4.200 ns
========================================  ==========  ==========

The compare partition is set beside the kit's 4-bit compare, four
sg13g2_xor2_1 into an sg13g2_or4_1 on their extracted layouts, through the
first XOR2's A pin with B0 low, under the same bench. Its evaluation (CLK to Z
rise at the slowest single leg) is set beside the static compare's rise, and
its precharge beside the static fall.

===============================  ==========  ========  ==========  ========
arc (ps)                         tt Liberty  tt bench  ss Liberty  ss bench
===============================  ==========  ========  ==========  ========
isb_dcmp4_ss_1 CLK rise          591.3       599.1     1059.9      1068.3
isb_dcmp4_ss_1 CLK fall          289.0       291.2     449.1       452.7
XOR2 into OR4, rise                          185.3                 288.4
XOR2 into OR4, fall                          290.9                 457.8
isb_dlat_1 D to Q rise                       205.6                 339.7
isb_dlat_1 D to Q fall                       218.3                 355.8
sg13g2_dlhq_1 D to Q rise                    202.8                 313.0
sg13g2_dlhq_1 D to Q fall                    177.4                 275.1
===============================  ==========  ========  ==========  ========

The compare partition evaluates 3.2 (tt) and 3.7 (ss) times slower than the
static compare rises, and takes 24.9 um2 a compared bit against 18.1 um2 for
the XOR2 and OR4 cells. Its legs are two series devices into FOOT, which
crosses each complement inverter pair on a GatPoly bridge (the row
``plan:layout:dcmp4_foot`` of the pending list), and its sizes are still the
schematic estimates.

========================================  ================  ================
isb_dcmp4_ss_1 constraint (ps)            tt                ss
========================================  ================  ================
setup, A rise (B high)                    58.1              105.7
setup, A fall (B low)                     30.9              48.4
setup, B rise (A high)                    221.0             345.6
setup, B fall (A low)                     -14.8             18.8
window end, A rise (B low)                -85.8             -150.5
window end, A fall (B high)               -118.3            -199.1
window end, B rise (A low)                -74.2             -129.5
window end, B fall (A high)               -168.6            -284.0
min_pulse_width_low (2.5074 ns, 300 fF)   3353.3            5167.2
========================================  ================  ================

The rising edges, which turn their legs off only through a complement
inverter, have the larger setups, as the plan page expected, and the rising B
input, which turns off the lower device of leg a (MXnB), the largest. Every
window end is negative: an edge up to 74 ps (tt) and 129 ps (ss) before the
CLK fall's 50% point still leaves Z low until CLK rises again.

The bench reads from 0.1% below the tables (isb_dor8_fl_1 CLK fall, tt) to
3.1% above them (isb_dor8_ss_1 A0 to Z, ss) at this point, which lies between
index points. The Liberty pulses and the hold are at a 2.5074 ns CLK slew and
300 fF. The bench's least low pulse of isb_dor8_ss_1 holds all eight legs
high through the pulse.

The kit reference (``signoff/kitref.toml``, ``make kitref-signoff``)
characterises sg13g2_or4_1 and sg13g2_dlhq_1 on their extracted layouts with
``parasitics = "c"``. Against the kit's own tables the median error of their
delay and slew entries is 1.74% at tt (1,456 entries) and 1.55% at ss (1,428).
sg13g2_or4_1 alone is at 2.18% and 1.89%. Its entries at 6.6 fF, where
signoff interpolates the kit's table between 1 and 23.4 fF, have a median
error of 4.7% (tt) and 5.2% (ss), and without them it is at 1.95% and 1.67%.
Its worst is 13.2% (tt, A to X cell_fall at 0.174 ns and 1 fF, 201.0 ps
against 231.4 ps) and 12.1% (ss, B to X cell_rise at 0.0966 ns and 1 fF,
132.0 ps against 150.2 ps).
sg13g2_dlhq_1 alone is at 0.89% and 0.77%, with its worst at 13.9% (tt) and
12.8% (ss), both the GATE to Q rise at 2.5074 ns and 1 fF (472.3 ps against
414.7 ps at tt). Its setup and hold tables are 18% (tt) and 17% (ss) from the
kit's at the median, which signoff reports and does not judge, because
definitions of a constraint vary. The D rise setups differ most (955.6 ps
against 138.4 ps at 18.6 ps D slew and 2.5074 ns CLK slew, tt), where the 1%
push-out of this page's definition binds at slow CLK slews.

The figures on this page are from ``python3 -m isobleed.characterise
isb_dor8_fl_1 isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1``, ``python3 -m
isobleed.delays --compare --latch isb_dlat_1 --latch sg13g2_dlhq_1`` and
``signoff run signoff/kitref.toml`` at this landing.

Cost
----

The counts below are from ``python3 -m isobleed.characterise isb_dor8_fl_1
isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1`` in the CI run of this landing, on
two cores (``taskset -c 0,1``). The same command with eight workers on the
same machine ran the same sessions and points in 8,230 CPU-s. A point is one
transient or operating point, and a search counts its runs.

==============  ======  ========  ======  ======
cell            corner  sessions  points  CPU-s
==============  ======  ========  ======  ======
isb_dor8_fl_1   tt      32        704     163.5
isb_dor8_fl_1   ss      39        655     136.3
isb_dor8_ss_1   tt      41        1137    310.2
isb_dor8_ss_1   ss      42        1077    325.5
isb_dcmp4_ss_1  tt      106       2319    2811.4
isb_dcmp4_ss_1  ss      123       2567    2862.7
isb_dlat_1      tt      30        1189    601.2
isb_dlat_1      ss      30        1213    573.2
==============  ======  ========  ======  ======

Together that is 443 sessions, 10,861 points and 7,784 CPU-s, and the step
took 4,060 s of the CI run. isb_dcmp4_ss_1 takes nearly three quarters of it.
Its netlist carries the resistance of the FOOT bridges (686 lines against 183
with capacitance only), which makes each run about three times longer, and
its tables took three rounds of midpoints at tt and four at ss. In CI on two
cores the kit reference (sg13g2_or4_1 and sg13g2_dlhq_1) took 93 sessions,
3,389 points and 1,461 CPU-s, and the step 787 s, most of it the latch's
constraint tables and high pulse.
