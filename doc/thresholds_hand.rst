Hand values against ngspice
---------------------------

The hand values of V+ and V- are computed by ``fostr-thresholds`` from a threshold VT and a gain K fitted to each of the six devices at each corner. They are compared with the thresholds that ngspice gives on the extracted netlist of the cell. The study ``studies/hand_thresholds/run.py`` makes the fits, calls the tool and tabulates both. It fails only when a run, an input or the tool fails, never on the size of a difference.

Device fits
~~~~~~~~~~~

Every device is simulated alone at its drawn size, with the width, length and ``m`` of ``cells/fostr__schmitt_inv_1.spice`` read from the schematic. Source and body are at the rail (0 V for the n devices, VDD for the p devices), and the drain is at ``|Vds|`` = VDD. The gate is set to ``|Vgs|`` = 1.0 V and 1.3 V at every corner. Both points lie below the lowest VDD (1.6 V at ss), so the drain at VDD keeps each device saturated. The models are the ``.lib`` sections of ``sky130A/libs.tech/combined/sky130.lib.spice`` in ``/opt/pdk`` named by the corner's process, at the corner's temperature. Each corner is one ngspice operating point with one thread, in its own folder under ``build/studies/hand_thresholds/``, and at most three corners run at once.

The two bias points lie near the gate voltages at which the devices set the thresholds. MN1's ``|Vgs|`` at the switch is V+ itself and MP1's is VDD − V-, which the ngspice values below put at 0.96 to 1.18 V and 0.95 to 1.20 V. MN3 and MP3 work higher. Estimated from the same table without body effect, MN3's ``|Vgs|`` (VDD − V+ + VT(MN2)) is 1.16 to 1.34 V and MP3's (V- + VT(MP2)) is 1.38 to 1.61 V, so MP3 works above the fitted range.

The square law makes the square root of the drain current linear in the gate voltage:

::

    sqrt(Id) = sqrt(K) * (|Vgs| - VT)

A straight line through the two points, V1 < V2 with currents I1 and I2, gives:

::

    K  = ((sqrt(I2) - sqrt(I1)) / (V2 - V1))^2
    VT = V1 - sqrt(I1 / K)

The fit sorts the points by gate voltage and refuses a current that is not positive or does not rise from V1 to V2. K is that of the whole device, so it includes both fingers of MN1 and MP1. The fitted values are written to ``build/studies/hand_thresholds/CORNER/square_law.txt`` in the tool's input format.

.. list-table:: Fitted VT (V)
   :header-rows: 1

   * - Corner
     - MN1
     - MN2
     - MN3
     - MP1
     - MP2
     - MP3
   * - tt_025C_1v80
     - 0.550
     - 0.547
     - 0.514
     - 0.770
     - 0.804
     - 0.865
   * - ss_100C_1v60
     - 0.519
     - 0.517
     - 0.558
     - 0.711
     - 0.731
     - 0.782
   * - ff_n40C_1v95
     - 0.570
     - 0.567
     - 0.431
     - 0.792
     - 0.859
     - 0.925
   * - sf_025C_1v80
     - 0.491
     - 0.488
     - 0.316
     - 0.854
     - 0.876
     - 0.919
   * - fs_025C_1v80
     - 0.609
     - 0.607
     - 0.696
     - 0.660
     - 0.705
     - 0.779

.. list-table:: Fitted K (uA/V²)
   :header-rows: 1

   * - Corner
     - MN1
     - MN2
     - MN3
     - MP1
     - MP2
     - MP3
   * - tt_025C_1v80
     - 229.3
     - 117.6
     - 147.0
     - 290.2
     - 139.3
     - 38.8
   * - ss_100C_1v60
     - 156.0
     - 80.2
     - 108.3
     - 214.6
     - 100.5
     - 27.3
   * - ff_n40C_1v95
     - 330.2
     - 168.5
     - 181.9
     - 365.6
     - 190.6
     - 51.4
   * - sf_025C_1v80
     - 223.5
     - 114.4
     - 120.4
     - 283.1
     - 129.7
     - 31.1
   * - fs_025C_1v80
     - 235.6
     - 121.0
     - 182.0
     - 277.0
     - 137.3
     - 41.8

Results
~~~~~~~

The ngspice values are those of ``signoff sim signoff/fostr.toml inv_hysteresis``, which extracts the layout with wire resistance (``parasitics = "rc"`` in ``signoff/fostr.toml``) and runs ``benches/schmitt_inv_hysteresis.sp`` (one quasi-static up-then-down triangle with 200 us legs) at all five corners. The study reads V+/VDD and V-/VDD from its ``values.csv`` and scales them by the corner's VDD.

The tables in this section were made by ``python3 studies/hand_thresholds/run.py`` at commit ee7586e (branch ``hand``), after ``make layout`` and ``signoff sim signoff/fostr.toml inv_hysteresis`` at the same commit, with ngspice 45. The study writes them to ``build/studies/hand_thresholds/table.rst``.

.. list-table:: Hand values against ngspice
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Hand V+ (V)
     - ngspice V+ (V)
     - Difference (mV)
     - Hand V- (V)
     - ngspice V- (V)
     - Difference (mV)
   * - tt_025C_1v80
     - 1.80
     - 1.1205
     - 1.0893
     - +31.2
     - 0.7707
     - 0.7052
     - +65.4
   * - ss_100C_1v60
     - 1.60
     - 0.9918
     - 0.9612
     - +30.6
     - 0.6693
     - 0.6479
     - +21.4
   * - ff_n40C_1v95
     - 1.95
     - 1.2160
     - 1.1775
     - +38.5
     - 0.8604
     - 0.7463
     - +114.1
   * - sf_025C_1v80
     - 1.80
     - 1.1178
     - 1.0719
     - +45.9
     - 0.7210
     - 0.6452
     - +75.8
   * - fs_025C_1v80
     - 1.80
     - 1.1244
     - 1.1101
     - +14.3
     - 0.8417
     - 0.7708
     - +70.9

Every hand value lies above the ngspice value, V+ by 14 to 46 mV and V- by 21 to 114 mV. The V- estimate departs most at ff and least at ss.

Threshold cross-check
~~~~~~~~~~~~~~~~~~~~~

The fitted VT is checked against the threshold that the BSIM4 model itself reports at the same bias, ngspice's ``vth`` of the device. In the sky130 models each device is a subcircuit that wraps one ``m`` element named after the model, so the vector of MN1 at 1.0 V is ``@m.xmn1_1000mv.msky130_fd_pr__nfet_01v8[vth]`` (the name was confirmed with ``show`` and ``print``). The model reports vth as a positive magnitude for the p devices as well. The study prints the comparison for every device at every corner. The table below is that of tt.

.. list-table:: Fitted VT against the BSIM vth at tt_025C_1v80
   :header-rows: 1

   * - Device
     - Fitted VT (V)
     - vth at 1 V (V)
     - vth at 1.3 V (V)
     - VT − vth at 1 V (mV)
     - VT − vth at 1.3 V (mV)
   * - MN1
     - 0.5500
     - 0.6275
     - 0.6288
     - -77.4
     - -78.7
   * - MN2
     - 0.5474
     - 0.6275
     - 0.6289
     - -80.2
     - -81.5
   * - MN3
     - 0.5144
     - 0.7762
     - 0.7788
     - -261.8
     - -264.4
   * - MP1
     - 0.7700
     - 0.8485
     - 0.8506
     - -78.5
     - -80.7
   * - MP2
     - 0.8040
     - 0.8725
     - 0.8744
     - -68.5
     - -70.5
   * - MP3
     - 0.8654
     - 0.9223
     - 0.9237
     - -56.9
     - -58.3

For MN1 at tt the fitted VT of 0.5500 V lies 77 mV below the model's vth of 0.6275 V at 1.0 V and 79 mV below 0.6288 V at 1.3 V, about 12%. A VT off by a factor of 2 (0.275 V or 1.100 V) or with its sign lost (−0.550 V) would lie at least 0.35 V away. The test ``test_fitted_vt_is_near_the_bsim_vth`` in ``tests/python/test_hand_thresholds.py`` runs MN1 and MP1 at tt in one ngspice run and requires the fitted VT within 0.15 V of vth at both bias points. It took 8 to 11 s on this machine, almost all of it in reading the models.

The two thresholds are not the same quantity. vth is the model's threshold at the device's own ``Vds`` and ``Vbs``, including the lowering by the drain at VDD, and it barely depends on the gate (it moves by at most 3.4 mV between the two bias points at any corner). The fitted VT is where the straight line through two points of ``sqrt(Id)`` reaches zero. Above threshold the real ``sqrt(Id)`` rises less than linearly, because mobility degradation and velocity saturation reduce the current at high gate voltage, so a line through two points well above threshold meets the axis below vth. Over all five corners the fitted VT lies 35 to 97 mV below vth for MN1, MN2, MP1, MP2 and MP3, and 189 to 365 mV below for MN3.

Departures
~~~~~~~~~~

The run gives the size of the differences but does not separate their causes. The departures of the derivation that can produce them are these:

* The square law holds only near the fit. VT and K describe the line through 1.0 V and 1.3 V, and MP3 works above that range at the falling threshold. The fit is poorest for MN3, the one n device at minimum length (L = 0.15 um): its fitted VT moves from 0.316 V (sf) to 0.696 V (fs) while its vth moves from 0.667 V to 0.885 V. MP1 and MP2 are also near minimum length, but their fitted VT lies 56 to 97 mV below vth, in the range of the longer devices.
* Body effect is left out of every fit, because each device is simulated with its source on the rail. In the circuit the sources of MN2 and MN3 sit at ``nstack`` and those of MP2 and MP3 at ``pstack``. A rise common to VT(MN2) and VT(MN3) cancels in V+, because they enter as VT(MN2) − VT(MN3). Only the difference of the two rises moves V+, divided by 1 + sqrt(bn). The same holds for MP2 and MP3 in V-. The run does not measure these rises.
* MN1 is at the edge of saturation at the switch. The derivation assumes it saturated, which holds only while VT(MN1) ≥ VT(MN2). The fitted VT(MN1) exceeds VT(MN2) by 1.7 to 3.7 mV, so MN1 sits just inside saturation in the hand model. A rise of VT(MN2) by body effect of more than those few millivolts takes it into the linear region. A linear MN1 carries less current than the formula assumes, which alone would put the ngspice V+ above the hand value. The table shows it below, so other terms outweigh this one.
* MP1 is past the edge at every corner. The fitted VT(MP2) exceeds VT(MP1) by 20 to 68 mV, the most at ff, so with the fitted thresholds, and without body effect, MP1 works in the linear region at the switch and carries less current than the formula assumes. That would lower ``pstack`` and move the real V- below the hand value, which is the direction of the table.
* The hand values mark the onset of the switch, while the bench reads the input at which Y crosses VDD/2 (see Rising threshold). The run does not measure the gap between the two.
