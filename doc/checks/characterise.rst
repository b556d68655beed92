Characteriser cross-checks
==========================

The characteriser (``python3 -m isobleed.characterise``) writes the leakage,
internal energy and pin capacitance of the domino cells into the Liberty files
of ``build/lib``, and signoff re-simulates these figures only to within a
factor of 1.35. Each kind is therefore compared once more with a second
method that shares no code with the characteriser. The comparison is tight
enough to show a factor of 2, a swapped edge or a swapped sense.

``python3 -m isobleed.crosscheck KIND CELL`` makes one comparison, with KIND
one of ``leakage``, ``energy``, ``capacitance``, ``window`` (the end of the
compare partition's input window) and ``transition`` (the compare partition's
CLK to Z rise slew between index points). It runs as a signoff bench command at each
corner, reads that corner's Liberty file, runs its own decks from
``benches/checks`` on the extracted netlist and prints each second figure, the
Liberty figure and their ratio (second method over Liberty), or for the window
their difference. The bounds are spec rows of ``signoff/isobleed.toml``.

==================  ============================================================  =========================
bench               command                                                       decks
==================  ============================================================  =========================
leakage_ss          ``python3 -m isobleed.crosscheck leakage isb_dor8_ss_1``      leakage_hold.sp
energy_ss           ``python3 -m isobleed.crosscheck energy isb_dor8_ss_1``       events.sp, charge_path.sp
capacitance_ss      ``python3 -m isobleed.crosscheck capacitance isb_dor8_ss_1``  events.sp, charge_path.sp
window_sweep_dcmp4  ``python3 -m isobleed.crosscheck window isb_dcmp4_ss_1``      window_sweep.sp
transition_dcmp4    ``python3 -m isobleed.crosscheck transition isb_dcmp4_ss_1``  clock_rise_slew.sp
==================  ============================================================  =========================

The benches of isb_dor8_fl_1 (leakage_fl, energy_fl, capacitance_fl) run the
same commands on that cell. The figures on this page are from
``signoff run --only spec`` on ``signoff/isobleed.toml``, whose benches and
rows are those of the last section, on the Liberty files that
``python3 -m isobleed.characterise isb_dor8_fl_1 isb_dor8_ss_1`` wrote at
this landing. The corners are tt (mos_tt, 1.2 V, 25 C) and ss (mos_ss,
1.08 V, 125 C).

Leakage
-------

``benches/checks/leakage_hold.sp`` starts from the operating point of the
precharge with every input low, raises CLK and then A0, and holds the
evaluated state for 10 us. A0 then falls, CLK falls 0.1 ns later, and the
precharged state is held for another 10 us. The figure of each state is the
mean power delivered by every source (VDD, CLK and the eight inputs) over the
last microsecond of its hold. It is compared with the Liberty
``leakage_power`` of the same ``when``, which the characteriser takes from a
DC operating point. The levels of DYN and Z at the end of each hold must show
the named state, or the check fails.

The stack node of isb_dor8_ss_1 takes microseconds to settle, which is why
the holds are long. The change of the mean from the microsecond before is
printed as ``evaluated_drift_pct`` and ``precharged_drift_pct``, and it is
below 0.15% in every run.

=============  ====================================  ======  =========  =======  =====
cell           state (``when``)                      corner  hold (pW)  Liberty  ratio
                                                                        (pW)
=============  ====================================  ======  =========  =======  =====
isb_dor8_ss_1  CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7    tt      104.5      103.8    1.007
isb_dor8_ss_1  CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7    ss      472.6      472.6    1.000
isb_dor8_ss_1  !CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7  tt      80.2       82.2     0.977
isb_dor8_ss_1  !CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7  ss      483.1      470.9    1.026
isb_dor8_fl_1  CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7    tt      85.76      85.76    1.000
isb_dor8_fl_1  CLK&A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7    ss      391.2      391.2    1.000
isb_dor8_fl_1  !CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7  tt      167.1      167.1    1.000
isb_dor8_fl_1  !CLK&!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7  ss      1017.6     1017.6   1.000
=============  ====================================  ======  =========  =======  =====

Internal energy
---------------

The supply energy of an event is VDD times the charge that VDD delivers. That
charge goes to the VDD net and to the nets that the event charges from VDD
through PMOS devices, called the fed nets below. In the precharge the fed
nets are VDD and DYN, and in isb_dor8_ss_1 also FOOT and STK, which are
charged from DYN through the legs and MN. In the evaluation by A0 they are
VDD and Z. The hand figure is VDD times the sum of two charges.

* Wiring. Every capacitor of the extracted netlist with exactly one end on a
  fed net draws C times the swing of that end less the swing of the other
  end. A capacitor between two fed nets draws nothing from the supply, and a
  capacitor to a net that falls (CLK or Z in the precharge) draws twice.
* Devices. ``benches/checks/charge_path.sp`` holds every net of the extracted
  netlist, without its capacitors, at levels on the straight path between the
  start and end of the event. An AC run at 1 MHz at each of nine points gives
  the charge per unit of path that each source delivers, and Simpson's rule
  integrates it. The charge of the fed nets' sources is the gate, overlap and
  junction charge that the devices take. The device capacitances are thus
  from small-signal AC runs at bias points and not from an ``.op``.

The levels come from ``benches/checks/events.sp``, a transient of the cell
with its own stimulus at the table point. Z and the internal nets are read as
the edge starts and 0.5 ns plus 30 kohm times the load after it ends, which
is where the Liberty energy window ends. The inputs and CLK are at their
source levels. In isb_dor8_ss_1 every input is high through the precharge, as
in the CLK fall table of the characteriser at both corners, and in
isb_dor8_fl_1 every input is low, as that cell needs.

The Liberty figures are ``fall_power`` of the Z ``internal_power`` related to
CLK and ``rise_power`` of the one related to A0, each at the first point of
its table (18.6 ps, 1 fF). The load's C VDD^2 is not in either figure.

=============  =========  ======  ===========  ============  =========  =======  =====
cell           event      corner  wiring (fC)  devices (fC)  hand (fJ)  Liberty  ratio
                                                                        (fJ)
=============  =========  ======  ===========  ============  =========  =======  =====
isb_dor8_ss_1  precharge  tt      3.97         11.54         18.62      17.90    1.040
isb_dor8_ss_1  precharge  ss      3.53         10.17         14.80      14.26    1.038
isb_dor8_fl_1  precharge  tt      2.45         6.87          11.18      10.53    1.061
isb_dor8_fl_1  precharge  ss      2.20         6.20          9.08       8.57     1.058
isb_dor8_ss_1  A0 rise    tt      1.23         2.93          5.00       9.55     0.523
isb_dor8_ss_1  A0 rise    ss      1.11         2.60          4.01       8.14     0.493
isb_dor8_fl_1  A0 rise    tt      1.02         2.86          4.66       7.08     0.658
isb_dor8_fl_1  A0 rise    ss      0.92         2.53          3.73       5.95     0.627
=============  =========  ======  ===========  ============  =========  =======  =====

In the precharge the hand figure is 4% to 6% above the library. As DYN rises
it couples charge into Z through the inverter's gate-drain overlap and the
wiring capacitor between them, and while Z is still high part of that charge
flows back into VDD through MIP. The hand sum counts it as drawn. The
crowbar current of MIP and MIN while DYN crosses mid-rail works the other way
and is the smaller of the two at this table point.

In the evaluation by A0 the hand figure is between a half and two thirds of
the library figure, because the keeper MK stays on until Z has risen past its threshold and
meanwhile conducts from VDD through DYN and the leg to VSS. That current, and
the inverter's while DYN crosses mid-rail, is no C VDD^2 term. The rise
comparison is therefore a bound. Its rows allow 0.35 to 0.85, so that a
library figure twice or half the true one falls outside at both corners.

Pin capacitance
---------------

Both views take A0 with the other legs low. It rises with CLK high, so the
cell evaluates, and it falls again once Z is high, as in the characteriser's
A0 table. ``benches/checks/events.sp`` runs these edges at the middle point
of that table (796.2 ps and 64.8 fF, and 329.4 ps and 64.8 fF for
isb_dor8_ss_1 at ss, whose A0 table has no 796.2 ps row).

* Transient. The current of the A0 source is integrated over the edge and its
  window (0.5 ns plus 30 kohm times the load for the rise, 0.3 ns for the
  fall) and divided by VDD.
* Path. The wiring capacitors on A0 and the device charge of A0 between the
  levels before and after the edge, from ``benches/checks/charge_path.sp`` as
  for the energy, divided by VDD.

The charge into A0 depends only on the levels at the ends of the window, so
both views match the Liberty ``rise_capacitance`` and ``fall_capacitance``,
which are medians over the table points, to within 0.2%. A swap of rise and
fall would give ratios of 1.35 and 0.74 for isb_dor8_ss_1 and of 1.28 and
0.78 for isb_dor8_fl_1, so the rows allow 0.95 to 1.05.

=============  ====  ======  ==============  =========  =======  ===============  ==========
cell           edge  corner  transient (fF)  path (fF)  Liberty  transient ratio  path ratio
                                                        (fF)
=============  ====  ======  ==============  =========  =======  ===============  ==========
isb_dor8_ss_1  rise  tt      1.324           1.324      1.323    1.001            1.001
isb_dor8_ss_1  fall  tt      0.986           0.986      0.984    1.002            1.002
isb_dor8_ss_1  rise  ss      1.284           1.284      1.283    1.001            1.000
isb_dor8_ss_1  fall  ss      0.947           0.946      0.946    1.001            1.000
isb_dor8_fl_1  rise  tt      1.100           1.100      1.099    1.001            1.001
isb_dor8_fl_1  fall  tt      0.863           0.863      0.861    1.002            1.002
isb_dor8_fl_1  rise  ss      1.060           1.060      1.058    1.002            1.001
isb_dor8_fl_1  fall  ss      0.826           0.826      0.825    1.002            1.001
=============  ====  ======  ==============  =========  =======  ===============  ==========

Compare input window
--------------------

The no-change window of isb_dcmp4_ss_1 runs from the setup of an input edge
before the CLK rise to the end of an input edge after the CLK fall. The
characteriser states it for each operand and edge, with the four inputs of
the operand moving together. The other operand is held at the level at which
every bit matches after a start and before an end.

======  =============  =============  =============
edge    moving         held (start)   held (end)
======  =============  =============  =============
A rise  A0 to A3       B0 to B3 high  B0 to B3 low
A fall  A0 to A3       B0 to B3 low   B0 to B3 high
B rise  B0 to B3       A0 to A3 high  A0 to A3 low
B fall  B0 to B3       A0 to A3 low   A0 to A3 high
======  =============  =============  =============

Every A pin carries the values of the A edges and every B pin those of the B
edges. The start of an edge is the ``rise_constraint`` (rising edge) or
``fall_constraint`` (falling edge) of the pin's ``setup_rising`` group, and
its end is the same constraint of the ``hold_falling`` group. The
``nochange_high_high`` group opens with the rising start and closes with the
falling end, and ``nochange_low_high`` opens with the falling start and
closes with the rising end. Two checks hold these values: the project's own
bench runs every start and end on both sides of its value, and a second
simulation sweeps the latest end in fixed steps.

Own bench
~~~~~~~~~

``python3 -m isobleed.benches window isb_dcmp4_ss_1`` runs as bench
window_dcmp4. It reads the four groups of every A and B pin and fails unless
the four pins of an operand agree and the no-change groups state the values
of the setup and hold groups. The sidecar entries under ``setups`` and
``window`` give the slew pair and load of each edge, and their moving inputs,
edge and held levels must be those of the table above. Each edge then runs on
the extracted netlist at the stated value and 5% (at least 2 ps) inside the
window, with ``method=gear reltol=1e-5`` and a 1 ps largest step. The decks
share no code with the characteriser.

=====  ==========================  ==============================================================
limit  deck                        the cell holds when
=====  ==========================  ==============================================================
start  benches/window_start_ss.sp  DYN stays at or above 0.9 VDD from the CLK rise's 50% point to
                                   2.5 ns after the later of the two edges has ended
end    benches/window_end_ss.sp    Z stays at or below 0.1 VDD from the first CLK rise's 50% point
                                   to the second's, and DYN is at or above 0.9 VDD at the second
=====  ==========================  ==============================================================

For a start, the cell precharges with every bit mismatched, and the edge comes
the stated setup before the CLK rise's 50% point. Inside the window is later.
For an end, CLK rises with an 18.6 ps slew onto an evaluation with every bit
matched and then falls with the slew of the entry. The edge comes the stated
end after the CLK fall's 50% point, or before it where the end is negative.
CLK rises again with 18.6 ps once 1 ns has passed after the later of its fall
and the edge, at the same time in both runs of an edge. Inside the window is
earlier. The bench prints the levels of each run, and for the starts and for
the ends it counts the edges that hold at the value and those that fail
inside it. The rows window_start_dcmp4_holds, window_start_dcmp4_fails_short,
window_end_dcmp4_holds and window_end_dcmp4_fails_short require all four.

The level in the table is the least DYN for a start and the peak of Z for an
end, at the value and inside the window. The limits are 1.08 V and 0.12 V at
tt, and 0.972 V and 0.108 V at ss. The slews are those of the data input and
of CLK. Every end's value is at the fastest pair of the index (18.6 ps and
18.6 ps), and DYN is back at the rail at the next CLK rise in every end run,
so Z decides the ends.

======  =====  ======  ==========  ===============  ==========  ===========
corner  limit  edge    value (ps)  slews (ps)       level at    level
                                                    value (V)   inside (V)
======  =====  ======  ==========  ===============  ==========  ===========
tt      start  A rise  58.12       2507.4, 18.6     1.0808      1.0770
tt      start  A fall  30.88       36.5335, 2507.4  1.0832      1.0772
tt      start  B rise  220.98      1263, 96.6       1.0809      1.0770
tt      start  B fall  -14.78      18.6, 18.6       1.0809      1.0776
tt      end    A rise  -85.84                       0.1116      0.1522
tt      end    A fall  -118.32                      0.1088      0.1682
tt      end    B rise  -74.24                       0.1117      0.1484
tt      end    B fall  -168.62                      0.1046      0.1921
ss      start  A rise  105.67      2507.4, 18.6     0.9729      0.9684
ss      start  A fall  48.43       58.6339, 2507.4  0.9728      0.9700
ss      start  B rise  345.57      1263, 18.6       0.9729      0.9691
ss      start  B fall  18.78       21.5371, 2507.4  0.9760      0.9699
ss      end    A rise  -150.50                      0.1006      0.1369
ss      end    A fall  -199.10                      0.0981      0.1484
ss      end    B rise  -129.53                      0.1011      0.1340
ss      end    B fall  -284.04                      0.0954      0.1701
======  =====  ======  ==========  ===============  ==========  ===========

Every start and end holds at its value and fails inside the window at both
corners. At the starts DYN clears its limit by 0.8 to 4.0 mV, as the guard
of the characteriser's search leaves it.

Second simulation of the end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m isobleed.crosscheck window isb_dcmp4_ss_1`` runs as bench
window_sweep_dcmp4. It takes the edge with the latest Liberty end (of equal
ends, the first in the order of the table of edges) with its slew pair and
load from the sidecar. ``benches/checks/window_sweep.sp`` runs that edge at
33 offsets from the CLK fall, in 0.5 ps steps from 8 ps before to 8 ps after
the Liberty end, in one ngspice run that loops over ``alterparam``, ``reset``
and ``tran``. The CLK fall is placed for the earliest offset and the second
CLK rise for the latest, so every offset sees the same CLK, and the cell holds
as in the own bench. The second figure is the earliest offset from which
every later one holds. A sweep whose first offset holds, or whose last one
fails, has not found the end, and the check fails.

The Liberty end is the bisected value moved 1% (at least 0.5 ps) later, and
the bisection resolves 0.25 ps, so the sweep reads up to the guard and 0.25
ps earlier than the Liberty end and up to one step later. Row
window_end_dcmp4 bounds the difference (``difference_ps``, sweep less
Liberty) to 3 ps earlier and 2 ps later. The four ends of a corner lie 11.5 ps
or more apart, and a factor of two or a lost sign moves the latest end by 37
ps or more. A swapped edge, a factor of two or a sign error therefore takes
the figure outside the row, or the end outside the sweep.

======  ======  ==========  ============  ==========  ===============
corner  edge    slews (ps)  Liberty (ps)  sweep (ps)  difference (ps)
======  ======  ==========  ============  ==========  ===============
tt      B rise  18.6, 18.6  -74.24        -74.74      -0.5
ss      B rise  18.6, 18.6  -129.53       -130.53     -1.0
======  ======  ==========  ============  ==========  ===============

No offset held before the last failing one in either sweep.

The figures of this section are from ``signoff sim signoff/isobleed.toml
window_dcmp4`` and ``window_sweep_dcmp4`` at tt and ss, on the Liberty files
and sidecars that ``python3 -m isobleed.characterise isb_dor8_fl_1
isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1`` wrote at this landing. The own bench takes 77 CPU-s at tt
and 87 CPU-s at ss for its 16 runs, and the sweep 84 CPU-s and 87 CPU-s.

Compare CLK to Z rise slew
--------------------------

signoff compares each table of a cell library at grid points and at bends,
and the delay bench of the page Characterisation compares delays, not slews,
at 50 ps and 5 fF. ``python3 -m isobleed.crosscheck transition
isb_dcmp4_ss_1`` runs as bench transition_dcmp4 and reads the
``rise_transition`` of the single-leg CLK to Z arc between index points. It
takes the sidecar's slowest single-leg state (A = 15, B = 14 at both corners),
picks the one ``rising_edge`` group whose ``when`` holds there (the state must
mismatch one bit, and exactly one group must hold), and interpolates its
table at 5 fF and CLK slews of 18.6 ps and 50 ps. ``benches/checks/clock_rise_slew.sp``
holds the legs from the operating point, raises CLK on a straight ramp of
each slew, with 5 fF on Z, in one ngspice run that loops over ``alterparam``,
``reset`` and ``tran`` (``method=gear reltol=1e-5``, 1 ps largest step), and
measures Z from 20% to 80%. Z must be below 10% of VDD before the CLK rise
and above 90% at the end, or the check fails. Row
clock_rise_transition_dcmp4 holds the greater error, as a share of
signoff's allowance of 5% or 2 ps of the simulated slew, to at most 1.

======  ==========  ==============  ============  ==========  =====
corner  slew (ps)   simulated (ps)  Liberty (ps)  error       share
======  ==========  ==============  ============  ==========  =====
tt      18.6        116.06          114.29        -1.52%      0.30
tt      50          116.06          114.30        -1.51%      0.30
ss      18.6        195.87          195.53        -0.17%      0.03
ss      50          195.87          195.54        -0.17%      0.03
======  ==========  ==============  ============  ==========  =====

The figures are from ``signoff sim signoff/isobleed.toml transition_dcmp4``
at tt and ss, on the Liberty files that ``python3 -m isobleed.characterise
isb_dor8_fl_1 isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1`` wrote at this landing,
whose single-leg tables hold 6.6 and 12.2 fF at tt and 3.8, 6.6 and 12.2 fF at
ss among their loads. Each corner takes about 20 CPU-s.

Latch hold
----------

signoff's own constraint check does not run on the latch in
``signoff/isobleed.toml``, so the hold of isb_dlat_1 has a second simulation
of its own. ``python3 -m isobleed.latch_hold isb_dlat_1`` reads the latch's
``hold_falling`` tables, takes the greatest entry of either D edge with its
slew pair, and runs ``benches/checks/latch_hold.sp`` at the least load of the
Q delay tables. The deck holds CLK high with D at Q's old level from the
operating point, lets CLK fall and moves D the hold later, both edges timed
from their 50% points on straight ramps. It uses ``method=gear reltol=1e-5``
and a 1 ps largest step. The latch keeps Q when Q moves less than 10% of VDD
from the old level over the whole run and ends there. The deck runs at the
stated hold, where the latch must keep Q, and 5% (at least 2 ps) sooner,
where it must lose it. The D edge must lie within 0.05 ps of where it was
asked for, or the check fails.

======  ===========  =======  ===================  ===========  ==========
corner  edge         hold     slews (D, CLK)       glitch at    glitch
                     (ps)     (ps)                 the hold     short
======  ===========  =======  ===================  ===========  ==========
tt      D fall       -65.76   18.6, 1263           0.26%        100%
ss      D fall       -103.14  18.6, 1263           0.18%        100%
======  ===========  =======  ===================  ===========  ==========

The figures are from ``signoff sim signoff/isobleed.toml hold_dlat`` at tt
and at ss, on the Liberty files that ``python3 -m isobleed.characterise``
wrote at this landing. Q is driven from the storage loop through two
inverters, so Q keeps its level until the loop itself flips, and the short
run loses Q outright. The same command on the kit reference's
sg13g2_dlhq_1 (``--liberty`` with the files of ``build/kitref``) held its
greatest hold, 270.4 ps (tt) and 368.5 ps (ss), each a D fall at an 18.6 ps D
slew and a 2.5074 ns CLK slew, with a glitch of 1.3% and 1.2%, and lost Q
outright 5% sooner. The rows ``hold_dlat_holds`` and ``hold_dlat_fails_short``
of ``signoff/isobleed.toml`` ask for both at each corner.

Latch setup
-----------

The setup of isb_dlat_1 has a second simulation of its own for the same
reason as the hold. ``python3 -m isobleed.latch_setup isb_dlat_1`` runs as
bench setup_dlat. It reads the latch's ``setup_falling`` tables, takes the
greatest entry of either D edge with its slew pair and the least load of the
Q delay tables. The sidecar's setup must state the same value, edge, slew pair
and load, or the check fails.

``benches/checks/latch_setup.sp`` holds two latches on one CLK. CLK is high
from the operating point with both D inputs at Q's old level. The first D
moves early enough that its edge ends, and its Q settles for 1 ns plus
60 kohm times the load, before the CLK ramp begins. Its D to Q delay is the
reference. The second D moves the setup before the CLK fall, both edges timed
from their 50% points on straight ramps. The latch captures when Q ends within
10% of VDD of the new level and Q's 50% point comes at most 1% later after D's
than in the reference, which is the characteriser's definition. The deck uses
``method=gear reltol=1e-5`` and a 1 ps largest step. The check runs it at the
stated setup, where the latch must capture, and 5% (at least 2 ps) later,
where it must not. ngspice can stop with a time step too small where a step
lands a rounding error short of a source's corner, at a few setup values. Such
a run is made once more with a 0.99 ps largest step, which moves every step,
and the check fails if it stops again. The check fails when the D edge lies more than 0.05 ps from where it
was asked for, when either Q stands more than 10% of VDD from the old level
before D moves, or when the early latch does not take the new level.

ngspice reports a ``when`` measure that finds no crossing as an error. The
deck therefore measures each 50% point on a copy of Q that is driven to the
new level from 30 ps before the end of the run, and a crossing that late
counts as none.

======  ======  ==========  ===================  ==============  =================  ==============
corner  edge    setup (ps)  slews (D, CLK) (ps)  reference (ps)  push-out at setup  push-out short
======  ======  ==========  ===================  ==============  =================  ==============
tt      D fall  2316.5      2507.4, 2507.4       664.76          0.93%              1.26%
ss      D fall  2447.8      2507.4, 2507.4       994.55          0.94%              1.22%
======  ======  ==========  ===================  ==============  =================  ==============

Q ends at the new level in all four runs, so the short runs fail on the
push-out alone. The figures are from ``signoff sim signoff/isobleed.toml
setup_dlat`` at tt and at ss, on the Liberty files and sidecars in
``build/lib`` that the characteriser wrote at this landing. The rows
``setup_dlat_captures`` and ``setup_dlat_fails_short`` of
``signoff/isobleed.toml`` ask for both at each corner.

Latch setup with Q loaded
-------------------------

The ``setup_falling`` tables have no load axis, so each setup must hold at
every load that Q may drive. ``python3 -m isobleed.latch_setup --loaded
isb_dlat_1`` runs as bench setup_dlat_loaded on the same deck and judgement.
For each D edge it takes the entry at the least D and CLK slews (18.6 ps) and
runs it at every load of the Q delay index from the least up to Q's
``max_capacitance``, which is added where the index stops short of it. The
row ``setup_dlat_loaded`` asks for a capture in every run at each corner. A
missing or unreadable ``max_capacitance`` fails the check.

The table gives the push-out at the stated setup. Q takes the new level in
every run.

======  ======  ==========  =======  =======  =======  =======  =======
corner  edge    setup (ps)  1 fF     23.4 fF  64.8 fF  180 fF   300 fF
======  ======  ==========  =======  =======  =======  =======  =======
tt      D rise  114.51      0.80%    0.66%    0.42%    0.21%    0.13%
tt      D fall  140.45      0.96%    0.73%    0.51%    0.28%    0.19%
ss      D rise  193.96      0.78%    0.66%    0.43%    0.22%    0.15%
ss      D fall  234.50      0.92%    0.70%    0.48%    0.26%    0.18%
======  ======  ==========  =======  =======  =======  =======  =======

The push-out falls as the load grows, because Q is driven from SB through two
inverters and the storage loop has settled before a slow Q crosses its 50%
point, so the least load binds. The figures are from
``signoff sim signoff/isobleed.toml setup_dlat_loaded`` at tt and at ss on the
Liberty files of this landing. The bench took 192 CPU-s at tt for its ten
runs, beside other runs on an eight-core machine.

Latch CLK high pulse
--------------------

signoff notes ``min_pulse_width`` entries as not simulated, so the
``min_pulse_width_high`` of isb_dlat_1 has a second simulation of its own.
``python3 -m isobleed.latch_pulse isb_dlat_1`` runs as bench pulse_dlat. It
reads the width from the CLK pin and takes the CLK slew and load, the width
of each Q edge and the wider edge from the sidecar. The sidecar must state
the Liberty width, CLK ``max_transition`` and Q ``max_capacitance``, and its
edge must be the one with the wider pulse, or the check fails.

``benches/checks/latch_pulse.sp`` holds two latches on one CLK, one taking Q
from low to high and the other from high to low. CLK is high from the
operating point, closes the latch with an 18.6 ps fall, and D moves 0.3 ns
later. CLK then rises with the sidecar's slew and falls with it the width
later, both edges timed from their 50% points on straight ramps. A pulse
shorter than its ramps is a triangle that turns below VDD. The CLK pulse must
lie within 0.05 ps of the width asked for, and each Q must stand within 10%
of VDD of its old level before the pulse, or the check fails. Q has taken the
new level when it stays within 10% of VDD of it from 0.5 ns plus 60 kohm
times the load after CLK has fallen until 2 ns later. The deck uses
``method=gear reltol=1e-5`` and a 1 ps largest step. It runs at the stated
width, where both latches must take the new level, and 5% (at least 2 ps)
shorter, where the latch of the wider edge must not. The CLK source is an
expression of time and not a ``pwl`` source, because ngspice stopped with a
time step too small at the corner of a ``pwl`` triangle for some widths (a
967 ps pulse at tt, for example).

The share in the table is the least level that Q holds over the judged
interval, as a share of the way from the old level to the new one. The CLK
slew is 2507.4 ps and the load 300 fF at both corners.

======  ==========  ==========  ======  =========  ===============  ===============
corner  width (ps)  short (ps)  wider   CLK peak   share at width   share short
                                edge    at width   (rise, fall)     (rise, fall)
======  ==========  ==========  ======  =========  ===============  ===============
tt      443.77      421.58      fall    55.3%      100%, 100%       100%, 0.0%
ss      699.25      664.29      fall    58.4%      100%, 100%       100%, 0.0%
======  ==========  ==========  ======  =========  ===============  ===============

The narrower edge (Q rising, 302.39 ps at tt and 591.25 ps at ss in the
sidecar) still passes at the short width, so only the wider edge is judged
there. A width stated at half or twice the true one, or from the narrower
edge, fails one of the two runs. The figures are from
``signoff sim signoff/isobleed.toml pulse_dlat`` at tt and at ss, on the
Liberty files and sidecars that ``python3 -m isobleed.characterise
isb_dor8_fl_1 isb_dor8_ss_1 isb_dcmp4_ss_1 isb_dlat_1`` wrote at this
landing. The rows ``pulse_dlat_passes`` and
``pulse_dlat_fails_short`` of ``signoff/isobleed.toml`` ask for both at each
corner.

Running the checks
------------------

signoff runs each bench once a corner from the project root, with
``SIGNOFF_CORNER``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``, ``SIGNOFF_DIR``,
``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` set. The command reads
``build/lib/isobleed_typ_1p20V_25C.lib`` at tt and
``build/lib/isobleed_slow_1p08V_125C.lib`` at ss, and refuses a library whose
nominal voltage and temperature are not the corner's. Each deck runs in its
own folder under ``SIGNOFF_DIR`` (for example ``charge_path-precharge``),
with the kit's ``.spiceinit`` and ``set num_threads=1``, and leaves its
``ngspice.log`` there. The command exits with 1 and a message when a variable,
file, Liberty group or figure is missing or garbled, when ngspice fails or
reports an error, or when a node is not at the level of the state it must
reach.

The second figures are printed in pW, fC, fJ, fF and ps. Each comparison
also prints its ratio, which the rows below bound. Every row holds at both
corners.

========================  ==============================  ====  ====
row                       figure                          min   max
========================  ==============================  ====  ====
leakage_evaluated_ss      leakage_ss.evaluated_ratio      0.9   1.1
leakage_precharged_ss     leakage_ss.precharged_ratio     0.9   1.1
energy_precharge_ss       energy_ss.precharge_ratio       0.8   1.25
energy_rise_ss            energy_ss.rise_ratio            0.35  0.85
capacitance_rise_ss       capacitance_ss.rise_ratio       0.95  1.05
capacitance_fall_ss       capacitance_ss.fall_ratio       0.95  1.05
capacitance_rise_path_ss  capacitance_ss.rise_path_ratio  0.95  1.05
capacitance_fall_path_ss  capacitance_ss.fall_path_ratio  0.95  1.05
========================  ==============================  ====  ====

The rows of isb_dor8_fl_1 are the same with ``_fl`` in place of ``_ss``.
