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
* The square law describes the devices near minimum length (MN3, MP1 and MP2) less well than the long n input devices.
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

The table of hand values against ngspice is added by the hand-threshold study.
