Layout
======

Geometry core
-------------

Every cell is drawn by C++17 code in ``src/cells`` on the geometry core in ``src/geometry``. Coordinates are integers in nanometres and every vertex must lie on the 5 nm grid, which ``Cell`` enforces when a shape is added. A cell holds its GDS shapes (rectangles and polygons on named layers), its Magic tiles, its ports and any placed instances in one of the eight standard-cell orientations.

Shapes are drawn through device-level primitives in ``src/cells/primitives.cpp`` (a diffusion island with its gates, a diffusion or poly contact, a wire), so that each primitive writes both its GDS layers and its Magic types. Magic tiles may be drawn over each other. The Magic writer resolves each plane by priority (contacts over transistors over diffusion, poly and wires), and two different types of equal priority on one spot are refused as a drawing fault.

.. list-table::
   :header-rows: 1

   * - Writer
     - Output
     - Notes
   * - ``src/gds``
     - ``build/gds/CELL.gds``
     - database unit 1 nm, user unit 1 um, the kit's layer and datatype numbers
   * - ``src/magic``
     - ``build/mag/CELL.mag``
     - ``tech sky130A``, ``magscale 1 2``, ``timestamp 0``
   * - ``src/lef``
     - ``build/lef/CELL.lef``
     - RECT and POLYGON only, pins from the ports, every other li1 and met1 shape as OBS

``build/cmake/fostr-layout --out build`` writes all three views of every cell, and ``build/lef/fostr_sites.lef`` with the double-height site. ``fostr-layout --rules`` prints the rule table of ``src/tech/sky130``, which a test compares with the kit's Magic and KLayout decks.

Ports
-----

A port is a set of shapes on one layer with its text placed on one of them. In GDS the shapes are repeated on the pin datatype and the text is written on the label datatype, so every pin and label sits on drawn metal of the same layer in the top cell. The wells follow the kit.

.. list-table::
   :header-rows: 1

   * - Layer
     - Drawing
     - Pin
     - Label
   * - li1
     - 67/20
     - 67/16
     - 67/5
   * - met1
     - 68/20
     - 68/16
     - 68/5
   * - nwell
     - 64/20
     - 64/16
     - 64/5
   * - pwell
     - none
     - 122/16
     - 64/59

VPWR and VGND are met1 rails across the full width, USE POWER and USE GROUND with SHAPE ABUTMENT. VPB and VNB are well pins with USE POWER and USE GROUND and no rail.

Row template
------------

Single-height cells are 2.72 um tall on site ``unithd`` and a whole number of 0.46 um sites wide. VGND runs along the bottom edge and VPWR along the top, each as a 0.17 um li1 rail and a 0.48 um met1 rail with an mcon on every 0.46 um track. The n-well starts at y = 1.305 um and runs 0.19 um past the top and the sides, as in the kit's cells. nsdm covers the cell up to y = 1.015 um and psdm from y = 1.355 um, each to the cell's side edges.

psdm and nsdm enclose every diffusion and tap by 0.125 um, except along a butted junction (psd.5a, psd.5b, nsd.5a and nsd.5b). The kit's KLayout deck has no such rule, and Magic derives the implants from its own diffusion types, so ``signoff``'s DRC does not report a miss. ``tests/python/test_implant_enclosure.py`` checks these rules on each cell and on rows in which every cell meets itself in each flip, the double-height cells meet stacked single-height ones and a stacked pair of the kit's taps ends each row.

hvtp covers the whole width of the cell from y = 1.25 um to the top edge, as in every cell of ``sky130_fd_sc_hd``, and the p devices under it are ``pfet_01v8_hvt``. Magic has no drawing type for hvtp, so the ``.mag`` view carries the rectangle as a ``MASKHINTS_HVTP`` property, which Magic writes to GDS whole. A cell without hvtp breaks the kit's rows. In ``signoff``'s abutment array, the hvtp of a kit cell and that of a tap in the flipped row above met at a single point where two copies of a cell without hvtp met diagonally (hvtp.1 and hvtp.2). Strips of hvtp along the cell's sides do not cure this. The inner edges of such strips lie on the 0.46 um site grid, offset by the strip width, so some placement always brings two of them in adjacent rows closer than the 0.38 um that hvtp.2 asks. Double-height cells draw hvtp across their whole width from y = 1.25 um to 4.19 um, as the kit's double-height cells do.

Schmitt inverter
----------------

``fostr__schmitt_inv_1`` is nine sites wide (4.14 um by 2.72 um, 11.2608 um2). Each polarity is one diffusion island with five contact columns and four gates, left to right.

.. list-table::
   :header-rows: 1

   * - Column
     - n row
     - p row
   * - 1
     - Y
     - Y
   * - gate
     - MN2 (A)
     - MP2 (A)
   * - 2
     - nstack
     - pstack
   * - gate
     - MN1 (A)
     - MP1 (A)
   * - 3
     - VGND
     - VPWR
   * - gate
     - MN1 (A)
     - MP1 (A)
   * - 4
     - nstack
     - pstack
   * - gate
     - MN3 (Y)
     - MP3 (Y)
   * - 5
     - VPWR
     - VGND

The two fingers of MN1 and of MP1 share the rail column. The feedback devices MN3 and MP3 share column 4 with the second finger, so their sources reach the stack through diffusion with no contact or wire between them. The feedback devices are narrower than the stack, and the island narrows 0.25 um past the second finger's gate (poly.7) and 75 nm before the feedback gate (poly.4), as the kit's cells do. Column 4 is widened to 0.325 um for this. The n and p gates of one column lie on one poly line, and each part is as long as its own device, centred in the column. The feedback column is as long as MP3 (0.915 um, from x = 2.49 um to 3.405 um), about a fifth of the cell's width. MN3's gate of 0.195 um sits in its middle, so the ``nstack`` diffusion runs on for 0.46 um past the contact of column 4 before it reaches MN3.

Columns 2 and 4 of each polarity are joined on met1, ``nstack`` near the bottom and ``pstack`` near the top, with the mcon of each column beside its diffusion contact. The feedback devices connect to the opposite rails. MN3's drain goes up to the VPWR rail on a met1 strap over its own column. MP3's drain goes right on li1 to a strap column past the island and down to the VGND rail on met1.

A (li1) is the poly contact over column 2, on a poly bar that joins the first three gates in the band between the islands. Its pad reaches the nearest li1 track (x = 0.69 um) and the track at y = 1.19 um with room for an mcon. Y (li1) is the full-height output column at the left edge and a track across the band to the poly contact of the feedback gates, which sits over column 5. Only the narrow feedback diffusion lies beyond x = 2.54 um, so psdm steps up there to keep licon.9 with the Y contact.

The generator refuses sizes it cannot draw: an n device wider than 0.65 um, a p device wider than 1.0 um, a device narrower than 0.42 um or shorter than 0.15 um, a feedback device wider than the stack, stack devices of unequal width, and any width that would bring a diffusion within 0.34 um (n) or 0.18 um (p) of the well edge or a feedback device too close to the Y contact. ``fostr-layout --size mp3.length=320`` and the like replace a size for a sizing run.

Schmitt buffer
--------------

``fostr__schmitt_buf_1`` is eleven sites wide (5.06 um by 2.72 um, 13.7632 um2). Its Schmitt stage is drawn by the inverter's code, with the stage's output named ``y``, and sits to the right of the output inverter. The output inverter is a separate island of each polarity with two contact columns, X at the left edge and the rails, and one gate (MN4 and MP4). The two islands are 0.27 um apart (difftap.3), so the stage starts 0.95 um to the right of where it starts in the inverter.

The output inverter's islands and the stage's ``y`` end take 40 nm of diffusion past their contacts along x (licon.5a) and keep 60 nm along y (licon.5c), as the inverter's own ends do. With 60 nm along x at these three ends the buffer would be 60 nm wider and need a twelfth site. Eleven sites leave 10 nm to spare at the right edge.

MN4 and MP4 share one poly line. Their gate contact sits over the rail column, in the band just above MN4, where a poly pad runs right from the gate. A li1 strip at that height joins the contact to the stage's output column, so ``y`` needs no met1. X (li1) is the full-height column at the left edge, and A (li1) is the stage's pad, now on the track at x = 1.61 um. psdm steps up over the feedback column as in the inverter.

The generator refuses an MN4 wider than 0.65 um, an MP4 wider than 1.0 um or any size that would bring the ``y`` contact within licon.9 of MP4, besides the stage's own limits. MP4 is drawn at 1.0 um, the widest that one finger allows, where its island keeps exactly the 0.18 um of difftap.8 inside the n-well. ``fostr-layout --size mp4.width=650`` and the like replace a size for a sizing run.

Double-height template
----------------------

Double-height cells are 5.44 um tall on the project's site ``fostr_dbl`` (0.46 um by 5.44 um, CLASS CORE, SYMMETRY Y), which ``lef/fostr_sites.lef`` defines. The cell fills a pair of ``unithd`` rows whose lower row is unflipped. VGND runs along both outer edges and VPWR along the middle at y = 2.72 um, each as a li1 rail and a 0.48 um met1 rail. The lower row is drawn as a single-height cell and the upper row is drawn upright and turned about the middle rail, so each row keeps the single-height template on its own side of VPWR.

.. list-table::
   :header-rows: 1

   * - Layer
     - Extent in y (um)
     - Notes
   * - n-well
     - 1.305 to 4.135
     - one region across the middle, 0.19 um past both sides
   * - hvtp
     - 1.25 to 4.19
     - the whole width, every p device is ``pfet_01v8_hvt``
   * - psdm
     - 1.355 to 4.085
     - stepped as in the buffer over the Schmitt stage, down to the flops' level 0.125 um left of the second flop's diffusion, and 0.11 um clear of the flops' poly contacts
   * - nsdm
     - to 1.015, and from 4.425
     - both n regions, 0.19 um past the outer edges
   * - lvtn
     - 4.605 to 5.44
     - the whole width of the upper n region, whose n devices are all ``nfet_01v8_lvt``

lvtn keeps 0.415 um from hvtp (lvtn.9 asks 0.38 um) and encloses every gate under it by 0.18 um (lvtn.4b), which leaves exactly 0.42 um for the n devices of the upper row, the narrowest that the ``nfet_01v8_lvt`` model covers. The band runs to the cell's side and outer edges, so two such cells abut with their bands merged, and a kit cell, which has no lvtn, keeps its own devices more than 0.36 um from it. The ``.mag`` view carries lvtn as a ``MASKHINTS_LVTN`` property, as it carries hvtp.

The two VGND rails are pieces of one port, and each carries its own label. Nets cross the middle on li1, and the li1 of the VPWR rail gives way there, while the met1 rail runs on unbroken. ``signoff`` places the kit's tap cell twice beside a double-height cell (``tap`` in ``signoff/fostr.toml``).

Flop strips
-----------

The flops and the clock buffer are drawn by one strip generator (``src/cells/flop.cpp``). A strip is a list of columns, each a rail contact, a signal contact or a gate, on a fixed pitch: 0.34 um between a contact and a gate, 0.48 um between two gates in series and 0.52 um between the last contact of one island and the first of the next. Every n device is 0.42 um wide and every p device 0.64 um, and all gates are 0.15 um long. At 0.34 um every column can carry its own li1, so each gate pad and each signal column rises or falls on li1 along its own column to a met1 track.

.. list-table::
   :header-rows: 1

   * - Track
     - y of its mcon (um)
     - Carries
   * - clkn
     - 0.60
     - over the n devices
   * - low
     - 0.97
     - m and s
   * - high
     - 1.34
     - d, mb, sb and the flop's output
   * - clkp
     - 1.71
     - below the p devices

A clocked inverter has a split gate, whose n half takes one clock and whose p half the other. Where the n half takes clkn it falls to the clkn track and the p half rises to the clkp track. Where the n half takes clkp (the master's feedback and the slave's input), the two would have to cross on one column, so the n half's poly runs sideways onto the series node beside it and its pad rises to the clkp track from there. Such a node is 0.34 um from its own gate and 0.44 um from the data gate beside it, whose pad must then sit above the high track.

A flop is a master and a slave of clocked inverters with an output inverter: 22 devices on three islands of each polarity, 8.57 um long. The master takes d through a clocked inverter while CLK is low and closes its loop through a clocked inverter while CLK is high. The slave takes the master's mb while CLK is high and closes its loop while CLK is low. The output inverter is driven from the slave's storage node s, so nothing outside loads the slave's loop.

Two-flop synchroniser
---------------------

``fostr__schmitt_sync2_1`` is 34 sites wide (15.64 um by 5.44 um, 85.082 um2), against the area goal of 22 columns (55.0528 um2). The lower row holds the buffer's drawing (output inverter and Schmitt stage) from the left edge, with its output named ``x``, and the second flop turned about y, so that its input is at the right and its output column Q at the left, next to the stage. The upper row holds the first flop, whose input is at the left, and the clock buffer (CLK to clkn, clkn to clkp with two fingers) at its right. The upper row's n devices are all low-threshold, the lower row's flop is drawn with ``nfet_01v8``.

``x`` rises from the output inverter's column at the left edge on li1 across the middle to the first flop's high track. Right of both rows, three li1 columns carry clkn, clkp and the first flop's output q1 from the upper row's tracks to the lower row's. A (li1) is the stage's pad, CLK (li1) is the clock buffer's input pad, which runs up its gate column to the track at y = 3.23 um, clear of the clock tracks, and Q (li1) is the second flop's full-height output column. The nets ``x``, ``y``, ``q1`` and the first flop's storage nodes ``m1``, ``mb1``, ``s1`` and ``sb1`` carry li1 labels in the top cell, for benches.
