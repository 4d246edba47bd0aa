Design review
=============

Each row is a failing case found by a review of the plan, with its severity, the fix taken and the test or run that covers it. Rows DR1 to DR9 come from the first review of the plan. Rows R2-1 and R2-2 come from a second review, which was made by reading the plan and the specification without simulation. Row RV1 comes from the review at the first landing, and rows RV2 and RV3 were found while the inverter was re-drawn for it. Rows AR1 onwards come from a review of that change by one reviewer who read only the plan, the specification and a written account of the change. Row HY1 was found while the hysteresis benches and the MN3 fault were built, and row CH1 while the characteriser was timed. Row RV4 comes from the review at the third landing, and rows TR1 to TR5 from one fresh reviewer who then read the specification and the changed plan. Rows TM1 and TM2 were found while the inverter was re-sized for them. Rows BF1 to BF3 were found while the Schmitt buffer was built, and rows BK1 and BK2 while the routed block was built. Rows RV5 and RN1 to RN4 come from the review after the buffer and the routed block, in which one fresh reviewer read the requirements and the changed plan, and row RV6 from a run made after it. Rows RT1 to RT5 were found while the runt benches were built and the stage was re-sized for them, rows SQ1 and SQ2 while the flip-flop arcs were built, rows SY1 and SY2 while the two-flop synchroniser was built, and rows CR1 to CR5 from one fresh reviewer who then read the specification, the plan and a written account of that change. Row DC1 was found by a settling probe of the extracted cell. Row IM1 was found by a check of the implant enclosure rules, which the kit's decks here do not report, on the synchroniser and on ``signoff``'s abutment array.

A fix whose cell or flow is not built yet is written into the plan and kept open in ``signoff/pending``. The "Covered by" column then names the part that will carry the test, and says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The first schematic sizing gave V+ = 0.657 of VDD at fs and V- = 0.337 of VDD at sf, against the locked 0.65 and 0.35. A buffer output stage like ``buf_1`` gave 6.02% skew at sf on the 10 ns ramp. The skewed corners move the window centre by about 0.028 of VDD.
     - breaks a locked row
     - The inverter is sized against all five corners with a window near 0.41 V at tt centred within a few millivolts of VDD/2. The margin of every ``inv_*`` row at every corner is recorded. The buffer's output stage is chosen at sf and fs on the 10 ns ramp.
     - The ``inv_*`` rows in ``signoff run`` at five corners on the RC-extracted netlist, with the benches ``inv_hysteresis`` and ``inv_steps``. The sizing of RV4 traded ``inv_centre``, which misses by 5.1 mV at sf and 1.9 mV at fs and is pending, against the rows over temperature. The sizing study ``studies/sizing`` tabulates every row's margin at thirteen points in ``doc/cells.rst``. The buffer's output stage was chosen at sf and fs by ``studies/buffer_ratio`` (see BF1), and the ``buf_*`` rows run at five corners with the benches ``buf_hysteresis``, ``buf_skew`` and ``buf_noise``. After the re-size of RV5 (commit d51fb64) ``inv_centre`` meets sf and misses at fs by 9.5 mV.
   * - DR2
     - In the stock flow ``remove_buffers`` deletes the Schmitt buffer and ``buffer_ports`` puts a kit buffer in front of every Schmitt input.
     - blocks the routed block
     - ``set_dont_touch`` on every ``fostr__*`` instance before floorplanning (``block/keep_fostr.tcl``), ``fostr__*`` in ``DONT_USE_CELLS``, and port buffers on the outputs only (``BUFFER_PORTS_ARGS = -outputs``). With the instances marked, ``buffer_ports`` also refuses the inputs by itself (RSZ-0085).
     - ``signoff``'s ``routed`` check, which finds both Fostr cells in the routed block as now drawn. ``tests/python/test_block_ports.py``, which requires on the final netlist that each ``line`` and ``rst_n`` port loads only its Fostr cell's A and that all ten Fostr instances of ``block/frontend.v`` are kept, with hand-written cases for a kit buffer in between, a second load and a lost instance. The fault entry ``fostr_instances_not_kept``, which removes the mark: in a run of it the flow deleted all nine Schmitt buffers, and ``signoff``'s ``faults`` check passed the entry in the CI run at commit 38cfc58, caught by ``routed:uses/fostr__schmitt_buf_1`` (see ``doc/block.rst``).
   * - DR3
     - The platform's staggered taps leave at most about 13.3 um free in a row pair, too little for a 35-site double-height cell (DPL-0036).
     - blocks the block with the three-flop synchroniser
     - The block's own ``TAPCELL_TCL`` (``block/tapcell.tcl``) places taps at the same x in every row, at most 27.6 um apart.
     - ``tests/python/test_block_taps.py`` checks the routed block's DEF (same x in both rows of each pair, no gap over 27.6 um, no point over 13.8 um from a tap centre) and hand-written cases just past each limit. The routed block holds no double-height cell yet, so the placement of ``fostr__schmitt_sync3r_1`` and ``signoff``'s DRC of that block are still to come (``library:block:frontend`` is pending).
   * - DR4
     - The pdngen fault patches the flow's hook scripts, which the flow's make rules do not depend on, so the healthy block would stay in place and the fault would not be caught.
     - breaks the faults check
     - ``make block`` deletes ``build/block`` before it runs the flow, so every build of the block, a fault's included, starts from an empty folder.
     - ``signoff``'s ``faults`` check with the ``fostr_instances_not_kept`` entry, whose patch changes only a hook script and whose build is ``make block``. The ``dbl_rows_through_pdn`` entry comes with the double-height cells and is not built yet.
   * - DR5
     - A quasi-static sweep that starts inside the window powers up with Y low and never crosses V+. A different hold moved V- by 1.3 mV. Separate ``.dc`` sweeps were seen to keep their state in one set-up.
     - breaks the hysteresis study
     - Every run starts from ``.ic v(Y)`` at the rail that the starting input implies, without ``uic``, with a fixed 2 us hold. What ``.dc`` does is measured, not assumed.
     - Both benches and the sizing study use this start. The sweep-method study in ``doc/hysteresis.rst`` measures what ``.dc`` does over the fixed ranges and both step rules, on the RC-extracted netlist and the schematic at tt. In the ``hsa`` mode that the sky130 decks run in, the merged sweeps needed 100 to 137 fresh operating points a sweep and lost their state. Without it they kept their state but moved with the 200-point grid by up to 7.9 mV, and a schematic sweep that started inside the window began on the unstable middle solution. The bench's triangle holds both thresholds within 0.18 mV across the ranges, which ``test_quasi_static_thresholds_agree_across_ranges`` checks within 1 mV in CI. Halving its slope moves them by at most 0.56 mV.
   * - DR6
     - A constraint bisection that watches Q of a three-flop synchroniser needs three clock periods a run, about 17 to 23 minutes on 2 cores, while the stage budgets already add up to 56 of 60 minutes.
     - breaks the 60-minute CI
     - Bisect on the first flop's own output over one clock edge, and time a synchroniser job on 2 cores before the cell enters CI.
     - The characteriser's constraint bisection watches the output of a flip-flop whose data reaches it on one clock edge, and is timed on the kit's ``dfrtp_1`` at three corners on 2 cores in ``doc/build.rst`` (see CH1 and TR4). In a chain it watches the first flop's own output over one clock edge (``doc/characterisation.rst``), with the unit tests ``chain_setup_and_hold_are_the_first_flops`` and ``chain_pulse_widths_are_the_slower_flops_in_either_order`` of ``tests/unit/flop_test.cpp``. The drawn ``fostr__schmitt_sync2_1``'s jobs were timed by the transient on its RC-extracted netlist (SY2, ``doc/build.rst``): they do not fit the budget, so its characterisation is left out of CI and its Liberty-based checks stand in ``signoff/pending``.
   * - DR7
     - The first sizing's MN1 (0.84 um) and MP1 (1.26 um) need 2.10 um of diffusion height in one column, where the row leaves about 1.93 um.
     - costs time and the area goal
     - Fingers of at most 0.65 um for the n devices and 1.0 um for the p devices. The generator refuses wider ones. RV1 later made MN1 and MP1 two fingers each.
     - ``signoff``'s ``drc`` and ``lvs`` of ``fostr__schmitt_inv_1``, which pass. Its area is 12.512 um2 (10 sites, after RV4) against the goal of 7.5072 um2, and the goal stands in ``signoff/pending`` with that area. After the re-size of RV5 it is 11.2608 um2 (9 sites, commit d51fb64), still pending.
   * - DR8
     - The Verilog ``specify`` values are generated from Liberty but never compared with a rebuilt copy.
     - breaks the rule that committed views equal rebuilt ones
     - The Verilog is written to ``build/verilog`` and compared by a ``[[rebuilt]]`` pair.
     - ``signoff``'s ``rebuilt`` check with the pairs ``verilog/*.v``, ``lib/*.lib`` and ``lef/*.lef``, which passes, and its ``liberty`` check, which finds every ``specify`` delay of ``fostr__schmitt_inv_1`` within its tables.
   * - DR9
     - New settling, MTBF and constraint rows in the locked limits make ``signoff``'s lock check fail until the project's copy is updated.
     - costs time
     - The lock changes before the issue that builds the cell, and that issue starts by copying it.
     - ``signoff``'s ``lock`` check, which passes on the present copy.
   * - R2-1
     - All eight lines enter through the synchroniser cells, but no row tests their Schmitt inputs. A synchroniser with MN3's gate on A in both schematic and layout would pass LVS and its constraint bench, while a noisy slow edge would give several pulses at Q.
     - would let a broken synchroniser input pass
     - V+, V-, width, centre and noisy-edge rows for both synchroniser cells, with the buffer's limits, measured at every corner on each extracted cell's internal Schmitt output.
     - The rows ``sync2_vplus`` to ``sync2_centre``, their ``_temp`` rows, ``sync2_noisy_edges`` and ``sync2_runt_band`` in the locked limits, measured on the labelled net ``x`` of the RC-extracted ``fostr__schmitt_sync2_1`` with CLK held low by the benches ``sync2_hysteresis``, ``sync2_noise`` and ``sync2_runt`` in ``signoff run``. The window and its misses are the buffer's, the noise count is one edge a leg at every corner, and the runt band misses at ss 100 C (``doc/cells.rst``, ``signoff/pending``). The MN3 patch moves the synchroniser's MN3 as well, and in ``signoff run`` at commit 112b7da its third fault entry took ``sync2_width`` to 0.020 V to 0.023 V at the five corners, against 0.25 V. The entry is left out of CI's configuration for its cost (CR3, ``doc/build.rst``). The three-flop synchroniser's rows come with that cell.
   * - R2-2
     - MTBF computed from the master latch's tau over the whole clock period overstates it when the slave, closing on an unresolved level, has a larger tau. With a half period of 1 ns, a 50 ps master and a 100 ps slave, the exponent is 30 and not 40.
     - would let a weak slave latch pass the tau and MTBF rows
     - Measure the slave's tau as well, with CLK falling before the flop resolves, compute MTBF from both clock phases, and apply the hardened flop's tau limit to both latches.
     - Not built yet. The rule is written into the pending rows of ``fostr__mhdff_1`` and of the settling comparison.
   * - RV1
     - The drawn single-finger inverter met ``inv_centre`` by 0.20 mV on the capacitance-only netlist. With wire resistance extracted (``parasitics = "rc"``), the 853 ohm between MP3 and VGND (a p-diffusion contact and li1) lifted V- by about 6 mV, and the centre at fs_025C_1v80 was +0.0309 of VDD against 0.03 (quasi-static transient, 100 us legs, ngspice 45, reproduced before the change). The centre spread between fs and sf was 0.0597 of VDD against 0.06.
     - breaks a locked row
     - ``parasitics = "rc"`` for every cell. MN3 and MP3 share their source diffusion with the second finger of MN1 and MP1, and their rail connections run on met1. MN1 and MP1 are two fingers each, the n input devices are long and MP3 is long, which brings the spread down to 0.0455 of VDD. The area goal is pending.
     - ``python3 studies/sizing/run.py --cell build/extracted/fostr__schmitt_inv_1.spice --slope-check`` on the RC-extracted netlist, tabulated in ``doc/cells.rst``. That layout kept at least 12.52 mV on every ``inv_*`` row at the five corners, and its capacitance-only netlist differed by at most 3.9 mV. The re-sizing of RV4 confirms each of its leading candidates on its own RC-extracted netlist, which lowered their margins by 1.1 mV to 1.8 mV against the schematic. ``signoff``'s drawn checks pass on the RC-extracted netlist.
   * - RV2
     - Widened to 7 sites with standard-threshold p devices and no hvtp, the inverter failed ``signoff``'s abutment check. The hvtp of a kit cell and that of a tap in the flipped row above met at one point where two copies of the inverter met diagonally (hvtp.1, hvtp.2). Every cell of ``sky130_fd_sc_hd`` covers its p half with hvtp, and strips of hvtp at the cell's sides cannot avoid the case for every placement on the 0.46 um site grid.
     - blocks the routed block
     - hvtp across the whole cell from y = 1.25 um, as the kit draws it, and ``pfet_01v8_hvt`` for the p devices (the plan names ``pfet_01v8``). The ``.mag`` view carries the rectangle as a mask hint. The high-threshold p devices widen the window's spread at the corners, so the sizing was repeated with them.
     - ``signoff``'s ``abutment``, ``drc`` and ``lvs`` checks, which pass; the unit test ``cells.schmitt_inverter_p_devices_under_full_width_hvtp``; ``test_mag_xor.py::test_case_magic_writes_mask_hint``, which has Magic write the hinted box.
   * - RV3
     - With the long n devices, V+ at sf_025C_1v80 moved by 1.05 mV between quasi-static legs of 100 us and 200 us on the RC-extracted netlist, past the 1 mV that the study allows. The inverter regenerates slowly near V+, so a faster ramp carries A further past it.
     - breaks the hysteresis study
     - The study uses legs of 200 us. Halving the slope from there moves no threshold by more than 0.57 mV. The hysteresis bench of the next issue takes the same legs.
     - The slope check of the sizing study (``--slope-check``), tabulated in ``doc/cells.rst``.
   * - AR1
     - The written account of the change put no contact on the stack node next to the feedback device. Without one, MN3 and MP3 would sit on nodes of their own and the window would close (0.05 mV to 0.14 mV wide on the schematic at every corner). The join to the other stack column carries the first MN1 (MP1) finger's current, and a bound of 1170 ohm on it in both polarities lowered the sf centre margin on the schematic from 14 mV to 7 mV.
     - blocks a later cell or the block
     - Column 4 of each polarity has a diffusion contact and an mcon inside the narrow part of the island, joined to column 2 on met1. The RC-extracted netlist carries the join (about 1.2 kOhm for ``pstack`` and 0.42 kOhm for ``nstack``), and the sizing was trimmed on that netlist.
     - ``signoff``'s ``lvs``, which passes; the sizing study on the RC-extracted netlist in ``doc/cells.rst``.
   * - AR2
     - The XOR of Magic's GDS against the core's compares eight layers, which are the same for a standard and a high-threshold p device. A ``.mag`` that drew ``pmos`` would pass it, and Magic would extract ``pfet_01v8``, which at the same sizes puts the centre at +0.0538 of VDD at fs on the schematic. Magic also writes hvtp only around high-threshold gates unless the ``.mag`` carries the rectangle.
     - would let a fault pass
     - The ``.mag`` writer draws ``pmoshvt`` and carries hvtp as a ``MASKHINTS_HVTP`` property. A new test has Magic extract the ``.mag`` and compares the model, W and L of every device with the hand schematic. A comparison of hvtp between the two GDS files was not added, because with the hint Magic writes the same rectangle whatever the device type.
     - ``test_mag_xor.py::test_magic_devices_match_schematic``, with the cases ``test_case_magic_device_models`` (one high-threshold and one standard p device) and ``test_case_schematic_devices_garbled``.
   * - AR3
     - Only the inverter is required to draw hvtp. A 3-site cell without hvtp between kit ``inv_1`` cells, with a copy offset by its own width in the flipped row above, gave two hvtp.1 errors in the kit's KLayout deck, and none with the hvtp rectangle. The double-height cells and the hardened flip-flop would leave the same gap, and the flip-flop's lvt devices must keep lvtn 0.38 um from hvtp (lvtn.9).
     - blocks a later cell or the block
     - Every row cell draws hvtp across its whole width, from y = 1.25 um to 2.72 um in a single-height cell and to 4.19 um in a double-height one. The rule is in the row template of ``doc/layout.rst`` and in the pending rows of the three cells not built yet.
     - ``fostr__schmitt_sync2_1`` draws hvtp from 1.25 um to 4.19 um across its whole width and lvtn over its upper n region from 4.605 um, 0.415 um from hvtp. ``signoff``'s ``drc`` and ``abutment`` (``rows_5.44um``, 23 side-by-side junctions in 9 rows) pass on it, and the unit test ``cells.synchroniser_lvtn_keeps_clear_of_hvtp_and_covers_the_upper_n_devices`` checks the spacing and the gates' enclosure. The three-flop synchroniser and the hardened flip-flop are not built yet.
   * - AR4
     - The Schmitt buffer is the inverter and an output inverter, which cannot share diffusion with either end of the inverter's islands. With the 10-site inverter of RV4 it will need at least 11 sites (13.7632 um2) against its goal of 7 (8.7584 um2).
     - minor
     - The pending row of the buffer's area goal says so. The buffer is drawn at 12 sites (15.0144 um2), because the output inverter's island and the 0.27 um gap to the stage's island take 0.93 um, and it fits in 12 only with 40 nm of diffusion past the end contacts along x (licon.5a).
     - The buffer's area goal in ``signoff run``, pending with its area; the layout section of ``doc/layout.rst``. After the re-size of RV5 the buffer is 11 sites (13.7632 um2, commit d51fb64).
   * - HY1
     - ``signoff``'s faults check copies ``build/`` with the project. The copied CMake cache still named the original tree, so ``make layout`` in the copy compiled the original, healthy generator, and the MN3 fault was not caught ("no item of spec:inv_width went from pass to fail").
     - breaks the faults check
     - The Makefile removes a CMake cache that was made for another source tree before it configures, so a copy builds its own sources. The fault's build stays ``make layout``, as in the plan.
     - ``signoff``'s ``faults`` check with the ``mn3_gate_to_input`` entry, which passes (see TM1 for the present figures).
   * - CH1
     - Projected from transients of three kit flops at ss with the characteriser's options, the five cells take 40.9 min to characterise at three corners on 2 cores, against the 15 minutes that extraction and characterisation have. The synchronisers and the hardened flip-flop take 38 of those minutes, although their bisections watch the first flop over one clock edge (DR6).
     - breaks the 60-minute CI when the flip-flop cells enter
     - Flip-flops are searched with the kit's table sizes instead of swept, and each task keeps one ngspice session open, so the models are read once a task. Timed on the kit's ``dfrtp_1`` at three corners on 2 cores (1237 s of ngspice), the re-projection for the five cells is 63.2 min, four times the budget. The three-flop synchroniser takes 58% of it, and the constraint and pulse-width searches 72% of the flip-flop's own time at tt. No fix yet: the overrun stands, and a synchroniser job is timed on 2 cores before the cell enters CI, as DR6 requires.
     - ``make -C studies/characterisation_budget time`` at commit fbc8e84 and ``python3 studies/characterisation_budget/run.py`` at commit fe61b6b, in ``doc/build.rst``. The pending row ``library:views:liberty`` names the overrun.
   * - RV4
     - The re-drawn inverter met every ``inv_*`` row at the five nominal corners with 12.5 mV to spare, but not over the kit's temperature span. ``signoff sim`` of ``inv_hysteresis`` at -40 C and 100 C on the RC-extracted netlist gave V- = 0.3229 of VDD at ss -40 C (limit 0.35) and a centre of -0.0411 of VDD there. A quasi-static transient with 100 us legs gave V- = 0.3215 of VDD at sf -40 C, centres of -0.043 (sf -40 C), +0.0385 (ff 100 C) and +0.0465 of VDD (fs 100 C), and at tt a rise of 41 mV in V+ and 155 mV in V- from -40 C to 125 C. At fs 100 C the implied skew on a 100 ns ramp was 9.3%, against 2.9% for ``sky130_fd_sc_hd__buf_1``.
     - a valid LVCMOS low is not seen at cold; skew above the kit's at fs hot
     - The ``inv_*_temp`` and ``buf_*_temp`` rows in the locked limits repeat the window rows at -40 C and 100 C at every process corner. The inverter was re-sized against all thirteen points by the committed, seeded search of ``studies/sizing`` and re-drawn at 10 sites with a 1.545 um MP3, which halves the drift of V- at tt (0.96 mV/K to 0.55 mV/K). The mechanism of V-'s drift is worked by hand and compared with ngspice in ``doc/thresholds.rst``. The search found no sizing that meets every row up to 10 sites: the drawn one misses ``inv_vminus_temp`` (0.3469 of VDD at ss -40 C), ``inv_width_temp`` (0.2461 V at fs 100 C) and ``inv_centre`` (-0.0329 of VDD at sf 25 C) by at most 5.14 mV, and these rows are pending.
     - The ``*_temp`` rows in ``signoff run``; the thirteen-point table of ``doc/cells.rst`` (``python3 studies/sizing/run.py --cell build/extracted/fostr__schmitt_inv_1.spice --slope-check`` at commit dbd2c3f), with the implied skew beside ``buf_1``'s (largest 8.9% against 24.1%, at sf -40 C); the drift section of ``doc/thresholds.rst``. The re-size of RV5 (commit d51fb64) shortened MP3 to 0.915 um and moved these misses, now up to 10.0 mV, as ``doc/cells.rst`` and ``signoff/pending`` give them.
   * - TR1
     - Over the thirteen points the centre ran from -0.044 of VDD (sf -40 C) to +0.0465 (fs 100 C), a spread of 0.09 against a band of 0.06. No common shift fits, and the plan's levers move V- with ``|VTP|`` whatever the ratio, so a re-size may not reach 0.03 of VDD over temperature.
     - breaks a locked row
     - The centre over temperature is bounded at 0.05 of VDD either way (10% skew, under half of ``buf_1``'s 24.1% at sf -40 C) and the buffer's 100 ns skew over temperature at 10%. V+, V- and width keep the standard's limits over the span. The sizing search ran first on the schematic as a feasibility probe over ten sizes at up to 10 sites. Its best least margin was -36.3 mV at 7 sites, -17.4 mV at 8, -8.8 mV at 9 and -3.9 mV at 10, so no sizing it found meets every row. The rows it shows out of reach stand in ``signoff/pending`` with their figures.
     - ``python3 studies/sizing/run.py`` at commit e4c54e0 (seed 15, 732 candidates), tabulated in ``doc/cells.rst``; its tests in ``tests/python/test_sizing.py``; the ``*_temp`` rows in ``signoff run``. The searches of RV5 and RT2 went to 14 sites and found nothing better wider than 9 sites.
   * - TR2
     - The kit comparison was named but nothing ran it, and its constraint error was only recorded: a clamped search gives setup errors of 36% and 51% against the kit at tt and nothing fails.
     - would let a broken characteriser pass
     - ``signoff/kit_reference.toml`` (kind ``models``, corner ``tt_025C_1v80``) holds the characteriser's Liberty of ``sky130_fd_sc_hd__dfrtp_1`` from the kit's layout, written to ``build/`` only. ``make`` and ``.ci/run`` run it whole after the library's run, and CI fails on its FAIL. Its first passing run measured the constraints' median error against the kit at 13.5%, and a goal bounds it at 20%, with the reason beside it.
     - ``signoff run signoff/kit_reference.toml`` in CI. At commit fbc8e84 it passed with every ``arcs`` item, a delay and slew median of 4.48% against the kit and the constraints at 13.5% (``doc/characterisation.rst``).
   * - TR3
     - A search warm-started from its neighbour misses: the kit's setup at ss runs 0.128, 0.758, 1.077 ns along one row, so a bracket of 100 ps either way around 0.128 ns never holds and the count runs out at a value 70% short, with no error.
     - would let a broken cell pass
     - Both ends of every starting bracket are run first. An end on the wrong side becomes the other end and the bracket moves out by twice its width, within the count of 24 transients. A search that finds no bracket, and a transient that ends with Q unsettled, fail the run naming the task and grid point, and give no number.
     - The unit tests of ``tests/unit/flop_test.cpp``: ``search_widens_upwards_from_a_missed_bracket`` and ``search_widens_downwards_to_a_sign_change`` from a bracket about 0.128 ns, ``warm_start_follows_the_kit_ss_setup_row`` on a behavioural flip-flop whose setup follows that row, ``flop_whose_boundary_runs_away_cannot_be_bracketed``, ``search_that_never_passes_fails`` and ``flop_left_metastable_fails_naming_the_point``. The kit reference's ``arcs`` check.
   * - TR4
     - The budget table already summed to 56 of 60 minutes; the projection for five cells is 40.9 against 15, the new temperature rows add about 30 bench runs, and the kit reference had no row.
     - breaks the CI budget
     - The stage table of ``doc/build.rst`` has rows for the kit reference's characterisation and ``signoff`` run and for the ``*_temp`` rows' extra bench runs, measured in a two-core CI run, and minutes are moved between stages there openly. The characterisation stage is re-projected from the flip-flop's measured tasks (63.2 min for five cells, see CH1), and again from a timed three-flop constraint job at ss before that cell enters CI.
     - The stage times that ``.ci/run`` printed at commit 529bb0c on 2 cores, tabled in ``doc/build.rst``; the projection of ``studies/characterisation_budget`` and its tests in ``tests/python/test_characterisation_budget.py``.
   * - TR5
     - At 1.6 V the kit's flip-flop is slower cold than hot (setup at ss 1.077 ns at 100 C, 1.503 ns at -40 C), so tau and MTBF at "the slow corner" ss_100C_1v60 are not the worst point.
     - would let a weak synchroniser pass
     - The settling and MTBF rows are locked with ``at = {temp = [-40, 100]}``. ``doc/characterisation.rst`` says that the slow Liberty corner is not the slowest point of the span until ``ss_n40C_1v60`` is characterised too.
     - Not built yet: the settling rows come with the first synchroniser and its ``sync2_settling`` bench, and stand in ``signoff/pending`` until then.
   * - TM1
     - With the re-sized inverter, moving MN3's gate to A closed the window so far that at ff_n40C_1v95 Y crossed VDD/2 more than once on the falling leg. The bench echoed an error, ``signoff`` voided that run, and ``inv_width`` became an error instead of a failure, so the MN3 fault was not caught.
     - breaks the faults check
     - An output that does not cross VDD/2 exactly once on each leg has no usable window, so the bench prints a width of zero for it, with a note that is not an ngspice error. Its other figures stay unprinted, so their rows cannot pass.
     - ``signoff``'s ``faults`` check with the ``mn3_gate_to_input`` entry, which passes (``inv_width`` 0 V at ff_n40C_1v95 and at most 0.0011 V at the other corners, against 0.25, at commit dbd2c3f); the stand-ins of ``tests/python/test_benches.py`` that never switch or cross three times a leg, which must read a width of zero.
   * - TM2
     - At -40 C the quasi-static triangle is not quasi-static. Between legs of 200 us and 400 us V+ fell by 7.40 mV at ss -40 C, 3.98 mV at sf -40 C, 2.55 mV at tt -40 C and 1.32 mV at fs -40 C on the RC-extracted netlist, past the 1 mV that the sizing study allows, while V- moved by at most 1.07 mV.
     - would mislead a margin of a few millivolts at cold
     - None to the bench, which keeps 200 us legs. The bench reads V+ high at -40 C, which raises the centre there by at most 3.7 mV. No row at -40 C changes its verdict: ``inv_vminus_temp`` does not depend on V+, and ``inv_centre_temp`` at sf -40 C keeps 10.1 mV against a shift of about 2 mV. The slope check's misses at the four cold points are listed in ``doc/cells.rst``.
     - The slope check of the sizing study (``--slope-check``) at all thirteen points, tabulated in ``doc/cells.rst``.
   * - BF1
     - No width of the buffer's output p device brings the 10 ns skew at sf under 6%. On the schematic it runs from 6.58% (MP4 0.42 um) to 8.61% (1.0 um), because the window's centre at sf (-0.0317 of VDD) gives 6.34% by itself. On the drawn cell ``buf_skew_10ns`` is 7.03% at sf and ``buf_skew_100ns`` 6.32% at fs, where the centre is +0.0310.
     - breaks a locked row
     - MP4 is drawn at 0.42 um, the width with the least skew at the worse of sf and fs. The rows stay pending with their figures, since the centre is the inverter's miss (TR1). A longer MP4 or a wider MN4 would gain at most about 0.8 points on the schematic and lose half a point to the extraction, so neither was drawn. After the re-size of RV5 the window sits high at fs, so fs is the worse corner, and the same study chose MP4 = 1.0 um (6.31% at fs on the schematic). On the drawn cell ``buf_skew_10ns`` is then met at every corner (5.44% at fs) and ``buf_skew_100ns`` misses at fs with 7.48% (commit d51fb64).
     - ``make -C studies/buffer_ratio`` (sweep, at commit 0f63c30) and ``make -C studies/buffer_ratio check`` (the drawn cell's extracted netlist), tabulated in ``doc/cells.rst``; the ``buf_skew_*`` rows in ``signoff run``.
   * - BF2
     - With MP4 at 0.42 um against MN4's 0.52 um the buffer's rise is weak. The largest rise transition in the tt Liberty is 1.24 ns against 0.56 ns falling, and with a fast input the delays into 10 fF are 364 ps and 296 ps at tt, about twice those of ``sky130_fd_sc_hd__buf_1`` (162 ps and 137 ps).
     - minor
     - None. The buffer's rows are about skew on slow edges, which the narrow MP4 serves, and in the block it is to drive a flip-flop's input. The Liberty carries the real transitions, so timing and slew repair see them. Since MP4 became 1.0 um (commit d51fb64) the delays into 10 fF with a fast input are 247 ps rising and 268 ps falling at tt.
     - The Liberty tables and ``signoff``'s ``arcs`` check; the tables in ``doc/characterisation.rst``.
   * - BF3
     - The MN3 fault patches the generator's shared Schmitt stage, so it moves MN3's gate in the buffer's layout as well. With only the inverter's schematic patched, the buffer's faulted layout would no longer match its own schematic, and no window row of the buffer would be required to catch the fault (read from the patch, not run).
     - weakens the faults check
     - The patch moves MN3's gate to A in both schematics, so that both cells pass LVS under the fault, and a second entry, ``mn3_gate_to_input_buffer``, requires ``buf_width`` to catch it.
     - ``signoff``'s ``faults`` check, which passes both entries (``inv_width`` 0 V at ff_n40C_1v95, ``buf_width`` at most 0.0045 V at every corner, at commit d1df9a5).
   * - BK1
     - ``global_connect`` skips an instance marked do-not-touch (ODB-0383), so the first routed block left every Fostr cell's VPWR, VGND, VPB and VNB on no net. Magic and KLayout found no DRC violation in it, but ``signoff``'s LVS of the block failed on the missing supply nets.
     - breaks the routed block's LVS
     - ``block/release_fostr.tcl`` clears the mark for the power grid step, whose ``global_connect`` then connects the cells, and ``block/keep_fostr.tcl`` sets it again after the step and stops the flow if any Fostr supply pin is on no net.
     - ``signoff``'s ``routed`` check, whose LVS of the block passed with 1202 devices matched in the CI run at commit 38cfc58.
   * - BK2
     - With the block in CI, the test stage took 305 s and 307 s on two cores (commits c83df4a and f0d27c9), past the plan's 5 minutes. The block's three test files take 6 s of it, and pytest took 250 s against 165 s at commit 5ef18cf, a difference that was not traced.
     - costs CI budget
     - One minute of the routed block's 8 minutes, of which it used 78 s, is moved to the tests, openly in the stage table of ``doc/build.rst``. The total stays at 58 minutes.
     - The stage times that ``.ci/run`` prints, tabled in ``doc/build.rst`` for commit f0d27c9.

   * - RV5
     - ``buf_noisy_edges`` passed with the bench's one seed, but four further seeds at ten points on the RC-extracted buffer of commit 96aba26 gave 3 or 5 edges at X in 4 of 40 runs, all on the falling leg, at ss 100 C, sf 25 C, sf -40 C and ss 125 C. Replayed at reltol 1e-5 with 50 ps steps, the runts stayed: the input stepped 20 mV below V- for one 10 ns noise step, y climbed from 0.08 V to 0.82 V in 8 ns and collapsed when the input returned inside the window. The quasi-static window there was 0.261 V, so no static row saw it.
     - a noisy line gives spurious edges at slow corners
     - The runt-band rows ``inv_runt_band``, ``buf_runt_band`` and their ``_temp`` rows, at most 1 mV, measured by the benches ``inv_runt`` and ``buf_runt`` (``doc/hysteresis.rst``). The sizing search weighs the band at ss_100C_1v60, sf_n40C_1v80 and fs_n40C_1v80 beside the window rows, may go to 14 sites, and ran on the schematic and then on each candidate's RC-extracted netlist. The drawn stage is the search's choice (9 sites). On its RC-extracted netlist the V- band is at most 0.34 mV at every point but ss_100C_1v60, where it is 1.82 mV, against 5.22 mV before. The V+ band is 0 everywhere. The window rows pay for it, with a least margin of -10.0 mV against -5.1 mV before.
     - The ``*_runt_band`` rows in ``signoff run``; the sizing and band tables of ``doc/cells.rst`` (``python3 studies/sizing/run.py`` at commit 92b60bd and ``--extracted`` at commit b8dadbf); the regeneration table of ``doc/cells.rst`` (``studies/regeneration``). The misses stand in ``signoff/pending`` with their figures.
   * - RN1
     - Noise benches over 16 seeds at 15 points would cost 16 x 45 s a point, about 90 minutes on 2 cores for one bench and 270 for three, against a 25-minute ``signoff`` stage. The settling bench had no budget row.
     - breaks the 60-minute CI
     - The noise rows keep one fixed seed at the nominal corners. Runts are judged by the deterministic runt-band benches of short steps, one ngspice process a point, searched by bisection with a fixed count of 16 runs a boundary. The settling bench comes with the synchroniser and gets its own budget row then.
     - The stage times of ``doc/build.rst``, with the three new benches timed on two cores. The settling bench is not built yet (``library:compare:settling_tau``).
   * - RN2
     - A row of exactly one edge for every seed, with a runt band of w mV, passes 240 falling legs with probability 3e-8 at w = 1 mV and 0.19 at 0.1 mV, so its verdict depends on which seeds are listed and a design can be fitted to the list.
     - a gate that is a lottery
     - The band itself is the row, measured by bisection on a fixed step stimulus. The seeded noise rows stay as they were, one seed each, and further seeds are a review score only.
     - The ``*_runt_band`` rows in ``signoff run``; ``tests/python/test_runt_benches.py``, which reads known bands of 0.95 mV and 1.05 mV on either side of the limit.
   * - RN3
     - Counting crossings of VDD/2 at the inverter's Y misses a runt that stalls at 0.80 V, which a kit load switching at 0.711 V (sf) sees, and fails a dip to 0.85 V that no load sees.
     - lets a glitch through and fails a clean cell
     - Edges and runts of the inverter are counted at the output of a ``sky130_fd_sc_hd__inv_1`` on Y (``inv_noise``, ``inv_runt``), and at X for the buffer. The synchroniser's benches will count on the net that drives its first flop.
     - ``inv_noisy_edges`` and the ``*_runt_band`` rows in ``signoff run``; the stand-in cases of ``tests/python/test_runt_benches.py``, in which a runt of Y to 1.0 V counts under a load at 1.2 V and a dip to 0.8 V does not count under a load at 0.6 V, in the runt bench and the noise bench alike.
   * - RN4
     - The synchroniser's area goal of 43.792 um2 (``buf_1`` and two ``dfxtp_1``) leaves one 5.44 um column for the Schmitt stage and the clock buffer once two ``dfxtp_1`` take 16, so it fails by construction.
     - a goal no design can meet
     - The goal is the library's 12-site buffer and two ``dfxtp_1``, 55.0528 um2 (22 columns of ``fostr_dbl``).
     - The area goal of ``fostr__schmitt_sync2_1`` in ``signoff run``. The drawn cell is 85.082 um2 (34 columns): its flops are strips of clocked inverters on a fixed li1 pitch, 8.57 um each against 7.36 um for ``dfxtp_1``, and the lower row holds the buffer's 11-site drawing beside the second flop. The goal is missed and stands in ``signoff/pending`` with that area.
   * - RV6
     - At ss 1.6 V -40 C the kit's ``sky130_fd_sc_hd__dfrtp_1`` settles with a time constant of about 1.5 ns, against 103 ps at ss 100 C and 44 ps at tt. A synchroniser built like it misses ``sync2_mtbf`` there by many orders of magnitude while the ratio to it passes.
     - the block's synchroniser fails cold
     - The MTBF row at ss -40 C binds the design, not the ratio. The latches may use ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` under lvtn, 0.38 um from hvtp, and the first flop is sized at the cold slow corner.
     - ``studies/settling_probe`` on the schematic, before drawing, in ``doc/cells.rst``: ``dfrtp_1``'s master tau at ss -40 C is 1751 ps and the first flop's 722 ps with ``nfet_01v8_lvt`` n devices, against 1614 ps with ``nfet_01v8``, so the upper row's n devices are all low-threshold under one lvtn band. No ``pfet_01v8_lvt`` can be drawn, because hvtp covers the whole p region (AR3), and wider p devices do not help (743 ps at 1.0 um). The probe's exponent over a 100 MHz period is about 13 against the 37 or so that ``sync2_mtbf`` needs, so the row will fail. Its bench is the next issue's, and the row stands in ``signoff/pending``.
   * - RT1
     - At ss_100C_1v60 and -40 C the stage lingers near its unstable point for microseconds. After a pulse 35.94 mV past V+ the inverter's Y was still at 1.42 V 1 us after the return and fell at 4.35 us, so the runt bench's first watch of 1 us could not decide the run, and the buffer's X stayed at its rail while its stage lingered.
     - voids a row at one point
     - A run whose detector or stage output is undecided at 1 us is repeated with 20 us after the return, and an output still between the rails then prints ``no band:``. The buffer's bench also reads its internal net ``y``.
     - ``inv_runt_band_temp`` and ``buf_runt_band_temp`` at ss_100C_1v60 -40 C in ``signoff run``; ``test_output_that_settles_late_is_waited_for`` and the stand-ins left between the rails in ``tests/python/test_runt_benches.py``.
   * - RT2
     - The schematic has no junction capacitance, so the search on it underrates the band. Its choice had a V- band of 0.79 mV at ss_100C_1v60 on the schematic and 1.91 mV on its RC-extracted netlist. Scaling every wire resistance of the previous drawing's RC-extracted netlist to 1% moved its band there by only 0.14 mV (5.11 mV to 4.97 mV), so the difference is capacitance.
     - would let a re-size miss the band it was searched for
     - The search can run on the netlist that ``signoff extract`` writes from each candidate's layout (``--extracted``, about 3 s of CPU a candidate more). A compass search on extracted netlists from the schematic search's choice found the drawn sizing.
     - ``python3 studies/sizing/run.py --extracted --start studies/sizing/start_extracted.spice --population 4 --generations 0 --refine 3`` at commit b8dadbf, in ``doc/cells.rst``; ``tests/python/test_sizing_bands.py``.
   * - RT3
     - The band is measured from a level 0.1 V inside the window. On the drawing of commit 96aba26 at ss_100C_1v60 with seeds 1 to 24 the noise gave five runts at the inverter's load. Three followed one noise step whose overdrive lay within the band, but two followed two steps past V- within 30 ns whose overdrives (12.95 mV and 6.63 mV) lay below it.
     - the band does not predict every runt
     - None to the rows. The band predicts whether one step past a threshold starts a transition, and whether it ends as a runt depends on how far the next step returns. The study states the two misses.
     - ``studies/regeneration`` (noise comparison) in ``doc/cells.rst``. On the drawing of commit 96aba26 its check was not met. On the re-sized stage (commit d51fb64) the same seeds gave one runt, from one step 0.84 mV beyond the band, and the check is met.

   * - RT4
     - On the re-sized stage ``inv_vplus_steps`` fails at ff_n40C_1v95. The bench's 1 ns step from 0 V to 10 mV below the triangle's V+ (1.1489 V) switches Y within 1.3 ns. The same deck with edges of 10 ns, 100 ns and 1 us holds Y high, and the triangles of 200 us and 400 us legs agree on V+ within 0.37 mV there, so the step's fast edge and not the triangle moves the threshold. The previous drawing passed the row at every corner.
     - a fast input edge switches the stage short of V+ at one corner
     - None yet. The row stands in ``signoff/pending`` with its figure, and the sizing search does not yet weigh the stepped transients. The mechanism was not traced.
     - ``inv_vplus_steps`` in ``signoff run`` at commit d51fb64; the bench's deck at ff_n40C_1v95 from that run, run again in ngspice 45 with the edge changed from 1 ns to 10 ns, 100 ns and 1 us.

   * - RT5
     - With the runt benches and their stand-in tests, a two-core CI run of commit 4f7e409 took 427 s in the test stage, past its 6 minutes, and 904 s in the ``signoff`` stage, within its 25.
     - costs CI budget
     - Two minutes of the ``signoff`` stage are moved to the tests, openly in the stage table of ``doc/build.rst``. The total stays at 58 minutes.
     - The stage times that ``.ci/run`` prints, tabled in ``doc/build.rst`` for commits fd33308 (8 cores) and 4f7e409 (2 cores).
   * - SQ1
     - The first Liberty of the kit's flip-flop gave a removal time of 381.4 ps at a 10 ps clock and a 0.5 ns RESET_B slew, and ``signoff``'s ``arcs`` check found the flip-flop still failing at 400.5 ps. The characteriser's prelude had raised D 1.1 ns before the clock, and the charge left on the master's stack nodes (between devices that are off while RESET_B is low) moved the race between the master's reset and RESET_B's release.
     - would let a cell fail at its own removal time
     - Inputs that need not move start at their levels from the operating point. The same point then gave 421.7 ps, and a hand-written deck from a settled start put the boundary between 400.5 ps and 430 ps.
     - The kit reference's ``arcs`` check, which passes with the removal of the new prelude, 421.7 ps at that point (commit fbc8e84).
   * - SQ2
     - With the clock high, a RESET_B pulse of 301.0 ps at a 10 ps slew, 1 ps short of the boundary that was found later (302.0 ps), left the master hovering, and Q stood at 0.91 V at the end of the transient, which failed the run. A bisection of a boundary where the stored value changes runs such probes by design.
     - stops the characterisation
     - A transient whose Q has not settled is run once more five times as long, and removal and RESET_B pulses, whose failure shows only once a latch resolves, are watched ten times the reference delay and transition and 1 ns. A transient that is still unsettled fails the run.
     - ``flop_left_metastable_fails_naming_the_point`` in ``tests/unit/flop_test.cpp``; the kit reference's characterisation in CI.

The same reviewer confirmed by its own schematic runs that the thresholds lie within 3.9 mV of the RC-extracted table at every corner, that steps 10 mV past each threshold switch and steps 10 mV short of it hold, and that moving MN3's gate to A still fails ``inv_width``. With the sizing of that time, that fault left a width of 0.075 V at ss against 0.315 V for the healthy cell on the schematic, where the plan quotes 0.153 V and 0.405 V from the first sizing. On the RC-extracted netlist the ``inv_hysteresis`` bench gives the faulty cell a width of 0.075 V to 0.096 V at the five corners, against 0.313 V to 0.431 V for the healthy cell (``signoff sim signoff/fostr.toml inv_hysteresis`` on a patched copy at commit 08a6109).
   * - SY1
     - The synchroniser's net ``x`` carries only the first flop's input gates and its wiring, where the buffer's bench puts 10 fF on X. A runt of the Schmitt stage reaches ``x`` less filtered, so the band past V- at ss 100 C is 1.45 mV on ``x`` against 0.96 mV at the buffer's X, with the same stage.
     - breaks a locked row
     - None yet. A weaker inverter on ``y``, or load on ``x``, would filter the runt, but both move the stage's dynamics and want the runt-band search of the sizing study. The row stands in ``signoff/pending`` with its figure.
     - ``sync2_runt`` in ``signoff run``; the runt figures of ``doc/cells.rst``.
   * - SY2
     - A transient of the RC-extracted synchroniser takes about five times as long as one of its schematic (17.8 s against 3.3 s for a 10 ns setup probe at tt on a loaded machine), so its 654 transients a corner take about four hours of ngspice at three corners. That is eight times the whole characterisation stage on 2 cores, and more than CI's 60 minutes on 8 cores.
     - breaks the 60-minute CI
     - CI's ``make liberty`` characterises the Schmitt cells only, and ``make views`` every cell. The synchroniser's Liberty, Verilog and the checks that read them stand in ``signoff/pending`` until a characterisation that fits the budget is found (fewer transients a search, finer tasks over more cores, or a stage moved out of CI by the plan).
     - The per-transient times and counts in ``doc/build.rst``; the pending rows of the synchroniser's ``liberty``, ``logic``, ``arcs`` and ``rebuilt`` items.
   * - CR1
     - With the probe's taus at ss 1.6 V -40 C (master 722 ps and 598 ps, slave 645 ps and 603 ps), a 100 MHz clock and a 10 MHz line, the plan's MTBF formula gives about 1.7e4 s with every choice generous, against the 3.2e16 s (1e9 years) of ``sync2_mtbf``. The reviewer's own probe of the master in hold gave 765 ps. The clocked feedback inverter puts two high-threshold p devices in series in the loop, near threshold at the metastable point (about 0.65 V).
     - breaks a locked row
     - None in this change. The reviewer's probe with ``pfet_01v8_lvt`` at L = 0.35 um (the model's shortest bin) in the master's loop gave 58 ps at ss -40 C, but such devices need an opening in hvtp, against AR3's rule of hvtp across the whole width, with hvtp kept 0.36 um from every other p device and 0.74 um between low- and high-threshold devices. The settling bench and this redesign are the next issue's.
     - ``sync2_mtbf`` stands in ``signoff/pending``; the settling table of ``doc/cells.rst``.
   * - CR2
     - ``sync2_runt_band`` fails at ss 100 C with 1.45 mV on ``x`` (SY1), and the stage was kept at the buffer's sizing, whose own band there has 0.04 mV of margin with 10 fF on X.
     - breaks a locked row
     - None in this change. The fix is a sizing search of the synchroniser's own stage against ``x``'s extracted load, binding the band at ss 100 C, ss -40 C and sf, which the plan allows in the double height. A dummy load on ``x`` would only copy the buffer's slim margin.
     - The runt figures of ``doc/cells.rst``; ``sync2_runt_band`` stands in ``signoff/pending``.
   * - CR3
     - The synchroniser's runt bench takes 10 to 18 minutes of ngspice a point, 140 to 270 minutes at its 15 points, against 25 minutes for the whole ``signoff`` stage on 2 cores. The settling bench on the same netlist would cost hours more, and the other benches were not timed.
     - breaks the 60-minute CI
     - ``sync2_runt`` is left out of the CI configuration, and its rows stand in ``signoff/pending`` with the figures of a ``signoff run`` outside CI. The hysteresis and noise benches were timed in that run (``doc/build.rst``). Making the runt bench cheaper (a warm start from a known band, an early stop once ``x`` has settled) is not done.
     - ``doc/build.rst``; the pending rows of ``sync2_runt_band`` and ``sync2_runt_band_temp``.
   * - CR4
     - With the synchroniser's characterisation out of CI, a change to its generator would leave committed views stale, its Liberty-based items can never clear, and the library can never reach SIGNOFF PASS. The four-hour figure was taken on a loaded machine, not on 2 cores.
     - would let a fault pass, and blocks sign-off of the library
     - The synchroniser has no committed Liberty or Verilog yet, so nothing of it can go stale, and its Liberty-based items fail openly and stand in ``signoff/pending``. A characterisation that fits the budget (fewer and shorter transients, finer tasks, the cause of the RC slowdown) is not found yet, and CH1 and SY2 stay open.
     - The pending rows of the synchroniser's ``liberty``, ``logic``, ``arcs`` and constraint items; ``doc/build.rst``.
   * - CR5
     - Only ``x`` and ``q1`` were labelled, so a bench that sets or probes the first flop's storage nodes, as the slave's tau and the cross-checks at the metastable point need, would depend on the extractor's names, which move with the layout.
     - blocks the settling bench
     - The first flop's ``m1``, ``mb1``, ``s1`` and ``sb1`` carry li1 labels in the top cell as well.
     - The unit test ``cells.synchroniser_labels_its_inner_nets``.
   * - DC1
     - The README gave the first flop's schematic settling ratio, 0.41 of ``dfrtp_1``'s, as the drawn cell's.
     - misstates a figure
     - Both documents give it as the schematic's, and the drawn cell's as larger.
     - The settling bench, not built yet.
   * - IM1
     - In ``fostr__schmitt_sync2_1`` psdm fell 5 nm, from the Schmitt stage's 1.725 um to the flops' 1.72 um, exactly at the left edge of the second flop's p diffusion, so the corner of that diffusion was 0.12 um from psdm where psd.5a asks 0.125 um. The miss was found once in the cell and 25 times in ``signoff``'s abutment array (``rows_5.44um``), while ``signoff``'s ``drc`` and ``abutment`` passed.
     - breaks a kit rule
     - psdm falls to the flops' level 0.125 um left of that diffusion. The generator refuses a layout in which psdm cannot fall there clear of the Schmitt stage's Y contact (licon.9).
     - ``tests/python/test_implant_enclosure.py``, which checks psd.5a, psd.5b, nsd.5a and nsd.5b on every cell and on rows of all cells in each flip, with hand-made cases at the limit, 5 nm short of it, a butted junction with and without its tap, the synchroniser's 5 nm step, and missing or garbled inputs. On the layout of commit cd25c67 it reported the one miss in the cell, 10 in its own rows and 25 in ``signoff``'s abutment array, and on the fixed layout none. ``signoff``'s ``drc``, ``abutment``, ``lvs`` and ``lef`` pass on the fixed layout, and its RC-extracted netlist from ``signoff extract`` equals that of commit cd25c67 apart from comment lines.
