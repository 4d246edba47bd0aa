Routed block
============

The block ``frontend`` is the sensor front end in miniature, placed and routed with OpenROAD-flow-scripts among ``sky130_fd_sc_hd`` cells. Each of its eight lines enters through its own ``fostr__schmitt_buf_1`` and is then synchronised into the ``clk`` domain. Until the synchroniser cells exist, the two synchroniser flip-flops of each line are written in RTL and mapped to the kit's ``sky130_fd_sc_hd__dfrtp_1``. The reset enters through ``fostr__schmitt_inv_1`` and ``fostr__schmitt_buf_1``, so that both Fostr row cells are placed. The RTL is ``block/frontend.v`` and the constraints are ``block/frontend.sdc``. The synchroniser cells, the hardened flip-flop and their ``fostr_dbl`` rows are not in the block yet, and ``library:block:frontend`` stays in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``line[7:0]``
     - input
     - asynchronous sensor lines, each straight into a Schmitt buffer
   * - ``clk``
     - input
     - the 1.8 V domain's clock, 10 ns
   * - ``rst_n``
     - input
     - asynchronous reset, active low, straight into the Schmitt inverter
   * - ``level[7:0]``
     - output
     - the synchronised level of each line
   * - ``rise[7:0]``, ``fall[7:0]``
     - output
     - one-cycle pulses after a rising or falling edge of the synchronised level

The Schmitt inverter and buffer turn ``rst_n`` into an active-high reset that clears a two-flop reset synchroniser at once. Its output is released two clock edges after ``rst_n`` rises and resets the line flip-flops, so their reset is released on a clock edge. Each line's synchroniser (``meta`` and ``sync``) is followed by a flip-flop that holds the previous level, and ``rise`` and ``fall`` are decoded from the two. The lines and ``rst_n`` are declared false paths, because each is taken by a synchroniser at any time. The outputs have 2 ns of output delay.

Flow
----

``make block`` runs the flow from ``$FLOW_HOME`` with the ``sky130hd`` platform in ``build/block``, with the configuration ``block/config.mk``. It deletes ``build/block`` first, because the flow's make rules do not depend on the block's hook scripts, so an edited script would otherwise leave the old block in place (design review DR4). It depends on ``make layout``, which draws the GDS that the flow merges.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``ADDITIONAL_LEFS``
     - ``lef/CELL.lef`` of both cells
     - the committed LEF, which ``signoff`` compares with the rebuilt one
   * - ``ADDITIONAL_LIBS``
     - ``lib/fostr__tt_025C_1v80.lib``
     - the platform times at tt only
   * - ``ADDITIONAL_GDS``
     - ``build/gds/CELL.gds`` of both cells
     - the current drawing, which ``signoff`` requires in the routed GDS
   * - ``DONT_USE_CELLS``
     - ``fostr__*`` added
     - synthesis and repair never pick a Fostr cell
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/keep_fostr.tcl``
     - ``set_dont_touch`` on every Fostr instance
   * - ``PRE_PDN_TCL``, ``POST_PDN_TCL``
     - ``block/release_fostr.tcl``, ``block/keep_fostr.tcl``
     - the power grid step connects the Fostr supply pins
   * - ``BUFFER_PORTS_ARGS``
     - ``-outputs``
     - no kit buffer in front of a Schmitt input
   * - ``TAPCELL_TCL``
     - ``block/tapcell.tcl``
     - taps at the same x in every row
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40, 0.60
     -
   * - ``OR_SEED``
     - 1
     - a repeatable placement

Keeping the Fostr cells
-----------------------

The stock flow would remove or bypass the hand-placed cells (design review DR2). Global placement's ``remove_buffers`` deletes any cell whose Liberty function is a plain buffer, the Schmitt buffer included, and ``buffer_ports`` puts a kit buffer in front of every input. ``keep_fostr.tcl`` therefore marks every ``fostr__*`` instance do-not-touch before the floorplan step. ``buffer_ports`` then refuses to buffer a line or ``rst_n`` (RSZ-0085, "can't be buffered due to dont-touch fanout"), and the port buffering is limited to the outputs as well.

``global_connect`` skips an instance that is marked do-not-touch (ODB-0383), so the first routed block had the Fostr cells' VPWR, VGND, VPB and VNB on no net. Magic and KLayout found no DRC violation in it, but ``signoff``'s LVS of the block failed, because the cells' supply nets were missing from the netlist. ``release_fostr.tcl`` now clears the mark for the power grid step, whose ``global_connect`` connects the cells, and ``keep_fostr.tcl`` sets it again afterwards and stops the flow if any Fostr supply pin is left on no net.

With the mark removed by the fault patch ``tests/faults/fostr_instances_not_kept.patch``, a run of the flow deleted all nine Schmitt buffers (RSZ-0026, "Removed 9 buffers") and the lines drove their first flip-flops directly. ``signoff``'s ``faults`` check plants this patch and requires the ``routed`` check to fail.

Taps
----

The platform's tap script staggers the taps of neighbouring rows, which leaves no gap wider than about 13.3 um in a row pair, too narrow for a double-height cell (design review DR3). ``block/tapcell.tcl`` places ``sky130_fd_sc_hd__tapvpwrvgnd_1`` at the same x in every row: one at the row's start, one every 27.6 um (60 sites), and one on the row's last site when the last regular tap would leave more than 13.8 um of the row without a tap. Every point of a row is then within 13.8 um of a tap centre, within the kit's 15 um.

Checks
------

``signoff run signoff/fostr.toml`` reads ``6_final.odb`` and ``6_final.gds`` under ``[routed]``. Its ``routed`` check requires that the block uses every row cell of the library as it is now drawn, and runs Magic's and KLayout's DRC and an LVS of the whole block. It does not check the block's timing, antennas or density.

Two checks of the project's own read the routed block, and ``make test`` runs both on it with hand-written cases in ``tests/cases``, together with a simulation of the block.

.. list-table::
   :header-rows: 1

   * - Check
     - Reads
     - Requires
   * - ``block/check_ports.py``
     - ``6_final.v``
     - Each ``line`` port loads only A of its ``fostr__schmitt_buf_1``, and ``rst_n`` only A of ``fostr__schmitt_inv_1``, after ``assign`` aliases are followed. All ten Fostr instances of ``block/frontend.v`` are in the netlist with their cells.
   * - ``block/check_taps.py``
     - ``6_final.def``
     - Every ``unithd`` row holds taps on its site grid, no two more than 27.6 um apart and none more than 13.8 um from the row's ends, and both rows of each pair (an unflipped row and the flipped row above it) hold taps at the same x. An odd top row is checked alone.

Each exits 0 when the block passes, 1 when it fails and 2 when the file cannot be read or holds a statement that it does not parse, so that an unreadable netlist never passes. The tests fail when ``make block`` has not written the files.

The testbench ``tests/block/frontend_tb.v`` drives the block with a 10 ns clock and compares ``level``, ``rise`` and ``fall`` 1 ns before every rising edge with a reference model in the testbench (414 comparisons in 138 cycles). The reset is held while the lines toggle and is released with every line high, so that a release one edge early or late shows. The lines then change together, carry one-cycle pulses and follow a 16-bit LFSR with a fixed seed, and a reset in mid-run must clear every output before the next edge. ``tests/python/test_block_sim.py`` runs it in Icarus Verilog on the RTL with the Fostr cells' Verilog models, with their specify delays, and on the routed ``6_final.v`` with the kit's functional models at unit delay. Four patches in ``tests/cases/block_sim`` each plant a bug in a copy of the RTL (the level after one flip-flop, ``rise`` and ``fall`` swapped, the reset released after one edge, and a synchronous reset of the line flip-flops), and the testbench must report errors on every one.

Results
-------

The figures below are from the block that ``.ci/run`` built at commit f0d27c9 in a fresh clone, confined to two cores with ``taskset -c 0,1``. The flow's seed is fixed, and the block built the same way at commit 38cfc58, and one built on eight cores from the same sources, had the same cells, area and slacks.

The die is 50.63 um square, with a core of 17 rows of 104 sites (47.84 by 46.24 um, 2212.1 um2). The cells other than fill take 1280 um2, which is 58% of the core. Synthesis alone gave 945.9 um2, of which the flip-flops take 650.6 um2. Taps, port buffers and the clock tree make up the rest.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Use
   * - ``fostr__schmitt_buf_1``
     - 9
     - one for each line, one in the reset path
   * - ``fostr__schmitt_inv_1``
     - 1
     - the reset input
   * - ``sky130_fd_sc_hd__dfrtp_1``
     - 26
     - three for each line and two for the reset synchroniser
   * - ``sky130_fd_sc_hd__and2b_2``
     - 16
     - the ``rise`` and ``fall`` decoders
   * - ``sky130_fd_sc_hd__inv_1``
     - 1
     - the reset synchroniser's active-low reset
   * - ``sky130_fd_sc_hd__conb_1``
     - 1
     - the constant 1 that the reset synchroniser shifts in
   * - ``sky130_fd_sc_hd__clkdlybuf4s50_1``
     - 24
     - output port buffers
   * - ``sky130_fd_sc_hd__buf_4``
     - 1
     - inserted by repair during placement, driving 16 of the 24 flip-flops that the released reset clears
   * - ``sky130_fd_sc_hd__clkbuf_4``
     - 3
     - the clock tree
   * - ``sky130_fd_sc_hd__tapvpwrvgnd_1``
     - 51
     - three in each row
   * - ``sky130_fd_sc_hd__fill_1``, ``_2``, ``_4``, ``_8``
     - 174
     - 37, 40, 37 and 60
   * - all
     - 307
     -

The flow times the block at its own corner only, typical at 25 C and 1.8 V with the kit's ``tt_025C_1v80`` Liberty and Fostr's, on OpenRCX parasitics of the routed layout. Every check is met, with no slew, capacitance or fanout violation. Hold and removal are the tightest.

.. list-table::
   :header-rows: 1

   * - Check
     - Worst slack (ns)
     - Path
   * - setup
     - 6.63
     - ``sync[7]`` to the output ``fall[7]``, against 2 ns of output delay
   * - recovery
     - 9.35
     - the released reset to ``sync[6]``
   * - hold
     - 0.36
     - ``meta[2]`` to ``sync[2]``
   * - removal
     - 0.14
     - the released reset to ``sync[0]``

The flow's own antenna check found no violation, and detailed routing left no DRC violation. ``signoff``'s ``routed`` check of the same build passed, with no violation in Magic's or KLayout's DRC and 1202 devices matched in LVS.

The block stage of that run took 78 s on the two cores, of which the flow's steps took 50 s by their own logs (synthesis 4 s, floorplan 4 s, placement 6 s, clock tree 5 s, routing 24 s and the final GDS and reports 7 s). The rest is the layout step, which runs ``fostr-layout`` again on the C++ tree already built, and the flow's own make and tool start-ups. The same stage took 107 s on eight cores in a run of the same commit, so more cores do not shorten the flow at this size, and 111 s on two cores at commit 38cfc58 (see ``doc/build.rst`` for how far the machine's speed moves between runs).
