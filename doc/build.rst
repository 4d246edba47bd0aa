Build and CI
============

``make`` builds the layout views and then runs ``signoff run signoff/fostr.toml``. ``make test`` builds and runs the C++ unit tests with ctest and the Python integration tests with pytest. When ``python3`` lacks the packages of ``tests/requirements.txt`` (gdstk, pytest and klayout), ``make test`` first makes a venv in ``build/venv`` and installs them there, so it also works where the system Python refuses installs of its own (PEP 668). ``.ci/run`` installs the system packages with apt, runs both commands, prints ``signoff/pending`` and fails when ``signoff`` says FAIL or a test fails. It prints the wall time of every stage.

.. list-table::
   :header-rows: 1

   * - Target
     - Does
   * - ``make layout``
     - CMake build of the geometry core and ``fostr-layout``, then GDS, ``.mag`` and LEF of every cell into ``build/``
   * - ``make extract``
     - ``signoff extract`` for every cell, with wire resistance, into ``build/extracted``
   * - ``make``
     - ``make layout``, then ``signoff run signoff/fostr.toml``
   * - ``make test``
     - ``make unit`` (ctest) and ``make integration`` (pytest in ``tests/python``)
   * - ``make thresholds``
     - the hand-threshold tool ``fostr-thresholds`` into ``build/cmake``
   * - ``make -C studies/sizing``
     - the five-corner sizing study of the Schmitt inverter (not part of CI)
   * - ``make -C studies/hysteresis``
     - the sweep-method study of ``doc/hysteresis.rst`` (not part of CI; its agreement test is)
   * - ``make -C studies/hand_thresholds``
     - the hand thresholds against ngspice of ``doc/thresholds.rst`` (not part of CI)

Stage times
-----------

The times below are those that ``.ci/run`` printed for two full runs on 2026-12-20, each in a fresh clone of ``main`` at commit 1dbb42a with an empty ``HOME``, on this machine (8 cores). The second run was confined to two cores with ``taskset -c 0,1``, which is the smallest machine CI may get. The library then held ``fostr__schmitt_inv_1`` only (8 sites, RC extraction) with its hysteresis and stepped-transient benches and the MN3 fault, but no Liberty and no routed block, so most of the budget is not yet used. Both runs started without the test packages, so the test stage includes making the venv and installing gdstk, pytest and klayout into it.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
     - Budget on 2 cores
   * - install (apt, packages already present)
     - 4
     - 5
     -
   * - C++ build and layout of every cell
     - 13
     - 19
     - 3 min
   * - ``signoff run`` whole, one cell, with its two benches and one fault
     - 52
     - 89
     - 25 min with the fault runs
   * - tests (99 ctest, 206 pytest), with the venv
     - 100
     - 135
     - 5 min
   * - total
     - 169
     - 248
     - under 60 min

In the two-core run the slowest ``signoff`` checks were ``spec`` (45 s for the two benches at five corners), ``faults`` (43 s, which rebuilds the layout in a copy and re-runs ``inv_width``) and ``logic`` (20 s). pytest took 92 s of the test stage there. On 8 cores its slowest tests were the agreement of the quasi-static thresholds across ranges (27 s, twelve triangle runs), the sizing cross-check (19 s) and the fitted threshold against the model's (6 s). Characterisation and the routed block have no stage yet.
