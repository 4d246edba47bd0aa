Schmitt inverter thresholds
===========================

The switching thresholds of ``fostr__schmitt_inv_1`` can be estimated by hand from the saturation currents of its stacked devices. V+ is the input voltage at which Y starts to fall while A rises, and V- the one at which Y starts to rise while A falls. The formulas below are computed by ``risingThreshold`` and ``fallingThreshold`` in ``src/hand/thresholds.h`` (library ``fostr_hand``) and by the command ``fostr-thresholds``. The hand values are estimates for sizing. They are compared with ngspice and never used as pass marks.

Every device obeys the square law in saturation with its own threshold and gain, because the six devices have different lengths:

::

    Id = K * (|Vgs| - VT)^2

VT is the threshold magnitude in volts, positive for n and p devices alike, and K is in A/V². K carries no factor 1/2, as in the reference "Simulation Method for the Schmitt Trigger", part 1. Only the ratios of the K values enter the thresholds:

::

    bn = K(MN1) / K(MN3)
    bp = K(MP1) / K(MP3)

Body effect, channel-length modulation and subthreshold current are neglected. The device names and nodes are those of ``doc/cells.rst``.

Rising threshold
----------------

Before the switch, A is rising, Y is at VDD and MN2 is off. MP3 is off as well, because its gate is at VDD and its source (pstack) is not above VDD. MN1 and MN3 therefore carry the same current through ``nstack``.

.. list-table::
   :header-rows: 1

   * - Device
     - Vgs
     - Vds
     - Region
   * - MN1
     - A
     - V(nstack)
     - saturation (assumed, see the validity limits)
   * - MN3
     - VDD − V(nstack)
     - VDD − V(nstack)
     - saturation whenever on, because Vds = Vgs
   * - MN2
     - A − V(nstack)
     - VDD − V(nstack)
     - off until Vgs reaches VT(MN2)

Equating the two saturation currents gives the current equation:

::

    K(MN1) * (A - VT(MN1))^2 = K(MN3) * (VDD - V(nstack) - VT(MN3))^2

Both overdrives are positive while both devices conduct, so the positive square root is taken:

::

    sqrt(bn) * (A - VT(MN1)) = VDD - V(nstack) - VT(MN3)

Y starts to fall when MN2 turns on, that is when A − V(nstack) = VT(MN2). Substituting V(nstack) = A − VT(MN2) at that point gives:

::

    sqrt(bn) * (A - VT(MN1)) = VDD - A + VT(MN2) - VT(MN3)

Solving for A gives the rising threshold:

::

    V+ = (VDD + VT(MN2) - VT(MN3) + sqrt(bn) * VT(MN1)) / (1 + sqrt(bn))

Once MN2 conducts, Y falls and reduces the gate drive of MN3, which lowers ``nstack`` and turns MN2 on harder. The loop is regenerative, so V+ marks the onset of the switch. The benches measure the input voltage at which Y crosses VDD/2, which is a different definition.

Falling threshold
-----------------

Before the switch, A is falling, Y is at 0 V and MP2 is off. MN3 is off, because its gate is at 0 V. MP1 and MP3 carry the same current through ``pstack``.

.. list-table::
   :header-rows: 1

   * - Device
     - Vsg
     - Vsd
     - Region
   * - MP1
     - VDD − A
     - VDD − V(pstack)
     - saturation (assumed, see the validity limits)
   * - MP3
     - V(pstack)
     - V(pstack)
     - saturation whenever on, because Vds = Vgs
   * - MP2
     - V(pstack) − A
     - V(pstack)
     - off until Vsg reaches VT(MP2)

The current equation and its positive square root are:

::

    K(MP1) * (VDD - A - VT(MP1))^2 = K(MP3) * (V(pstack) - VT(MP3))^2
    sqrt(bp) * (VDD - A - VT(MP1)) = V(pstack) - VT(MP3)

Y starts to rise when V(pstack) − A = VT(MP2). Substituting V(pstack) = A + VT(MP2) gives:

::

    sqrt(bp) * (VDD - A - VT(MP1)) = A + VT(MP2) - VT(MP3)

Solving for A gives the falling threshold:

::

    V- = (sqrt(bp) * (VDD - VT(MP1)) - VT(MP2) + VT(MP3)) / (1 + sqrt(bp))

The two results are mirrors of each other. When the p devices have the same thresholds and K ratio as the n devices, V- = VDD − V+ and the window is centred on VDD/2.

Equal thresholds
----------------

With VT(MN1) = VT(MN2) = VT(MN3) = VTN and VT(MP1) = VT(MP2) = VT(MP3) = ``|VTP|``, the general results reduce to the forms of the architecture:

::

    V+ = (VDD + sqrt(bn) * VTN) / (1 + sqrt(bn))  = VTN + (VDD - VTN) / (1 + sqrt(bn))
    V- = sqrt(bp) * (VDD - |VTP|) / (1 + sqrt(bp))  = (VDD - |VTP|) - (VDD - |VTP|) / (1 + sqrt(bp))

V+ falls from VDD towards VTN as bn grows, and V- rises from 0 V towards VDD − ``|VTP|`` as bp grows. In the general case the derivatives with respect to sqrt(bn) and sqrt(bp) are:

::

    dV+ / dsqrt(bn) = -(VDD + VT(MN2) - VT(MN3) - VT(MN1)) / (1 + sqrt(bn))^2
    dV- / dsqrt(bp) =  (VDD + VT(MP2) - VT(MP3) - VT(MP1)) / (1 + sqrt(bp))^2

Each numerator is (1 + sqrt(b)) times the overdrive of MN1 or MP1 at the switching point. It is positive wherever the result is valid, so V+ always falls with bn and V- always rises with bp.

Validity limits
---------------

A result is refused (``fostr::hand::OutsideValidity``) when it lies past one of the limits below. The overdrive of MN3 at the switching point is sqrt(bn) times that of MN1, so MN1 and MN3 turn off together and one limit covers both. The same holds for MP1 and MP3. The limit on the overdrive is strict, because with both devices off no current sets the stack node. The others admit their boundary.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Condition at the switching point
     - Message names
   * - V+
     - A − VT(MN1) > 0, that is VDD + VT(MN2) − VT(MN3) − VT(MN1) > 0
     - MN1 is off, and MN3 with it
   * - V+
     - V(nstack) = A − VT(MN2) ≥ 0
     - nstack lies below VGND
   * - V+
     - V+ ≤ VDD
     - V+ lies above VDD
   * - V-
     - VDD − A − VT(MP1) > 0, that is VDD + VT(MP2) − VT(MP3) − VT(MP1) > 0
     - MP1 is off, and MP3 with it
   * - V-
     - V(pstack) = A + VT(MP2) ≤ VDD
     - pstack lies above VPWR
   * - V-
     - V- ≥ 0
     - V- lies below VGND

The limits that follow from these need no test of their own. V(nstack) = VDD − VT(MN3) − (overdrive of MN3) stays below VDD, and V+ > VT(MN1) > 0. V(pstack) stays above 0 V and V- below VDD in the same way. MN3 and MP3 are saturated whenever they conduct.

A zero, negative or non-finite VDD, threshold or K is refused as bad input (``std::invalid_argument``), with the name of the argument in the message.

The following are assumptions of the derivation and are not tested:

* MN1 is saturated only when V(nstack) ≥ A − VT(MN1), that is when VT(MN1) ≥ VT(MN2). With equal thresholds MN1 sits exactly at the edge of saturation. Fitted thresholds of MN1 and MN2 differ by their lengths and by fit scatter, so a test here would refuse many cases for a difference that does not matter. When VT(MN2) exceeds VT(MN1) by d, MN1 is in the linear region and carries K(MN1) · ((A − VT(MN1))² − d²), so the formula overstates its current by the relative amount (d / (A − VT(MN1)))². The same holds for MP1 when VT(MP2) exceeds VT(MP1).
* The sources of MN2 and MN3 sit at V(nstack), and those of MP2 and MP3 at V(pstack), so body effect raises their real thresholds. The thresholds passed in are used as they are given.
* The square law describes the short devices (MN2, MP1 and MP2) less well than the longer ones, and describes no device near its threshold.
* The output holds its rail until MN2 or MP2 turns on.

Worked cases
------------

The cases below are checked by the ctest tests ``thresholds.rising_worked_case``, ``thresholds.falling_worked_case``, ``thresholds.equal_threshold_worked_case`` and ``thresholds_tool.good`` (input ``tests/cases/thresholds/good.txt``).

Rising, with VDD = 1.8 V, VT(MN1) = 0.5 V, VT(MN2) = 0.45 V, VT(MN3) = 0.4 V, K(MN1) = 400 uA/V² and K(MN3) = 100 uA/V², so bn = 4 and sqrt(bn) = 2:

::

    V+ = (1.8 + 0.45 - 0.4 + 2 * 0.5) / (1 + 2) = 2.85 / 3 = 0.95 V
    V(nstack) = 0.95 - 0.45 = 0.5 V
    MN1: 400e-6 * (0.95 - 0.5)^2      = 400e-6 * 0.2025 = 81 uA
    MN3: 100e-6 * (1.8 - 0.5 - 0.4)^2 = 100e-6 * 0.81   = 81 uA

Falling, with VDD = 1.8 V, VT(MP1) = 0.5 V, VT(MP2) = 0.45 V, VT(MP3) = 0.4 V, K(MP1) = 225 uA/V² and K(MP3) = 100 uA/V², so bp = 2.25 and sqrt(bp) = 1.5:

::

    V- = (1.5 * (1.8 - 0.5) - 0.45 + 0.4) / (1 + 1.5) = 1.9 / 2.5 = 0.76 V
    V(pstack) = 0.76 + 0.45 = 1.21 V
    MP1: 225e-6 * (1.8 - 0.76 - 0.5)^2 = 225e-6 * 0.2916 = 65.61 uA
    MP3: 100e-6 * (1.21 - 0.4)^2       = 100e-6 * 0.6561 = 65.61 uA

Equal thresholds of 0.5 V with the same ratios give V+ = (1.8 + 2 × 0.5) / 3 = 0.9333 V and V- = 1.5 × 1.3 / 2.5 = 0.78 V.

Command-line tool
-----------------

``fostr-thresholds FILE`` is built into ``build/cmake`` by ``make unit``. FILE holds one ``key = value`` line for every key below, each exactly once, in any order. ``#`` starts a comment, and blank lines are allowed. Thresholds are positive magnitudes.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - ``vdd``
     - supply voltage (V)
   * - ``mn1.vt``, ``mn2.vt``, ``mn3.vt``
     - threshold magnitudes of the n devices (V)
   * - ``mn1.k``, ``mn3.k``
     - K of MN1 and MN3 (A/V²)
   * - ``mp1.vt``, ``mp2.vt``, ``mp3.vt``
     - threshold magnitudes of the p devices (V)
   * - ``mp1.k``, ``mp3.k``
     - K of MP1 and MP3 (A/V²)

A value is a decimal number with an optional exponent (``0.45``, ``400e-6``). On success the tool prints exactly two lines with nine significant digits and exits with 0:

::

    vplus = 0.950000000
    vminus = 0.760000000

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
     - Standard error
   * - 0
     - both thresholds printed
     - nothing
   * - 1
     - V+ or V- lies past a validity limit, and nothing is printed on standard output
     - ``fostr-thresholds: FILE: rising threshold: ...`` or ``falling threshold: ...``, one line for each refused threshold
   * - 2
     - the file cannot be read, or a line cannot be parsed, or a key is unknown, missing or repeated, or a value is not a finite number or not positive, or FILE is not given
     - ``fostr-thresholds: FILE:LINE: ...``, one line for each problem. A missing key is reported at the last line of the file. An unreadable file is reported without a line number.

The falling threshold of the reference
--------------------------------------

The reference "Simulation Method for the Schmitt Trigger", part 1, writes the p threshold VTP as a negative number, calls the node ``pstack`` VY and uses K without a factor 1/2. Its current equation for the falling input, with VOut = 0, is:

::

    K_P1 * (VIn - VDD - VTP)^2 = K_P3 * (VOut - VY - VTP)^2

and the switching point is VIn = VTP + VY. It then prints the falling threshold as:

::

    V- = VTP + VY = (VDD + sqrt(β) * VTP) / (1 + sqrt(β)) = VTN + (VDD + VTP) / (1 + sqrt(β)),   β = K_P1 / K_P3

and states that a larger β raises V-. The printed line does not follow from the equation above it, for three reasons.

The first form is the rising threshold with VTN replaced by VTP. It falls with β, because its derivative is:

::

    d/dsqrt(β) (VDD + sqrt(β) * VTP) / (1 + sqrt(β)) = (VTP - VDD) / (1 + sqrt(β))^2 < 0

The second form is not equal to the first. The first can be rewritten as VTP + (VDD − VTP) / (1 + sqrt(β)), while the printed second form holds VTN and VDD + VTP.

The current equation gives a different result. Both bracketed terms are negative while MP1 and MP3 conduct, so the square root is sqrt(β) · (VDD + VTP − VIn) = VY + VTP. Substituting VY = VIn − VTP gives:

::

    V- = sqrt(β) * (VDD + VTP) / (1 + sqrt(β))

Because VDD + VTP = VDD − ``|VTP|``, this is the equal-threshold form of V- given above, and it rises with β. For VDD = 1.8 V, VTP = −0.5 V and VTN = 0.5 V the three expressions give the values below. Only the last rises with β, and the printed first form agrees with it only at β = 1.

.. list-table::
   :header-rows: 1

   * - β
     - printed first form (V)
     - printed second form (V)
     - from the current equation (V)
   * - 1
     - 1.3 / 2 = 0.65
     - 0.5 + 1.3 / 2 = 1.15
     - 1.3 / 2 = 0.65
   * - 2.25
     - 1.05 / 2.5 = 0.42
     - 0.5 + 1.3 / 2.5 = 1.02
     - 1.95 / 2.5 = 0.78
   * - 4
     - 0.8 / 3 = 0.2667
     - 0.5 + 1.3 / 3 = 0.9333
     - 2.6 / 3 = 0.8667

The rising threshold printed in the same part follows from its current equation and agrees with the equal-threshold form above.

Hand values against ngspice
---------------------------

The hand values of V+ and V- are computed by ``fostr-thresholds`` from a threshold VT and a gain K fitted to each of the six devices at each corner. They are compared with the thresholds that ngspice gives on the extracted netlist of the cell. The study ``studies/hand_thresholds/run.py`` makes the fits, calls the tool and tabulates both. It fails only when a run, an input or the tool fails, never on the size of a difference. A hand value that the tool refuses as past a validity limit counts as a failure of the tool.

Device fits
~~~~~~~~~~~

Every device is simulated alone at its drawn size, with the width, length and ``m`` of ``cells/fostr__schmitt_inv_1.spice`` read from the schematic. Source and body are at the rail (0 V for the n devices, VDD for the p devices), and the drain is at ``|Vds|`` = VDD. The gate is set to ``|Vgs|`` = 1.0 V and 1.3 V at every corner. Both points lie below the lowest VDD (1.6 V at ss), so the drain at VDD keeps each device saturated. The models are the ``.lib`` sections of ``sky130A/libs.tech/combined/sky130.lib.spice`` in ``/opt/pdk`` named by the corner's process, at the corner's temperature. Each corner is one ngspice operating point with one thread, in its own folder under ``build/studies/hand_thresholds/``, and at most three corners run at once.

The two bias points lie near the gate voltages at which the input devices set the thresholds. MN1's ``|Vgs|`` at the switch is V+ itself and MP1's is VDD − V-, which the ngspice values below put at 0.95 to 1.15 V and 0.92 to 1.14 V. MN3 and MP3 work higher. Estimated from the same table without body effect, MN3's ``|Vgs|`` (VDD − V+ + VT(MN2)) is 1.14 to 1.32 V and MP3's (V- + VT(MP2)) is 1.42 to 1.66 V, so MP3 works well above the fitted range.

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
     - 0.558
     - 0.512
     - 0.528
     - 0.810
     - 0.810
     - 0.918
   * - ss_100C_1v60
     - 0.523
     - 0.491
     - 0.533
     - 0.741
     - 0.741
     - 0.859
   * - ff_n40C_1v95
     - 0.583
     - 0.515
     - 0.496
     - 0.856
     - 0.856
     - 0.963
   * - sf_025C_1v80
     - 0.502
     - 0.411
     - 0.388
     - 0.878
     - 0.878
     - 0.943
   * - fs_025C_1v80
     - 0.614
     - 0.609
     - 0.660
     - 0.715
     - 0.715
     - 0.877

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
     - 208.2
     - 186.9
     - 125.1
     - 263.8
     - 131.9
     - 11.7
   * - ss_100C_1v60
     - 139.8
     - 136.5
     - 89.8
     - 191.8
     - 95.9
     - 10.1
   * - ff_n40C_1v95
     - 305.8
     - 245.9
     - 162.0
     - 374.8
     - 187.4
     - 12.7
   * - sf_025C_1v80
     - 203.7
     - 172.1
     - 111.4
     - 244.0
     - 122.0
     - 9.0
   * - fs_025C_1v80
     - 213.1
     - 203.5
     - 140.8
     - 262.3
     - 131.2
     - 14.0

MP3 is 0.915 um long and only 0.42 um wide, and its K is 9.0 to 14.0 uA/V², against 192 to 375 uA/V² for MP1. bp = K(MP1) / K(MP3) therefore lies between 19 and 29. MP1 and MP2 are drawn alike (0.955 um by 0.18 um), so their fitted VT is the same at every corner, and K(MP1) is twice K(MP2) because MP1 has two fingers.

Results
~~~~~~~

The ngspice values are those of ``signoff sim signoff/fostr.toml inv_hysteresis``, which extracts the layout with wire resistance (``parasitics = "rc"`` in ``signoff/fostr.toml``) and runs ``benches/schmitt_inv_hysteresis.sp`` (one quasi-static up-then-down triangle with 200 us legs) at all five corners. The study reads V+/VDD and V-/VDD from its ``values.csv`` and scales them by the corner's VDD.

The tables in this section come from ``make -C studies/hand_thresholds`` (``python3 studies/hand_thresholds/run.py``) at commit d51fb64, after ``make thresholds`` and ``signoff sim signoff/fostr.toml inv_hysteresis`` on the same tree, with ngspice 45. The run fitted all five corners, the tool gave both hand values at each of them, and it exited with status 0 in 21 s. It wrote the tables to ``build/studies/hand_thresholds/table.rst``.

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
     - 1.0932
     - 1.0681
     - +25.2
     - 0.8372
     - 0.7507
     - +86.4
   * - ss_100C_1v60
     - 1.60
     - 0.9831
     - 0.9510
     - +32.1
     - 0.7209
     - 0.6835
     - +37.4
   * - ff_n40C_1v95
     - 1.95
     - 1.1668
     - 1.1490
     - +17.8
     - 0.9408
     - 0.8092
     - +131.5
   * - sf_025C_1v80
     - 1.80
     - 1.0635
     - 1.0387
     - +24.7
     - 0.7837
     - 0.6817
     - +102.0
   * - fs_025C_1v80
     - 1.80
     - 1.1230
     - 1.1006
     - +22.3
     - 0.9120
     - 0.8266
     - +85.5

Every hand value lies above the ngspice value, V+ by 18 to 32 mV and V- by 37 to 132 mV. The V- estimate departs most at ff and least at ss. At ff the switching point of the falling threshold puts ``pstack`` (A + VT(MP2)) at 1.796 V, 0.15 V below VDD (1.95 V). With the previous drawing's 1.545 um MP3 it lay above VDD there, and the tool refused V- at ff.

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
     - 0.5578
     - 0.6273
     - 0.6284
     - -69.5
     - -70.6
   * - MN2
     - 0.5117
     - 0.6722
     - 0.6746
     - -160.4
     - -162.8
   * - MN3
     - 0.5277
     - 0.7007
     - 0.7033
     - -173.0
     - -175.6
   * - MP1
     - 0.8095
     - 0.8799
     - 0.8818
     - -70.4
     - -72.3
   * - MP2
     - 0.8095
     - 0.8799
     - 0.8818
     - -70.4
     - -72.3
   * - MP3
     - 0.9183
     - 1.0008
     - 1.0011
     - -82.5
     - -82.8

For MN1 at tt the fitted VT of 0.5578 V lies 70 mV below the model's vth of 0.6273 V at 1.0 V and 71 mV below 0.6284 V at 1.3 V, about 11%. A VT off by a factor of 2 (0.279 V or 1.116 V) or with its sign lost (−0.558 V) would lie at least 0.34 V away. The test ``test_fitted_vt_is_near_the_bsim_vth`` in ``tests/python/test_hand_thresholds.py`` runs MN1 and MP1 at tt in one ngspice run and requires the fitted VT within 0.15 V of vth at both bias points. It took 3.4 s on this machine at commit 04eeef6, and it passed again at commit d51fb64.

The two thresholds are not the same quantity. vth is the model's threshold at the device's own ``Vds`` and ``Vbs``, including the lowering by the drain at VDD, and it barely depends on the gate (it moves by at most 3.3 mV between the two bias points at any corner). The fitted VT is where the straight line through two points of ``sqrt(Id)`` reaches zero. Above threshold the real ``sqrt(Id)`` rises less than linearly, because mobility degradation and velocity saturation reduce the current at high gate voltage, so a line through two points well above threshold meets the axis below vth. Over all five corners the fitted VT lies 54 to 118 mV below vth for MN1, MP1, MP2 and MP3, 130 to 197 mV below for MN2 and 133 to 223 mV below for MN3.

MP3 is not well above threshold at the lower point. Its vth of 0.921 to 1.069 V lies within 0.08 V of 1.0 V at every corner and above it at tt, sf and ff, where MP3 carries 78 nA, 29 nA and 18 nA at 1.0 V. Its line is drawn through a point in weak inversion, and its K describes the device near threshold rather than at the 1.42 to 1.66 V at which it works at the switch.

Departures
~~~~~~~~~~

The run gives the size of the differences but does not separate their causes. The departures of the derivation that can produce them are these:

* The square law holds only near the fit. VT and K describe the line through 1.0 V and 1.3 V. MP3 carries 18 to 213 nA at 1.0 V and 1.14 to 2.51 uA at 1.3 V, and at the falling threshold it works far above that range. Its fit is the least reliable of the six, and it enters only V-, which departs from ngspice by 37 to 132 mV against 18 to 32 mV for V+. Of the n devices the fit departs most from vth for the two shortest, MN3 (L = 0.195 um) and MN2 (L = 0.205 um), whose fitted VT lies 133 to 223 mV and 130 to 197 mV below vth. MP1 and MP2 (L = 0.18 um) are also short, but their fitted VT lies 57 to 95 mV below vth, near the 61 to 80 mV of MN1.
* Body effect is left out of every fit, because each device is simulated with its source on the rail. In the circuit the sources of MN2 and MN3 sit at ``nstack`` and those of MP2 and MP3 at ``pstack``. A rise common to VT(MN2) and VT(MN3) cancels in V+, because they enter as VT(MN2) − VT(MN3). Only the difference of the two rises moves V+, divided by 1 + sqrt(bn). The same holds for MP2 and MP3 in V-. The run does not measure these rises.
* MN1 is near the edge of saturation at the switch. The derivation assumes it saturated, which holds only while VT(MN1) ≥ VT(MN2). The fitted VT(MN1) exceeds VT(MN2) at every corner, by 4.6 mV at fs and by 32 to 91 mV at the other four, so MN1 sits inside saturation in the hand model. A rise of VT(MN2) by body effect of more than those margins takes MN1 into the linear region. A linear MN1 carries less current than the formula assumes, which alone would put the ngspice V+ above the hand value. The table shows it below, so other terms outweigh this one.
* MP1 sits exactly at the edge of saturation in the hand model. Its fitted VT equals that of MP2 at every corner, because the two devices are drawn alike, so the assumption holds with no margin. A rise of VT(MP2) by body effect, whose source sits at ``pstack`` below VPWR, takes MP1 into the linear region, where it carries less current than the formula assumes. A weaker MP1 lowers ``pstack`` and moves the real V- below the hand value, which is the direction of the table.
* The hand values mark the onset of the switch, while the bench reads the input at which Y crosses VDD/2 (see Rising threshold). The run does not measure the gap between the two.

Drift with temperature
~~~~~~~~~~~~~~~~~~~~~~

The study ``studies/hand_thresholds/drift.py`` (``make -C studies/hand_thresholds drift``) repeats the device fits at tt and VDD = 1.8 V at −40 C, 25 C and 100 C, computes V+ and V- at each temperature with ``fostr-thresholds``, and takes the ngspice thresholds from the quasi-static triangle of the sizing study (2 us hold, 200 us legs, 20 ns step) run on the extracted netlist at the same temperatures. The device sizes are read from the schematic and the triangle runs on the netlist named by ``--netlist``, by default the one of ``make extract``, so the study can be rerun unchanged after a re-draw. Each fit and each triangle is one single-threaded ngspice run, and at most three run at once. The fits and the ngspice thresholds are written to ``fits.csv`` and ``thresholds.csv`` in ``build/studies/hand_thresholds/drift/``, and ``--reuse`` rebuilds the tables from them without ngspice. A drift is the change of a threshold over −40 to 25 C or 25 to 100 C divided by the span.

Each drift of a hand value is split into one term for each fitted parameter. With the weight w = sqrt(b) / (1 + sqrt(b)) and the excess X = VDD + VT2 − VT3 − VT1 of the stack (MN1 to MN3 for V+, MP1 to MP3 for V-), the thresholds can be rewritten as:

::

    V+ = VDD + VT(MN2) - VT(MN3) - w * X
    V- = w * X + VT(MP3) - VT(MP2)

Both are bilinear in w and the thresholds, so the change over a span is exactly the sum of the partial derivatives at the mean of its two ends times the change of each parameter. The terms of V- are −w ΔVT(MP1), −(1 − w) ΔVT(MP2), (1 − w) ΔVT(MP3) and X Δw, with w and X at their means. Because w depends on ln sqrt(bp) = (ln K(MP1) − ln K(MP3)) / 2 alone, X Δw is shared between K(MP1) and K(MP3) in proportion to the change of each half logarithm. V+ is split in the same way with the signs of its own form. The study computes the thresholds with these formulas as well and fails when one differs from the tool's by more than 1 uV. The gain drifts in the tables below are changes of ln K, in %/K.

The tables in this section come from ``make -C studies/hand_thresholds drift`` at commit d51fb64, after ``make thresholds`` on the same tree, with ngspice 45. The run took 46 s on this machine while other simulations shared it. The study writes them to ``build/studies/hand_thresholds/drift/table.rst``.

.. list-table:: Fitted VT and K over temperature
   :header-rows: 1

   * - Device
     - VT at -40 C (V)
     - VT at 25 C (V)
     - VT at 100 C (V)
     - K at -40 C (uA/V²)
     - K at 25 C (uA/V²)
     - K at 100 C (uA/V²)
   * - MN1
     - 0.6153
     - 0.5578
     - 0.4932
     - 284.4
     - 208.2
     - 153.5
   * - MN2
     - 0.5707
     - 0.5117
     - 0.4434
     - 237.1
     - 186.9
     - 146.9
   * - MN3
     - 0.5849
     - 0.5277
     - 0.4589
     - 159.2
     - 125.1
     - 97.5
   * - MP1
     - 0.9141
     - 0.8095
     - 0.6753
     - 314.5
     - 263.8
     - 211.2
   * - MP2
     - 0.9141
     - 0.8095
     - 0.6753
     - 157.3
     - 131.9
     - 105.6
   * - MP3
     - 0.9684
     - 0.9183
     - 0.8307
     - 9.1
     - 11.7
     - 11.6

.. list-table:: Thresholds over temperature
   :header-rows: 1

   * - Temperature (C)
     - Hand V+ (V)
     - ngspice V+ (V)
     - Hand V- (V)
     - ngspice V- (V)
   * - -40
     - 1.1162
     - 1.0637
     - 0.7649
     - 0.6961
   * - 25
     - 1.0932
     - 1.0680
     - 0.8372
     - 0.7507
   * - 100
     - 1.0659
     - 1.0788
     - 0.9404
     - 0.7967

.. list-table:: Threshold drift
   :header-rows: 1

   * - Span
     - Hand dV+/dT (mV/K)
     - ngspice dV+/dT (mV/K)
     - Hand dV-/dT (mV/K)
     - ngspice dV-/dT (mV/K)
   * - -40 to 25 C
     - -0.353
     - +0.066
     - +1.112
     - +0.839
   * - 25 to 100 C
     - -0.364
     - +0.144
     - +1.376
     - +0.614

.. list-table:: Terms of dV-/dT
   :header-rows: 1

   * - Parameter
     - Parameter drift, -40 to 25 C
     - Parameter drift, 25 to 100 C
     - Term, -40 to 25 C (mV/K)
     - Term, 25 to 100 C (mV/K)
   * - VT(MP1)
     - -1.609 mV/K
     - -1.789 mV/K
     - +1.352
     - +1.464
   * - VT(MP2)
     - -1.609 mV/K
     - -1.789 mV/K
     - +0.257
     - +0.326
   * - VT(MP3)
     - -0.771 mV/K
     - -1.168 mV/K
     - -0.123
     - -0.213
   * - K(MP1)
     - -0.270 %/K
     - -0.297 %/K
     - -0.155
     - -0.204
   * - K(MP3)
     - +0.382 %/K
     - -0.005 %/K
     - -0.219
     - +0.004
   * - Sum of terms
     -
     -
     - +1.112
     - +1.376
   * - Hand dV-/dT
     -
     -
     - +1.112
     - +1.376

.. list-table:: Terms of dV+/dT
   :header-rows: 1

   * - Parameter
     - Parameter drift, -40 to 25 C
     - Parameter drift, 25 to 100 C
     - Term, -40 to 25 C (mV/K)
     - Term, 25 to 100 C (mV/K)
   * - VT(MN1)
     - -0.884 mV/K
     - -0.862 mV/K
     - -0.502
     - -0.483
   * - VT(MN2)
     - -0.906 mV/K
     - -0.911 mV/K
     - -0.392
     - -0.401
   * - VT(MN3)
     - -0.880 mV/K
     - -0.918 mV/K
     - +0.380
     - +0.404
   * - K(MN1)
     - -0.480 %/K
     - -0.406 %/K
     - +0.706
     - +0.630
   * - K(MN3)
     - -0.371 %/K
     - -0.332 %/K
     - -0.545
     - -0.515
   * - Sum of terms
     -
     -
     - -0.353
     - -0.364
   * - Hand dV+/dT
     -
     -
     - -0.353
     - -0.364

In the hand model the drift of V- is driven by the falling threshold of MP1. VT(MP1) falls by 1.61 mV/K from −40 to 25 C and by 1.79 mV/K from 25 to 100 C, and enters V- with a weight w of 0.84 and 0.82, which raises V- by 1.35 and 1.46 mV/K. Because bp is large, w is near 0.83 and the hand V- follows most of the change of VT(MP1). VT(MP2) falls exactly as VT(MP1) does, because the two devices are drawn alike, and the terms of MP2 and MP3 together add 0.13 and 0.11 mV/K. The gains work against the rise. K(MP1) falls by 0.27 %/K and 0.30 %/K, while K(MP3) rises by 0.38 %/K from −40 to 25 C and is almost flat from 25 to 100 C (−0.005 %/K), so bp falls and the two gain terms together lower V- by 0.37 and 0.20 mV/K. The hand drift of V- has the sign of ngspice's but is 1.3 and 2.2 times as large (1.11 against 0.84 mV/K and 1.38 against 0.61 mV/K).

The fits of MP3 that set w are the least reliable of the six. At −40 C its vth of 1.101 V lies above the lower bias point, its K rises from 9.1 uA/V² at −40 C to 11.7 uA/V² at 25 C while K(MP1) falls, and its fitted VT drift departs from the model's vth drift by 36% (table below). The split above is that of the hand model and does not show how ngspice's smaller drift divides among the devices.

The hand model does not give the drift of V+. In ngspice V+ rises slowly, by 0.07 mV/K from −40 to 25 C and by 0.14 mV/K from 25 to 100 C, while the hand V+ falls by 0.35 and 0.36 mV/K. Its drift is the sum of five terms of 0.38 to 0.71 mV/K in magnitude that nearly cancel. The falling thresholds of MN1 and MN2 lower V+ and the falling threshold of MN3 raises it, while K(MN1) falls faster than K(MN3), so bn falls and V+ rises. A small error in any one term can therefore decide the sign. Of the n devices the fitted VT drift of MN3 departs most from the model's vth drift, by 15%.

.. list-table:: Fitted VT drift against the BSIM vth drift, -40 to 100 C
   :header-rows: 1

   * - Device
     - Fitted dVT/dT (mV/K)
     - BSIM d vth/dT at 1 V (mV/K)
     - BSIM d vth/dT at 1.3 V (mV/K)
   * - MN1
     - -0.872
     - -0.911
     - -0.914
   * - MN2
     - -0.909
     - -0.829
     - -0.833
   * - MN3
     - -0.900
     - -0.783
     - -0.787
   * - MP1
     - -1.706
     - -1.782
     - -1.777
   * - MP2
     - -1.706
     - -1.782
     - -1.777
   * - MP3
     - -0.984
     - -1.540
     - -1.538

The fitted VT drift of MP1 is checked by a second route. The test ``test_fitted_vt_drift_of_mp1_follows_the_bsim_vth`` in ``tests/python/test_hand_drift.py`` fits MP1 alone at −40 C and 100 C as the study does and, in a separate ngspice run that sets both temperatures with ``option temp`` in the control block, reads vth of MP1 at ``|Vgs|`` = 1.0 V and ``|Vds|`` = VDD. It requires vth to fall, the two routes to give the same vth within 0.1 mV at each temperature, and the fitted slope to lie within 20% of the vth slope. A slope off by a factor of 2 lies 50% or 100% away and one with a swapped sign 200% away. In the run above the fitted slope is −1.706 mV/K against −1.782 mV/K for vth, 4.3% apart. The test took 3.4 s on this machine at commit 04eeef6, and it passed again at commit d51fb64.
