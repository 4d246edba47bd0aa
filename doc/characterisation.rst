Characterisation
================

Liberty and the Verilog ``specify`` delays are made by the project's own characteriser, ``src/characterise``, through the tool ``fostr-characterise``. ``make liberty`` extracts every cell with ``signoff extract`` (wire resistance included) and then characterises it at the three corners of the kit's Liberty. The decks include ``build/extracted/CELL.spice``, which is the netlist that ``signoff`` simulates again, and the sky130 models of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` in the corner's section.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
     - Liberty
   * - ``tt_025C_1v80``
     - tt
     - 1.80
     - 25
     - ``lib/fostr__tt_025C_1v80.lib``
   * - ``ss_100C_1v60``
     - ss
     - 1.60
     - 100
     - ``lib/fostr__ss_100C_1v60.lib``
   * - ``ff_n40C_1v95``
     - ff
     - 1.95
     - -40
     - ``lib/fostr__ff_n40C_1v95.lib``

Jobs
----

A job is one ngspice process for one cell, corner and input edge, or for the cell's leakage. An edge job loops over its 49 grid points inside ``.control``. For each point it sets the load and the input ramp with ``alterparam``, re-loads the circuit with ``reset`` and runs one transient, so the models are read once a job. A pool of as many workers as the machine lets the process use (``nproc``, or ``--jobs N``) runs the jobs, each in its own folder ``build/characterise/CORNER/CELL/JOB`` with a ``.spiceinit`` that sets one thread and the ``hsa`` compatibility mode. The results are merged in the order of corners and cells as given, so the Liberty does not depend on the order in which jobs finish. A 2-core run and an 8-core run wrote the same files byte for byte.

The transients use the options that ``signoff`` simulates with (``noinit``, KLU, gear, ``reltol=1e-3``, ``chgtol=1e-16``, ``trtol=0.15`` and ``abstol`` of VDD times 1e-9). The leakage job solves an operating point per input state with ``gmin=1e-15``, because the default gmin of 1e-12 S across every junction adds about 20 pW, several times the cell's own leakage.

A job fails the run when ngspice exits with an error, when its log holds an ngspice error line, and when any figure of any grid point is missing or is not a finite number. An output that has not settled within 1% of VDD of its rail at the end of the transient also fails it.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Input ramp
     - straight, rail to rail, lasting slew / 0.6, where the slew (the table's ``index_1``) is the 20% to 80% time
   * - Delay
     - input at 50% of VDD to output at 50% of VDD
   * - Transition
     - output between 20% and 80% of VDD
   * - Internal energy
     - charge from VPWR and VPB over the whole transient, times VDD, less the static current at each end over its part of the window, and less the load's C VDD² when the output rises
   * - Pin capacitance
     - charge delivered by the input's source over a full swing at the first grid point, divided by VDD, for each input edge
   * - Leakage
     - power delivered by every source (supplies and the input's driver) at each input state

A transient starts from the operating point with the input at its starting rail, holds it for one ramp time and 20 ps, and ends 2 ns plus 0.5 ns per fF of load after the ramp. The largest time step is a twentieth of the ramp or a hundredth of the transient, whichever is smaller. Where an arc has side states (other inputs that let the edge through), each is run and the slowest delay at each grid point is kept, with its transition and energy. Neither Schmitt cell has any.

The Schmitt input's slews run to 50 ns, because the cells exist for slow edges. Both cells share the grid below. The loads run to 45 fF, where the inverter's rise transition at the fastest input slew is 0.97 ns at tt.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - input slew (ns)
     - 0.01, 0.04135, 0.171, 0.7071, 2.924, 12.09, 50
   * - output load (pF)
     - 0.0005, 0.001058, 0.002241, 0.004743, 0.01004, 0.02126, 0.045

Views
-----

Each Liberty file is laid out as the kit's ``sky130_fd_sc_hd`` Liberty: the same units, 50% delay and 20%/80% slew thresholds, ``pg_pin`` groups and ``voltage_map``, 7 by 7 delay, transition and internal-power tables, pin capacitances, leakage per state with ``cell_leakage_power`` as their mean, and the area of the generator's drawing, which is the LEF's. The Verilog model is the hand-written function in ``cells/CELL.v`` with a ``specify`` block added. Each delay is written as min:typ:max from the ff, tt and ss libraries at the middle entry of the table (``index_1[3]``, ``index_2[3]``, a slew of 0.7071 ns into 4.743 fF). A flip-flop's clock-to-Q arc becomes an edge-sensitive path such as ``(posedge CLK => (Q +: A))``, whose data is the ``next_state`` of its first ``ff`` group. Its constraints become timing checks, each limit taken as min:typ:max at the middle entry of its table (``index_1[1]``, ``index_2[1]`` of a 3 by 3 table, and ``index_1[1]`` of a pulse table): ``$setuphold`` for each edge of the data pin, ``$recrem`` for a clear and ``$width`` for each clock or clear pulse. The tool writes ``build/lib`` and ``build/verilog``. ``make views`` rebuilds them and copies them (and the LEF) into ``lib/``, ``verilog/`` and ``lef/``, where ``signoff``'s ``[[rebuilt]]`` pairs compare them with every new build.

Icarus Verilog warns "Choosing typ expression" at every min:typ:max triple unless ``-T`` picks one, so the models are compiled with ``-Ttyp``. With ``-gspecify``, Icarus 13.0 also warns "Timing checks are not supported" at every timing check. Yosys reads the models without a warning, but with ``read_verilog -specify`` it refuses ``$width`` with two arguments.

fostr__schmitt_inv_1
--------------------

The figures below are those of the Liberty in ``lib/`` at commit d51fb64, which the ``rebuilt`` check of ``signoff run signoff/fostr.toml`` on the same tree found equal to the views in ``build/lib``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A capacitance, rise / fall (fF)
     - 10.49 / 10.47
     - 10.17 / 10.15
     - 10.76 / 10.74
   * - leakage, !A / A (pW)
     - 1.45 / 0.84
     - 18.08 / 12.62
     - 3.45 / 2.62
   * - cell_rise / cell_fall, 10 ps into 0.5 fF (ns)
     - 0.1250 / 0.0793
     - 0.1813 / 0.1253
     - 0.0880 / 0.0546
   * - cell_rise / cell_fall, 0.7071 ns into 4.743 fF (ns)
     - 0.5145 / 0.4352
     - 0.6157 / 0.5299
     - 0.4345 / 0.3647
   * - cell_rise / cell_fall, 50 ns into 0.5 fF (ns)
     - 9.15 / 11.12
     - 9.48 / 12.08
     - 8.65 / 10.27
   * - largest output transition (ns)
     - 5.12
     - 6.66
     - 3.99

The largest output transition is that of the rising output at a 50 ns slew into 45 fF at every corner.

On slow edges the delay is set by the window rather than by the drive. A 50 ns slew is a ramp of 83.3 ns, during which A takes (V+ - VDD/2) / VDD x 83.3 ns to go from half supply to V+. With the ``inv_hysteresis`` bench's V+ of 1.0681 V at tt (``signoff run signoff/fostr.toml`` at commit d51fb64) this is 7.78 ns, and with V- of 0.7507 V it is 6.91 ns on the falling input. The rest of the table's 11.12 ns and 9.15 ns is the output's own delay as the cell regenerates from just past its threshold, 3.34 ns for the falling output and 2.24 ns for the rising one. At all three corners the falling output is the later one on slow edges, although it is the faster one at small slews.

fostr__schmitt_buf_1
--------------------

The figures below are those of the Liberty in ``lib/`` at commit d51fb64, which the ``rebuilt`` check of ``signoff run signoff/fostr.toml`` on the same tree found equal to the views in ``build/lib``. The arc is positive unate (X = A).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A capacitance, rise / fall (fF)
     - 10.52 / 10.50
     - 10.20 / 10.18
     - 10.79 / 10.77
   * - leakage, !A / A (pW)
     - 4.16 / 0.96
     - 21.88 / 15.96
     - 12.89 / 2.62
   * - cell_rise / cell_fall, 10 ps into 0.5 fF (ns)
     - 0.1389 / 0.1873
     - 0.2222 / 0.2863
     - 0.0956 / 0.1270
   * - cell_rise / cell_fall, 0.7071 ns into 4.743 fF (ns)
     - 0.4953 / 0.5391
     - 0.6304 / 0.6752
     - 0.4081 / 0.4386
   * - cell_rise / cell_fall, 50 ns into 0.5 fF (ns)
     - 11.55 / 9.60
     - 12.62 / 10.24
     - 10.58 / 8.94
   * - largest output transition, rise / fall (ns)
     - 0.53 / 0.47
     - 0.72 / 0.70
     - 0.47 / 0.34

MP4 (1.0 um) is about twice as wide as MN4 (0.52 um), and the largest rise transition lies within 12% of the largest fall transition at tt and ss and 38% above it at ff. With the fastest input slew into 45 fF the rise transition is still 1.8 times the fall transition at tt (0.52 ns against 0.29 ns). On a 50 ns slew X rises later than it falls, by 1.94 ns at tt, 2.38 ns at ss and 1.64 ns at ff.

Agreement
---------

``signoff run signoff/fostr.toml`` at commit d51fb64 passed every item of its ``liberty``, ``arcs``, ``logic`` and ``rebuilt`` checks for both cells at the three corners: OpenSTA and Yosys read the files without complaint, pins, area (11.261 um² and 13.763 um²) and senses agree with the other views, and each ``specify`` delay lies within its tables. In the 78 items of ``arcs`` its own ngspice runs agreed with the inverter's tables at the grid points and bends it chose within 0.07% for delays, within 0.35% for slews (largest at a slew of 10 ps into 45 fF at ss, 1412 ps in the table against 1417 ps), within 0.30% for pin capacitance, within 0.47% for rise plus fall energy and within 0.12% for leakage at gmin 1e-15. They agreed with the buffer's tables within 0.08% for delays, within 0.53% for slews (largest at a slew of 41.35 ps into 10.04 fF at ss, 131.3 ps in the table against 132.0 ps), within 0.30% for pin capacitance, within 0.34% for rise plus fall energy and within 0.05% for leakage. These departures are worked out from the figures that ``build/signoff/fostr/report.json`` prints to four significant digits, so each may be off by up to about 0.1 point.

``tests/python/test_characterise_reference.py`` runs two decks written apart from the characteriser on the tt library. One drives A up and then down in one transient, writes the waveform and finds the crossings in Python. The other is an operating-point deck for the state A = 1. At 2.924 ns into 4.743 fF it gave cell_rise 1.26605 ns, cell_fall 1.18319 ns, rise_transition 0.50527 ns and fall_transition 0.19656 ns, against 1.26212, 1.18085, 0.50912 and 0.19705 ns in the Liberty, and leakage of 0.84247 pW against 0.84248 pW (``pytest tests/python/test_characterise_reference.py`` at commit d51fb64). The test allows 2%, and the largest departure is that of rise_transition, 0.76%.

Flip-flops
----------

The characteriser writes the arcs of an edge-triggered flip-flop with an active-low clear, laid out as the kit's ``sky130_fd_sc_hd__dfrtp_1``. Until the library has a flip-flop of its own, it characterises that kit cell from the kit's layout, which ``signoff extract signoff/kit_reference.toml`` extracts with capacitance only into ``build/kit_reference/extracted``, and ``signoff run signoff/kit_reference.toml`` judges the result (see Kit reference below). The flip-flop's set-up in ``src/characterise/cells.cpp`` names its clock, data, clear and output pins, and its grids are the kit's own at each corner.

.. list-table::
   :header-rows: 1

   * - Group
     - Related pin
     - Tables
     - Index
   * - ``ff ("IQ","IQ_N")``
     -
     - ``clocked_on : "CLK"``, ``next_state : "D"``, ``clear : "!RESET_B"``
     -
   * - Q ``rising_edge``, ``non_unate``
     - CLK
     - cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
     - 7 by 7, clock slew and load
   * - Q ``clear``, ``positive_unate``
     - RESET_B
     - cell_fall, fall_transition, fall_power
     - 7 by 7, clear slew and load
   * - D ``setup_rising``, ``hold_rising``
     - CLK
     - rise_constraint and fall_constraint (D's edge)
     - 3 by 3, clock slew and D slew
   * - RESET_B ``recovery_rising``, ``removal_rising``
     - CLK
     - rise_constraint
     - 3 by 3, clock slew and RESET_B slew
   * - CLK ``min_pulse_width``
     - CLK
     - rise_constraint (high pulse), fall_constraint (low pulse)
     - 3, the pulse's slew
   * - RESET_B ``min_pulse_width``
     - RESET_B
     - fall_constraint (low pulse)
     - 3, the pulse's slew
   * - CLK, D and RESET_B ``internal_power``
     -
     - rise_power, fall_power with the output unchanged, D's once for each clock level (``when``)
     - 7, the pin's slew

The delay grids are those of the kit's ``dfrtp_1``: slews from 0.01 ns to 1.5 ns at tt and ff and to 5 ns at ss, and loads from 0.5 fF to 174.9 fF at tt, 375.4 fF at ss and 230.7 fF at ff. The constraint and pulse tables take 0.01, 0.5 and 1.5 ns at tt and ff and 0.01, 2.5 and 5 ns at ss, as the kit's ``vio_3_3_1`` tables do. Constraints and pulse widths are measured with the smallest load on Q. Leakage is given for the twelve states of RESET_B, CLK, D and Q that can occur.

Sessions
~~~~~~~~

A flip-flop's arcs need decisions between transients, so its jobs do not loop inside ``.control``. Each is a task that keeps ngspice open in pipe mode (``ngspice -p``) on a deck that holds the models, the netlist, the supplies, one pwl source for each input and the load. For every transient the task replaces the sources' points with ``alter @vPIN[pwl]`` and the load with ``alter``, runs ``tran``, writes the waveform with ``wrdata`` and measures it in C++. No ``reset`` is needed, so the models are read once a task (about 9 s). The seven tasks of a corner are ``setup``, ``hold``, ``clock_pulses``, ``clear_constraints``, ``clear``, ``clock`` and ``leakage``, and they run after the combinational jobs on as many workers, each in its own folder with the transcript of its session. An ngspice error line, an aborted analysis, an ngspice that exits, a waveform file that is missing, garbled or shorter than the transient, and any measurement that cannot be made fail the run, naming the task and the grid point.

Each transient starts from an operating point. Inputs that need not move start at their levels: a latch's stack nodes keep the charge of an earlier edge for microseconds, and on the kit's flip-flop a data edge 1.1 ns before the clock shortened the removal time at a 10 ps clock and a 0.5 ns RESET_B slew from 422 ps to 381 ps, which ``signoff``'s ``arcs`` check then failed (SQ1 in the design review). When Q must start at 1, RESET_B is released at 0.2 ns, a clock pulse with D high loads it, and the clock and data then move to the levels needed, clock first, so that a rising clock stores Q's own level again. The measured edges come at 1 ns, or after a load at 4.5 ns or once Q has had the settling time of its load (below), whichever is later.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Clock to Q
     - both output edges in one transient: Q rises on a first clock edge and falls on a second one after D has fallen. Delay and transition as for combinational cells, taken at Q's last crossings, and Q must end within 2% of VDD of its rail. The window after each edge is 1 ns plus 6 load times 15 kohm.
   * - Clear to Q
     - Q loaded with 1, RESET_B falls. The clock is held low in one run and high in the other, and the later delay at each point is kept, with its transition and energy. D is held high, because at a middle point at tt both levels of D gave the same delay to 0.1 ps.
   * - Energy of an input
     - the pin rises and falls with Q unchanged, for the clock at D = Q = 0 and 1 (their mean), for D with the clock low and high (two groups), and for RESET_B with Q at 0
   * - Pin capacitance
     - the charge delivered by the pin's source over each edge at the fastest slew, over VDD
   * - Leakage
     - power of every source at the end of a 1 ms transient into the state, with ``gmin=1e-15``, ``abstol=1e-16`` and ``reltol=1e-6``, so that the inner nodes of stacks settle on their own leakage

Constraint search
~~~~~~~~~~~~~~~~~

A constraint is the least offset at which clock-to-Q is pushed out by no more than 10% of its value far from the boundary and Q ends at the value the flip-flop must store. The kit's Liberty gives the same definition (``violation_delay_degrade_pct : 10``), and the characteriser writes it too. Offsets are taken between 50% points, as the library's thresholds say.

.. list-table::
   :header-rows: 1

   * - Table
     - Start
     - Transient
     - Passes when
   * - setup, D rising (falling)
     - Q at 0 (1), D at Q
     - D moves the offset before CLK rises
     - Q ends at D's new level, pushed out by at most 10%
   * - hold, D rising (falling)
     - Q at 1 (0), D at 0 (1)
     - CLK rises, D moves the offset after it
     - Q ends at D's old level, pushed out by at most 10%
   * - recovery
     - RESET_B low, D high
     - RESET_B rises the offset before CLK rises
     - Q ends at 1, pushed out by at most 10%
   * - removal
     - RESET_B low, D high
     - CLK rises, RESET_B rises the offset after it
     - Q never crosses VDD/2 and ends at 0
   * - clock high (low) pulse
     - Q at 0 and at 1, D at its inverse, CLK low (high)
     - a pulse of the width, 50% to 50%
     - Q ends at D, pushed out by at most 10% from the pulse's rising edge
   * - RESET_B low pulse
     - Q at 1, D high, CLK low and high
     - a pulse of the width
     - Q ends at 0, its fall pushed out by at most 10%

A pulse whose width is less than its ramp is a triangle that stops short of the far rail. A pulse-width table takes the greater width of its two starting states. The reference delay is that of a run with the data edge far from the clock (2 ns beyond both ramps, or the output's settling time beyond them for hold), one for each kind and clock slew.

Each search is a bisection that stops when its bracket is 1 ps wide and may run at most 24 transients. The first point of a table starts from a fixed bracket (setup -0.5 to 1 ns, hold -1 to 0.5 ns, recovery -1 to 1 ns, removal -0.5 to 1.5 ns, pulses 0.01 to 1 ns). Every other point starts from its neighbour's value, 50 ps either way: the point before it in its row, or the row above for a row's first point. Both ends of every starting bracket are run first. An end on the wrong side becomes the other end, and the bracket moves out by twice its width, within the same count, so a neighbour that differs by hundreds of picoseconds or in sign is still found. A boundary that is not bracketed within 24 transients fails the run with the task and grid point named, and gives no number.

Q is watched to the end of every transient, never stopped at its first crossing. The transient runs on past the pushed-out limit by twice the reference's delay and transition and 0.2 ns, and a removal or RESET_B pulse, whose failure shows only when a latch left hovering resolves, is watched ten times that and 1 ns. Q must then be within 10% of VDD of a rail and must not have crossed VDD/2 in the last tenth of the window. A transient that misses this is run once more with a window five times as long, and if Q has still not settled the flip-flop is left metastable, and the run fails with the task, grid point and offset named.

Chains
~~~~~~

A synchroniser is a chain of flip-flops on one clock, each of which stores the one before it, and its output is the last flop's. The set-up gives the number of stages and the net of the first flop's output inside the cell, which the deck reads as ``v(xdut.q1)``. The Liberty has one ``ff`` group a stage, ``ff ("IQ1","IQ1N")`` with ``next_state : "A"`` and ``ff ("IQ2","IQ2N")`` with ``next_state : "IQ1"``, and Q's function is ``IQ2``. The setup and hold arcs are on A, and the clock-to-Q arc is the last flop's. A netlist without the watched net fails every task with ngspice's ``no such vector xdut.q1`` and the name of the net.

A chain is loaded by one clock pulse a flop, 3 ns apart, with A set 1.25 ns ahead of each pulse after the first, so the last flop's level goes in first. A clock that must end high stays high after the last pulse's rise, because a further rising edge would move every flop on by one. The first flop's output and Q are both checked at the end of the prelude, because the operating point leaves an unclocked latch of the chain at mid-rail. A cell without a clear has no ``clear`` or ``clear_constraints`` task, so ``fostr__schmitt_sync2_1`` runs five tasks a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - In a chain
   * - Setup and hold
     - bisected on the first flop's own output over one clock edge, with every flop at the same level, by the 10% push-out and the wrong-value criterion of a single flop
   * - Clock to Q
     - the first flop at 1, Q at 0 and A at 0 before the measured edges, so that Q rises on the first clock edge and falls on the second without a data edge between them
   * - Clock pulses
     - the flops at alternate levels with A at the inverse of the first, so that every flop switches on the pulse. Both the first flop's output and Q must end at their new levels, each pushed out by at most 10% of its own reference delay, so the width is that of the slower flop.
   * - Energy of an input
     - every flop at the level of the data, so that no output moves
   * - Leakage
     - the eight states of CLK, A and Q, each the mean of its two states of the first flop, because a ``when`` can name pins only

The cold brackets of a single flop are kept. The Schmitt stage in A's path delays the first flop's data by hundreds of picoseconds, more at slow A slews, so A's setup grows and its hold falls below zero along each row. A search that starts from its neighbour reaches such a value by widening its bracket, as TR3 describes.

Kit reference
~~~~~~~~~~~~~

``make kit-reference`` extracts ``sky130_fd_sc_hd__dfrtp_1`` and characterises it at tt into ``build/kit_reference/lib/kit_reference__tt_025C_1v80.lib``, which is never committed. ``signoff run signoff/kit_reference.toml`` (kind ``models``) then reads it with OpenSTA and Yosys, checks its logic, simulates its tables again in its ``arcs`` check, including that the flip-flop stores at each setup, hold, recovery, removal and pulse width of one grid point and is disturbed 30% short of it, and compares its delays and slews with the kit's tables in its ``reference`` check, which allows a median error of 10%. The constraints' median error against the kit is bounded by a goal at 20%, with its reason beside it in the configuration. ``make`` and ``.ci/run`` run this configuration after the library's, and CI fails when it fails.

The figures below are from ``make kit-reference`` and ``signoff run signoff/kit_reference.toml`` at commit fbc8e84, which ended SIGNOFF PASS. The median error of the delays and slews against the kit's tables was 4.48% over 294 entries, and that of the constraints 13.5%. In ``arcs`` the delays agreed with ``signoff``'s ngspice runs within 0.6% and the slews within 2.8% (the fall transition of the clear arc, against the slower of its two side states), at grid points and between them. The table below sets the characteriser's constraints beside the kit's at the middle grid point (0.5 ns for every pin).

.. list-table::
   :header-rows: 1

   * - Constraint at tt, middle point
     - Kit's Liberty (ns)
     - Characteriser (ns)
   * - setup, D rising
     - 0.0850
     - 0.1061
   * - setup, D falling
     - 0.2034
     - 0.2255
   * - hold, D rising
     - -0.0627
     - -0.0744
   * - hold, D falling
     - -0.1262
     - -0.1250
   * - recovery
     - -0.2605
     - -0.2254
   * - removal
     - 0.5684
     - 0.5451
   * - CLK high pulse
     - 0.8333
     - 0.3099
   * - CLK low pulse
     - 0.8333
     - 0.5100
   * - RESET_B low pulse
     - 0.8333
     - 0.6113

The kit's pulse widths at 0.5 ns and 1.5 ns are the input's ramp (slew / 0.6), not a measured width, which accounts for most of the constraints' median error. At the middle point the characteriser's setups lie 21 ps and 22 ps above the kit's, and its holds 11.7 ps below and 1.2 ps above. The second simulation below agrees with the characteriser within 0.4 ps there, so the gap is put down to the kit's other simulator and netlist, not to a fault. The kit's own table is not always safe on this netlist either: ``signoff``'s ``arcs`` check, run once on the kit's tt Liberty of this cell through a temporary configuration that is not committed, found that the flip-flop still fails at 190 ps against the kit's RESET_B pulse width of 0.181 ns at the first grid point with the clock high, where the characteriser's 0.302 ns passes.

The Liberty of the same cell at ss_100C_1v60 and ff_n40C_1v95 from the two-core timing run (``make -C studies/characterisation_budget time`` at commit fbc8e84) was judged once by a temporary configuration of kind ``models`` at those corners, which is not committed. Its ``arcs`` check passed all 64 items, constraints and pulse widths included, and its ``logic`` and ``liberty`` checks passed. Its ``reference`` check failed: the median error of delays and slews against the kit's tables was 14.0% at ss and 10.02% at ff, against 4.48% at tt, and that of the constraints 25.1% and 14.6%. So the kit reference stays at tt, as planned, and the two other corners are noted here as a finding about the kit's tables rather than checked in CI.

``tests/python/test_constraint_sweep.py`` checks one setup and one hold value at tt against a deck written apart from the characteriser (``studies/constraint_sweep``). It sweeps the data edge over fixed offsets in 5 ps steps, prints clock-to-Q for each, and finds the 10% push-out by interpolation in Python. At the middle point it gave a setup of 0.1057 ns and a hold of -0.0745 ns for D rising, against 0.1061 ns and -0.0744 ns in the Liberty. The test allows 10 ps, which separates the two data edges (0.106 against 0.226 ns for setup, -0.074 against -0.125 ns for hold).

At 1.6 V the ss devices are slower cold than hot: the kit's ``dfrtp_1`` setup at ss is 1.077 ns at 100 C and 1.503 ns at -40 C. So ``ss_100C_1v60`` is not the slowest point of the span, and the slow Liberty corner is not the worst case for the synchronisers until ``ss_n40C_1v60`` is characterised too.

Limits
------

Each cell's set-up (pins, function, senses, grids and side states) is a table in ``src/characterise/cells.cpp``. The area of a cell comes from its generator's drawing, or from the set-up for a kit cell. A run on a schematic of a cell without a generator must give its area with ``--area CELL=UM2``, and the tool refuses ``--area`` for a cell that has an area of its own. The three-flop synchroniser with reset has no set-up yet.

A transient of the RC-extracted ``fostr__schmitt_sync2_1`` (60 devices, 413 resistors and 769 capacitors on 297 nodes) takes about five times as long as one of its schematic, mostly in loading and factoring the matrix: a 10 ns setup probe at tt took 17.8 s against 3.3 s on a loaded machine. Its five tasks a corner run about 650 transients, so its three corners take hours of ngspice. ``make liberty``, which CI runs, therefore characterises the two Schmitt cells only, and ``make views`` characterises every cell into the committed views (``doc/build.rst``).
