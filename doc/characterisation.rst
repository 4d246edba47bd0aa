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

Each Liberty file is laid out as the kit's ``sky130_fd_sc_hd`` Liberty: the same units, 50% delay and 20%/80% slew thresholds, ``pg_pin`` groups and ``voltage_map``, 7 by 7 delay, transition and internal-power tables, pin capacitances, leakage per state with ``cell_leakage_power`` as their mean, and the area of the generator's drawing, which is the LEF's. The Verilog model is the hand-written function in ``cells/CELL.v`` with a ``specify`` block added. Each delay is written as min:typ:max from the ff, tt and ss libraries at the middle entry of the table (``index_1[3]``, ``index_2[3]``, a slew of 0.7071 ns into 4.743 fF). The tool writes ``build/lib`` and ``build/verilog``. ``make views`` rebuilds them and copies them (and the LEF) into ``lib/``, ``verilog/`` and ``lef/``, where ``signoff``'s ``[[rebuilt]]`` pairs compare them with every new build.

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

Limits
------

The characteriser covers combinational cells. Setup, hold, recovery, removal and pulse-width bisection, which the synchronisers and the hardened flip-flop need, are not written yet. Each cell's set-up (pins, function, senses, grids and side states) is a table in ``src/characterise/cells.cpp``.
