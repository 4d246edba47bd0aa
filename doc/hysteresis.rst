Hysteresis measurement
======================

The window of ``fostr__schmitt_inv_1`` is measured by one quasi-static up-then-down triangle on the input, and each threshold is then confirmed by stepped transients. Both are ``signoff`` benches (``inv_hysteresis`` and ``inv_steps`` in ``signoff/fostr.toml``), run at the five corners on the netlist that ``signoff extract`` writes with wire resistance. The sweep-method study below compares the triangle with the two merged ``.dc`` sweeps of the reference "Simulation Method for the Schmitt Trigger", part 2, over a fixed list of input ranges.

Triangle bench
--------------

``benches/schmitt_inv_hysteresis.sp`` holds A at ``vlow`` (0 V) for 2 us, ramps it to ``vhigh`` (VDD) and back, and leaves Y unloaded. A leg from 0 V to VDD takes 200 us, and a shorter range keeps the same slope. The run starts from ``.ic v(y)={vdd}``, the state that a low input implies, without ``uic``. The time step and the largest step are both 20 ns (0.18 mV of input at 1.8 V). The deck sets no other options, and ``signoff`` runs it in ngspice's ``hsa`` compatibility mode with one thread.

V+ is the input at which Y first crosses VDD/2 falling, and V- the input at which it first crosses rising, both interpolated between time points. The deck prints the figures only when the run is clean:

* Y is above VDD/2 at the end of the hold.
* The falling crossing lies on the rising leg, and Y stays below VDD/2 from one time step after it to the top of the triangle.
* The rising crossing lies on the falling leg, and Y stays above VDD/2 from one time step after it to the end.

It prints ``vplus`` and ``vminus`` in volts for each clean leg, and the four figures of the ``inv_*`` rows when both legs are clean. An output that is stuck, or crosses VDD/2 more than once on a leg, has no usable window, so the deck then prints a ``no window:`` note and a ``width_v`` of 0 alone, which fails ``inv_width`` while the other rows get no value. The note is not an ngspice error, because an error line would void the run in ``signoff`` and leave ``inv_width`` without a value instead of failing it (design review TM1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``vplus_frac``
     - V+ / VDD
   * - ``vminus_frac``
     - V- / VDD
   * - ``width_v``
     - V+ − V- (V)
   * - ``centre_frac``
     - (V+ + V-) / (2 VDD) − 0.5

Stepped transients
------------------

``benches/schmitt_inv_steps.sp`` first finds V+ and V- with the same triangle, then sets them into a second input source with ``alterparam`` and runs a second transient on another copy of the cell. That input starts at 0 V with ``.ic`` on Y at VDD, and visits four levels in turn. Each level is reached by a 1 ns edge after a 2 us hold at the opposite rail, and is held for 20 us.

.. list-table::
   :header-rows: 1

   * - Level
     - Preceding rail
     - Y must
   * - V+ − 10 mV
     - 0 V
     - stay above VDD/2 for the whole 20 us
   * - V+ + 10 mV
     - 0 V
     - be within 10% of VDD of 0 V at the end
   * - V- + 10 mV
     - VDD
     - stay below VDD/2 for the whole 20 us
   * - V- − 10 mV
     - VDD
     - be within 10% of VDD of VDD at the end

``vplus_confirmed`` is 1 when the first two hold and the triangle found V+ on its rising leg, and ``vminus_confirmed`` likewise for the last two. Otherwise each is 0.

``tests/python/test_benches.py`` runs both decks on behavioural stand-ins for the cell. A stand-in whose state switches at 1.0 V rising and 0.8 V falling must give those thresholds within 2 mV, and one at 1.1 V and 0.6 V a centre of −0.028 of VDD. An output that never switches and one that crosses VDD/2 three times a leg must print a width of 0 and no other figure. Each criterion of the stepped transients is tested on either side: a low level of 9% and 11% of VDD, a high level of 91% and 89%, and a dip of Y to 1.12 V and to 0.79 V at the step to V+ − 10 mV.

Buffer benches
--------------

``benches/schmitt_buf_hysteresis.sp`` is the triangle bench measured at X, which rises at V+ and falls at V-. It prints the same four figures for the ``buf_*`` rows, with the same ``no window:`` handling. ``sky130_fd_sc_hd__buf_1`` sits on the same source, and its two switching points are printed as ``kit_vplus_frac`` and ``kit_vminus_frac``.

``benches/schmitt_buf_skew.sp`` drives the buffer and ``buf_1`` from one source, each into its own 10 fF. The input makes a 0 V to VDD ramp of 10 ns up and down, then of 100 ns up and down, with 50 ns to settle after each, and then a pair of 0.1 ns edges for the stage delays. The largest time step is 20 ps. Against a 2 ps step it moved the 10 ns skew at tt by under 0.01% of the ramp. Each delay runs from the input's 50% point to the output's 50% point on the same edge, and each measure searches only between its own edge and the next. ``skew_pct_10ns`` and ``skew_pct_100ns`` are the magnitude of the rise delay less the fall delay in percent of the ramp, and ``ratio_to_kit_100ns`` divides the buffer's 100 ns skew by ``buf_1``'s. A missing output edge prints a ``no skew:`` note and no figure, so its row gets no value.

``benches/schmitt_buf_noise.sp`` adds uniform noise of ±0.1 V to a ramp of 10 us up and, after 5 us at the top, 10 us down, with 2 us holds at each end. The noise is a ``trrandom`` source of type 1 that takes a new value every 10 ns. It repeats with ``signoff``'s seed, and the saved input runs from -0.099 V to 1.8997 V at tt. The largest time step is 1 ns, and 0.2 ns gave the same counts. The deck counts each output's crossings of VDD/2 between neighbouring time points, separately on the rising and on the falling leg, and prints ``output_edges_per_input_edge`` once for each leg, so that a leg with no edge fails even when the other has two. The counts of ``buf_1`` are printed as ``kit_output_edges_per_input_edge``. The deck also writes the input and both outputs to ``noise_waves.txt`` in its run folder, from which ``studies/buffer_checks`` counts the edges again (``doc/cells.rst``).

Runt benches
------------

``benches/schmitt_inv_runt.sp`` and ``benches/schmitt_buf_runt.sp`` (``inv_runt`` and ``buf_runt``) find the range of overdrive past a threshold for which a 10 ns input pulse leaves a runt, an output that crosses VDD/2 and returns. The inverter's runt is seen where a load sees it, at the output of a ``sky130_fd_sc_hd__inv_1`` on Y. The buffer's is seen at X, which carries 10 fF.

Each deck first finds V+ and V- with a triangle of 20 us legs and a 10 ns step. This is steeper than the triangle bench, but an error in a threshold moves both ends of its band alike and leaves the band unchanged. The triangle is then switched off, and each threshold is searched by transients with a largest step of 500 ps. The input starts at the near rail (0 V for V+, VDD for V-), reaches a level 0.1 V inside the window at 25 ns and holds it to 50 ns. It then steps past the threshold by the overdrive in 50 ps, stays there for 10 ns and returns to the inside level in 50 ps. Each run ends 1 us after the return. A run whose detector or stage output is then still more than 10% of VDD from both rails is repeated with 20 us after the return and a largest step of 2 ns, because near its unstable point the stage can linger for microseconds at ss_100C_1v60 and -40 C. For the buffer the stage output is the internal net ``y``, read as ``xdut.y``.

The outcome of a run is judged at the detector, the load's output for the inverter and X for the buffer.

.. list-table::
   :header-rows: 1

   * - Outcome
     - Detector after the step
   * - 0
     - never crosses VDD/2
   * - 1 (runt)
     - crosses VDD/2 and is back on its starting side at the end of the run
   * - 2
     - crosses VDD/2 and is still past it at the end of the run

Two bisections over overdrives from −50 mV to 200 mV are made at each threshold. The first finds the least overdrive with outcome 1 or 2 (``crosses_mv``) and the second the least with outcome 2 (``stays_mv``). Each takes 16 runs, the two ends of the range and then 14 halvings, so each boundary is known to 15.3 uV. ``band_mv`` is ``stays_mv`` − ``crosses_mv``, and it is 0 when no overdrive leaves a runt. The three figures are printed for V+ and then for V-, and only when both searches have ended cleanly, so that a row is never judged on one threshold alone.

A search stops at the first of the conditions below. The deck then prints a line that starts with ``no band:`` and no band figure, so that its rows get no value at that point.

.. list-table::
   :header-rows: 1

   * - Line
     - Condition
   * - ``no band: the triangle finds no window``
     - Y (X) does not cross VDD/2 on the triangle's rising leg and cross back on its falling leg
   * - ``no band: at an overdrive of D V the load switched before the step`` (``X switched`` in the buffer)
     - the detector is already past VDD/2 at 50 ns
   * - ``no band: at an overdrive of D V Y or the load was left between the rails`` (``y or X was left`` in the buffer)
     - at the end of the repeated run Y or the load's output (y or X) is more than 10% of VDD from both rails
   * - ``no band: the least overdrive, -0.05 V, already crosses``
     - the −50 mV end of the range already has the outcome that the bisection looks for
   * - ``no band: an overdrive of 0.2 V does not complete the transition``
     - the 200 mV end does not have it

Inverter noise bench
--------------------

``benches/schmitt_inv_noise.sp`` (``inv_noise``) applies the buffer's noise bench to the inverter, with the same ramps, holds, ``trrandom`` noise and largest step. Y drives a ``sky130_fd_sc_hd__inv_1``, and the edges are counted at that inverter's output, which follows A. A runt on Y therefore counts when it passes the load's own threshold, whether or not it passes VDD/2. ``output_edges_per_input_edge`` is printed once for each leg. Two ``sky130_fd_sc_hd__inv_1`` in series on the same input give ``kit_output_edges_per_input_edge``, for comparison only, and ``input_min`` and ``input_max`` give the span of the noisy input.

``tests/python/test_runt_benches.py`` runs the three decks on behavioural stand-ins. The runt stand-in makes a runt while A is past V+ or V-, and its latch sets only a chosen distance further, which is its band by construction. Bands of 1.05 mV and 0.95 mV must read on their own side of 1 mV in both runt benches, and bands of 0.3 mV at one threshold and 2 mV at the other must read in threshold order, either way round. A runt of Y to 1.0 V must count under a load whose threshold is 1.2 V, and a dip of Y to 0.8 V must not count under a load at 0.6 V, in the runt bench and in the noise bench. A latch that needs 300 mV past either threshold, and a latched output of 0.5 V (1.3 V for the buffer), must print ``no band:`` and no band. A load whose output takes microseconds to reach its rail must be waited for and give a band. The noise bench must count one edge a leg for a window from 0.6 V to 1.2 V, three or more for a comparator at 0.9 V and none for an output that never switches.

Runt and noise results
----------------------

The figures are from ``signoff run signoff/fostr.toml`` at commit d51fb64, on the RC-extracted cells with ngspice 45. No overdrive past V+ leaves a runt at any point, in either cell, so both V+ bands are 0 to within 15.3 uV. The bands past V- are given below in mV. The buffer's bands are about half the inverter's, because its output stage has a higher switching point on y than the kit's inverter has on Y.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Inverter
     - Buffer
   * - tt_025C_1v80
     - 25
     - 0.305
     - 0.137
   * - tt_025C_1v80
     - −40
     - 0.290
     - 0.122
   * - tt_025C_1v80
     - 100
     - 0.244
     - 0.122
   * - ss_100C_1v60
     - 100
     - 1.923
     - 0.961
   * - ss_100C_1v60
     - −40
     - 0
     - 0
   * - ff_n40C_1v95
     - −40
     - 0.046
     - 0.031
   * - ff_n40C_1v95
     - 100
     - 0.061
     - 0.031
   * - sf_025C_1v80
     - 25
     - 0.320
     - 0.168
   * - sf_025C_1v80
     - −40
     - 0.366
     - 0.153
   * - sf_025C_1v80
     - 100
     - 0.229
     - 0.122
   * - fs_025C_1v80
     - 25
     - 0.275
     - 0.122
   * - fs_025C_1v80
     - −40
     - 0.214
     - 0.076
   * - fs_025C_1v80
     - 100
     - 0.244
     - 0.122

The inverter misses ``inv_runt_band`` and its ``_temp`` row at ss_100C_1v60 and meets them elsewhere. The buffer meets both of its band rows, with 0.96 mV at ss_100C_1v60 the largest. At ss_100C_1v60 and -40 C the stage lingers after the largest overdrives that do not switch it at once, and the repeated run with 20 us of watch decides every run there.

``inv_noise`` counts one edge a leg at tt, ff, sf and fs, and three on the falling leg at ss_100C_1v60, where the two kit inverters give between 27 and 41. The extra edges are a runt, which the band of 1.92 mV there allows. On the previous drawing (commit 96aba26), whose V- band was 5.22 mV at ss_100C_1v60, the same seed gave one edge a leg, so a single seed says little either way (RN2 in the design review).

Results at the corners
----------------------

The table is from ``signoff run signoff/fostr.toml`` at commit d51fb64, with ngspice 45. ``inv_centre`` is not met at fs, where the centre lies at +0.0353 of VDD against 0.03 either way, 9.5 mV past the limit. At ff_n40C_1v95 the step 10 mV short of V+ switches Y, so ``inv_vplus_steps`` is 0 there (RT4 in the design review). The other rows at the nominal temperatures are met, with the least margin that of ``inv_width`` at ss (17.5 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - V+ (V)
     - ``vplus_frac``
     - V- (V)
     - ``vminus_frac``
     - ``width_v`` (V)
     - ``centre_frac``
     - Steps confirmed
   * - tt_025C_1v80
     - 1.0681
     - 0.5934
     - 0.7507
     - 0.4171
     - 0.3173
     - +0.0052
     - both
   * - ss_100C_1v60
     - 0.9510
     - 0.5944
     - 0.6835
     - 0.4272
     - 0.2675
     - +0.0108
     - both
   * - ff_n40C_1v95
     - 1.1490
     - 0.5892
     - 0.8092
     - 0.4150
     - 0.3397
     - +0.0021
     - V- only
   * - sf_025C_1v80
     - 1.0387
     - 0.5771
     - 0.6817
     - 0.3787
     - 0.3571
     - −0.0221
     - both
   * - fs_025C_1v80
     - 1.1006
     - 0.6115
     - 0.8266
     - 0.4592
     - 0.2741
     - +0.0353
     - both

The same run misses three of the rows at −40 C and 100 C. ``inv_vminus_temp`` lies at 0.3439 of VDD at ss and 0.3471 at sf, both at −40 C, against at least 0.35 (9.8 mV and 5.2 mV short), ``inv_width_temp`` lies at 0.2400 V at fs and 100 C, against at least 0.25 V (10.0 mV short), and ``inv_centre_temp`` lies at +0.0502 of VDD at fs and 100 C, against 0.05 either way (0.3 mV past).

The sizing study (see Sizing in Cells) uses its own deck of the same triangle with ``reltol=1e-4``, and on the extracted netlist of this cell its thresholds give the same misses within 0.2 mV (``python3 studies/sizing/run.py --cell build/extracted/fostr__schmitt_inv_1.spice --slope-check`` at commit d51fb64).

Planted fault
-------------

``tests/faults/mn3_gate_to_input.patch`` moves MN3's gate from the stage's output to A in the generator and in both schematics. The Schmitt stage is shared code, so the inverter and the buffer change alike. In the layout a poly spur joins MN3's gate to A's poly bar and stops 0.21 um below the output's poly pad, so that layout and schematic still agree. Two ``[[fault]]`` entries in ``signoff/fostr.toml`` rebuild the layout with ``make layout``. One must fail ``spec:inv_width`` and the other ``spec:buf_width`` (design review BF3). Without feedback on the n side the window collapses to between a quarter and a fifth of its width:

.. list-table::
   :header-rows: 1

   * - Corner
     - V+ (V)
     - V- (V)
     - Width (V)
     - Faulty V+ (V)
     - Faulty V- (V)
     - Faulty width (V)
   * - tt_025C_1v80
     - 1.0893
     - 0.7052
     - 0.3840
     - 0.8026
     - 0.7173
     - 0.0853
   * - ss_100C_1v60
     - 0.9612
     - 0.6479
     - 0.3133
     - 0.7301
     - 0.6549
     - 0.0752
   * - ff_n40C_1v95
     - 1.1775
     - 0.7463
     - 0.4312
     - 0.8607
     - 0.7647
     - 0.0960
   * - sf_025C_1v80
     - 1.0719
     - 0.6452
     - 0.4267
     - 0.7511
     - 0.6713
     - 0.0798
   * - fs_025C_1v80
     - 1.1101
     - 0.7708
     - 0.3393
     - 0.8653
     - 0.7755
     - 0.0899

Both columns come from ``signoff sim signoff/fostr.toml inv_hysteresis`` at commit 08a6109, on the sizing of that time, the faulty one on a copy with the patch applied. The faulty cell also misses ``inv_centre`` (−0.105 of VDD at sf), and its DRC, LVS and abutment checks pass.

On the stage as re-sized at commit d51fb64 the fault leaves a window of 16 mV to 23 mV. In ``signoff``'s faults check of a clean clone of commit ef5bd6a the faulty ``inv_width`` ran from 0.0164 V (ff_n40C_1v95) to 0.0216 V and ``buf_width`` from 0.0201 V to 0.0227 V at the five corners, and both rows fail at every corner. On the drawing of commit 23e075b, in the faults check at commit dbd2c3f, the faulty widths were 0.08 mV to 1.10 mV.

Sweep-method study
------------------

``studies/hysteresis/run.py`` (``make -C studies/hysteresis``) runs at tt_025C_1v80, on the netlist of ``make extract`` and on the schematic in ``cells/``. It writes every deck and log under ``build/studies/hysteresis``. The input ranges are 0 to 1.8 V, 0 to 1.5 V, −0.2 to 2.0 V and 0.3 to 1.6 V, and two up-sweeps that start inside the window, 0.8 to 1.8 V and 1.0 to 1.8 V. Each range is swept up and then down.

.. list-table::
   :header-rows: 1

   * - Method
     - Deck and options
   * - Triangle
     - the bench deck above, with ``vlow``, ``vhigh`` and ``step`` set by ``.param`` lines after it, so that the legs keep the bench's slope
   * - Merged ``.dc``
     - two separate ngspice runs, ``dc va vlow vhigh step`` and ``dc va vhigh vlow -step``, with no ``.ic`` or ``.nodeset``. V+ is the first falling crossing of VDD/2 on the up sweep and V- the first rising crossing on the down sweep, interpolated between points

Every deck starts with ``.lib sky130.lib.spice tt``, ``.temp 25``, ``.param vdd=1.8`` and the netlist, and sets no ``.option``. Each run has one ngspice 45 thread and ``ng_nomodcheck``. The triangle runs in the ``hsa`` compatibility mode that ``signoff`` uses for sky130. The merged sweeps run once in that mode (hsa) and once without a compatibility mode (plain).

Two step rules are applied to both methods, a fixed 1 mV of input and a fixed count of 200 points a leg, as a schematic tool sets by default. For the triangle they set the largest time step to the time the input takes to move by that much (111 ns for 1 mV). The triangle also runs with the bench's own 20 ns.

The tables below are from ``make -C studies/hysteresis`` at commit 6625ee5, on the drawing of that time. The study was not run again on the stage as re-sized at commit d51fb64. A second run at commit 57b41c6, after the studies were moved onto shared code, gave the same values and notes in every row. "none" means that the output did not cross VDD/2 in that direction, which is expected where the falling leg ends above V-.

.. table:: V+ (V) on the extracted netlist

   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   Range (V)    Triangle  Triangle  Triangle    .dc plain  .dc plain   .dc hsa  .dc hsa
                20 ns     1 mV      200 points  1 mV       200 points  1 mV     200 points
   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   0.0 to 1.8   1.0893    1.0892    1.0851      1.0885     1.0845      1.0885   1.0845
   0.0 to 1.5   1.0893    1.0891    1.0891      1.0885     1.0912      1.0885   1.0912
   -0.2 to 2.0  1.0893    1.0894    1.0870      1.0885     1.0924      1.0885   1.0924
   0.3 to 1.6   1.0893    1.0894    1.0901      1.0885     1.0897      1.0885   1.0897
   0.8 to 1.8   1.0894    1.0894    1.0883      1.0885     1.0875      1.0885   1.0875
   1.0 to 1.8   1.0894    1.0886    1.0880      1.0885     1.0900      1.0885   1.0900
   ===========  ========  ========  ==========  =========  ==========  =======  ==========

.. table:: V- (V) on the extracted netlist

   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   Range (V)    Triangle  Triangle  Triangle    .dc plain  .dc plain   .dc hsa  .dc hsa
                20 ns     1 mV      200 points  1 mV       200 points  1 mV     200 points
   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   0.0 to 1.8   0.7052    0.7052    0.7052      0.7055     0.7066      1.0885   1.0845
   0.0 to 1.5   0.7052    0.7053    0.7058      0.7055     0.7088      1.0885   1.0912
   -0.2 to 2.0  0.7053    0.7053    0.7075      0.7055     0.7076      1.0885   1.0924
   0.3 to 1.6   0.7051    0.7052    0.7051      0.7055     0.7063      1.0885   1.0897
   0.8 to 1.8   none      none      none        none       none        1.0885   1.0875
   1.0 to 1.8   none      none      none        none       none        1.0885   1.0900
   ===========  ========  ========  ==========  =========  ==========  =======  ==========

.. table:: V+ (V) on the schematic netlist

   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   Range (V)    Triangle  Triangle  Triangle    .dc plain  .dc plain   .dc hsa  .dc hsa
                20 ns     1 mV      200 points  1 mV       200 points  1 mV     200 points
   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   0.0 to 1.8   1.0917    1.0906    1.0899      1.0915     1.0935      0.7055   0.7068
   0.0 to 1.5   1.0918    1.0918    1.0917      1.0915     1.0912      0.7055   0.7091
   -0.2 to 2.0  1.0918    1.0907    1.0912      1.0915     1.0925      0.7055   0.7080
   0.3 to 1.6   1.0918    1.0910    1.0930      1.0915     1.0897      0.7055   0.7065
   0.8 to 1.8   1.0918    1.0918    1.0878      1.0915     1.0924      0.8350   0.8352
   1.0 to 1.8   1.0918    1.0916    1.0902      1.0915     1.0899      1.0915   1.0899
   ===========  ========  ========  ==========  =========  ==========  =======  ==========

.. table:: V- (V) on the schematic netlist

   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   Range (V)    Triangle  Triangle  Triangle    .dc plain  .dc plain   .dc hsa  .dc hsa
                20 ns     1 mV      200 points  1 mV       200 points  1 mV     200 points
   ===========  ========  ========  ==========  =========  ==========  =======  ==========
   0.0 to 1.8   0.7058    0.7060    0.7064      0.7055     0.7066      1.0915   1.0934
   0.0 to 1.5   0.7057    0.7060    0.7041      0.7055     0.7088      1.0915   1.0911
   -0.2 to 2.0  0.7058    0.7059    0.7021      0.7055     0.7076      1.0915   1.0923
   0.3 to 1.6   0.7058    0.7064    0.7061      0.7055     0.7063      1.0915   1.0896
   0.8 to 1.8   none      none      none        none       none        1.0915   1.0924
   1.0 to 1.8   none      none      none        none       none        1.0915   1.0899
   ===========  ========  ========  ==========  =========  ==========  =======  ==========

Where the thresholds hold
~~~~~~~~~~~~~~~~~~~~~~~~~

The triangle at the bench's step does not move with the range. Over the six ranges V+ spreads by 0.18 mV and V- by 0.13 mV on the extracted netlist, and by 0.16 mV and 0.07 mV on the schematic. It needs no particular start: the ranges that begin inside the window start with Y high from ``.ic`` and find the same V+. The test ``test_quasi_static_thresholds_agree_across_ranges`` in ``tests/python/test_hysteresis_study.py`` runs these twelve triangles in CI and requires each spread within 1 mV.

Halving the slope (legs of 400 us instead of 200 us, step 20 ns) moves no threshold by more than 0.56 mV on the extracted netlist:

.. table:: Threshold shift from 200 us to 400 us legs

   ============  =========  =========
   Corner        V+ (mV)    V- (mV)
   ============  =========  =========
   tt_025C_1v80  −0.29      −0.01
   ss_100C_1v60  −0.07      +0.08
   ff_n40C_1v95  −0.29      −0.01
   sf_025C_1v80  −0.56      +0.00
   fs_025C_1v80  −0.11      +0.05
   ============  =========  =========

The plain merged sweeps at 1 mV give V+ = 1.0885 V and V- = 0.7055 V on the extracted netlist in every range that crosses them, 0.8 mV below and 0.3 mV above the triangle. The sweep follows one branch by taking each point's solution as the next point's starting guess. The log of some of these sweeps notes one fresh operating point, at a place in the sweep that the log does not give.

Where the thresholds move
~~~~~~~~~~~~~~~~~~~~~~~~~

The 200-point rule moves every method, because its step follows the range (4 mV to 11 mV of input). The plain merged sweeps put V+ anywhere between 1.0845 V and 1.0924 V on the extracted netlist, and V- between 0.7063 V and 0.7088 V. The switch falls between two grid points, one on each branch, so the interpolated crossing lies up to one step from the fold, wherever the grid happens to fall. The triangle with the same rule moves by up to 5.0 mV (V+) and 4.3 mV (V-, schematic). Its largest time steps of 0.44 us to 1.2 us let the solver leave a branch before the fold. In the 0 to 1.8 V run on the extracted netlist, a rerun of the study's deck with the waveform written showed Y falling from 1.788 V to 0.0005 V within one 125 ns step, at an input of 1.0845 V to 1.0857 V. The 1 mV rule moves the triangle by at most 1.2 mV (V+ on the schematic).

In the hsa mode the merged sweeps lose their state. Each 1 mV sweep needed 100 to 137 fresh operating points, and each 200-point sweep 8 to 30. ngspice's log notes each as "Starting dynamic gmin stepping". Where Newton's iteration from the previous point does not converge, ngspice's DC sweep (``dctrcurv.c``) solves the point again as an operating point from the initial junction voltages, and that solution can land on either branch. On the extracted netlist the fresh solutions land with Y high up to V+ and with Y low above it, so both sweeps switch at the same input and the merged curve has no window at all (V- reads 1.0885 V). On the schematic they land on either branch, and Y crosses VDD/2 four or five times on every sweep. The 0 to 1.8 V up sweep falls through VDD/2 at 0.7055 V, rises at 0.8251 V, falls at 0.8350 V, rises at 0.9835 V and falls at 1.0915 V, so its first falling crossing reads the real V- as V+. The plain mode never needed more than one fresh operating point a sweep. Why Newton fails from the previous point in the hsa mode was not investigated.

An up-sweep that starts inside the window starts from whatever operating point ngspice finds there. On the extracted netlist it found Y at VDD at 0.8 V and at 1.0 V. On the schematic at 0.8 V it found Y at 0.789 V, the unstable middle solution of the window, which no transient holds. The plain up sweep then followed that solution up through VDD/2 at 0.8251 V, a rising edge that the circuit does not have, before falling at V+. At 1.0 V it found Y at 1.464 V, also off the upper branch (1.79999 V at that input in the 0 to 1.8 V sweep), but above VDD/2, so that sweep still read V+.

The reference's method therefore gives the thresholds only with a fine fixed step and without the compatibility mode that the sky130 decks run in, and even then a range that starts inside the window can draw a false edge. The benches use the triangle.
