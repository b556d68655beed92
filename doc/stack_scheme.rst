Stack-scheme clocked bleeder
============================

isb_dor8_ss_1 is an eight-input domino OR in the stack-scheme clocked-bleeder
style of "Low Leakage Low Power Domino Logic Technique for Wide Fan-In
Applications, 40-Bit Tag Comparator", section 3. The figure of that section is
not part of the text the project keeps, so the circuit is read from the
sentences below, and a schematic simulation shows how it behaves in each phase.

Source text
-----------

The quotations are from section 3 of the paper, as converted from the
published PDF. Subscripts are written with an underscore (M_PRE, V_TH).

Connections:

    Unlike, conventional footless domino technique, PDN network of proposed
    circuit is connected between dynamic node and N_Foot node via drain
    terminal of bleeder transistor, M1.

    Transistor M_N is connected to dynamic node via drain terminal and its
    source terminal is connected with the source of M_P transistor. The gate of
    both transistors i.e. M_N and M_P are connected to each other's drain
    terminal. Also, the drain of clock fed- bleeder transistor, M1 is connected
    to drain of transistor M_P, identified as N_Foot node.

Precharge:

    during pre-charge phase, CLK= low; turning M_PRE ON and charging dynamic
    node to V_DD which will in turn make the output low. The low output will
    turn ON the transistor M_K which helps in holding dynamic node to V_DD.
    When bleeder transistor M1 is OFF with all applied inputs as high, N_Foot
    node is little less than V_DD i.e. (V_DD-V_TH).

    Conducting PDN turns ON transistor M_N keeping it in saturation region,
    with V_DS greater than or equal to (V_GS-V_TH), and transistor M_P is OFF
    and in cut-off region with drain voltage equal to gate voltage i.e.
    (V_D=V_G=V_DD). It gives rise to buffer like situation and voltage level of
    dynamic node becomes V_DD to (V_DD-V_TH).

    If PDN is nonconducting then, N_Foot node becomes V_TH and transistor M_N
    is turned OFF resulting in stacking effect with two transistors being OFF
    in a stack (i.e. M_N and bleeder transistor, M1)

Evaluation:

    During evaluation phase, when CLK=high; transistor M_PRE turns OFF and
    bleeder transistor M1 becomes ON.

    If all the inputs applied are low; then dynamic node is still charged to
    V_DD, turning ON keeper transistor Stack- scheme transistor along with
    bleeder transistor follows exactly same operation as in case of pre-charge
    phase. But, if any one or all the inputs goes high, then dynamic node starts
    to discharge and high clock ensures turning ON of transistors M1 which leads
    to N_Foot node at V_TH and dynamic node at 0 condition. This leads M_N
    transistors to operate at near cut-off region with M_P transistor being in
    saturation.

    Because of the presence of bleeder transistor M1, dynamic node is
    discharged to V_TH value. But this value is enough for M_N,inv transistor
    from static inverter to turn ON which draws the output of the structure to
    (V_DD - V_TH) or high value. [...] However, use of stack-scheme (i.e. NMOS
    in series with PMOS) improves performance in terms of reduced delay and
    power at the expense of low noise margin.

Circuit
-------

The pull-down legs run from the dynamic node (DYN) to N_Foot (FOOT), and the
clocked bleeder M1 joins FOOT to VSS. MN and MP are joined source to source
at STK, and each gate sits on the other's drain: MN's drain is DYN, so MP's
gate is DYN, and MP's drain is FOOT, so MN's gate is FOOT. The paper gives no
body connections. Every NMOS body is on VSS and every PMOS body on VDD. The
table is the schematic that ``python3 -m isobleed.circuit isb_dor8_ss_1``
writes to cells/isb_dor8_ss_1.cdl, with the sizes of cells/isb_dor8_ss_1.toml.

======  ============  =====  =====  ======  ==========
device  type          drain  gate   source  W/L (um)
======  ============  =====  =====  ======  ==========
MPRE    sg13_lv_pmos  DYN    CLK    VDD     0.50/0.13
MK      sg13_lv_pmos  DYN    Z      VDD     0.30/0.13
MA0-7   sg13_lv_nmos  DYN    A0-7   FOOT    0.50/0.13
M1      sg13_lv_nmos  FOOT   CLK    VSS     0.60/0.13
MN      sg13_lv_nmos  DYN    FOOT   STK     0.40/0.13
MP      sg13_lv_pmos  FOOT   DYN    STK     0.40/0.13
MIP     sg13_lv_pmos  Z      DYN    VDD     1.00/0.13
MIN     sg13_lv_nmos  Z      DYN    VSS     0.50/0.13
======  ============  =====  =====  ======  ==========

The paper's sentence on MP in precharge places its drain at V_DD, while the
sentence before it places the same drain at V_DD - V_TH. The connection
sentences settle it: MP's drain is N_Foot.

Phases in simulation
--------------------

The testbench ``benches/stack_scheme.sp`` instantiates isb_dor8_ss_1 from the
schematic with 5 fF on Z, at tt (mos_tt, 1.2 V, 25 C). It is run by
``python3 -m isobleed.ngspice benches/stack_scheme.sp isb_dor8_ss_1 tt``.
CLK runs at 1 GHz with 50 ps edges, and the inputs change 100 ps after the
falling CLK edge. The first cycle has all inputs low, the second all eight
high, and the third A0 alone high. Four holds of 5 us follow in the same
states, so that floating nodes can drift. Each level is read 1 ps before the
phase or hold ends, and the hold of precharge with inputs high is read before
A1 to A7 fall for the last evaluation.

=================================  =======  =======  ========  =======  =====
state                              time     DYN (V)  FOOT (V)  STK (V)  Z (V)
=================================  =======  =======  ========  =======  =====
precharge, inputs low              0.5 ns   1.20     -0.07     0.72     0.00
evaluate, inputs low               0.5 ns   1.20     0.00      0.75     0.00
precharge, all inputs high         0.5 ns   1.20     0.77      1.00     0.00
evaluate, A0 alone high            0.5 ns   0.00     0.00      0.41     1.20
precharge, inputs low              5 us     1.20     0.03      0.74     0.00
evaluate, inputs low               5 us     1.20     0.00      0.73     0.00
precharge, all inputs high         5 us     1.20     1.05      1.08     0.00
evaluate, A0 alone high            5 us     0.00     0.00      0.14     1.20
=================================  =======  =======  ========  =======  =====

The same run gives the figures below. The delays are 50% to 50%. The
threshold is that of one 0.50/0.13 um sg13_lv_nmos, diode connected and
biased at 100 nA times W/L.

==================================================  ===========
figure                                              value
==================================================  ===========
CLK to Z rise, A0 alone high                        170 ps
CLK to Z fall, A0 still high at the falling edge    153 ps
least DYN in precharge with all inputs high         1.17 V
threshold of sg13_lv_nmos                           0.42 V
==================================================  ===========

In precharge MPRE holds DYN at VDD and Z is low, with the inputs low or high.
With the inputs high, FOOT is charged through the legs. In evaluation with
the inputs low M1 holds FOOT at 0 V, and the keeper holds DYN at VDD. With A0
high, DYN and FOOT both fall to 0 V and Z rises to VDD. So the cell evaluates
and precharges as the paper states, and as a footed domino gate whose foot is
M1.

Differences from the paper
--------------------------

The levels in the table differ from section 3 in these points.

* DYN swings from VDD to 0 V. It is not limited to between V_DD and
  V_DD - V_TH in precharge, because MPRE is on and M1 is off, so nothing
  holds DYN below VDD. The inputs rising in precharge pull it down briefly
  by charge sharing with FOOT, and MPRE restores it before the phase ends.
* With the inputs high in precharge, FOOT is close to V_DD - V_TH at the end
  of a 0.5 ns phase, as the paper states, but it keeps rising while the state
  is held. MN is not in saturation. STK is coupled up with FOOT and stays
  above it, so MN's gate-source voltage is negative and MN is off.
* With the inputs low in precharge, FOOT does not become V_TH. It floats near
  0 V, pushed below ground when CLK falls and drifting slowly up while held.
  MN and M1 are both off there, as the paper states.
* In evaluation with an input high, FOOT is at 0 V and not at V_TH, DYN is
  discharged fully to 0 V and not to V_TH, and Z reaches VDD and not
  V_DD - V_TH. Z is pulled up by MIP, the inverter's PMOS.

In that last state MN is off, as the paper states. MP has its gate and drain
at 0 V and discharges STK like a diode, and STK falls only slowly while the
state is held.

MN and MP never conduct together. MN needs FOOT a threshold above STK, and MP
needs STK a threshold above DYN, so together they would need FOOT above DYN
by two thresholds, and FOOT stays below DYN in every state of the run. STK
therefore floats, and MN and MP add only capacitance and junction leakage to
DYN and FOOT.

The paper also states that the stack scheme costs noise margin. With the same
legs and keeper, the stack-scheme cell reads a higher unity noise gain than
the footless cell, because M1 is in series with every leg. The figures below
are from ``benches/ung_fl.sp`` and ``benches/ung_ss.sp`` (all eight inputs
swept together with CLK high, started on the precharged branch), run on the
schematics by ``python3 -m isobleed.ngspice benches/ung_fl.sp isb_dor8_fl_1
CORNER ung`` and its stack-scheme counterpart, with tt as above and ss at
mos_ss, 1.08 V and 125 C.

=============  ======  =======
cell           corner  UNG (V)
=============  ======  =======
isb_dor8_ss_1  tt      0.638
isb_dor8_ss_1  ss      0.593
isb_dor8_fl_1  tt      0.566
isb_dor8_fl_1  ss      0.528
=============  ======  =======

Both cells meet the UNG target of 0.40 V at tt and ss with their starting
sizes. These are schematic figures, and the sizes are recomputed after
extraction by the sizing loop.
