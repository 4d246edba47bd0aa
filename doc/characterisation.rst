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

A transient starts from the operating point with the input at its starting rail, holds it for one ramp time and 20 ps, and ends 2 ns plus 0.5 ns per fF of load after the ramp. The largest time step is a twentieth of the ramp or a hundredth of the transient, whichever is smaller. Where an arc has side states (other inputs that let the edge through), each is run and the slowest delay at each grid point is kept, with its transition and energy. The inverter has none.

The Schmitt input's slews run to 50 ns, because the cell exists for slow edges. The loads run to 45 fF, where the output's rise transition at the fastest input slew is 0.90 ns at tt.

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

The figures below are from ``make liberty`` at commit e858fa9, committed at 7995b15.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A capacitance, rise / fall (fF)
     - 10.90 / 10.87
     - 10.62 / 10.59
     - 11.10 / 11.08
   * - leakage, !A / A (pW)
     - 2.83 / 1.45
     - 16.98 / 12.58
     - 6.24 / 5.26
   * - cell_rise / cell_fall, 10 ps into 0.5 fF (ns)
     - 0.1245 / 0.0954
     - 0.1774 / 0.1518
     - 0.0953 / 0.0645
   * - cell_rise / cell_fall, 0.7071 ns into 4.743 fF (ns)
     - 0.5146 / 0.4863
     - 0.6061 / 0.5848
     - 0.4561 / 0.4142
   * - cell_rise / cell_fall, 50 ns into 0.5 fF (ns)
     - 10.86 / 12.40
     - 10.82 / 12.66
     - 11.06 / 12.05
   * - largest output transition (ns)
     - 3.93
     - 5.29
     - 3.04

On slow edges the delay is set by the window rather than by the drive. A 50 ns slew is a ramp of 83.3 ns, during which A takes (V+ - VDD/2) / VDD x 83.3 ns to go from half supply to V+. With the ``inv_hysteresis`` bench's V+ of 1.0893 V at tt (``signoff run`` at commit 6625ee5) this is 8.76 ns, and with V- of 0.7052 V it is 9.02 ns on the falling input. The rest of the table's 12.40 ns and 10.86 ns is the output's own delay as the cell regenerates from just past its threshold, 3.64 ns for the falling output and 1.84 ns for the rising one. The falling output is the later one on slow edges, although it is the faster one at small slews.

Agreement
---------

``signoff run signoff/fostr.toml --only liberty,arcs,logic,rebuilt`` on the tree of commit 7995b15 passed every item at the three corners: OpenSTA and Yosys read the files without complaint, pins, area and senses agree with the other views, and each ``specify`` delay lies within its tables. Its own ngspice runs agreed with the tables at the grid points and bends it chose within 0.4% for delays and slews, within 0.3% for pin capacitance, within 0.8% for rise plus fall energy and within 0.1% for leakage at gmin 1e-15.

``tests/python/test_characterise_reference.py`` runs two decks written apart from the characteriser on the tt library. One drives A up and then down in one transient, writes the waveform and finds the crossings in Python. The other is an operating-point deck for the state A = 1. At 2.924 ns into 4.743 fF it gave cell_rise 1.32759 ns, cell_fall 1.32161 ns, rise_transition 0.38333 ns and fall_transition 0.21187 ns, against 1.32598, 1.31912, 0.38454 and 0.21272 ns in the Liberty, and leakage of 1.45267 pW against 1.45261 pW (run at commit e4e205d). The test allows 2%.

Limits
------

The characteriser covers combinational cells. Setup, hold, recovery, removal and pulse-width bisection, which the synchronisers and the hardened flip-flop need, are not written yet. Each cell's set-up (pins, function, senses, grids and side states) is a table in ``src/characterise/cells.cpp``.
