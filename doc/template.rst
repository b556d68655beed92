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
     - NMOS Activ from y = 0.48 to 1.44, PMOS Activ from y = 2.06 to 3.30,
       Activ and GatPoly at least 0.12 from a cell side
     - Act.b, pSD.c, pSD.d, pSD.i, pSD.j, NW.c, NW.d, Gat.b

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
