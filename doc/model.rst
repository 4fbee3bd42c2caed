Verilog-A model
===============

model/lizbrow.va is a behavioural model of the whole monitor, module ``lizbrow``, written in
continuous-time Verilog-A and compiled by OpenVAF for ngspice. It has the monitor's pins and keeps
the four parts that set the threshold: the reference VREF as a polynomial in temperature, the
divider ratio of every trim code, the comparator's offset and hysteresis as a bistable state, and
one response pole for each speed. It also draws the supply current of each mode and holds RESET_N
low below the output stage's hold level. The model contains no event function (cross, timer,
transition, idtmod or absdelay), since OpenVAF compiles them and ngspice then gives wrong results.

Its parameters come from block simulations at one corner, made by the model bench (bench/model.tcl),
which then compares the model's falling threshold with that of the transistors. Only the supply
current is taken from a run of the whole monitor.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - the watched rail, which also supplies the model's current
   * - VSS
     - supply
     - ground, the reference of every pin
   * - SPEED
     - input
     - high selects the fast mode parameters, low the slow mode ones; draws no current
   * - TRIM4..TRIM0
     - input
     - trim code, binary, a higher code raising the threshold; draw no current
   * - RESET_N
     - output
     - driven to VDD when the rail is good and to VSS in reset, through ``output_resistance``

Equations
---------

Temperatures are taken about ``tnom`` (dT = T - tnom, T from the simulator's temperature). The
reference includes its rail dependence about ``rail0``::

   VREF = vref0 + vref_tc1 dT + vref_tc2 dT^2 + vref_tc3 dT^3 + vref_line (VDD - rail0)

Each trim pin and SPEED is read as a weight between 0 and 1 against half the rail::

   b = (1 + tanh((V(pin) - VDD/2) / logic_width)) / 2

The divider ratio is the table ``ratio00`` to ``ratio31`` interpolated linearly in each bit weight,
so that full logic levels select exactly one entry, and SENSE = ratio VDD. The comparator has one
set of parameters for each speed, each blended with the SPEED weight s as
p = p_slow + s (p_fast - p_slow)::

   offset     = offset_<mode> + offset_<mode>_tc1 dT + offset_<mode>_tc2 dT^2
   hysteresis = hysteresis_<mode> + hysteresis_<mode>_tc1 dT + hysteresis_<mode>_tc2 dT^2
   tau        = tau_<mode>

The comparator is an internal state x, -1 in reset and +1 with the rail good, with one pole and
positive feedback through the hysteresis term::

   tau dx/dt = tanh(d) - x
   d = (SENSE - VREF - offset + x hysteresis / 2) / input_width

While SENSE - VREF - offset lies within half the hysteresis both states are stable, so the state
switches once on each crossing and never chatters. The rail thresholds follow, solved with the rail
term of VREF::

   falling threshold = (VREF + offset - hysteresis / 2) / ratio
   rising threshold  = (VREF + offset + hysteresis / 2) / ratio

A step that moves SENSE well past the hysteresis takes x from one rail to zero in tau ln 2, which is
how tau is fitted from a delay. The output stage and the supply current are::

   u = (1 + tanh(x / 0.05)) / 2 * (1 + tanh((VDD - hold_level) / logic_width)) / 2
   I(VDD -> RESET_N) = u V(VDD, RESET_N) / output_resistance
   I(RESET_N -> VSS) = (1 - u) V(RESET_N, VSS) / output_resistance
   I(VDD -> VSS)     = bottom_conductance ratio VDD + core_current_<mode> tanh(VDD / 0.1 V)

The divider current is that of its bottom leg, SENSE over the bottom resistance, so it follows the
code and the rail. The core current is the rest of the monitor's current with its pin drivers, and
turns off smoothly below about 0.2 V of rail.

Parameters
----------

The defaults in model/lizbrow.va are the fit at tt_027C_1v80 (below), so ``.model NAME lizbrow``
alone gives the typical monitor. Parameters marked fixed are not fitted.

.. list-table::
   :header-rows: 1
   :widths: 26 10 50

   * - parameter
     - unit
     - meaning and source
   * - vref0
     - V
     - VREF at tnom and rail0; reference block, cubic fit over 0 to 70 C at rail0
   * - vref_tc1, vref_tc2, vref_tc3
     - V/K, V/K², V/K³
     - the same fit
   * - vref_line
     - V/V
     - change of VREF with the rail; reference block, line over 1.45 to 1.98 V at the corner's temperature
   * - rail0
     - V
     - rail of the temperature fit, 1.62 V (fixed)
   * - tnom
     - C
     - centre of the temperature fits, 27 C (fixed)
   * - ratio00 .. ratio31
     - 1
     - SENSE / VDD for each code; divider block at 1.62 V and 27 C
   * - offset_fast, offset_slow
     - V
     - comparator input offset at tnom (SENSE - VREF at the middle of the hysteresis); comparator block
   * - offset_<mode>_tc1, _tc2
     - V/K, V/K²
     - quadratic through 0, 27 and 70 C
   * - hysteresis_fast, hysteresis_slow
     - V
     - input-referred hysteresis at tnom, full width; comparator block
   * - hysteresis_<mode>_tc1, _tc2
     - V/K, V/K²
     - quadratic through 0, 27 and 70 C
   * - tau_fast, tau_slow
     - s
     - response pole, step delay over ln 2; comparator block at the corner
   * - input_width
     - V
     - steepness of the comparator, 1 uV (fixed)
   * - bottom_conductance
     - S
     - inverse of the divider's bottom leg; divider block, code 16
   * - core_current_fast, core_current_slow
     - A
     - supply current less the divider's at the corner's rail and temperature; supply run
   * - hold_level
     - V
     - rail below which RESET_N is held low; Schmitt block
   * - output_resistance
     - ohm
     - RESET_N drive, 5 kohm (fixed)
   * - logic_width
     - V
     - steepness of the pin reads and of the hold level, 10 mV (fixed)

Inputs outside their range
--------------------------

tests/model.test checks the trim pin at half the rail, the hold level and a 2.5 V rail on the
compiled model.

* A trim pin between the rails weighs (1 + tanh((V - VDD/2) / 10 mV)) / 2, so a pin at exactly half
  the rail weighs one half and the ratio is the mean of the two codes that it separates. A pin
  more than 30 mV from half the rail reads as a full level within 0.25 %.
* SPEED between the rails blends every mode parameter, and the core current, with the same weight.
* Below ``hold_level`` RESET_N is driven to VSS whatever the comparator state. This includes a rail
  at 0 V or below it, where the supply current changes sign with the rail.
* Above 1.98 V the equations continue unchanged. RESET_N stays at the rail while SENSE is above the
  falling threshold, the divider current grows in proportion to the rail and VREF follows its rail
  term. The transistors are not characterised there, and no breakdown or clamp is modelled.
* Outside 0 to 70 C the temperature polynomials are extrapolated beyond the range that they were
  fitted over.

The state has three operating points while the rail lies inside the hysteresis band, and an
operating point solved there can settle on the unstable middle one. Start such a transient from a
dead rail with ``uic``, as every bench does, or from a rail outside the band.

Not modelled
------------

The model releases RESET_N at the rising threshold after its pole delay. It has no start-up, so the
transistors' wait for the reference to be proven after a power-up or a dip (READY) is absent, as are
the output stage's dip clamp, supply ripple coupling into VREF and the comparator, noise and
mismatch. The pole of each speed comes from a 108 mV step of SENSE that ends 50 mV below VREF, and
the comparator is much slower at the few millivolts of overdrive of a slow droop, so on droops of 1
to 10 mV/us the model switches 2.4 to 15 times less late than the transistors (doc/records.rst). A
change of SPEED takes effect at once, where the transistors take about 5 us. The output node is
stiff (5 kohm into the load), so the trapezoidal rule rings on it with microsecond steps. Simulate
with ``method=gear``, as the benches do.

Building and use
----------------

``make model`` compiles model/lizbrow.va with ``openvaf`` into build/model/lizbrow.osdi, which is
not committed. ``make unit``, ``make signoff`` and every target that runs signoff/lizbrow.toml
build it first, since the configuration's ``[spice] osdi`` key loads it into every ngspice run of
that configuration. Outside signoff, ngspice loads it with ``osdi build/model/lizbrow.osdi`` in a
.spiceinit file, or with ``pre_osdi`` at the start of a .control section. An instance line
starts with N::

   .model lizbrow_typical lizbrow
   Nmonitor vdd 0 speed trim4 trim3 trim2 trim1 trim0 reset_n lizbrow_typical

The model bench writes its fitted card as lizbrow_model.params in its run folder, with the model
name ``lizbrow_fitted``, so ``.include`` of that file and ``lizbrow_fitted`` on the instance line
give the model of that corner. The state can be probed as ``v(nmonitor#state)``.

Fitting
-------

``signoff sim signoff/lizbrow.toml model --corner CORNER --samples 0`` runs the model bench at one
corner, and ``signoff run`` runs it at all three. The fit is bench/model_fit.tcl, which the model
bench sources before its comparison, as do the record benches (doc/records.rst). Each block is
simulated alone through the corner's models and netlist (the drawn blocks extracted, the divider and
Schmitt stage as schematics), in eleven ngspice runs, and the supply current comes from two runs of
the whole monitor:

.. list-table::
   :header-rows: 1
   :widths: 18 50 30

   * - block run
     - conditions
     - parameters
   * - reference
     - reference, self-bias and start-up blocks with their wire loads; dc sweep of temperature from
       0 to 70 C in 2.5 C steps at 1.62 V, then of the rail from 1.45 to 1.98 V at the corner's
       temperature; every point must have READY high and a live core
     - vref0, vref_tc1 to _tc3, vref_line
   * - divider
     - dc sweep of the code from 0 to 31 at 1.62 V and 27 C, bits from kit inverters, reltol 1e-6;
       SENSE must lie between the rails and the ratio must fall with every code
     - ratio00 to ratio31, bottom_conductance
   * - comparator, six runs
     - comparator and Schmitt stage at a 1.62 V rail, VREF through 1 Mohm at the fitted VREF, SENSE
       through the divider's 2.95 Mohm Thevenin source; at 0, 27 and 70 C and at each speed, two
       triangles of 15 mV each side of VREF, the first at the threshold benches' rail rate times
       ratio16 (0.25 and 0.02 mV/us of rail for fast and slow) and the second at half of it; each
       edge is extrapolated to zero rate, and each must switch exactly once
     - offset and hysteresis of each mode with their tc1 and tc2
   * - step, two runs
     - the same at the corner's rail and temperature, SENSE stepped from 58 mV above VREF to 50 mV
       below it with a 10 ns edge, as a 1.8 to 1.5 V rail step moves it; delay to RESET_N at half
       the rail
     - tau_fast, tau_slow
   * - supply, two runs
     - the whole monitor at code 0, powered up from 0 V to the corner's rail in 10 us with the pins
       from kit inverters, as the current bench does; supply current averaged over 400 to 500 us
       at each speed, less bottom_conductance ratio00 VDD
     - core_current_fast, core_current_slow
   * - hold
     - Schmitt stage with its input pulled to the rail through 10 Mohm, rail ramped from 0 V to the
       corner's rail in 1 ms; rail level where RESET_N first rises through half the rail
     - hold_level

The bench writes the card, reads it back (a missing, unreadable or garbled card stops the bench
with an error that names it) and prints every parameter under its own name. It then finds the
27 C trim code on the transistors (``fixture::trim``, as the trim bench does) and reads the falling
threshold with SPEED high at that code and 27 C, on the transistors and on the model, with the same
rail ramps of the fixture, each extrapolated to zero rate. ``error_mv`` is the model's threshold
less the transistors'. The specification's model_agreement row holds it within 8 mV at
tt_027C_1v80.

Agreement
---------

The figures come from ``signoff sim signoff/lizbrow.toml model --corner CORNER --samples 0`` at each
corner on the circuits of this landing, with the model against the extracted core (divider and
Schmitt stage as schematics). The run at tt took 1.6 minutes on one core, and those at ss and ff
took 2.1 and 2.3 minutes while running together.

.. list-table::
   :header-rows: 1

   * - corner
     - 27 C code
     - transistors
     - model
     - error_mv
   * - tt_027C_1v80
     - 17
     - 1.62245 V
     - 1.62251 V
     - 0.057
   * - ss_000C_1v71
     - 20
     - 1.61712 V
     - 1.61715 V
     - 0.023
   * - ff_070C_1v89
     - 14
     - 1.62783 V
     - 1.62791 V
     - 0.081

Fitted parameters other than the ratios, which agree between the corners within 2e-5:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt_027C_1v80
     - ss_000C_1v71
     - ff_070C_1v89
   * - vref0 (V)
     - 0.585349
     - 0.570111
     - 0.601436
   * - vref_tc1 (V/K)
     - -1.27233e-4
     - -1.95269e-4
     - -3.54905e-5
   * - vref_tc2 (V/K²)
     - 2.57523e-6
     - 2.89615e-6
     - 3.56995e-6
   * - vref_tc3 (V/K³)
     - 1.23118e-8
     - -1.15389e-8
     - 2.40626e-8
   * - worst residual of the VREF fit (mV)
     - 0.123
     - 0.192
     - 0.057
   * - vref_line (V/V)
     - 0.0120581
     - 0.0130845
     - 0.00680704
   * - ratio16
     - 0.360061
     - 0.360065
     - 0.360057
   * - offset_fast (V)
     - -3.83e-6
     - 9.3e-8
     - -3.16e-6
   * - offset_slow (V)
     - -8.23e-5
     - -1.03e-4
     - -6.17e-5
   * - hysteresis_fast (V)
     - 0.0115045
     - 0.0115792
     - 0.0114722
   * - hysteresis_slow (V)
     - 0.0125402
     - 0.0124091
     - 0.0127006
   * - tau_fast (s)
     - 5.2178e-7
     - 6.28384e-7
     - 4.16229e-7
   * - tau_slow (s)
     - 1.93305e-6
     - 2.37258e-6
     - 1.54454e-6
   * - bottom_conductance (S)
     - 1.92886e-7
     - 1.67737e-7
     - 2.2691e-7
   * - core_current_fast (A)
     - 1.3579e-6
     - 1.00845e-6
     - 3.10952e-6
   * - core_current_slow (A)
     - 7.77095e-7
     - 5.70977e-7
     - 2.35282e-6
   * - hold_level (V)
     - 0.260477
     - 0.35486
     - 0.405225

The hold level is far below the 0.8 V from which the specification asks RESET_N to be held. Below
the falling threshold the comparator state already holds RESET_N low in the model, so the hold
level only decides the output when the comparator reads the rail good at a rail that low.
