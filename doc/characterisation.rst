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

The Schmitt input's slews run to 50 ns, because the cells exist for slow edges. Both cells share the grid below. The loads run to 45 fF, where the inverter's rise transition at the fastest input slew is 1.19 ns at tt.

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

The figures below are from ``make liberty`` at commit 23e075b, and equal those of the Liberty committed there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A capacitance, rise / fall (fF)
     - 9.59 / 9.57
     - 9.34 / 9.31
     - 9.78 / 9.77
   * - leakage, !A / A (pW)
     - 2.11 / 0.57
     - 23.62 / 21.59
     - 4.01 / 0.32
   * - cell_rise / cell_fall, 10 ps into 0.5 fF (ns)
     - 0.1515 / 0.0771
     - 0.2146 / 0.1235
     - 0.1156 / 0.0529
   * - cell_rise / cell_fall, 0.7071 ns into 4.743 fF (ns)
     - 0.5664 / 0.4206
     - 0.6677 / 0.5198
     - 0.4993 / 0.3486
   * - cell_rise / cell_fall, 50 ns into 0.5 fF (ns)
     - 10.46 / 10.55
     - 10.91 / 12.15
     - 10.22 / 9.34
   * - largest output transition (ns)
     - 6.07
     - 7.65
     - 4.85

The largest output transition is that of the rising output at a 50 ns slew into 45 fF at every corner.

On slow edges the delay is set by the window rather than by the drive. A 50 ns slew is a ramp of 83.3 ns, during which A takes (V+ - VDD/2) / VDD x 83.3 ns to go from half supply to V+. With the ``inv_hysteresis`` bench's V+ of 1.0496 V at tt (``signoff sim signoff/fostr.toml inv_hysteresis`` at commit 23e075b) this is 6.92 ns, and with V- of 0.7429 V it is 7.27 ns on the falling input. The rest of the table's 10.55 ns and 10.46 ns is the output's own delay as the cell regenerates from just past its threshold, 3.63 ns for the falling output and 3.19 ns for the rising one. At tt and ss the falling output is the later one on slow edges, although it is the faster one at small slews. At ff it is the earlier one on slow edges as well (9.34 ns against 10.22 ns).

fostr__schmitt_buf_1
--------------------

The figures below are from ``make liberty`` at commit d1df9a5, and equal those of the Liberty committed there. The arc is positive unate (X = A).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - A capacitance, rise / fall (fF)
     - 9.62 / 9.60
     - 9.37 / 9.35
     - 9.81 / 9.80
   * - leakage, !A / A (pW)
     - 6.17 / 0.68
     - 26.37 / 24.92
     - 13.30 / 0.32
   * - cell_rise / cell_fall, 10 ps into 0.5 fF (ns)
     - 0.1565 / 0.2039
     - 0.2601 / 0.3083
     - 0.1062 / 0.1469
   * - cell_rise / cell_fall, 0.7071 ns into 4.743 fF (ns)
     - 0.5462 / 0.5738
     - 0.7376 / 0.7083
     - 0.4333 / 0.4855
   * - cell_rise / cell_fall, 50 ns into 0.5 fF (ns)
     - 10.88 / 10.67
     - 12.65 / 11.33
     - 9.58 / 10.35
   * - largest output transition, rise / fall (ns)
     - 1.24 / 0.56
     - 1.92 / 0.81
     - 0.94 / 0.42

The rise transition is about twice the fall transition, because MP4 (0.42 um) is narrower than MN4 (0.52 um) to trim the skew on slow edges (see ``doc/cells.rst``). On a 50 ns slew the rise and fall delays differ by 0.21 ns at tt and by 1.32 ns at ss.

Agreement
---------

``signoff run signoff/fostr.toml --only liberty,arcs,logic,rebuilt -v`` at commit 04eeef6, on the views of commit 23e075b, passed every item at the three corners: OpenSTA and Yosys read the files without complaint, pins, area (12.512 um²) and senses agree with the other views, and each ``specify`` delay lies within its tables. Its own ngspice runs agreed with the tables at the grid points and bends it chose within 0.07% for delays, within 0.22% for slews, within 0.42% for pin capacitance, within 0.51% for rise plus fall energy and within 1.6% for leakage at gmin 1e-15. The leakage departs most where it is smallest, at ff with A high (0.320 pW in the Liberty against 0.315 pW).

The same command at commit d1df9a5 passed every item of ``fostr__schmitt_buf_1`` as well (area 15.014 um²). Its ngspice runs agreed with the buffer's tables within 0.08% for delays and within 0.6% for slews (largest at a slew of 10 ps, 92.47 ps in the table against 93.02 ps), within 0.5% for pin capacitance, within 0.4% for rise plus fall energy and within 0.4% for leakage at gmin 1e-15.

``tests/python/test_characterise_reference.py`` runs two decks written apart from the characteriser on the tt library. One drives A up and then down in one transient, writes the waveform and finds the crossings in Python. The other is an operating-point deck for the state A = 1. At 2.924 ns into 4.743 fF it gave cell_rise 1.43980 ns, cell_fall 1.12699 ns, rise_transition 0.62413 ns and fall_transition 0.21277 ns, against 1.43224, 1.12464, 0.63366 and 0.21378 ns in the Liberty, and leakage of 0.56552 pW against 0.56548 pW (run at commit 04eeef6). The test allows 2%, and the largest departure is that of rise_transition, 1.5%.

Limits
------

The characteriser covers combinational cells. Setup, hold, recovery, removal and pulse-width bisection, which the synchronisers and the hardened flip-flop need, are not written yet. Each cell's set-up (pins, function, senses, grids and side states) is a table in ``src/characterise/cells.cpp``.
