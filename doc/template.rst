Row template
============

The isobleed cells sit in the rows of sg13g2_stdcell, so they abut kit cells in
any order and flip. Every cell is drawn on one row template, held by
``isobleed.template`` and set by the project's table ``tech/template.toml``.
That table holds only the project's choices, each with the kit rules it rests
on. The rule values themselves are read at build time from the default rule
values of the kit's KLayout DRC deck, by the kit's rule names, and are not
repeated here.

Items
-----

Values are in um. The y origin is the centre of the VSS rail.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - item
     - value
     - kit rules
   * - row height
     - 3.78 (the kit's CoreSite)
     - M1.b, Act.b, Gat.b
   * - site
     - 0.48, and a cell is a whole number of sites wide
     - M1.b, Act.b, Gat.b
   * - rails
     - Metal1, 0.44 wide over the full cell width, VSS centred on y = 0 and
       VDD on y = 3.78
     - M1.a, M1.e
   * - NWell
     - lower edge at y = 1.75, extends 0.39 past the top edge and 0.24 past
       each side, so that flipped rows share it
     - NW.a, NW.b, NW.c, NW.e
   * - pSD
     - over the VSS tap from y = -0.18 to 0.18, over the PMOS region from
       y = 1.76 to 3.60, and 0.07 past each side
     - pSD.a, pSD.b, pSD.c, pSD.d, Cnt.g1, Cnt.g2
   * - taps
     - continuous Activ within 0.15 of each rail centre (p+ under VSS, n+ in
       NWell under VDD), one contact a site at 0.48 pitch, centred in the site
     - Act.a, Cnt.a, Cnt.b, Cnt.c, M1.c
   * - pin tracks
     - Metal1 pins, each over a Metal2 access point of the platform's track
       grid (0.42 pitch in x and y, offset 0)
     - V1.a, V1.c, V1.c1, M1.a, M1.b
   * - contacted poly pitch
     - 0.51
     - Gat.a, Cnt.f, Cnt.a
   * - device bounds
     - NMOS Activ from y = 0.48 to 1.44, PMOS Activ from y = 2.06 to 3.30
     - Act.b, pSD.c, pSD.d, pSD.i, pSD.j, NW.c, NW.d, Gat.b
   * - cell sides
     - Activ at least max(Act.b / 2, pSD.c - 0.07) = 0.11 from a side,
       GatPoly Gat.b / 2 and Metal1 M1.b / 2, so that any neighbour that
       keeps the same halves abuts
     - Act.b, Gat.b, M1.b, pSD.c

The derived values follow from the rules as below, and ``tests/test_rules.py``
holds each one against the kit's table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - value
     - must satisfy
   * - contacted poly pitch
     - at least Gat.a + 2 Cnt.f + Cnt.a
   * - rail width
     - at least M1.a
   * - lowest NMOS Activ edge
     - at least tap half width + Act.b, and at least pSD tap half width + pSD.j
       (pSD space to an NMOS gate, which binds)
   * - highest NMOS Activ edge
     - at most NWell lower edge - NW.d
   * - highest PMOS Activ edge
     - at most row height - tap half width - Act.b, and at most pSD PMOS top
       edge - pSD.i (pSD enclosure of a PMOS gate, which binds)
   * - lowest PMOS Activ edge
     - at least NWell lower edge + NW.c

Edges of the kit row
--------------------

The NWell, pSD, tap and rail edges are facts of the kit's row, measured from
the kit's cell GDS over every core cell of height 3.78 in the kit's LEF::

   python3 -m isobleed.kitrow
   python3 -m isobleed.kitrow --check tech/template.toml

The first form prints each figure with the most common value, the number of
cells that agree with it, and the cells that differ. The ``--check`` form also
compares the most common values with the ``[row]``, ``[rails]``, ``[nwell]``,
``[psd]`` and ``[taps]`` entries of the template and exits with status 1 when
any differs by more than 1 nm, naming each one. The tap contact offset is held
to half a site. A missing GDS or LEF, a cell without NWell or without one of
the other row shapes, or an unreadable template ends the run with status 2 and
a message.

Run on the ihp-sg13g2 kit installed here (84 core cells), every figure of the
template agrees with the kit's most common value. Most cells agree on every
edge. The exceptions are listed by the command itself: twelve cells
(sg13g2_mux4_1, sg13g2_slgcp_1 and some of the flip-flops and latches) draw
the lower NWell and pSD edges lower, down to y = 1.595, some cells draw NWell
or pSD further past a side, and sg13g2_fill_1 and the VDD tap of
sg13g2_a21oi_1 have a single tap contact.

Only these edges are taken from the kit. No device, poly or first-metal shape
of a kit cell is reused, and signoff's ``original`` check holds that.

Generator
---------

Every domino cell is drawn by ``isobleed.domino`` from its record. The
layout script of a cell only names the record. The generator takes its device
list from ``isobleed.circuit``, the function that writes the schematic, so
the two cannot disagree on a device. The schematic itself is still written
from the record and never read back from the layout.

Frame
~~~~~

The heights of a cell do not depend on its sizes. Between the NMOS band and
the PMOS band lie horizontal Metal1 levels, each M1.a wide and M1.b apart,
with M1.b less the contact's Metal1 overhang (Cnt.c - M1.c1) to the band on
either side. NMOS diffusions hang from the top of the NMOS band and PMOS
diffusions stand on the bottom of the PMOS band, so that a narrower device
only moves the outer edge of its diffusion. What the levels leave is split
between the bands by ``[frame] pmos_share`` of the template.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - style
     - NMOS band
     - levels (bottom to top)
     - PMOS band
   * - fl
     - 0.48 to 1.28
     - DYN 1.44 to 1.60, top 1.78 to 1.94
     - 2.10 to 3.30
   * - ss
     - 0.48 to 1.14
     - comb 1.30 to 1.46, DYN 1.64 to 1.80, top 1.98 to 2.14
     - 2.30 to 3.30
   * - ss, compare
     - 0.48 to 1.06
     - comb 1.22 to 1.38, DYN 1.56 to 1.72, top 1.90 to 2.06, top2 2.24
       to 2.40
     - 2.56 to 3.30

The DYN level carries the DYN bus from the first drain column to the
inverter's gate contact. The top level carries the CLK bar over the clocked
gates, the Z comb from the keeper's gate contact to the last output drain,
and in the stack-scheme cell the FOOT line from MP's drain to the jumper. The
comb level joins the drains of a folded bleeder. In the stack-scheme cell
the FOOT strap runs on Metal1 M1.e above the VSS rail (0.44 to 0.60), and the
sources of MN share it as the STK link left of the FOOT jumper. A
stack-scheme band is never lower than a drain contact over that strap needs
(1.06), which sets the compare cell's NMOS band. Input pins sit above the
legs on the first two Metal2 tracks above the DYN level (y = 2.10 and 2.52),
alternating from one input to the next. In the compare cell they share the
one track above its top2 level (y = 2.94).

Placing
~~~~~~~

Each group of shapes is drawn at its own origin and moved to the least x at
which every shape keeps its spacing to the shapes already placed: Act.b,
Gat.b, M1.b and Cnt.b on one layer, Gat.d from GatPoly to Activ, Cnt.e from
a contact on GatPoly to Activ and Cnt.f from a contact on Activ to GatPoly.
Metal1 and GatPoly of one net may overlap, which joins them. The groups are
placed in this order: the stack (MP over the STK riser, MN, the FOOT jumper),
the legs, the CLK riser, the bleeder, the pull-up diffusion (precharge,
keeper, output PMOS) with the keeper's and the inverter's gate contacts, and
the output NMOS. The cell is then as many sites wide as its rightmost shape
needs with half its spacing to the side, and the row template is drawn. A
shape of one net that overlaps a shape of another on Metal1 or GatPoly stops
the build.

Compare partition
~~~~~~~~~~~~~~~~~

isb_dcmp4_ss_1 has the stack, bleeder and output stage of isb_dor8_ss_1 and
one slice a bit between them. A slice holds the A inverter, the two series
legs of the bit in one diffusion (FOOT, MXnB, MIDXn, MXnA, DYN, MYnA, MIDYn,
MYnB, FOOT) and the B inverter. Each inverter has its NMOS under its PMOS on
one gate line. Its output crosses the DYN bus on a GatPoly bridge beside the
output column, with contacts on the comb and top2 levels, because a Metal1
column there would cut the bus. The nets reach the leg gates on the levels
below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - net
     - level
     - from and to
   * - An
     - comb
     - A inverter's gate line to MXnA's riser, which goes on to the An pin
   * - ANn
     - top2
     - A inverter's PMOS output column to MYnA's riser
   * - Bn
     - comb
     - B inverter's gate line to MYnB's riser, which goes on to the Bn pin
   * - BNn
     - top
     - B inverter's bridge to MXnB's riser

The series nodes MIDXn and MIDYn carry no contact. MIDXn is widened so that
the An contact left of the DYN column clears MXnB's gate, and MIDYn so that
the centred ANn contact clears MYnB's gate. The inverters' VSS columns cross
the height of the FOOT strap, so FOOT passes under each inverter pair on a
GatPoly bridge Gat.d above the VSS tap (0.22 to 0.35), between contacts on
the strap on both sides. The complement NMOS is therefore no wider than the
gate end cap allows above that bridge.

Folding
~~~~~~~

A device is folded into the least number of equal fingers that fit its band:
the NMOS band for legs, MN, the bleeder and MIN, the PMOS band for the
precharge and MIP. Fingers are rounded to the 5 nm grid, so the drawn width
can lie up to 2.5 nm a finger above or below the record's. The generator
refuses a width or length off the 10 nm grid of the sizing loop, a width
below Act.a, and a range of the box that is not a pair of finite numbers. Legs alternate DYN and
VSS (or FOOT) diffusions from one finger to the next, and the fingers of one
input are joined by a GatPoly bar Gat.d above the diffusion. The keeper and
MP are drawn as one finger, so their widths are bounded by the PMOS band. A
diffusion narrower than a contact (Cnt.a plus two Cnt.c) is widened under
its contacts, Gat.d away from the narrow gate.

Sizing box
~~~~~~~~~~

Each record has a ``[box]`` table with the range of every width, and of the
keeper length, that the sizing loop may choose. The generator refuses a
record whose sizes lie outside its box, a keeper or MP taller than its band,
and a finger narrower than Act.a, each with its reason. The box of the OR
cells is below. The least widths keep one contact on each diffusion,
except the keeper's, which is the kit's least.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - device
     - isb_dor8_fl_1
     - isb_dor8_ss_1
     - reason for the greatest
   * - MA (legs)
     - 0.30 to 2.00
     - 0.30 to 2.00
     - three fingers in the 0.80 NMOS band (fl), four in the 0.66 band (ss)
   * - MPRE
     - 0.30 to 2.00
     - 0.30 to 2.00
     - two fingers in the PMOS band
   * - MK
     - 0.15 to 1.00, l 0.13 to 0.50
     - 0.15 to 1.00, l 0.13 to 0.50
     - the reach asked of every keeper, one finger in the PMOS band
   * - MIP
     - 0.30 to 3.00
     - 0.30 to 3.00
     - three fingers of 1.00
   * - MIN
     - 0.30 to 1.50
     - 0.30 to 1.50
     - half the greatest MIP, the inverter ratio being fixed
   * - M1
     -
     - 0.30 to 2.00
     - four fingers in the NMOS band
   * - MN
     -
     - 0.30 to 1.00
     - two fingers in the NMOS band
   * - MP
     -
     - 0.30 to 1.00
     - one finger over the STK riser, the whole PMOS band

The compare cell's box is in its record with the reasons. It differs from
the table above for these devices: the series legs (MXA, MXB, MYA, MYB)
0.30 to 0.58, one finger in the 0.58 NMOS band, because a folded series leg
would split its middle node; the complement PMOS (MCAP, MCBP) 0.15 to 0.74
and NMOS (MCAN, MCBN) 0.15 to 0.35; MP 0.30 to 0.74, one finger in the 0.74
PMOS band; the keeper up to 1.00 and MPRE up to 2.00, each folded in that
band; MIP up to 3.00 in five fingers. The legs and MP are short of the reach
of the other cells, which ``signoff/pending`` lists.

Precharge and keeper fingers share one run of VDD and DYN diffusions, which
ends on the VDD diffusion where MIP starts. The fingers of a folded keeper
join on a GatPoly plate on the top level, contacted right of the last.

The GatPoly bridges put resistance in FOOT, about 600 ohm from bit 0 to the
bleeder, so isb_dcmp4_ss_1 is extracted with ``parasitics = "rc"``.

Static latch
~~~~~~~~~~~~

isb_dlat_1 is transparent while CLK is high and holds from the falling edge
of CLK. D passes an inverter to DN and a transfer gate into the storage node
S. The storage loop is an inverter from S to SB and a feedback inverter from
SB that drives S through two clocked devices, which conduct only while CLK is
low. Q is driven from SB through two inverters, SB to QN and the output
inverter. The load on Q therefore reaches neither loop node, and Q is driven
from the regenerated SB rather than from S, which the transfer gate and the
CLK edge disturb. A load on Q would otherwise stretch the setup, because a
slow Q still moves when the latch closes. The clock inverter inside the cell makes
CLKN, the only inverted clock, and nothing else lies on the clock path. The
transfer gate's NMOS takes CLK itself and closes with the edge, and the D
inverter is no faster than the clock inverter, so that a change of D after
the edge reaches DN only once the transfer gate's PMOS is off as well. Every
device is thin oxide at the least length.

.. list-table::
   :header-rows: 1
   :widths: 14 14 30 42

   * - device
     - type
     - drain, gate, source
     - role
   * - MCP, MCN
     - PMOS, NMOS
     - CLKN, CLK, VDD or VSS
     - clock inverter
   * - MDP, MDN
     - PMOS, NMOS
     - DN, D, VDD or VSS
     - D inverter
   * - MTN, MTP
     - NMOS, PMOS
     - S, CLK or CLKN, DN
     - transfer gate, open while CLK is high
   * - MFP1, MFP2
     - PMOS
     - XP, SB, VDD and S, CLK, XP
     - feedback pull-up, on while CLK is low
   * - MFN2, MFN1
     - NMOS
     - S, CLKN, XN and XN, SB, VSS
     - feedback pull-down, on while CLK is low
   * - MSP, MSN
     - PMOS, NMOS
     - SB, S, VDD or VSS
     - inverter from S to SB, two fingers each
   * - MBP, MBN
     - PMOS, NMOS
     - QN, SB, VDD or VSS
     - inverter from SB to QN, two fingers each
   * - MQP, MQN
     - PMOS, NMOS
     - Q, QN, VDD or VSS
     - output inverter

The latch is drawn by ``isobleed.latch`` on the generator's chains, board,
template and pins. One NMOS and one PMOS diffusion share every gate column.
Left to right they hold CLKN, the clock inverter, the supply, the D
inverter, DN, the transfer gate, S, the clocked feedback pair, the bare
series node, the feedback inverter, the supply, the two fingers of the S to SB
inverter either side of SB, the supply, the two fingers of the SB to QN
inverter either side of QN, the supply again and the fingers of the output
inverter, whose diffusions alternate between Q and the supply. The lines of
each of the three inverters are joined by a GatPoly bar above the NMOS band. Both
diffusions are built on one plan of gate centres and island widths, and the
build stops if a gate or a contact column of the two differs.

The transfer gate and the clocked feedback pair have split gate columns,
CLK under CLKN for the transfer gate and CLKN under CLK for the feedback
pair. They cross in the channel between the bands. CLK runs up the transfer
gate's NMOS line and along a GatPoly jog into the feedback PMOS. CLKN runs in
Metal1 from a contact on the transfer gate's PMOS line down past S to a
contact on the feedback NMOS line. S therefore leaves its column below and
above the crossing, and both wires end on contacts of the output line, which
joins them. CLK and CLKN reach the transfer gate from the left under the DN
column, on GatPoly runs from two contacts placed in the DN diffusion's room.
A gate contact that would come too close to a neighbouring column is moved
beside its line on a GatPoly dog-leg: the clock contact and the transfer
gate's CLKN contact to the right, the feedback NMOS contact to the left,
clear of the feedback inverter's line, the SB contact to the right, and the
two S contacts to the left of the first S line, clear of the SB column. The SB
column crosses the channel, and its wire on the Q level runs left to the
feedback inverter's contact and right to a contact beside the first SB to QN
line. The QN column reaches a contact beside the first output line on the
level of the upper CLKN contact, clear of the Q pin. Where the output has more
than one Q column, a wire on the Q level joins them.

The channel is 1.95 um high, the sum of M1.b less (Cnt.c - M1.c1) to each
band, three Metal1 levels a pitch apart and two contact pads with Gat.b to
the jog between them. What is left is split by ``[frame] pmos_share``.
Heights in um:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - height
   * - NMOS band, PMOS band
     - 0.48 to 0.82, 2.77 to 3.30
   * - S wires
     - 1.06 and 2.53
   * - CLKN contacts of the crossing, CLK jog
     - 1.40 and 2.19, 1.795
   * - CLK wire and pin, D pin, CLKN wire
     - 1.26, 1.68, 2.22
   * - D contact
     - 1.74, each pad left of DN Gat.b from the next
   * - SB wire, Q wire and pin
     - 1.68
   * - QN wire
     - 2.19

Every device but the three inverters after S is one finger, so its width is
bounded by its band (0.34 um NMOS, 0.53 um PMOS). MSN, MSP, MBN and MBP are
always two fingers, so their box is 0.30 um (two of Act.a) up to twice the
band. The
output NMOS and PMOS are folded into as many fingers as the wider of the two
needs. The fingers of one device
differ by at most one grid step, so that they add up to its width exactly,
because equal fingers rounded to the grid miss a narrow device by more than
the 1% that LVS allows. The box is in the record: 0.15 um (Act.a) up to the
band for the one-finger devices, MQN 0.45 to 1.02 um and MQP 0.45 to 1.59
um, three fingers at the greatest and, at the least, three fingers of Act.a
as the other device may demand.

Box points
~~~~~~~~~~

``python3 -m isobleed.boxpoints`` draws a fixed list of sizes of every cell
into ``build/box`` with their schematics and LEF, and ``signoff run
signoff/box.toml --only drc,lvs`` judges them (``make boxpoints`` does both).
The list holds, for each cell, every device at its least and at its greatest
(points ``least`` and ``greatest``), four mixes of the two ends (neighbours
in the record at opposite ends and the inverse, the first half of the record
at its greatest and the rest at its least, and the inverse), and every device
at each multiple of its fold width that lies inside its box and 10 nm past
it, with the rest of the record unchanged (the output inverter of
isb_dlat_1 starts past its first fold). Points that a review found wrong stay in the list once
mended (``notch_mip201`` and ``notch_mk100`` of isb_dor8_ss_1, ``steps_apart``
and ``fingers_mqn049`` of isb_dlat_1). ``python3 -m isobleed.boxpoints --config`` writes the
configuration from the records, and a test holds the committed one equal to
it. A point that fails stays in the list as a row of ``signoff/pending``.
