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
     - 0.65
     - 0.40
     - 2
   * - MN2
     - Y
     - A
     - nstack
     - VNB
     - 0.65
     - 0.20
     - 1
   * - MN3
     - VPWR
     - Y
     - nstack
     - VNB
     - 0.535
     - 0.275
     - 1
   * - MP1
     - pstack
     - A
     - VPWR
     - VPB
     - 0.955
     - 0.15
     - 2
   * - MP2
     - Y
     - A
     - pstack
     - VPB
     - 0.955
     - 0.235
     - 1
   * - MP3
     - VGND
     - Y
     - pstack
     - VPB
     - 0.445
     - 1.545
     - 1

The cell is 10 sites wide (4.60 um by 2.72 um, 12.512 um2). The area goal of 6 sites (7.5072 um2) is not met and stands in ``signoff/pending`` with this area. MN3 and MP3 share one poly column, so the 1.545 um of MP3 sets the width of that column and accounts for two of the four sites that the cell has over its previous drawing.

Sizing
~~~~~~

V+ is set mainly by the strength of MN1 against MN3 and V- by MP1 against MP3. The skewed corners move the whole window, down at sf and up at fs, and temperature moves it up as it rises, mostly through V- (see "Drift with temperature" in ``doc/thresholds.rst``). The eight ``inv_*`` window rows must hold at thirteen points: the five process corners at their own temperature and at -40 C and 100 C. The rows that bind are V- at -40 C (sf and ss), the centre at sf and fs at 25 C (within 0.03 of VDD) and the width at fs 100 C, where the window is narrowest.

The sizes were chosen by the search in ``studies/sizing/run.py``. Its objective is the least margin, in volts, of the eight rows over the thirteen points, each from one quasi-static triangle on the schematic. The search starts from the sizing drawn before the temperature rows (``studies/sizing/start.spice``) and varies the ten sizes that the generator takes: the widths of MN1 (which MN2 shares), MN3, MP1 (which MP2 shares) and MP3, and the six lengths. Widths move in nanometres within the limits of one finger in the row and of the Y contact, and lengths move on a log scale from 0.15 um to 2 um. Every candidate is drawn by ``fostr-layout``, which refuses what it cannot draw, and a candidate wider than 10 sites is refused before it is simulated.

.. list-table::
   :header-rows: 1

   * - Stage
     - Setting
   * - differential evolution (current-to-best/1/bin)
     - seed 15, 24 members, 25 generations, weight 0.6, crossover 0.8
   * - compass search from the best member
     - 8 rounds, steps of 20 nm in width and 5% in length, halved after a round without a better neighbour
   * - confirmation
     - the three best candidates drawn, extracted by ``signoff extract`` with ``parasitics = "rc"``, and run again at the thirteen points

The run below is ``python3 studies/sizing/run.py --jobs 6`` at commit e4c54e0, with ngspice 45 on this machine (8 cores), and took 3007 s. It chose the sizes that are drawn, as an earlier run of the same search had. It measured 732 distinct candidates, of which 129 were refused by the generator or for their width and none lost its window.

.. list-table::
   :header-rows: 1

   * - Width up to
     - Best least margin on the schematic (mV)
     - Row and point
   * - 7 sites
     - -36.27
     - ``inv_vminus_temp`` at sf_n40C_1v80
   * - 8 sites
     - -17.37
     - ``inv_width_temp`` at fs_100C_1v80
   * - 9 sites
     - -8.79
     - ``inv_width_temp`` at fs_100C_1v80
   * - 10 sites
     - -3.85
     - ``inv_vminus_temp`` at sf_n40C_1v80

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sites
     - Schematic (mV)
     - RC-extracted (mV)
     - Least row on the RC-extracted netlist
   * - rank 1
     - 10
     - -3.85
     - -5.63
     - ``inv_centre`` at sf_025C_1v80
   * - rank 2 (drawn)
     - 10
     - -4.04
     - -5.14
     - ``inv_centre`` at sf_025C_1v80
   * - rank 3
     - 10
     - -4.04
     - -5.19
     - ``inv_centre`` at sf_025C_1v80

The candidate with the best margin on the RC-extracted netlist is drawn. It differs from rank 1 only in MN3 (0.535 um against 0.53 um wide). The search found no sizing that meets every row at any width up to 10 sites. The best margin grows with every site added, and the search did not go past 10 sites. The rows that the drawn sizing misses (``inv_centre``, ``inv_vminus_temp`` and ``inv_width_temp``) stand in ``signoff/pending`` with their figures. A search of this size does not prove that no such sizing exists, only that 732 candidates around these two optima had none.

The search moved MP3 from 0.3 um to 1.545 um and made MP1 as short as the models allow. With the long MP3 the drift of V- at tt fell from 0.96 mV/K to 0.55 mV/K between -40 C and 100 C, and V+ moved by 2 mV over the same span. The kit's models scale each device's corner threshold shift with the inverse of its length and width, so the long MN1 and MP3 also move less between sf and fs.

Note that two fingers of a narrow device are not a wide device to the models. The kit bins its 1.8 V devices in width at 0.42 um, 0.55 um and 1.0 um. In a schematic probe with standard-threshold p devices, MN3 and MP3 at 0.42 um by 0.15 um and all other lengths 0.15 um (quasi-static triangle with 20 us legs, five corners), MN1 = MN2 = 1.0 um and MP1 = MP2 = 1.2 um as single devices gave a centre spread between fs and sf of 0.045 of VDD. The same widths drawn as two fingers of 0.5 um and 0.6 um gave 0.081. The benefit of the wide devices comes from their model bin, which a finger in this row cannot reach.

Hysteresis over corners and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table is the output of ``python3 studies/sizing/run.py --cell build/extracted/fostr__schmitt_inv_1.spice --slope-check`` at commit dbd2c3f, with ngspice 45, on the netlist that ``make extract`` (``signoff extract`` with ``parasitics = "rc"``) wrote from the drawn layout. Each process corner is one ngspice run that sets its temperatures in turn. A is held at 0 V for 2 us, rises linearly to VDD in 200 us and falls back to 0 V in 200 us. The run starts from ``.ic v(y)=VDD``, the state that A = 0 implies, without ``uic``. Y is unloaded. The options are ``reltol=1e-4`` and a maximum time step of 20 ns, with the ``hsa`` compatibility mode and one thread per run. V+ is the input voltage at which Y crosses VDD/2 on the rising leg, and V- the one at which it crosses on the falling leg, interpolated linearly between time points. A run fails unless Y crosses VDD/2 exactly once on each leg and never during the hold.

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
     - 1.0520
     - 0.7012
     - 0.3509
     - -0.0130
     - +118.0
     - +71.2
     - +100.9
     - +66.6
   * - tt_025C_1v80
     - 1.0495
     - 0.7431
     - 0.3064
     - -0.0021
     - +120.5
     - +113.1
     - +56.4
     - +50.3
   * - tt_100C_1v80
     - 1.0540
     - 0.7782
     - 0.2759
     - +0.0089
     - +116.0
     - +148.2
     - +25.9
     - +73.9
   * - ss_n40C_1v60
     - 0.9666
     - 0.5551
     - 0.4115
     - -0.0244
     - +73.4
     - -4.9
     - +161.5
     - +40.9
   * - ss_100C_1v60
     - 0.9417
     - 0.6805
     - 0.2612
     - +0.0070
     - +98.3
     - +120.5
     - +11.2
     - +36.9
   * - ff_n40C_1v95
     - 1.1229
     - 0.7900
     - 0.3329
     - -0.0095
     - +144.6
     - +107.5
     - +82.9
     - +40.0
   * - ff_100C_1v95
     - 1.1308
     - 0.8469
     - 0.2839
     - +0.0071
     - +136.7
     - +164.4
     - +33.9
     - +83.7
   * - sf_n40C_1v80
     - 1.0146
     - 0.6257
     - 0.3889
     - -0.0444
     - +155.4
     - -4.3
     - +138.9
     - +10.1
   * - sf_025C_1v80
     - 1.0083
     - 0.6734
     - 0.3349
     - -0.0329
     - +161.7
     - +43.4
     - +84.9
     - -5.1
   * - sf_100C_1v80
     - 1.0124
     - 0.7102
     - 0.3023
     - -0.0215
     - +157.6
     - +80.2
     - +52.3
     - +51.3
   * - fs_n40C_1v80
     - 1.0933
     - 0.7819
     - 0.3114
     - +0.0209
     - +76.7
     - +151.9
     - +61.4
     - +52.4
   * - fs_025C_1v80
     - 1.0935
     - 0.8182
     - 0.2753
     - +0.0310
     - +76.5
     - +188.2
     - +25.3
     - -1.9
   * - fs_100C_1v80
     - 1.0981
     - 0.8517
     - 0.2464
     - +0.0416
     - +71.9
     - +221.7
     - -3.6
     - +15.1

The least margin is -5.14 mV, of ``inv_centre`` at sf_025C_1v80. The other misses are ``inv_vminus_temp`` at ss_n40C_1v60 (-4.88 mV) and sf_n40C_1v80 (-4.33 mV), ``inv_width_temp`` at fs_100C_1v80 (-3.60 mV) and ``inv_centre`` at fs_025C_1v80 (-1.87 mV). ``signoff run`` gives the same thresholds with its own bench (``inv_centre`` -0.0329 of VDD at sf_025C_1v80, ``inv_vminus_temp`` 0.3469 of VDD at ss_100C_1v60 -40 C and ``inv_width_temp`` 0.2461 V at fs_025C_1v80 100 C, at commit dbd2c3f). The previous sizing met every nominal row by 12.5 mV, but ``signoff run`` at commit 5416937 measured its V- at sf_025C_1v80 -40 C as 0.3217 of VDD, 50.9 mV short of ``inv_vminus_temp``.

The implied rise/fall skew on a slow ramp is (V+ + V- - VDD) / VDD, twice the centre, as a percentage of the ramp, positive when the rising input edge is the later. ``sky130_fd_sc_hd__buf_1`` is beside it, with its DC switching point in place of both thresholds, from ``python3 studies/kit_switching/run.py --thresholds build/studies/sizing-check/results-leg200us.json`` at commit dbd2c3f (same models, the kit's schematic netlist). The largest magnitude is 8.9% for the inverter and 24.1% for ``buf_1``, both at sf_n40C_1v80. At fs_100C_1v80 the inverter's 8.3% is above ``buf_1``'s 2.9%, and at fs_025C_1v80 its 6.2% is above ``buf_1``'s 0.2%. A transient of ``buf_1`` on a 100 ns ramp at sf_n40C_1v80 gives a skew of -23.95% against the -24.10% of its switching point (``tests/python/test_kit_switching.py``).

.. list-table::
   :header-rows: 1

   * - Point
     - fostr__schmitt_inv_1 (%)
     - sky130_fd_sc_hd__buf_1 (%)
   * - tt_n40C_1v80
     - -2.6
     - -13.5
   * - tt_025C_1v80
     - -0.4
     - -10.7
   * - tt_100C_1v80
     - +1.8
     - -7.7
   * - ss_n40C_1v60
     - -4.9
     - -15.3
   * - ss_100C_1v60
     - +1.4
     - -7.2
   * - ff_n40C_1v95
     - -1.9
     - -13.0
   * - ff_100C_1v95
     - +1.4
     - -8.9
   * - sf_n40C_1v80
     - -8.9
     - -24.1
   * - sf_025C_1v80
     - -6.6
     - -21.0
   * - sf_100C_1v80
     - -4.3
     - -17.8
   * - fs_n40C_1v80
     - +4.2
     - -2.3
   * - fs_025C_1v80
     - +6.2
     - +0.2
   * - fs_100C_1v80
     - +8.3
     - +2.9

Slope of the triangle
~~~~~~~~~~~~~~~~~~~~~

The same run repeated every point with legs of 400 us, which halves the input slope. At 25 C and 100 C no threshold moved by more than 0.67 mV. At -40 C the triangle is not quasi-static: V+ fell by 7.40 mV at ss_n40C_1v60, 3.98 mV at sf_n40C_1v80, 2.55 mV at tt_n40C_1v80 and 1.32 mV at fs_n40C_1v80, past the study's 1 mV, while V- moved by at most 1.07 mV. The cell regenerates slowly near V+ when cold, so a faster ramp carries A further past it. An earlier run on the previous drawing moved V+ at ss_n40C_1v60 by a further 4.2 mV between 400 us and 800 us legs, so even 400 us legs are not the static value there.

The bench and the study therefore read V+ high at -40 C by several millivolts. This moves the centre at those points up by half the shift, at most 3.7 mV at ss_n40C_1v60, and leaves V- as it is. No row at -40 C changes its verdict with the longer legs: the binding rows there are ``inv_vminus_temp``, which V+ does not enter, and ``inv_centre_temp`` at sf_n40C_1v80, whose 10.1 mV of margin would shrink by about 2 mV. The benches keep legs of 200 us.

.. list-table::
   :header-rows: 1

   * - Point
     - V+ shift (mV)
     - V- shift (mV)
   * - tt_n40C_1v80
     - -2.55
     - +0.19
   * - tt_025C_1v80
     - -0.47
     - -0.06
   * - tt_100C_1v80
     - -0.25
     - +0.22
   * - ss_n40C_1v60
     - -7.40
     - +1.07
   * - ss_100C_1v60
     - -0.36
     - +0.20
   * - ff_n40C_1v95
     - -0.51
     - +0.12
   * - ff_100C_1v95
     - -0.09
     - +0.07
   * - sf_n40C_1v80
     - -3.98
     - +0.20
   * - sf_025C_1v80
     - -0.67
     - -0.04
   * - sf_100C_1v80
     - -0.04
     - +0.05
   * - fs_n40C_1v80
     - -1.32
     - +0.22
   * - fs_025C_1v80
     - -0.33
     - +0.17
   * - fs_100C_1v80
     - -0.07
     - +0.26

Cross-check
~~~~~~~~~~~

The quasi-static thresholds are compared at tt with a second kind of simulation by ``tests/python/test_sizing_crosscheck.py``. After A has set the state at a rail for 2 us, it steps to 10 mV either side of each threshold and is held for 20 us. Y must switch past the threshold and hold short of it. Two separate ``.dc`` sweeps of an earlier schematic were tried first as the second simulation (``dc va 0 1.8 0.001`` then ``dc va 1.8 0 -0.001`` in one ngspice 45 run at tt). The up sweep crossed VDD/2 seven times between 0.69 V and 0.97 V, because the solver jumped between the two branches of the window, so it was not used. The sweep-method study in ``doc/hysteresis.rst`` shows why: in the ``hsa`` compatibility mode that the sky130 decks run in, ngspice solves many points of such a sweep afresh. The benches ``inv_hysteresis`` and ``inv_steps`` measure and confirm the same thresholds at all five corners in ``signoff run``.
