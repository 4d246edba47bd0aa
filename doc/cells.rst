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

MN1 to MN3 and MP1 to MP3 are those of ``fostr__schmitt_inv_1``, with the stage's output named ``y`` in place of Y.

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
     - 0.42
     - 0.15

The cell is 12 sites wide (5.52 um by 2.72 um, 15.0144 um2). The area goal of 7 sites (8.7584 um2) is not met and stands in ``signoff/pending`` with this area. The 10-site Schmitt stage leaves no diffusion that the output inverter could share, because the stage's outer columns are its output and the feedback rails.

Output stage
~~~~~~~~~~~~

On a linear ramp of time T the rise delay (input 50% to X 50%, X rising) is (V+/VDD - 0.5) T plus the stage delay on that edge, and the fall delay is (0.5 - V-/VDD) T plus the stage delay on the other. Their difference is 2 x centre x T plus the difference of the stage delays, so the output stage can trim the skew but not undo an off-centre window. MP4's width was chosen by ``studies/buffer_ratio/run.py``, which sweeps it from 0.42 um to 1.0 um (one finger) on the schematic with a 10 ns ramp into 10 fF at the five corners and takes the width with the least skew at the worse of sf and fs. A narrower MP4 delays X's rise, which helps at sf and costs a little at fs. The signed skew below is rise delay less fall delay, in percent of the ramp (``make -C studies/buffer_ratio``, 31 widths in about 72 s with three runs at a time, at commit 0f63c30).

.. list-table::
   :header-rows: 1

   * - MP4 W (um)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.42 (drawn)
     - -1.68
     - -0.56
     - -2.16
     - -6.58
     - +4.04
   * - 0.44
     - -1.79
     - -0.79
     - -2.24
     - -6.74
     - +3.97
   * - 0.79 (``buf_1``'s p width)
     - -2.88
     - -2.59
     - -2.98
     - -8.19
     - +3.10
   * - 1.00
     - -3.25
     - -3.10
     - -3.21
     - -8.61
     - +2.77

No width meets the 6% row at sf. The window's centre there, -0.0317 of VDD on the schematic, gives -6.34% by itself, and the stage delays add to it at every width. Probes with the study's ``--netlist`` option on edited copies of the schematic gave -5.94% at sf for MP4 0.42 um by 0.25 um, and -5.74% with MN4 widened to 0.65 um as well. The extraction adds about half a point at sf (-7.05% against -6.58% for the drawn sizes), so neither would meet the row on the drawn cell, and both slow X's rise further. They were not drawn. On the netlist that ``signoff extract`` writes for the drawn cell (``make -C studies/buffer_ratio check``) the 10 ns skew is -2.32% at tt, -1.02% at ss, -2.91% at ff, -7.05% at sf and +3.25% at fs.

The price of the narrow MP4 is a weak rise. With a fast input the stage delays into 10 fF are 364 ps rising and 296 ps falling at tt, against 162 ps and 137 ps for ``sky130_fd_sc_hd__buf_1``, and the largest rise transition in the Liberty (50 ns into 45 fF) is 1.24 ns at tt against 0.56 ns falling. The Schmitt stage accounts for most of the delay, because its long MP3 and the two-finger stack load ``y``.

Against the kit
~~~~~~~~~~~~~~~

The table is from ``signoff run signoff/fostr.toml`` at commit d1df9a5 on the RC-extracted netlists, each corner at its own temperature. ``buf_1`` is the kit's cell extracted from the kit's layout by ``signoff`` in the same decks, on the same sources and loads. Its switching point is one value, because it has no window. Skew is the magnitude of the rise delay less the fall delay, in percent of the ramp. Edges are the crossings of VDD/2 by the output on the rising and on the falling leg of the ``buf_noise`` ramp (10 us legs with uniform noise of ±0.1 V that changes every 10 ns, seed 1).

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
     - 0.5832
     - 0.4127
     - 0.3069
     - -0.0021
     - 0.4464
     - 2.32 / 10.45
     - 0.34 / 10.64
     - 1, 1 / 35, 25
   * - ss_100C_1v60
     - 0.5888
     - 0.4252
     - 0.2617
     - +0.0070
     - 0.4639
     - 0.96 / 7.41
     - 1.66 / 7.11
     - 1, 1 / 41, 27
   * - ff_n40C_1v95
     - 0.5760
     - 0.4051
     - 0.3332
     - -0.0094
     - 0.4350
     - 2.91 / 12.46
     - 0.85 / 12.97
     - 1, 1 / 31, 35
   * - sf_025C_1v80
     - 0.5604
     - 0.3741
     - 0.3353
     - -0.0328
     - 0.3948
     - 7.03 / 20.49
     - 5.16 / 20.95
     - 1, 1 / 41, 37
   * - fs_025C_1v80
     - 0.6075
     - 0.4545
     - 0.2754
     - +0.0310
     - 0.5009
     - 3.25 / 0.21
     - 6.32 / 0.25
     - 1, 1 / 27, 43

The buffer gives one output edge per input edge at every corner, where ``buf_1`` gives 25 to 43. Its skew is a third or less of ``buf_1``'s at tt, ss, ff and sf. At fs the kit cell's switching point sits at VDD/2 and its skew nearly vanishes, while the buffer's window sits high, so the stretch row ``buf_skew_vs_kit`` (at most half of ``buf_1``'s skew) is missed there with a ratio of 25.1. The rows that fail are those of the window's centre (``buf_centre`` at sf and fs), the skew that follows from it (``buf_skew_10ns`` at sf with 7.03% and ``buf_skew_100ns`` at fs with 6.32%) and, over temperature, ``buf_vminus_temp`` (0.3465 of VDD at ss -40 C, 0.3476 at sf -40 C) and ``buf_width_temp`` (0.2464 V at fs 100 C). They follow the inverter's misses, because the stage is the same, and stand in ``signoff/pending``. The skew over temperature stays within its 10% at every point, with 7.97% at fs 100 C the largest.

Cross-checks
~~~~~~~~~~~~

``studies/buffer_checks/run.py`` (``make -C studies/buffer_checks``) checks each new kind of figure once by a second way, on the extracted netlists through ``signoff sim``. At commit d1df9a5 it took 30 s, and both comparisons agreed.

The noisy-edge count is made again from the waveform that ``buf_noise`` saves with ``wrdata``. At tt the Python count of the crossings of 0.9 V, split where the falling ramp starts (17 us), gave 1 and 1 for the buffer and 35 and 25 for ``buf_1``, equal to the bench's counts.

The 100 ns skew is worked by hand at sf from the ``buf_hysteresis`` centre and the stage delays of ``buf_skew``'s fast edges. Rise is X rising and fall is X falling, so a negative skew means that X rises sooner than it falls. With a centre of -0.03275 of VDD, 2 x centre x 100% is -6.55%. The stage delays (425.1 ps rising, 312.1 ps falling) add +0.11% on a 100 ns ramp, for -6.44% by hand. The bench measured rise 11.30 ns and fall 16.47 ns, or -5.16%. Both edges have the same sign and the difference (1.27 points, 20% of the hand value) is within the study's 30%, which still catches a factor of 2 or swapped edges. The remainder was not broken down further. It is expected from the difference between the quasi-static window and the switching points on a 100 ns ramp, where the stage's own delay depends on how fast the input overdrives it.
