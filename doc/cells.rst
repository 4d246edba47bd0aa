Cells
=====

fostr__schmitt_inv_1
--------------------

``fostr__schmitt_inv_1`` is a six-transistor CMOS Schmitt inverter (Y = !A). MN1 and MN2 pull Y low and MP1 and MP2 pull it high, each pair in series. While Y is high, MN3 holds the node ``nstack`` between MN1 and MN2 near VPWR less a threshold, so A must rise further before MN2 conducts. This sets the rising threshold V+. While Y is low, MP3 holds ``pstack`` near VGND in the same way and sets the falling threshold V-. The schematic in ``cells/fostr__schmitt_inv_1.spice`` is written by hand. Its sizes are in micrometres, so it is simulated with ``.option scale=1e-6``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - data input
   * - Y
     - output
     - inverted A, with hysteresis
   * - VPWR
     - power
     - supply
   * - VGND
     - ground
     - ground
   * - VPB
     - power
     - n-well bias
   * - VNB
     - ground
     - p-substrate bias

The n devices are ``sky130_fd_pr__nfet_01v8`` and the p devices ``sky130_fd_pr__pfet_01v8_hvt``, as in every cell of ``sky130_fd_sc_hd``. The p half of the cell is covered by hvtp across its whole width, which a standard-threshold p device cannot sit under (see the layout manual). MN1 and MP1 are two parallel fingers each, written with ``m=2`` in the schematic. The widths and lengths below are those of one finger.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Body
     - W (um)
     - L (um)
     - Fingers
   * - MN1
     - nstack
     - A
     - VGND
     - VNB
     - 0.64
     - 0.50
     - 2
   * - MN2
     - Y
     - A
     - nstack
     - VNB
     - 0.64
     - 0.205
     - 1
   * - MN3
     - VPWR
     - Y
     - nstack
     - VNB
     - 0.42
     - 0.195
     - 1
   * - MP1
     - pstack
     - A
     - VPWR
     - VPB
     - 0.955
     - 0.18
     - 2
   * - MP2
     - Y
     - A
     - pstack
     - VPB
     - 0.955
     - 0.18
     - 1
   * - MP3
     - VGND
     - Y
     - pstack
     - VPB
     - 0.42
     - 0.915
     - 1

The cell is 9 sites wide (4.14 um by 2.72 um, 11.2608 um2). The area goal of 6 sites (7.5072 um2) is not met and stands in ``signoff/pending`` with this area. MN3 and MP3 share one poly column, whose width the 0.915 um of MP3 sets.

Sizing
~~~~~~

V+ is set mainly by the strength of MN1 against MN3 and V- by MP1 against MP3. The skewed corners move the whole window, down at sf and up at fs, and temperature moves it up as it rises, mostly through V- (see "Drift with temperature" in ``doc/thresholds.rst``). The eight ``inv_*`` window rows must hold at thirteen points: the five process corners at their own temperature and at -40 C and 100 C. The two runt-band rows hold at the same points. The rows that bind are V- at -40 C (sf and ss), the centre at fs, the width at fs 100 C, where the window is narrowest, and the band past V- at ss_100C_1v60.

The sizes were chosen by the search in ``studies/sizing/run.py``. It varies the ten sizes that the generator takes: the widths of MN1 (which MN2 shares), MN3, MP1 (which MP2 shares) and MP3, and the six lengths. Widths move in nanometres within the limits of one finger in the row and of the Y contact, and lengths move on a log scale from 0.15 um to 2 um. Every candidate is drawn by ``fostr-layout``, which refuses what it cannot draw, and a candidate wider than 14 sites is refused before it is simulated.

A candidate's score is the lesser of two margins. The first is the least margin, in volts, of the eight window rows over the thirteen points, each from one quasi-static triangle. The second is the margin of the band rows at ss_100C_1v60, sf_n40C_1v80 and fs_n40C_1v80, the points where the previous drawing had its widest bands, from the body of the ``inv_runt`` bench with the kit's schematic of ``sky130_fd_sc_hd__inv_1`` as the load. The band's margin (1 mV less the band) counts ten times, so that 1 mV of band weighs as the 10 mV of margin that the window rows are sized for. The band can only lower a score, so a candidate's band is measured only where its window margin could still beat the score that it is compared with. A candidate without its band is never a leader.

.. list-table::
   :header-rows: 1

   * - Stage
     - Setting
   * - differential evolution (current-to-best/1/bin)
     - seed 15, 12 members, 8 generations, weight 0.6, crossover 0.8
   * - compass search from the best member
     - 4 rounds, steps of 20 nm in width and 5% in length, halved after a round without a better neighbour
   * - confirmation
     - the three best candidates drawn, extracted by ``signoff extract`` with ``parasitics = "rc"``, and run again at the thirteen points, with the band at every point

The first run, ``python3 studies/sizing/run.py --jobs 7`` at commit 92b60bd, searched on the schematic as a feasibility probe. It started from the sizing drawn at commit 96aba26 (``studies/sizing/start.spice``) and took 2555 s with ngspice 45 on this machine (8 cores). It measured 176 distinct candidates, 74 of them with their band. Seven were refused by the generator or for their width. Two gave no band at sf_n40C_1v80, one because the least overdrive of the bench's range already crossed and one because the load switched before the step, which the bench reports as ``no band:`` lines.

.. list-table::
   :header-rows: 1

   * - Width up to
     - Best score on the schematic (mV)
     - Row and point
   * - 7 sites
     - -102.06
     - ``inv_vminus_temp`` at sf_n40C_1v80
   * - 8 sites
     - -40.68
     - ``inv_width_temp`` at fs_100C_1v80
   * - 9 to 14 sites
     - -9.78
     - ``inv_centre`` at fs_025C_1v80

No candidate wider than 9 sites scored better than the best at 9 sites, although the search could draw up to 14. The schematic has no junction capacitance, so it underrates the band (RT2 in the design review). The three leaders lost 1.8 mV to 2.0 mV of score on their RC-extracted netlists, and the chosen one's band at ss_100C_1v60 rose from 0.79 mV to 1.91 mV.

The second run searched on the netlist that ``signoff extract`` writes from each candidate's layout: ``python3 studies/sizing/run.py --extracted --start studies/sizing/start_extracted.spice --population 4 --generations 0 --refine 3 --jobs 7`` at commit b8dadbf, from the first run's choice. It measured 55 distinct candidates, 10 of them with their band, in 1337 s.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sites
     - Score on the RC-extracted netlist (mV)
     - Least row
   * - first run's choice (start)
     - 9
     - -11.58
     - ``inv_width_temp`` at fs_100C_1v80
   * - rank 1 (drawn)
     - 9
     - -10.00
     - ``inv_width_temp`` at fs_100C_1v80
   * - rank 2
     - 9
     - -10.08
     - ``inv_width_temp`` at fs_100C_1v80
   * - rank 3
     - 10
     - -10.44
     - ``inv_width_temp`` at fs_100C_1v80

The drawn candidate differs from the start in MN3 (0.195 um long against 0.185 um) and MP1 and MP2 (0.955 um wide against 0.935 um). Its band past V- is at most 0.34 mV at every point but ss_100C_1v60, where it is 1.82 mV in the search and 1.92 mV in ``signoff run``, whose load is the kit's extracted cell. The search found no sizing that meets every row up to 14 sites. Its window rows miss by up to 10.0 mV, against 5.1 mV for the previous drawing, and the band at ss_100C_1v60 is the price of the rest. Both runs are small searches, so they do not prove that no better sizing exists.

Against the previous drawing the search shortened MP3 from 1.545 um to 0.915 um and lengthened MN1 from 0.40 um to 0.50 um. The long MP3 had halved the drift of V- with temperature, but it loaded the regenerating node and widened the band past V-. With the shorter MP3 the drift of V- at tt between -40 C and 100 C is 0.72 mV/K, against 0.55 mV/K before, which costs margin at -40 C (``inv_vminus_temp``) and at fs 100 C (``inv_width_temp``).

Note that two fingers of a narrow device are not a wide device to the models. The kit bins its 1.8 V devices in width at 0.42 um, 0.55 um and 1.0 um. In a schematic probe with standard-threshold p devices, MN3 and MP3 at 0.42 um by 0.15 um and all other lengths 0.15 um (quasi-static triangle with 20 us legs, five corners), MN1 = MN2 = 1.0 um and MP1 = MP2 = 1.2 um as single devices gave a centre spread between fs and sf of 0.045 of VDD. The same widths drawn as two fingers of 0.5 um and 0.6 um gave 0.081. The benefit of the wide devices comes from their model bin, which a finger in this row cannot reach.

Hysteresis over corners and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table is the output of ``python3 studies/sizing/run.py --cell build/extracted/fostr__schmitt_inv_1.spice --slope-check`` at commit d51fb64, with ngspice 45, on the netlist that ``make extract`` (``signoff extract`` with ``parasitics = "rc"``) wrote from the drawn layout. Each process corner is one ngspice run that sets its temperatures in turn. A is held at 0 V for 2 us, rises linearly to VDD in 200 us and falls back to 0 V in 200 us. The run starts from ``.ic v(y)=VDD``, the state that A = 0 implies, without ``uic``. Y is unloaded. The options are ``reltol=1e-4`` and a maximum time step of 20 ns, with the ``hsa`` compatibility mode and one thread per run. V+ is the input voltage at which Y crosses VDD/2 on the rising leg, and V- the one at which it crosses on the falling leg, interpolated linearly between time points. A run fails unless Y crosses VDD/2 exactly once on each leg and never during the hold.

The margin of a row is its distance from the limit, positive when the row is met, and fractions of VDD are multiplied by the point's VDD. Each margin column gives the lesser of the nominal row and its ``_temp`` row where both hold. The nominal rows hold at the process corners' own temperatures, the ``_temp`` rows at -40 C and 100 C, and ss_100C_1v60 and ff_n40C_1v95 carry both. The centre is held to 0.03 of VDD at the nominal points and to 0.05 of VDD at -40 C and 100 C.

.. list-table::
   :header-rows: 1

   * - Point
     - V+ (V)
     - V- (V)
     - Width (V)
     - Centre (of VDD)
     - V+ margin (mV)
     - V- margin (mV)
     - Width margin (mV)
     - Centre margin (mV)
   * - tt_n40C_1v80
     - 1.0637
     - 0.6961
     - 0.3676
     - -0.0111
     - +106.3
     - +66.1
     - +117.6
     - +69.9
   * - tt_025C_1v80
     - 1.0680
     - 0.7507
     - 0.3174
     - +0.0052
     - +102.0
     - +120.7
     - +67.4
     - +44.6
   * - tt_100C_1v80
     - 1.0788
     - 0.7967
     - 0.2821
     - +0.0210
     - +91.2
     - +166.7
     - +32.1
     - +52.2
   * - ss_n40C_1v60
     - 0.9570
     - 0.5502
     - 0.4068
     - -0.0290
     - +83.0
     - -9.8
     - +156.8
     - +33.6
   * - ss_100C_1v60
     - 0.9510
     - 0.6835
     - 0.2676
     - +0.0108
     - +89.0
     - +123.5
     - +17.6
     - +30.7
   * - ff_n40C_1v95
     - 1.1490
     - 0.8094
     - 0.3396
     - +0.0021
     - +118.5
     - +126.9
     - +89.6
     - +54.3
   * - ff_100C_1v95
     - 1.1703
     - 0.8695
     - 0.3008
     - +0.0230
     - +97.2
     - +187.0
     - +50.8
     - +52.6
   * - sf_n40C_1v80
     - 1.0375
     - 0.6248
     - 0.4127
     - -0.0383
     - +132.5
     - -5.2
     - +162.7
     - +21.1
   * - sf_025C_1v80
     - 1.0388
     - 0.6815
     - 0.3573
     - -0.0221
     - +131.2
     - +51.5
     - +107.3
     - +14.2
   * - sf_100C_1v80
     - 1.0496
     - 0.7285
     - 0.3211
     - -0.0061
     - +120.4
     - +98.5
     - +71.1
     - +79.0
   * - fs_n40C_1v80
     - 1.0943
     - 0.7758
     - 0.3185
     - +0.0195
     - +75.7
     - +145.8
     - +68.5
     - +54.9
   * - fs_025C_1v80
     - 1.1005
     - 0.8265
     - 0.2739
     - +0.0353
     - +69.5
     - +196.5
     - +23.9
     - -9.5
   * - fs_100C_1v80
     - 1.1103
     - 0.8703
     - 0.2400
     - +0.0502
     - +59.7
     - +240.3
     - -10.0
     - -0.3

The least margin is -10.00 mV, of ``inv_width_temp`` at fs_100C_1v80. The other misses are ``inv_vminus_temp`` at ss_n40C_1v60 (-9.82 mV) and sf_n40C_1v80 (-5.21 mV), ``inv_centre`` at fs_025C_1v80 (-9.50 mV) and ``inv_centre_temp`` at fs_100C_1v80 (-0.33 mV). ``signoff run`` at commit d51fb64 gives the same thresholds with its own bench (``inv_width_temp`` 0.2400 V at fs_025C_1v80 100 C, ``inv_vminus_temp`` 0.3439 of VDD at ss_100C_1v60 -40 C, ``inv_centre`` +0.0353 of VDD at fs_025C_1v80 and ``inv_centre_temp`` +0.0502 of VDD at fs_025C_1v80 100 C). The previous drawing (commit 96aba26) missed by at most 5.14 mV, with ``inv_centre`` at sf_025C_1v80 its worst row, but its runt band past V- reached 5.22 mV at ss_100C_1v60 and 3.33 mV at tt_n40C_1v80.

The implied rise/fall skew on a slow ramp is (V+ + V- - VDD) / VDD, twice the centre, as a percentage of the ramp, positive when the rising input edge is the later. ``sky130_fd_sc_hd__buf_1`` is beside it, with its DC switching point in place of both thresholds, from ``python3 studies/kit_switching/run.py --thresholds build/studies/sizing-check/results-leg200us.json`` at commit d51fb64 (same models, the kit's schematic netlist). The largest magnitude is 10.0% for the inverter, at fs_100C_1v80, and 24.1% for ``buf_1``, at sf_n40C_1v80. At the three fs points the inverter's magnitude is the larger: 10.0% against ``buf_1``'s 2.9% at 100 C, 7.1% against 0.2% at 25 C and 3.9% against 2.3% (of the opposite sign) at -40 C. At the other ten points it is the smaller, and at sf_n40C_1v80 it is 7.7% against 24.1%. A transient of ``buf_1`` on a 100 ns ramp at sf_n40C_1v80 gives a skew of -23.95% against the -24.10% of its switching point (``tests/python/test_kit_switching.py``).

.. list-table::
   :header-rows: 1

   * - Point
     - fostr__schmitt_inv_1 (%)
     - sky130_fd_sc_hd__buf_1 (%)
   * - tt_n40C_1v80
     - -2.2
     - -13.5
   * - tt_025C_1v80
     - +1.0
     - -10.7
   * - tt_100C_1v80
     - +4.2
     - -7.7
   * - ss_n40C_1v60
     - -5.8
     - -15.3
   * - ss_100C_1v60
     - +2.2
     - -7.2
   * - ff_n40C_1v95
     - +0.4
     - -13.0
   * - ff_100C_1v95
     - +4.6
     - -8.9
   * - sf_n40C_1v80
     - -7.7
     - -24.1
   * - sf_025C_1v80
     - -4.4
     - -21.0
   * - sf_100C_1v80
     - -1.2
     - -17.8
   * - fs_n40C_1v80
     - +3.9
     - -2.3
   * - fs_025C_1v80
     - +7.1
     - +0.2
   * - fs_100C_1v80
     - +10.0
     - +2.9

Slope of the triangle
~~~~~~~~~~~~~~~~~~~~~

The same run repeated every point with legs of 400 us, which halves the input slope. At 25 C and 100 C no threshold moved by more than 0.62 mV. At -40 C the triangle is not quasi-static: V+ fell by 6.59 mV at ss_n40C_1v60, 2.68 mV at sf_n40C_1v80 and 1.52 mV at tt_n40C_1v80, past the study's 1 mV, and V- rose by 1.14 mV at ss_n40C_1v60. The cell regenerates slowly near V+ when cold (see "Regeneration and runts" below), so a faster ramp carries A further past it. An earlier run on an older drawing moved V+ at ss_n40C_1v60 by a further 4.2 mV between 400 us and 800 us legs, so even 400 us legs are not the static value there.

The bench and the study therefore read V+ high at -40 C by several millivolts. This moves the centre at those points up by half the shift, at most 3.3 mV at ss_n40C_1v60. No row at -40 C changes its verdict with the longer legs. The binding row there is ``inv_vminus_temp``, which V+ does not enter and which the 1.14 mV shift of V- at ss_n40C_1v60 leaves 8.67 mV short. The benches keep legs of 200 us. The misses of the check stand in ``signoff/pending`` as ``tests:miss:sizing_slope_cold``.

.. list-table::
   :header-rows: 1

   * - Point
     - V+ shift (mV)
     - V- shift (mV)
   * - tt_n40C_1v80
     - -1.52
     - +0.03
   * - tt_025C_1v80
     - -0.39
     - +0.09
   * - tt_100C_1v80
     - -0.12
     - -0.08
   * - ss_n40C_1v60
     - -6.59
     - +1.14
   * - ss_100C_1v60
     - -0.42
     - +0.12
   * - ff_n40C_1v95
     - -0.37
     - +0.01
   * - ff_100C_1v95
     - +0.02
     - +0.05
   * - sf_n40C_1v80
     - -2.68
     - +0.12
   * - sf_025C_1v80
     - -0.62
     - +0.09
   * - sf_100C_1v80
     - -0.20
     - +0.17
   * - fs_n40C_1v80
     - -0.64
     - +0.17
   * - fs_025C_1v80
     - -0.06
     - +0.13
   * - fs_100C_1v80
     - -0.09
     - +0.10

Regeneration and runts
~~~~~~~~~~~~~~~~~~~~~~

The Schmitt stage is a regenerative loop. An input that passes a threshold starts a transition, and if the input comes back inside the window before the transition has gone far enough, the transition collapses and leaves a runt. Two figures describe this at each threshold: the regeneration time constant tau, from the time that Y takes to reach VDD/2 after a held step past the threshold, and the runt band of the ``inv_runt`` bench (``doc/hysteresis.rst``). ``studies/regeneration/run.py`` measures both at the thirteen points, on the netlist that ``make extract`` writes, with the kit's schematic of ``sky130_fd_sc_hd__inv_1`` on Y as the load.

Each point is one ngspice run. It first finds the fold of the static curve, where Y's branch ends, by 22 bisection trials in which the input steps from 0.1 V inside a trial level to that level and is held there for 5 us, which places the fold within 10 uV. The input then steps from 0.1 V inside the fold to the fold plus an overdrive, for 21 overdrives half an octave apart from 0.125 mV to 128 mV, and the passage time runs from the middle of the step's 50 ps edge to Y's crossing of VDD/2. Tau is the slope of the passage time against the natural logarithm of the overdrive, with its sign changed, fitted by least squares from 8 mV to 32 mV. A point fails when the fit's root-mean-square residual exceeds 0.1 tau, when Y does not cross within 5 us, or when a log is missing or cannot be parsed. The band is the bench's own: the study runs the bench's text unchanged under a header that gives the models, the temperature, VDD, the cell and the load.

The passage time is not logarithmic in the overdrive. Near the fold it follows the law of a saddle-node bottleneck, in which the time varies as the inverse square root of the overdrive (slopes of -0.45 to -0.54 of the logarithm of the time against that of the overdrive between 0.125 mV and 0.5 mV at most points), so tau is a local figure. It is fitted from 8 mV to 32 mV because the bench's runt overdrives lie near there, where the passage time is close to the bench's 10 ns dwell. Past V+ at -40 C (tt, ss and sf) the passage at the smallest overdrives approaches the 5 us hold, so there the fold is the level from which Y leaves its branch within 5 us.

The table is ``python3 studies/regeneration/run.py --cell build/extracted/fostr__schmitt_inv_1.spice --jobs 4`` at commit d51fb64, which took 345 s on 8 cores beside other runs.

.. list-table::
   :header-rows: 1

   * - Point
     - V+ tau (ns)
     - V+ band (mV)
     - V- tau (ns)
     - V- band (mV)
   * - tt_n40C_1v80
     - 218.81
     - 0.00
     - 2.18
     - 0.23
   * - tt_025C_1v80
     - 18.47
     - 0.00
     - 2.24
     - 0.26
   * - tt_100C_1v80
     - 3.88
     - 0.00
     - 2.32
     - 0.23
   * - ss_n40C_1v60
     - 1611.63
     - 0.00
     - 91.39
     - 0.00
   * - ss_100C_1v60
     - 18.61
     - 0.00
     - 4.33
     - 1.82
   * - ff_n40C_1v95
     - 20.34
     - 0.00
     - 1.30
     - 0.05
   * - ff_100C_1v95
     - 1.62
     - 0.00
     - 1.69
     - 0.05
   * - sf_n40C_1v80
     - 699.72
     - 0.00
     - 2.60
     - 0.34
   * - sf_025C_1v80
     - 43.62
     - 0.00
     - 2.33
     - 0.29
   * - sf_100C_1v80
     - 6.80
     - 0.00
     - 2.27
     - 0.20
   * - fs_n40C_1v80
     - 59.41
     - 0.00
     - 1.88
     - 0.18
   * - fs_025C_1v80
     - 7.25
     - 0.00
     - 2.12
     - 0.24
   * - fs_100C_1v80
     - 2.31
     - 0.00
     - 2.30
     - 0.21

A runt needs an overdrive whose held-step passage time lies within about 1 ns of the 10 ns dwell. Counted from the fold, the bench's least crossing overdrive falls where the passage time is 10.1 ns to 11.4 ns at every point but ss_n40C_1v60 (13.9 ns), and past V- its least staying overdrive falls where it is 9.5 ns to 10.4 ns. The band in millivolts is about that interval of time divided by the slope of the passage time against the overdrive there. Tau does not set the band by itself. Past V+ the band is zero at every point although tau is the larger there, because Y has passed the load's threshold only once it has passed the point of no return. Past V- the re-sized stage regenerates about twice as fast as the previous drawing (tau 2.2 ns against 5.4 ns at tt_025C_1v80, and 4.3 ns against 10.1 ns at ss_100C_1v60), and its band is at most 0.34 mV at every point but ss_100C_1v60, where it is 1.82 mV.

Tau is checked at ss_100C_1v60 by a second way: Y is held by a source at 41 levels from its rail to VDD/2, an operating point gives the stage's current into Y and an AC analysis at 1 MHz the capacitance there, and the passage time is the sum of C dV / I. This gives 16.9 ns against 18.6 ns past V+ (-9%) and 4.39 ns against 4.33 ns past V- (+1.4%), within the study's 30%.

The band is compared with the runts of a noise run at ss_100C_1v60: the bench's noise (uniform ±0.1 V, a new value every 10 ns, on 10 us ramps) with seeds 1 to 24, on the inverter with its load. The study attributes each runt or edge at the load to the greatest overdrive past the threshold within 30 ns before it and counts a step within 5 mV of the band as near it. The noise gave one runt (seed 3, falling leg), from a single step 9.96 mV past V-, 0.84 mV beyond the band of 7.31 mV to 9.13 mV. No step past either threshold made a runt other than this one. Past V-, every single step more than 2 mV above the band made a full edge and the steps more than 3 mV below it made nothing. Past V+ the band is empty, and steps from 20.3 mV to 26.7 mV made full edges or nothing. Near the band the outcome also depends on how far the next step returns, which the bench fixes at 100 mV inside the window: a step of 6.82 mV, below the band, made a full edge when the next step returned only 45.6 mV inside V-, and the runt's step of 9.96 mV was followed by one 153 mV inside. The band therefore predicts which steps can make a runt, but not by itself which of them do. On the previous drawing (commit 96aba26) the same comparison found five runts at ss_100C_1v60, of which two followed two steps past V- within 30 ns whose overdrives lay below the band (RT3 in the design review).

Cross-check
~~~~~~~~~~~

The quasi-static thresholds are compared at tt with a second kind of simulation by ``tests/python/test_sizing_crosscheck.py``. After A has set the state at a rail for 2 us, it steps to 10 mV either side of each threshold and is held for 20 us. Y must switch past the threshold and hold short of it. Two separate ``.dc`` sweeps of an earlier schematic were tried first as the second simulation (``dc va 0 1.8 0.001`` then ``dc va 1.8 0 -0.001`` in one ngspice 45 run at tt). The up sweep crossed VDD/2 seven times between 0.69 V and 0.97 V, because the solver jumped between the two branches of the window, so it was not used. The sweep-method study in ``doc/hysteresis.rst`` shows why: in the ``hsa`` compatibility mode that the sky130 decks run in, ngspice solves many points of such a sweep afresh. The benches ``inv_hysteresis`` and ``inv_steps`` measure and confirm the same thresholds at all five corners in ``signoff run``.

fostr__schmitt_buf_1
--------------------

``fostr__schmitt_buf_1`` is a Schmitt buffer (X = A). Its first stage is the Schmitt inverter above, drawn by the same generator code with the same sizes, and its output ``y`` drives an output inverter (MN4 and MP4) whose n device is that of ``sky130_fd_sc_hd__buf_1``. The window is therefore the stage's, and X rises at V+ and falls at V-. The schematic is ``cells/fostr__schmitt_buf_1.spice``. The installed ``sky130_fd_sc_hd`` has no ``sky130_fd_sc_hd__schmittbuf_1``, so no comparison with a kit Schmitt buffer is made, and ``sky130_fd_sc_hd__buf_1`` stands beside it in every bench.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - data input
   * - X
     - output
     - A, with hysteresis
   * - VPWR
     - power
     - supply
   * - VGND
     - ground
     - ground
   * - VPB
     - power
     - n-well bias
   * - VNB
     - ground
     - p-substrate bias

MN1 to MN3 and MP1 to MP3 are those of ``fostr__schmitt_inv_1`` at the same sizes, with the stage's output named ``y`` in place of Y.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - Body
     - W (um)
     - L (um)
   * - MN4
     - X
     - y
     - VGND
     - VNB
     - 0.52
     - 0.15
   * - MP4
     - X
     - y
     - VPWR
     - VPB
     - 1.0
     - 0.15

The cell is 11 sites wide (5.06 um by 2.72 um, 13.7632 um2). The area goal of 7 sites (8.7584 um2) is not met and stands in ``signoff/pending`` with this area. The 9-site Schmitt stage leaves no diffusion that the output inverter could share, because the stage's outer columns are its output and the feedback rails.

Output stage
~~~~~~~~~~~~

On a linear ramp of time T the rise delay (input 50% to X 50%, X rising) is (V+/VDD - 0.5) T plus the stage delay on that edge, and the fall delay is (0.5 - V-/VDD) T plus the stage delay on the other. Their difference is 2 x centre x T plus the difference of the stage delays, so the output stage can trim the skew but not undo an off-centre window. MP4's width was chosen by ``studies/buffer_ratio/run.py``, which sweeps it from 0.42 um to 1.0 um (one finger) on the schematic with a 10 ns ramp into 10 fF at the five corners and takes the width with the least skew at the worse of sf and fs. The window's centre sits high at fs (+0.0354 of VDD in ``buf_hysteresis`` on the extracted cell), so fs is the worse corner at every width. A wider MP4 speeds X's rise, which lowers the skew at fs and raises its magnitude at sf. The widest, 1.0 um, gives the least skew at fs and is drawn. The signed skew below is rise delay less fall delay, in percent of the ramp (``make -C studies/buffer_ratio``, 31 widths in 109.4 s with three runs at a time, at commit d51fb64).

.. list-table::
   :header-rows: 1

   * - MP4 W (um)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.42
     - +2.83
     - +3.67
     - +2.72
     - -1.35
     - +7.63
   * - 0.60
     - +2.08
     - +2.31
     - +2.18
     - -2.40
     - +7.07
   * - 0.79 (``buf_1``'s p width)
     - +1.58
     - +1.56
     - +1.88
     - -3.01
     - +6.65
   * - 1.0 (drawn)
     - +1.20
     - +1.01
     - +1.64
     - -3.46
     - +6.31

On the schematic no width meets the 6% of ``buf_skew_10ns`` at fs, and the best leaves 6.31% there, so the study reports its aim as not met. On the netlist that ``signoff extract`` writes for the drawn cell (``make -C studies/buffer_ratio check``, at commit d51fb64) the 10 ns skew is +0.34% at tt, +0.08% at ss, +0.76% at ff, -4.26% at sf and +5.44% at fs. The extraction lowers the signed skew by 0.80 points at sf (from -3.46% to -4.26%) and by 0.87 points at fs (from +6.31% to +5.44%), so the drawn cell meets ``buf_skew_10ns`` at every corner, with 0.56 points to spare at fs.

With MP4 at 1.0 um the rise is no longer the slower edge on a fast input. The stage delays into 10 fF are 247 ps rising and 268 ps falling at tt (``buf_skew`` in ``signoff run``), against 162 ps and 137 ps for ``sky130_fd_sc_hd__buf_1``, and the tt Liberty gives 227 ps and 256 ps at a slew of 10 ps into 10.04 fF. Into heavy loads the rise still has the slower transition. The largest rise transition in the tt Liberty is 0.53 ns (2.924 ns into 45 fF), against 0.47 ns falling (50 ns into 45 fF), and at the fastest input slew into 45 fF the rise transition is 1.8 times the fall transition (0.52 ns against 0.29 ns).

Against the kit
~~~~~~~~~~~~~~~

The table is from ``signoff run signoff/fostr.toml`` at commit d51fb64, on the RC-extracted netlists, each corner at its own temperature. ``buf_1`` is the kit's cell extracted from the kit's layout by ``signoff`` in the same decks, on the same sources and loads. Its switching point is one value, because it has no window. Skew is the magnitude of the rise delay less the fall delay, in percent of the ramp. Edges are the crossings of VDD/2 by the output on the rising and on the falling leg of the ``buf_noise`` ramp (10 us legs with uniform noise of ±0.1 V that changes every 10 ns, seed 1).

.. list-table::
   :header-rows: 1

   * - Corner
     - V+ (of VDD)
     - V- (of VDD)
     - Width (V)
     - Centre (of VDD)
     - ``buf_1`` switching point (of VDD)
     - Skew at 10 ns, ours / ``buf_1`` (%)
     - Skew at 100 ns, ours / ``buf_1`` (%)
     - Edges rising, falling, ours / ``buf_1``
   * - tt_025C_1v80
     - 0.5935
     - 0.4170
     - 0.3176
     - +0.0052
     - 0.4464
     - 0.34 / 10.45
     - 2.31 / 10.64
     - 1, 1 / 35, 25
   * - ss_100C_1v60
     - 0.5944
     - 0.4271
     - 0.2676
     - +0.0107
     - 0.4639
     - 0.11 / 7.41
     - 2.83 / 7.11
     - 1, 3 / 41, 27
   * - ff_n40C_1v95
     - 0.5893
     - 0.4150
     - 0.3399
     - +0.0022
     - 0.4350
     - 0.76 / 12.46
     - 1.96 / 12.97
     - 1, 1 / 31, 35
   * - sf_025C_1v80
     - 0.5773
     - 0.3787
     - 0.3576
     - -0.0220
     - 0.3948
     - 4.25 / 20.49
     - 2.38 / 20.95
     - 1, 1 / 41, 37
   * - fs_025C_1v80
     - 0.6115
     - 0.4592
     - 0.2743
     - +0.0354
     - 0.5009
     - 5.44 / 0.21
     - 7.48 / 0.25
     - 1, 1 / 27, 43

At every corner but ss_100C_1v60 the buffer gives one output edge per input edge, where ``buf_1`` gives 25 to 43 at every corner. At ss_100C_1v60 the falling leg gives three edges with the bench's seed, and the first two are a runt. One 10 ns noise step took A from about 68 mV above to 8.6 mV to 10.2 mV below the V- that ``buf_runt`` finds there (0.6828 V). X fell through VDD/2 at 22.220 us, reached 0 V and came back through VDD/2 2.6 ns later, after the next step had returned A to about 97 mV inside the window. X then fell for good at 22.368 us. ``buf_runt`` puts the band there from 8.47 mV to 9.43 mV past V- (0.96 mV, within the 1 mV of ``buf_runt_band``), so the step's overdrive started inside the band and ended up to 0.8 mV past it. ``buf_noisy_edges`` fails at that point.

Its skew is at most 21% of ``buf_1``'s at 10 ns and at most 40% at 100 ns at tt, ss, ff and sf. At fs the kit cell's switching point sits at VDD/2 and its skew nearly vanishes, while the buffer's window sits high, so the stretch row ``buf_skew_vs_kit`` (at most half of ``buf_1``'s skew) is missed there with a ratio of 29.7. ``buf_skew_10ns`` is met at every corner, with 5.44% at fs the largest. The rows that fail are those of the window's centre (``buf_centre`` at fs, +0.0354 of VDD), the skew that follows from it (``buf_skew_100ns`` at fs with 7.48%), the noise count at ss (``buf_noisy_edges``) and, over temperature, ``buf_vminus_temp`` (0.3431 of VDD at ss -40 C, 0.3471 at sf -40 C), ``buf_width_temp`` (0.2401 V at fs 100 C) and ``buf_centre_temp`` (+0.0502 of VDD at fs 100 C). They follow the inverter's misses, because the stage is the same, and stand in ``signoff/pending``. The skew over temperature stays within its 10% at every point, with 9.70% at fs 100 C the largest.

Cross-checks
~~~~~~~~~~~~

``studies/buffer_checks/run.py`` (``make -C studies/buffer_checks``) checks each new kind of figure once by a second way, on the extracted netlists through ``signoff sim``. At commit d51fb64 it took 44 s. The edge counts agreed and the skew did not, so the study exited with status 1.

The noisy-edge count is made again from the waveform that ``buf_noise`` saves with ``wrdata``. At tt the Python count of the crossings of 0.9 V, split where the falling ramp starts (17 us), gave 1 and 1 for the buffer and 35 and 25 for ``buf_1``, equal to the bench's counts.

The 100 ns skew is worked by hand at sf from the ``buf_hysteresis`` centre and the stage delays of ``buf_skew``'s fast edges. Rise is X rising and fall is X falling, so a negative skew means that X rises sooner than it falls. With a centre of -0.02198 of VDD, 2 x centre x 100% is -4.40%. The stage delays (258.1 ps rising, 283.9 ps falling) add -0.03% on a 100 ns ramp, for -4.42% by hand. The bench measured rise 12.87 ns and fall 15.25 ns, or -2.38%. Both have the same sign, but the difference (2.04 points, 46% of the hand value) is past the study's 30%. Measured from the quasi-static thresholds, X rose 5.14 ns after A passed V+ and fell 3.12 ns after A passed V-, against 258 ps and 284 ps on fast edges. The stage therefore takes 2.02 ns longer past V+ than past V- on the 100 ns ramp, which the fast-edge delays do not show, and this accounts for the difference. On the previous drawing the same check gave a difference of 1.27 points (20% of the hand value). The miss stands in ``signoff/pending`` as ``tests:miss:buffer_checks_skew_sf``.

fostr__schmitt_sync2_1
----------------------

``fostr__schmitt_sync2_1`` brings an asynchronous line into the clock domain: Q follows A after two rising edges of CLK. A passes the buffer's Schmitt stage and output inverter onto the net ``x``, which is the first flop's data, and the first flop's output ``q1`` is the second flop's data. Both flops are master-slave flops of clocked inverters and share one clock buffer (CLK to ``clkn``, ``clkn`` to ``clkp``). The cell is double height (``doc/layout.rst``). Its schematic is ``cells/fostr__schmitt_sync2_1.spice``, and its Verilog model has the two stages.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - asynchronous line, with hysteresis
   * - CLK
     - input
     - clock, rising edge
   * - Q
     - output
     - A after two rising edges of CLK
   * - VPWR
     - power
     - supply
   * - VGND
     - ground
     - ground, on both outer rails
   * - VPB
     - power
     - n-well bias
   * - VNB
     - ground
     - p-substrate bias

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - n devices
     - p devices
   * - MN1 to MN3, MP1 to MP3
     - Schmitt stage, output ``y``
     - ``nfet_01v8``, as in the buffer
     - ``pfet_01v8_hvt``, as in the buffer
   * - MN4, MP4
     - inverter, ``y`` to ``x``
     - 0.52/0.15
     - 1.0/0.15
   * - MN5, MP5
     - CLK to ``clkn``
     - ``nfet_01v8_lvt`` 0.42/0.15
     - 0.64/0.15
   * - MN6, MP6
     - ``clkn`` to ``clkp``, two fingers
     - ``nfet_01v8_lvt`` 0.42/0.15
     - 0.64/0.15
   * - MN10 to MN20, MP10 to MP20
     - first flop: master (``m1``, ``mb1``), slave (``s1``, ``sb1``) and output inverter to ``q1``
     - ``nfet_01v8_lvt`` 0.42/0.15
     - 0.64/0.15
   * - MN30 to MN40, MP30 to MP40
     - second flop, to Q
     - ``nfet_01v8`` 0.42/0.15
     - 0.64/0.15

Every p device is ``pfet_01v8_hvt``, because hvtp covers the cell's whole p region (AR3). The master takes its data through a clocked inverter while CLK is low and closes its loop through a clocked inverter while CLK is high. The slave takes ``mb`` while CLK is high and closes its loop while CLK is low, and an output inverter on the slave's storage node drives the flop's output, so the next stage does not load the slave's loop. The first flop's master carries only its own loop, the input clocked inverter's drain and the slave's input gates.

The first flop was sized on its settling time constant before it was drawn (RV6). ``studies/settling_probe`` runs the first flop of the schematic, with the clock buffer and the second flop's input as its load, and ``sky130_fd_sc_hd__dfrtp_1`` beside it, and fits tau to clock-to-Q against the logarithm of the data-to-clock offset (the method of the settling bench of the next issue). The figures below are from one run of ``make -C studies/settling_probe`` (14 decks, 533 s with three at a time), made on the schematic as it stood before the clock buffer's p devices were narrowed from 0.84 um to 0.64 um. Each variant sets the first flop's own widths, so only the clock's edges differ from the drawn cell's schematic. The drawn cell's wiring makes its settling time constants larger than these, and the MTBF exponent below smaller. At ss 1.6 V -40 C the master's tau is 722 ps (data rising) and 598 ps (falling) with 0.64 um p devices, against 1751 ps for ``dfrtp_1``. With ``nfet_01v8`` in place of the low-threshold n devices it is 1614 ps. Wider p devices gain nothing there: 0.84 um gives 714 ps and 1.0 um 743 ps, because their capacitance grows as fast as their current near the metastable point, where the high-threshold p devices are barely on. The strip's pitch allows 0.64 um at most (``doc/layout.rst``), which is drawn. The second flop keeps standard-threshold n devices, because it sits in the lower row, whose n region also holds the Schmitt stage.

.. list-table::
   :header-rows: 1

   * - Point
     - First flop, master tau rise / fall (ps)
     - First flop, slave tau rise / fall (ps)
     - ``dfrtp_1``, master tau rise / fall (ps)
     - ``dfrtp_1``, slave tau rise / fall (ps)
   * - tt 1.8 V 25 C
     - 24.4 / 20.2
     - 23.3 / 21.7
     - 44.8 / 44.0
     - 49.5 / 52.1
   * - ss 1.6 V -40 C
     - 722 / 598
     - 645 / 603
     - 1751 / 1727
     - 2536 / 2766

A 100 MHz clock leaves about 5 ns of the high phase to the master and 4 ns of the low phase to the slave. At ss 1.6 V -40 C that is an exponent of about 6.9 + 6.2 = 13.1, far short of the 37 or so that ``sync2_mtbf`` (1e9 years) needs there. The row's bench is the next issue's, and the figure above says that no sizing of this topology with high-threshold p devices reaches it.

The cell is 34 sites wide (15.64 um by 5.44 um, 85.082 um2). The area goal of 22 columns (55.0528 um2) is not met and stands in ``signoff/pending`` with this area.

Window, noise and runts at x
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches ``sync2_hysteresis``, ``sync2_noise`` and ``sync2_runt`` are the buffer's, with CLK held low and the figures taken on ``x``, which drives only the first flop's input gates and its wiring. The window is the buffer's within 0.3 mV, because the stage and its output inverter are drawn alike. The table is from ``signoff sim signoff/fostr.toml sync2_hysteresis`` on the RC-extracted cell at commit e0778b9.

.. list-table::
   :header-rows: 1

   * - Corner
     - V+ (of VDD)
     - V- (of VDD)
     - Width (V)
     - Centre (of VDD)
   * - tt_025C_1v80
     - 0.5934
     - 0.4171
     - 0.3173
     - +0.0053
   * - ss_100C_1v60
     - 0.5945
     - 0.4271
     - 0.2677
     - +0.0108
   * - ff_n40C_1v95
     - 0.5893
     - 0.4150
     - 0.3399
     - +0.0021
   * - sf_025C_1v80
     - 0.5773
     - 0.3786
     - 0.3576
     - -0.0220
   * - fs_025C_1v80
     - 0.6115
     - 0.4592
     - 0.2743
     - +0.0354

The rows that miss are the buffer's: ``sync2_centre`` at fs (+0.0354 of VDD), ``sync2_vminus_temp`` (0.3431 of VDD at ss -40 C and 0.3471 at sf -40 C), ``sync2_width_temp`` (0.2399 V at fs 100 C) and ``sync2_centre_temp`` (+0.0501 of VDD at fs 100 C). The noise bench gives one edge on ``x`` per leg at all five corners, where the buffer gives three on the falling leg at ss 100 C.

The runt band on ``x`` is wider than the buffer's at X, because X carries 10 fF in the buffer's bench and ``x`` little more than two gates (SY1). No point has a band past V+. The bands past V- below are from ``signoff run signoff/fostr.toml`` at commit 112b7da, on the RC-extracted cell. ``sync2_runt_band`` misses at ss 100 C with 1.45 mV, against 0.96 mV at the buffer's X.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C (mV)
     - nominal (mV)
     - 100 C (mV)
   * - tt_025C_1v80
     - 0.198
     - 0.214
     - 0.183
   * - ss_100C_1v60
     - 0
     - 1.450
     - 1.450
   * - ff_n40C_1v95
     - 0.046
     - 0.046
     - 0.031
   * - sf_025C_1v80
     - 0.275
     - 0.259
     - 0.168
   * - fs_025C_1v80
     - 0.137
     - 0.183
     - 0.183

One point of this bench takes 10 to 18 minutes of ngspice on the extracted synchroniser, against about 35 s for the buffer's, so CI leaves the bench out (``doc/build.rst``) and the rows stand in ``signoff/pending`` with these figures.
