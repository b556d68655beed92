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
columns that join are then simulated in full. At this landing most tables of
the OR8 cells gained 0.7962 ns and 12.2 fF, a few also 0.213 and 1.8852 ns.
The kit reference uses the kit's full seven-point index with the same rule,
which added 12.2 fF to every table of sg13g2_or4_1. Every input pin carries a
``max_transition`` of the greatest index slew, and so does the library.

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
pair of the 25 and bisects again at any pair where it fails. The dip that the
falling inputs couple onto DYN is deepest in the window when their edge ends
at the CLK 50% point, at a data slew of 1.2 times the setup, which lies
between index points. So data slews of 0.9 to 1.14 times that are run at
every CLK slew, and the setup bisected again where one fails, until it stops
moving. The pair that bound it is then bisected again to 0.25 ps with
``reltol=1e-5`` and a 1 ps largest step, the settings of the project's own
benches, and the aligned slews are run once more with those settings. The
margin at the bisected value is a fraction of a millivolt, and the coarse
settings misplace DYN by about that much, so the stated value is 1% (at
least 0.5 ps) on the safe side of the fine result. This search goes further
than the cut of the plan, a full bisection at the binding pair and its
neighbours, because the binding slew of the ss corner lies between index
points.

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
runs the fastest CLK slew at the stated value, which must hold too.

The project's own benches (``python3 -m isobleed.benches``, spec rows
``setup_ss_*``, ``hold_ss_*`` and ``pulse_*``) hold each stated value at its
slew pair and show the cell failing 5% (at least 2 ps) short of it. At tt the
hold bench read a push-out of 0.86% at the stated 3.553 ns and Z still at the
rail but later than 1% at 3.375 ns, and at ss 0.86% at 4.199 ns. The second simulations
of leakage, energy and capacitance are described in the page Characteriser
cross-checks.

Model
-----

The domino cells are a statetable in Liberty (CLK low clears Z, CLK high with
any input high sets it, otherwise Z holds) and the same behaviour in Verilog.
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
isb_dor8_fl_1 A0 to Z   102.5       103.7     154.2       158.3
isb_dor8_fl_1 CLK fall  124.7       126.4     190.5       193.3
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
isb_dor8_ss_1 least CLK low pulse, bench  221.5 ps    387.3 ps
isb_dor8_fl_1 min_pulse_width_low         2.611 ns    4.354 ns
isb_dor8_ss_1 min_pulse_width_low         3.029 ns    5.207 ns
isb_dor8_ss_1 setup                       194.6 ps    111.5 ps
setup slew pair (data, CLK)               2.5074 ns,  0.1314 ns,
                                          0.0186 ns   2.5074 ns
isb_dor8_ss_1 hold (300 fF)               3.553 ns    4.199 ns
========================================  ==========  ==========

The bench reads 1% to 3% above the tables at this point, which lies between
index points. The Liberty pulses and the hold are at a 2.5074 ns CLK slew and
300 fF. The bench's least low pulse of isb_dor8_ss_1 holds all eight legs
high through the pulse.

The kit reference (``signoff/kitref.toml``, ``make kitref``) characterises
sg13g2_or4_1 on its extracted layout with ``parasitics = "c"``. Against the
kit's own tables the median error of its 896 delay and slew entries is 1.95%
at tt and 1.67% at ss, and the worst is 13.2% (tt, A to X cell_fall at
0.174 ns and 1 fF, 201.0 ps against 231.4 ps) and 12.1% (ss, B to X cell_rise
at 0.0966 ns and 1 fF, 132.0 ps against 150.2 ps).

The figures on this page are from ``python3 -m isobleed.characterise
isb_dor8_fl_1 isb_dor8_ss_1``, ``python3 -m isobleed.delays`` and
``signoff run signoff/kitref.toml`` at this landing.

Cost
----

The counts below are from ``python3 -m isobleed.characterise isb_dor8_fl_1
isb_dor8_ss_1`` at this landing. A point is one transient or operating point,
and a search counts its runs.

=============  ======  ========  ======  =====
cell           corner  sessions  points  CPU-s
=============  ======  ========  ======  =====
isb_dor8_fl_1  tt      31        532     151.2
isb_dor8_fl_1  ss      31        502     147.5
isb_dor8_ss_1  tt      41        1029    351.3
isb_dor8_ss_1  ss      41        1114    390.6
=============  ======  ========  ======  =====

Together that is 144 sessions, 3,177 points and 1,041 CPU-s. On two cores in
CI, ``make verilog`` (extraction, characterisation and models) took 551 s,
with 1,027 CPU-s in the characteriser. The midpoint
probes take about a quarter of it, and the searches of isb_dor8_ss_1 (setup
148 and 262 runs, hold 209 and 208, pulse 27 and 32, at tt and ss) about half
of that cell's time, because their fine runs are 5 to 12 ns transients at a
1 ps step. The kit reference took 26 sessions, 744 points and 173 CPU-s for
both corners.
