Build and CI
============

``make`` builds the layout views, extracts and characterises every cell, characterises the kit's ``sky130_fd_sc_hd__dfrtp_1`` as a check of the characteriser, places and routes the block ``frontend``, and then runs ``signoff run signoff/fostr.toml`` and ``signoff run signoff/kit_reference.toml``. ``make test`` builds and runs the C++ unit tests with ctest and the Python integration tests with pytest. When ``python3`` lacks the packages of ``tests/requirements.txt`` (gdstk, pytest and klayout), ``make test`` first makes a venv in ``build/venv`` and installs them there, so it also works where the system Python refuses installs of its own (PEP 668). ``.ci/run`` installs the system packages with apt, runs the parts of ``make`` as stages of their own and then ``make test``, prints ``signoff/pending`` and fails when either ``signoff`` run ends in anything but PASS or OPEN, or a test fails. It prints the wall time of every stage.

.. list-table::
   :header-rows: 1

   * - Target
     - Does
   * - ``make layout``
     - CMake build of the geometry core and ``fostr-layout``, then GDS, ``.mag`` and LEF of every cell into ``build/``
   * - ``make extract``
     - ``signoff extract`` for every cell, with wire resistance, into ``build/extracted``
   * - ``make liberty``
     - ``make extract``, then ``fostr-characterise`` of the cells in ``LIBERTY_CELLS`` (the two Schmitt cells unless it is given) at tt, ss and ff into ``build/lib`` and ``build/verilog`` (see ``doc/characterisation.rst``)
   * - ``make kit-reference``
     - ``signoff extract`` of the kit's ``sky130_fd_sc_hd__dfrtp_1`` with capacitance only, then ``fostr-characterise`` at tt into ``build/kit_reference`` (see ``doc/characterisation.rst``)
   * - ``make views``
     - ``make liberty`` of every cell, then copies the built LEF, Liberty and Verilog into ``lef/``, ``lib/`` and ``verilog/``, to be committed whenever a cell changes
   * - ``make block``
     - ``make layout``, then the routed block ``frontend`` with OpenROAD-flow-scripts from ``$FLOW_HOME``, in an emptied ``build/block`` (see ``doc/block.rst``)
   * - ``make block-clean``
     - deletes ``build/block``
   * - ``make signoff``
     - ``make signoff-library`` (``signoff run signoff/fostr.toml``) and then ``make signoff-kit`` (``signoff run signoff/kit_reference.toml``)
   * - ``make``
     - ``make layout``, ``make liberty``, ``make kit-reference``, ``make block`` and ``make signoff``
   * - ``make test``
     - ``make unit`` (ctest) and ``make integration`` (pytest in ``tests/python``)
   * - ``make thresholds``
     - the hand-threshold tool ``fostr-thresholds`` into ``build/cmake``
   * - ``make -C studies/sizing``
     - the seeded sizing search of the Schmitt inverter on the schematic over thirteen corner and temperature points, with the runt band at three of them, 43 minutes with 7 runs at a time on 8 cores (not part of CI)
   * - ``make -C studies/sizing extracted``
     - the compass search on each candidate's RC-extracted netlist from the schematic search's choice, 22 minutes with 7 runs at a time on 8 cores (not part of CI)
   * - ``make -C studies/sizing check slope``
     - the hysteresis and runt bands of the extracted inverter at the thirteen points, and again with legs twice as long (not part of CI)
   * - ``make -C studies/regeneration``
     - the regeneration time constant and runt band of the extracted inverter at the thirteen points, and a noise run's runts against the band (not part of CI; its tests are)
   * - ``make -C studies/kit_switching compare``
     - the switching point of ``sky130_fd_sc_hd__buf_1`` at the thirteen points, and the implied skew of both cells (not part of CI)
   * - ``make -C studies/hysteresis``
     - the sweep-method study of ``doc/hysteresis.rst`` (not part of CI; its agreement test is)
   * - ``make -C studies/hand_thresholds``
     - the hand thresholds against ngspice of ``doc/thresholds.rst`` (not part of CI)
   * - ``make -C studies/hand_thresholds drift``
     - the drift of the hand thresholds with temperature at tt, split by device parameter, against ngspice (not part of CI)
   * - ``make -C studies/buffer_ratio``
     - the buffer's skew on a 10 ns ramp at the five corners for 31 widths of its output p device on the schematic, about 72 s with three runs at a time (not part of CI; its tests are, and one of them runs two widths at tt)
   * - ``make -C studies/buffer_ratio check``
     - the same figures on the buffer's RC-extracted netlist (not part of CI; needs ``make extract``)
   * - ``make -C studies/buffer_checks``
     - ``signoff sim`` of the buffer's noise bench at tt and of its hysteresis and skew benches at sf, the noisy-edge counts against the saved waveform and the 100 ns skew against the hand formula, into ``build/studies/buffer_checks/report.txt`` (not part of CI; under a minute, needs ``make layout``)
   * - ``make -C studies/constraint_sweep``
     - the setup and hold of ``sky130_fd_sc_hd__dfrtp_1`` at tt from fixed offset sweeps, the second simulation of ``doc/characterisation.rst`` (not part of CI; its test is, and needs ``make kit-reference``)
   * - ``make -C studies/characterisation_budget``
     - the projected characterisation time below (not part of CI; needs ``build/characterise/times.tsv`` and the flip-flop's task times, which ``make -C studies/characterisation_budget time`` makes on two cores in about 10 minutes)

Stage times
-----------

The times below are those that ``.ci/run`` printed for two full runs of commit 529bb0c on 2026-12-20, each in a fresh clone of ``main`` with an empty ``HOME``, on this machine (8 cores). One was confined to six cores with ``taskset -c 2-7``, and the other to two cores with ``taskset -c 0,1``, which is the smallest machine CI may get. The six-core run overlapped the timing of the flip-flop tasks below on the other two cores, and it overlapped the first 6 minutes of the two-core run, during which and after which other characterisation and test runs also used the six other cores. The library held ``fostr__schmitt_inv_1`` (9 sites) and ``fostr__schmitt_buf_1`` (11 sites), both RC-extracted, with eight benches at five corners and, for the rows over temperature, at -40 C and 100 C at each, Liberty at three corners, the kit reference at tt, the routed block ``frontend`` and three fault entries, one of which routes the block again. Both runs started without the test packages, so the test stage includes making the venv and installing gdstk, pytest and klayout into it. Both ended with ``SIGNOFF OPEN`` for the library and ``SIGNOFF PASS`` for the kit reference, with 217 ctest and 866 pytest tests passing.

.. list-table::
   :header-rows: 1

   * - Stage
     - 6 cores (s)
     - 2 cores (s)
     - Budget on 2 cores
   * - install (apt, packages already present)
     - 5
     - 5
     -
   * - C++ build and layout of every cell
     - 16
     - 21
     - 3 min
   * - extraction and characterisation at three corners (``make liberty``)
     - 107
     - 253
     - 15 min, both together
   * - the kit reference's extraction and characterisation at tt (``make kit-reference``)
     - 81
     - 204
     -
   * - routed block (``make block``)
     - 109
     - 104
     - 7 min
   * - ``signoff run signoff/fostr.toml`` whole, with eight benches, the rows over temperature, the routed block and three faults
     - 433
     - 959
     - 23 min with the fault runs
   * - of which the bench runs at -40 C and 100 C for the ``*_temp`` rows (50 runs, ngspice seconds)
     - 
     - 786
     - within the 23 above
   * - ``signoff run signoff/kit_reference.toml``
     - 12
     - 13
     - 2 min
   * - tests (217 ctest, 866 pytest), with the venv
     - 415
     - 434
     - 8 min
   * - total
     - 1178
     - 1993
     - 58 min, under 60

The kit reference is new in this table. Its characterisation shares the 15 minutes of the characterisation stage, as the plan has it, and together with ``make liberty`` it took 457 s of them on two cores. Its ``signoff`` run has the plan's 2 minutes. The bench runs of the ``*_temp`` rows were timed from the run folders of the two-core run's ``spec`` check (the first and last file of each): 786 s of ngspice for their 50 runs against 613 s for the 40 runs at the five corners, so with two runs at a time they take about 6.6 minutes of the ``signoff`` stage. No minutes were moved: every stage is within its budget on two cores, and the budgets still add up to 58 minutes. The projected characterisation of the five cells (below) would not fit in its 15 minutes (CH1).

In the two-core run the slowest ``signoff`` checks were ``spec`` (717 s), ``faults`` (238 s, of which routing the block again in the fault's copy is the largest part), ``arcs`` (78 s) and ``logic`` (56 s). Earlier two-core runs, of commit 4f7e409 before the kit reference (1668 s in all, ``signoff`` at 904 s and the tests at 427 s) and of commit 38cfc58 (1256 s, with ``make liberty`` at 268 s against 212 s at 4f7e409 and 253 s here), show how far the machine's speed can move between runs. More cores did not shorten the block's flow at this size.

With the synchroniser
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` ran commit 581c157 on 2026-12-21 in a fresh clone with an empty ``HOME`` on all eight cores of this machine, with the two-flop synchroniser drawn and in the library's configuration, but its characterisation, its runt bench and its MN3 fault entry left out (below and ``signoff/pending``). It ended with ``SIGNOFF OPEN`` for the library and ``SIGNOFF PASS`` for the kit reference, with 258 ctest and 1036 pytest tests passing, in 1780 s. No two-core run was made.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores (s)
   * - install
     - 5
   * - C++ build and layout of every cell
     - 12
   * - ``make liberty`` (the Schmitt cells)
     - 70
   * - ``make kit-reference``
     - 60
   * - ``make block``
     - 68
   * - ``signoff run signoff/fostr.toml`` (``spec`` 609 s, ``faults`` 134 s)
     - 746
   * - ``signoff run signoff/kit_reference.toml``
     - 8
   * - tests (258 ctest, 1036 pytest)
     - 811
   * - total
     - 1780

The synchroniser's benches make the ``spec`` check the longest part of the ``signoff`` stage. In ``signoff run`` at commit 112b7da on eight cores, ``sync2_hysteresis`` took about 7 minutes for its 15 points and ``sync2_runt`` about 35 minutes, 10 to 18 minutes of ngspice a point, against 265 s of wall time for ``buf_runt`` on two cores. For the MN3 fault's entry of the synchroniser, ``signoff`` ran ``sync2_hysteresis`` again at its 15 points in the clean copy, two runs at a time (about 8 minutes), beside the faulted copy's own runs, and that run was stopped before the fault check had finished. These two are left out of CI's configuration, each with a comment there, and the runt rows stand in ``signoff/pending`` with that run's figures. The test stage took 811 s against its 8 minutes, of which ``test_sync2_constraints.py`` runs four end-to-end cases of 12 transients each on the synchroniser's schematic. On two cores the synchroniser's ``spec`` runs alone would take longer than the whole budget, so the 60 minutes on two cores are not met with this cell (CR3, SY2).

Runt and noise benches
----------------------

The benches added for the runt-band and noisy-edge rows were timed one at a time with ``taskset -c 6,7 signoff sim signoff/fostr.toml BENCH -j 2`` at commit d51fb64, on two cores of this machine while a pytest run used another. ``inv_runt`` and ``buf_runt`` run at 15 points (the five corners and each at -40 C and 100 C, two of which repeat a corner), and ``inv_noise`` at the five corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall (s)
     - CPU (s)
   * - ``inv_noise``
     - 38
     - 57
   * - ``inv_runt``
     - 205
     - 390
   * - ``buf_runt``
     - 265
     - 507

Together they add about 8.5 minutes to the ``signoff`` stage on two cores, which stays within its 25 minutes.

Characterisation time
---------------------

``fostr-characterise`` runs nine jobs for ``fostr__schmitt_inv_1``: the rising and the falling input edge (49 transients each) and the leakage at each corner. The times below are from two runs of the tool at commit e858fa9 on this machine: ``make liberty JOBS=8``, and the tool alone under ``taskset -c 0,1`` with ``--jobs 2``. Both wrote the same Liberty and Verilog.

.. list-table::
   :header-rows: 1

   * - Job
     - 8 workers (s)
     - 2 workers (s)
   * - tt_025C_1v80, A rising
     - 25.3
     - 19.5
   * - tt_025C_1v80, A falling
     - 22.8
     - 24.4
   * - tt_025C_1v80, leakage
     - 9.3
     - 9.9
   * - ss_100C_1v60, A rising
     - 23.6
     - 23.2
   * - ss_100C_1v60, A falling
     - 24.0
     - 20.2
   * - ss_100C_1v60, leakage
     - 10.2
     - 8.3
   * - ff_n40C_1v95, A rising
     - 23.8
     - 22.8
   * - ff_n40C_1v95, A falling
     - 24.5
     - 23.6
   * - ff_n40C_1v95, leakage
     - 9.1
     - 9.3
   * - all jobs, ngspice time
     - 172.6
     - 161.2
   * - wall time
     - 28.8 (with extraction and the C++ build)
     - 81.8

Reading the models and the extracted netlist takes about 9 s of each job, which is why a job covers a whole edge. The buffer adds nine jobs of the same kind. In the CI run at commit 636fdcf its edge jobs took 25.2 s to 31.4 s and its leakage jobs 8.2 s to 11.0 s with 8 workers, against 20.9 s to 27.3 s and 8.5 s to 10.1 s for the inverter's. The projection below takes the buffer to cost as much as the inverter, and its edge jobs took 16% more in sum (173 s against 149 s).

Flip-flop tasks
~~~~~~~~~~~~~~~

The characteriser's flip-flop arcs were timed on the kit's ``sky130_fd_sc_hd__dfrtp_1``, from the netlist of ``make kit-reference``, at the three corners on two cores: ``make -C studies/characterisation_budget time``, which runs ``fostr-characterise --jobs 2`` under ``taskset -c 0,1``, at commit fbc8e84. It took 621 s of wall time and 1237 s of ngspice in its 21 tasks. A CI run in a clone on the other six cores ran beside it. The seconds of each task are below.

.. list-table::
   :header-rows: 1

   * - Task
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
     - ff_n40C_1v95 (s)
   * - ``setup``
     - 62.8
     - 83.2
     - 79.3
   * - ``hold``
     - 65.9
     - 81.6
     - 77.8
   * - ``clock_pulses``
     - 61.6
     - 66.6
     - 60.6
   * - ``clear_constraints``
     - 83.6
     - 100.0
     - 80.9
   * - ``clear``
     - 52.6
     - 55.1
     - 57.4
   * - ``clock``
     - 40.7
     - 44.8
     - 45.7
   * - ``leakage``
     - 10.4
     - 12.4
     - 13.7
   * - all tasks
     - 377.6
     - 443.7
     - 415.4

About 9 s of each task is the reading of the models and the netlist. The searches of constraints and pulse widths (the first four tasks) take 72% of the flip-flop's time at tt. At tt the kit reference's seven tasks ran 1025 transients. The ``setup`` task ran 200 of them, 6 references and 194 for its 18 searches, about 11 a search.

Projection for five cells
~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/characterisation_budget`` projects the five cells from these tasks and from the inverter's jobs. It measures the model load and scales only the rest of each task, by the ratio of a cell's transistors to the flip-flop's 28, and multiplies the ``clock`` task by the clock edges that Q follows. The synchronisers' counts are estimates from their parts (a Schmitt buffer of 8, an inverter of 2, a flip-flop of 22, or 26 with reset, and a clock buffer of 4), and the hardened flip-flop's 32 is assumed. Cells without a clear run no ``clear`` or ``clear_constraints`` task. The inverter's jobs are those of ``make liberty`` with six workers at commit fbc8e84 (233 s at three corners), and the buffer is taken to cost as much. The run of ``taskset -c 0,1 python3 studies/characterisation_budget/run.py`` at commit fe61b6b, on an otherwise quiet machine, measured a model load of 7.3 s and gave the following. A run at commit 529bb0c, while other runs loaded the machine, measured 9.2 s and gave 61.8 min, so the figure moves by a few percent with the machine's load.

.. list-table::
   :header-rows: 1

   * - Cell
     - Basis
     - Tasks a corner
     - ngspice time, three corners (s)
   * - ``fostr__schmitt_inv_1``
     - measured
     - 3
     - 233
   * - ``fostr__schmitt_buf_1``
     - as the inverter
     - 3
     - 233
   * - ``fostr__schmitt_sync2_1``
     - ``dfrtp_1`` x 58/28, no clear tasks, ``clock`` x 2
     - 5
     - 1781
   * - ``fostr__schmitt_sync3r_1``
     - ``dfrtp_1`` x 92/28, ``clock`` x 3
     - 7
     - 4431
   * - ``fostr__mhdff_1``
     - ``dfrtp_1`` x 32/28, no clear tasks
     - 5
     - 907
   * - all five cells on 2 cores
     -
     -
     - 63.2 min

The projection is four times the 15 minutes that extraction and characterisation have on 2 cores. The three-flop synchroniser takes 58% of it, and the constraint and pulse-width searches take 63%, although the largest single task kind is ``clock`` (23%), because the synchronisers' clock-to-Q runs follow two and three edges. The earlier projection from chained kit flops, 40.9 min at commit 4ee8765, counted 10 steps a search on the kit's schematic netlist. Design review row CH1 records the overrun.

The synchroniser
~~~~~~~~~~~~~~~~

``fostr__schmitt_sync2_1`` costs far more than the projection. Its five tasks a corner ran 654 transients at tt (202 in ``setup``, 213 in ``hold``, 146 in ``clock_pulses``, 77 in ``clock`` and 16 in ``leakage``) on its schematic, 2835.6 s of ngspice at three corners while other runs loaded the machine. On the RC-extracted netlist every transient takes about five times as long: one 10 ns ``setup`` probe at tt took 17.8 s of analysis against 3.3 s on the schematic, in the same loaded conditions (60 devices, 413 resistors and 769 capacitors on 297 nodes, half of the time spent in loading and factoring the matrix). The extracted cell's three corners therefore take about four hours of ngspice, two hours on 2 cores. A first ``make liberty`` with five workers was stopped after 33 minutes, with no task of the cell finished but ``leakage`` at tt.

``make liberty``, which CI runs, characterises the two Schmitt cells only (``LIBERTY_CELLS``), and ``make views`` every cell. Until the synchroniser's views are characterised, its Liberty-based checks stand in ``signoff/pending`` (CH1).
