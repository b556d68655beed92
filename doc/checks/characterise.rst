Characteriser cross-checks
==========================

The characteriser (``python3 -m isobleed.characterise``) writes the leakage,
internal energy and pin capacitance of the domino cells into the Liberty files
of ``build/lib``, and signoff re-simulates these figures only to within a
factor of 1.35. Each kind is therefore compared once more with a second
method that shares no code with the characteriser. The comparison is tight
enough to show a factor of 2, a swapped edge or a swapped sense.

``python3 -m isobleed.crosscheck KIND CELL`` makes one comparison, with KIND
one of ``leakage``, ``energy`` and ``capacitance``. It runs as a signoff bench
command at each corner, reads that corner's Liberty file, runs its own decks
from ``benches/checks`` on the extracted netlist and prints each second
figure, the Liberty figure and their ratio (second method over Liberty). The
bounds on the ratios are spec rows of ``signoff/isobleed.toml``.

==============  ============================================================  =========================
bench           command                                                       decks
==============  ============================================================  =========================
leakage_ss      ``python3 -m isobleed.crosscheck leakage isb_dor8_ss_1``      leakage_hold.sp
energy_ss       ``python3 -m isobleed.crosscheck energy isb_dor8_ss_1``       events.sp, charge_path.sp
capacitance_ss  ``python3 -m isobleed.crosscheck capacitance isb_dor8_ss_1``  events.sp, charge_path.sp
==============  ============================================================  =========================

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
of that table (329.4 ps, 64.8 fF).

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
