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

The two bias points lie near the gate voltages at which the input devices set the thresholds. MN1's ``|Vgs|`` at the switch is V+ itself and MP1's is VDD − V-, which the ngspice values below put at 0.94 to 1.12 V and 0.92 to 1.16 V. MN3 and MP3 work higher. Estimated from the same table without body effect, MN3's ``|Vgs|`` (VDD − V+ + VT(MN2)) is 1.15 to 1.34 V and MP3's (V- + VT(MP2)) is 1.46 to 1.70 V, so MP3 works well above the fitted range.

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
     - 0.541
     - 0.514
     - 0.486
     - 0.747
     - 0.858
     - 0.917
   * - ss_100C_1v60
     - 0.512
     - 0.495
     - 0.476
     - 0.697
     - 0.784
     - 0.842
   * - ff_n40C_1v95
     - 0.559
     - 0.515
     - 0.478
     - 0.728
     - 0.912
     - 0.965
   * - sf_025C_1v80
     - 0.478
     - 0.412
     - 0.397
     - 0.839
     - 0.907
     - 0.941
   * - fs_025C_1v80
     - 0.603
     - 0.612
     - 0.574
     - 0.631
     - 0.779
     - 0.879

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
     - 249.7
     - 192.8
     - 128.7
     - 283.5
     - 99.2
     - 7.1
   * - ss_100C_1v60
     - 171.8
     - 141.3
     - 92.2
     - 214.2
     - 75.3
     - 5.8
   * - ff_n40C_1v95
     - 353.8
     - 252.8
     - 171.0
     - 316.1
     - 131.5
     - 7.4
   * - sf_025C_1v80
     - 242.1
     - 177.1
     - 121.5
     - 284.8
     - 84.0
     - 5.8
   * - fs_025C_1v80
     - 258.0
     - 210.4
     - 136.8
     - 265.8
     - 104.4
     - 8.2

MP3 is 1.545 um long and only 0.445 um wide, and its K is 5.8 to 8.2 uA/V², against 214 to 316 uA/V² for MP1. bp = K(MP1) / K(MP3) therefore lies between 32 and 49.

Results
~~~~~~~

The ngspice values are those of ``signoff sim signoff/fostr.toml inv_hysteresis``, which extracts the layout with wire resistance (``parasitics = "rc"`` in ``signoff/fostr.toml``) and runs ``benches/schmitt_inv_hysteresis.sp`` (one quasi-static up-then-down triangle with 200 us legs) at all five corners. The study reads V+/VDD and V-/VDD from its ``values.csv`` and scales them by the corner's VDD.

The tables in this section come from ``python3 studies/hand_thresholds/run.py`` at commit 23e075b, after ``make layout extract thresholds liberty`` and ``signoff sim signoff/fostr.toml inv_hysteresis`` at the same commit, with ngspice 45. That run fitted all five corners and then stopped with exit status 2 at ff_n40C_1v95, where the tool refused V- (see below). The ff rows of the fits are taken from its output in ``build/studies/hand_thresholds/ff_n40C_1v95/``: VT of all six devices and K of MN1, MN3, MP1 and MP3 from ``square_law.txt``, and K of MN2 and MP2, which the tool does not take, fitted with the same formula from the currents in ``values.txt``. The other four corners are from a second run at the same commit, ``python3 studies/hand_thresholds/run.py --corner tt_025C_1v80 --corner ss_100C_1v60 --corner sf_025C_1v80 --corner fs_025C_1v80``, which wrote them to ``build/studies/hand_thresholds/table.rst``.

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
     - 1.0786
     - 1.0496
     - +29.0
     - 0.9173
     - 0.7429
     - +174.4
   * - ss_100C_1v60
     - 1.60
     - 0.9799
     - 0.9418
     - +38.1
     - 0.7834
     - 0.6805
     - +102.9
   * - ff_n40C_1v95
     - 1.95
     - none
     - 1.1230
     - none
     - refused
     - 0.7901
     - none
   * - sf_025C_1v80
     - 1.80
     - 1.0324
     - 1.0083
     - +24.1
     - 0.8459
     - 0.6732
     - +172.7
   * - fs_025C_1v80
     - 1.80
     - 1.1236
     - 1.0935
     - +30.2
     - 1.0094
     - 0.8183
     - +191.1

At the four corners where the tool gives both values, every hand value lies above the ngspice value, V+ by 24 to 38 mV and V- by 103 to 191 mV. The V- estimate departs most at fs and least at ss. At ff the tool refuses V-. With the fits of that corner, the switching point of the falling threshold puts ``pstack`` (A + VT(MP2)) at 1.978 V, above VDD (1.95 V). The tool then prints neither threshold, so ff has no hand values.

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
     - 0.5408
     - 0.6280
     - 0.6294
     - -87.2
     - -88.6
   * - MN2
     - 0.5139
     - 0.6786
     - 0.6810
     - -164.7
     - -167.1
   * - MN3
     - 0.4861
     - 0.6144
     - 0.6167
     - -128.3
     - -130.5
   * - MP1
     - 0.7470
     - 0.8320
     - 0.8342
     - -85.0
     - -87.2
   * - MP2
     - 0.8579
     - 0.9401
     - 0.9413
     - -82.2
     - -83.4
   * - MP3
     - 0.9171
     - 0.9897
     - 0.9899
     - -72.6
     - -72.8

For MN1 at tt the fitted VT of 0.5408 V lies 87 mV below the model's vth of 0.6280 V at 1.0 V and 89 mV below 0.6294 V at 1.3 V, about 14%. A VT off by a factor of 2 (0.270 V or 1.082 V) or with its sign lost (−0.541 V) would lie at least 0.35 V away. The test ``test_fitted_vt_is_near_the_bsim_vth`` in ``tests/python/test_hand_thresholds.py`` runs MN1 and MP1 at tt in one ngspice run and requires the fitted VT within 0.15 V of vth at both bias points. It took 3.4 s on this machine at commit 04eeef6.

The two thresholds are not the same quantity. vth is the model's threshold at the device's own ``Vds`` and ``Vbs``, including the lowering by the drain at VDD, and it barely depends on the gate (it moves by at most 3.0 mV between the two bias points at any corner). The fitted VT is where the straight line through two points of ``sqrt(Id)`` reaches zero. Above threshold the real ``sqrt(Id)`` rises less than linearly, because mobility degradation and velocity saturation reduce the current at high gate voltage, so a line through two points well above threshold meets the axis below vth. Over all five corners the fitted VT lies 32 to 114 mV below vth for MN1, MP1, MP2 and MP3, 105 to 156 mV below for MN3 and 134 to 202 mV below for MN2.

MP3 is not well above threshold at the lower point. Its vth of 0.874 to 1.075 V lies within 0.13 V of 1.0 V at every corner and above it at sf and ff, where MP3 carries 20 nA and 9 nA at 1.0 V. Its line is drawn through a point in weak inversion, and its K describes the device near threshold rather than at the 1.46 to 1.70 V at which it works at the switch.

Departures
~~~~~~~~~~

The run gives the size of the differences but does not separate their causes. The departures of the derivation that can produce them are these:

* The square law holds only near the fit. VT and K describe the line through 1.0 V and 1.3 V. MP3 carries 9 to 145 nA at 1.0 V and 0.74 to 1.45 uA at 1.3 V, and at the falling threshold it works far above that range. Its fit is the least reliable of the six, and it enters only V-, which departs from ngspice by 103 to 191 mV against 24 to 38 mV for V+. At ff it puts the hand switching point past the limit on ``pstack``. Of the n devices the fit departs most from vth for MN2, the shortest (L = 0.2 um), whose fitted VT lies 134 to 202 mV below vth. MP1 (L = 0.15 um) and MP2 (L = 0.235 um) are also short, but their fitted VT lies 70 to 114 mV below vth, near the 74 to 103 mV of MN1.
* Body effect is left out of every fit, because each device is simulated with its source on the rail. In the circuit the sources of MN2 and MN3 sit at ``nstack`` and those of MP2 and MP3 at ``pstack``. A rise common to VT(MN2) and VT(MN3) cancels in V+, because they enter as VT(MN2) − VT(MN3). Only the difference of the two rises moves V+, divided by 1 + sqrt(bn). The same holds for MP2 and MP3 in V-. The run does not measure these rises.
* MN1 is near the edge of saturation at the switch. The derivation assumes it saturated, which holds only while VT(MN1) ≥ VT(MN2). The fitted VT(MN1) exceeds VT(MN2) by 17 to 66 mV at tt, ss, ff and sf, so MN1 sits inside saturation in the hand model there. At fs VT(MN2) exceeds VT(MN1) by 9.4 mV, against an overdrive of 0.52 V at the hand V+, so the formula overstates the current of MN1 by about 0.03% (see Validity limits). At the other corners a rise of VT(MN2) by body effect of more than those margins takes MN1 into the linear region. A linear MN1 carries less current than the formula assumes, which alone would put the ngspice V+ above the hand value. The table shows it below, so other terms outweigh this one.
* MP1 is well past the edge at every corner. The fitted VT(MP2) exceeds VT(MP1) by 69 to 184 mV, the most at ff, so with the fitted thresholds, and without body effect, MP1 works in the linear region at the switch. At the four corners with a hand V- its overdrive there is 0.12 to 0.16 V, so the formula overstates its current by about 35% (sf) to 86% (fs). A weaker MP1 lowers ``pstack`` and moves the real V- below the hand value, which is the direction of the table.
* The hand values mark the onset of the switch, while the bench reads the input at which Y crosses VDD/2 (see Rising threshold). The run does not measure the gap between the two.

Drift with temperature
~~~~~~~~~~~~~~~~~~~~~~

The study ``studies/hand_thresholds/drift.py`` (``make -C studies/hand_thresholds drift``) repeats the device fits at tt and VDD = 1.8 V at −40 C, 25 C and 100 C, computes V+ and V- at each temperature with ``fostr-thresholds``, and takes the ngspice thresholds from the quasi-static triangle of the sizing study (2 us hold, 200 us legs, 20 ns step) run on the extracted netlist at the same temperatures. The device sizes are read from the schematic and the triangle runs on the netlist named by ``--netlist``, by default the one of ``make extract``, so the study can be rerun unchanged after a re-draw. Each fit and each triangle is one single-threaded ngspice run, and at most three run at once. The fits and the ngspice thresholds are written to ``fits.csv`` and ``thresholds.csv`` in ``build/studies/hand_thresholds/drift/``, and ``--reuse`` rebuilds the tables from them without ngspice. A drift is the change of a threshold over −40 to 25 C or 25 to 100 C divided by the span.

Each drift of a hand value is split into one term for each fitted parameter. With the weight w = sqrt(b) / (1 + sqrt(b)) and the excess X = VDD + VT2 − VT3 − VT1 of the stack (MN1 to MN3 for V+, MP1 to MP3 for V-), the thresholds can be rewritten as:

::

    V+ = VDD + VT(MN2) - VT(MN3) - w * X
    V- = w * X + VT(MP3) - VT(MP2)

Both are bilinear in w and the thresholds, so the change over a span is exactly the sum of the partial derivatives at the mean of its two ends times the change of each parameter. The terms of V- are −w ΔVT(MP1), −(1 − w) ΔVT(MP2), (1 − w) ΔVT(MP3) and X Δw, with w and X at their means. Because w depends on ln sqrt(bp) = (ln K(MP1) − ln K(MP3)) / 2 alone, X Δw is shared between K(MP1) and K(MP3) in proportion to the change of each half logarithm. V+ is split in the same way with the signs of its own form. The study computes the thresholds with these formulas as well and fails when one differs from the tool's by more than 1 uV. The gain drifts in the tables below are changes of ln K, in %/K.

The tables in this section come from ``make -C studies/hand_thresholds drift`` at commit 23e075b, after ``make layout extract thresholds liberty`` at the same commit, with ngspice 45. The run took 9 s on this machine. The study writes them to ``build/studies/hand_thresholds/drift/table.rst``.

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
     - 0.5974
     - 0.5408
     - 0.4763
     - 333.6
     - 249.7
     - 187.5
   * - MN2
     - 0.5732
     - 0.5139
     - 0.4449
     - 244.7
     - 192.8
     - 151.4
   * - MN3
     - 0.5427
     - 0.4861
     - 0.4206
     - 165.2
     - 128.7
     - 100.0
   * - MP1
     - 0.8825
     - 0.7470
     - 0.5814
     - 352.5
     - 283.5
     - 220.8
   * - MP2
     - 0.9425
     - 0.8579
     - 0.7311
     - 98.5
     - 99.2
     - 84.1
   * - MP3
     - 0.9696
     - 0.9171
     - 0.8242
     - 5.7
     - 7.1
     - 6.7

.. list-table:: Thresholds over temperature
   :header-rows: 1

   * - Temperature (C)
     - Hand V+ (V)
     - ngspice V+ (V)
     - Hand V- (V)
     - ngspice V- (V)
   * - -40
     - 1.1067
     - 1.0520
     - 0.8173
     - 0.7012
   * - 25
     - 1.0786
     - 1.0495
     - 0.9173
     - 0.7431
   * - 100
     - 1.0452
     - 1.0540
     - 1.0513
     - 0.7782

.. list-table:: Threshold drift
   :header-rows: 1

   * - Span
     - Hand dV+/dT (mV/K)
     - ngspice dV+/dT (mV/K)
     - Hand dV-/dT (mV/K)
     - ngspice dV-/dT (mV/K)
   * - -40 to 25 C
     - -0.433
     - -0.039
     - +1.538
     - +0.645
   * - 25 to 100 C
     - -0.446
     - +0.061
     - +1.787
     - +0.467

.. list-table:: Terms of dV-/dT
   :header-rows: 1

   * - Parameter
     - Parameter drift, -40 to 25 C
     - Parameter drift, 25 to 100 C
     - Term, -40 to 25 C (mV/K)
     - Term, 25 to 100 C (mV/K)
   * - VT(MP1)
     - -2.085 mV/K
     - -2.208 mV/K
     - +1.825
     - +1.893
   * - VT(MP2)
     - -1.301 mV/K
     - -1.691 mV/K
     - +0.162
     - +0.241
   * - VT(MP3)
     - -0.808 mV/K
     - -1.239 mV/K
     - -0.101
     - -0.177
   * - K(MP1)
     - -0.335 %/K
     - -0.334 %/K
     - -0.172
     - -0.216
   * - K(MP3)
     - +0.345 %/K
     - -0.070 %/K
     - -0.176
     - +0.045
   * - Sum of terms
     -
     -
     - +1.538
     - +1.787
   * - Hand dV-/dT
     -
     -
     - +1.538
     - +1.787

.. list-table:: Terms of dV+/dT
   :header-rows: 1

   * - Parameter
     - Parameter drift, -40 to 25 C
     - Parameter drift, 25 to 100 C
     - Term, -40 to 25 C (mV/K)
     - Term, 25 to 100 C (mV/K)
   * - VT(MN1)
     - -0.871 mV/K
     - -0.860 mV/K
     - -0.509
     - -0.499
   * - VT(MN2)
     - -0.913 mV/K
     - -0.919 mV/K
     - -0.379
     - -0.386
   * - VT(MN3)
     - -0.869 mV/K
     - -0.874 mV/K
     - +0.361
     - +0.367
   * - K(MN1)
     - -0.446 %/K
     - -0.382 %/K
     - +0.682
     - +0.614
   * - K(MN3)
     - -0.384 %/K
     - -0.337 %/K
     - -0.587
     - -0.541
   * - Sum of terms
     -
     -
     - -0.433
     - -0.446
   * - Hand dV+/dT
     -
     -
     - -0.433
     - -0.446

In the hand model the drift of V- is driven by the falling threshold of MP1. VT(MP1) falls by 2.09 mV/K from −40 to 25 C and by 2.21 mV/K from 25 to 100 C, and enters V- with a weight w of 0.88 and 0.86, which raises V- by 1.83 and 1.89 mV/K. Because bp is large, w is near 0.87 and the hand V- follows most of the change of VT(MP1). The terms of MP2 and MP3 nearly cancel and add only 0.06 mV/K over each span. The gains work against the rise. K(MP1) falls by 0.34 %/K over both spans, while K(MP3) rises by 0.35 %/K from −40 to 25 C and falls by 0.07 %/K from 25 to 100 C, so bp falls and the two gain terms together lower V- by 0.35 and 0.17 mV/K. The hand drift of V- has the sign of ngspice's but is 2.4 and 3.8 times as large (1.54 against 0.65 mV/K and 1.79 against 0.47 mV/K).

The fits of MP3 that set w are the least reliable of the six. At −40 C its vth of 1.097 V lies above the lower bias point, its K rises from 5.7 uA/V² at −40 C to 7.1 uA/V² at 25 C while K(MP1) falls, and its fitted VT drift departs from the model's vth drift by 37% (table below). The split above is that of the hand model and does not show how ngspice's smaller drift divides among the devices.

The hand model does not give the drift of V+. In ngspice V+ is almost constant, falling by 0.04 mV/K from −40 to 25 C and rising by 0.06 mV/K from 25 to 100 C, while the hand V+ falls by 0.43 and 0.45 mV/K. Its drift is the sum of five terms of 0.36 to 0.68 mV/K in magnitude that nearly cancel. The falling thresholds of MN1 and MN2 lower V+ and the falling threshold of MN3 raises it, while K(MN1) falls faster than K(MN3), so bn falls and V+ rises. A small error in any one term can therefore decide the sign. Of the n devices the fitted VT drift of MN2 departs most from the model's vth drift, by 11%.

.. list-table:: Fitted VT drift against the BSIM vth drift, -40 to 100 C
   :header-rows: 1

   * - Device
     - Fitted dVT/dT (mV/K)
     - BSIM d vth/dT at 1 V (mV/K)
     - BSIM d vth/dT at 1.3 V (mV/K)
   * - MN1
     - -0.865
     - -0.895
     - -0.898
   * - MN2
     - -0.916
     - -0.825
     - -0.829
   * - MN3
     - -0.872
     - -0.885
     - -0.889
   * - MP1
     - -2.151
     - -2.068
     - -2.061
   * - MP2
     - -1.510
     - -1.731
     - -1.726
   * - MP3
     - -1.039
     - -1.654
     - -1.653

The fitted VT drift of MP1 is checked by a second route. The test ``test_fitted_vt_drift_of_mp1_follows_the_bsim_vth`` in ``tests/python/test_hand_drift.py`` fits MP1 alone at −40 C and 100 C as the study does and, in a separate ngspice run that sets both temperatures with ``option temp`` in the control block, reads vth of MP1 at ``|Vgs|`` = 1.0 V and ``|Vds|`` = VDD. It requires vth to fall, the two routes to give the same vth within 0.1 mV at each temperature, and the fitted slope to lie within 20% of the vth slope. A slope off by a factor of 2 lies 50% or 100% away and one with a swapped sign 200% away. In the run above the fitted slope is −2.151 mV/K against −2.068 mV/K for vth, 4.0% apart. The test took 3.4 s on this machine at commit 04eeef6.
