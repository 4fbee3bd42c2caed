lizbrow datasheet
=================

lizbrow is a power-on reset and brown-out monitor for a 1.8 V core rail on SKY130 (sky130A). It
is powered from the rail that it watches and holds RESET_N low while the rail is below its
threshold. A resistorless reference sets VREF near 0.59 V. In it a self-biased MOS voltage divider
on nfet_01v8_lvt devices sets a bias current that carries the NMOS threshold, and that current is
mirrored into a pfet_01v8 whose source-gate voltage is VREF, a delta-threshold voltage plus PTAT
terms. A res_xhigh_po divider, trimmed by five binary-weighted segments, scales the rail down to
SENSE. A two-stage comparator with built-in hysteresis compares SENSE with VREF and drives RESET_N
through a Schmitt output stage.

The falling threshold is trimmed to 1.62 V at 27 C, and the rising threshold lies 28 to 37 mV
above it. SPEED high selects the fast mode, which tracks droops while the cores run. SPEED
low selects the sleep mode, which draws less current and responds more slowly.

::

    VDD ──┬──────────────┬───────────────────────────┬───────────────┐
          │              │                           │               │
      start-up ──PBIAS── self-biased ──PBIAS── delta-Vth          divider ── TRIM4..0
       │  └──NBIAS────── generator              branch              │
       │  └──SETTLE──────────────────────────────┘ │ VREF           │ SENSE
       │ READY                                     │                │
       └───────────────────────────────── comparator ───────────────┘── SPEED
                                                     │ OUT
                                                 Schmitt stage ── RESET_N
    VSS ─────────────────────────────────────────────────────────────────

The start-up kicks the reference on while the rail rises. READY comes high only once VREF has been
seen at its live value, and while READY is low the comparator output is held low. VREF always
approaches its final value from above, so a reference that is still settling keeps the monitor in
reset. A dip of the rail discharges READY and re-arms the start-up, so every recovery replays the
power-up. The output stage also stores the last level of the rail and holds RESET_N low while the
rail is more than a pfet threshold below it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - the watched rail, which also powers the monitor
   * - VSS
     - supply
     - ground
   * - SPEED
     - input
     - high selects the fast mode, low the sleep mode
   * - TRIM4..TRIM0
     - input
     - binary trim code with TRIM4 as the most significant bit. A higher code raises the
       threshold, and code 16 is the middle
   * - RESET_N
     - output
     - low while the rail is below the threshold, high above it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - quantity
     - min
     - typ
     - max
     - unit
   * - VDD in operation
     - 1.71
     - 1.80
     - 1.89
     - V
   * - VDD on a power-up ramp, and highest VDD
     - 0
     -
     - 1.98
     - V
   * - power-up ramp time, 0 to 1.98 V (characterised)
     - 10 us
     -
     - 100 ms
     -
   * - temperature
     - 0
     - 27
     - 70
     - C

SPEED and TRIM4..TRIM0 are driven rail to rail by logic on the same VDD (the testbenches use
sky130_fd_sc_hd__inv_1). Every testbench loads RESET_N with a sky130_fd_sc_hd__buf_1 and a 7 by
7 um MIM capacitor of about 100 fF, and feeds VDD through 1 ohm. The trim code is chosen once at
27 C (see Trim procedure) and kept over temperature.

Runs
----

Every figure in this datasheet names the run that produced it. Runs marked extracted simulate the
start-up, self-bias, delta-Vth and comparator blocks from their drawn layouts (devices and
capacitance, no wire resistance) and the divider and Schmitt stage from their schematics. Runs
marked model come from the Verilog-A model with parameters fitted at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command
     - netlist
   * - CI
     - ``signoff run signoff/lizbrow.toml`` in the clean-clone ``.ci/run`` whose figures are in
       the results table of README.md
     - extracted
   * - DS
     - ``make -j3 datasheet``, one ``signoff sim`` a bench and corner, logged as
       build/datasheet/BENCH.CORNER.txt (see Tables and plots)
     - extracted
   * - RV
     - ``make review``, the R12 (ramp_sweep), R16 (comparator_speed) and R19 (droop_rate) runs at
       the three corners (doc/design_review.rst)
     - extracted
   * - XC
     - ``make -j6 crossings`` (doc/crossings.rst)
     - schematic
   * - RC
     - ``make -j3 records`` (doc/records.rst), each record with a short stretch on the
       transistors
     - model, and extracted for the stretches

The three corners of the locked limits are tt_027C_1v80, ss_000C_1v71 (res and cap high) and
ff_070C_1v89 (res and cap low). Rows with seeds take fixed-seed mismatch samples at the corners
that the row names.

Electrical characteristics
--------------------------

Min and max are taken over the three corners, and over the seeds where the conditions name them.
Typ is the tt_027C_1v80 figure, or its range over temperature where the conditions span
0 to 70 C. Thresholds are read at the rail on slow ramps and extrapolated to zero rate.

.. list-table::
   :header-rows: 1
   :widths: 24 30 9 12 9 6 10

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - run
   * - falling threshold
     - 27 C code, 0 to 70 C, both speeds
     - 1.6048
     - 1.6172 to 1.6367
     - 1.6493
     - V
     - DS tempco, CI
   * - falling threshold, mismatch
     - 3 seeds at tt, 0 to 70 C, both speeds
     - 1.6089
     -
     - 1.6405
     - V
     - CI
   * - rising threshold
     - 27 C code, 0 to 70 C, both speeds
     - 1.6391
     - 1.6510 to 1.6717
     - 1.6803
     - V
     - DS tempco
   * - hysteresis at the rail
     - 0 to 70 C, both speeds
     - 28.4
     - 30.2 to 36.3
     - 37.1
     - mV
     - DS tempco, CI
   * - hysteresis of comparator and Schmitt stage alone
     - 10 seeds at tt and ss, both speeds
     - 26.3
     -
     - 39.5
     - mV
     - CI
   * - change of the falling threshold with SPEED
     - 0 to 70 C
     -
     - 2.52
     - 2.56
     - mV
     - DS tempco
   * - trim error at the chosen code
     - 27 C, falling threshold less 1.620 V
     - -2.88
     -
     - 7.83
     - mV
     - CI
   * - trim error, mismatch
     - 5 seeds a corner, 27 C
     - -4.58
     -
     - 7.24
     - mV
     - CI
   * - trim step
     - codes 0 to 31, line fit
     -
     - 13.37
     -
     - mV
     - DS trim_transfer
   * - falling threshold at codes 0 and 31
     - 27 C, SPEED high
     -
     - 1.3960, 1.8104
     -
     - V
     - DS trim_transfer
   * - untrimmed falling threshold
     - code 16, 27 C, SPEED high
     -
     - 1.6091
     -
     - V
     - DS trim_transfer
   * - untrimmed threshold sigma (stretch)
     - code 16, 20 seeds at tt
     -
     - 34.6
     -
     - mV
     - CI
   * - VREF
     - 27 C, 1.8 V, settled after power-up
     -
     - 0.5875
     -
     - V
     - DS waves
   * - VREF error after power-up
     - 10 us and 1 ms ramps, against a forced start
     -
     -
     - 1.30
     - mV
     - CI
   * - VREF supply rejection (stretch)
     - 100 Hz, from .ac
     - 37.35
     -
     -
     - dB
     - CI
   * - delay, fast mode
     - 1.8 to 1.5 V step, 10 ns edges, to RESET_N at half rail
     - 0.290
     -
     - 0.462
     - us
     - CI
   * - delay, sleep mode
     - the same step
     - 1.03
     -
     - 1.78
     - us
     - CI
   * - delay, fast mode, codes 0 and 31
     - untrimmed, from 180 mV above to 120 mV below the nominal threshold
     - 0.281
     - 0.572
     - 0.830
     - us
     - CI
   * - lowest RESET_N under ripple
     - 60 mV, 10 MHz square ripple on 1.75 V for 10 us, fast mode
     - 99.49
     -
     -
     - % of VDD
     - CI
   * - highest RESET_N before the rising threshold
     - 10 us, 1 ms and 10 ms ramps from 0.8 V, both speeds
     -
     -
     - 0.0032
     - % of VDD
     - CI
   * - release after the rising threshold
     - 10 us and 1 ms ramps to 1.98 V, both speeds
     -
     -
     - 15.5
     - us
     - CI
   * - release after the rising threshold
     - 10 ms ramp to 1.98 V, both speeds
     -
     - 9.2
     - 26.2
     - us
     - CI
   * - release after the rising threshold
     - 10 us to 100 ms ramps to 1.98 V, both speeds
     -
     - 16.3
     - 86.0
     - us
     - RV R12
   * - highest RESET_N below the trip
     - rail stopping at 1.55 V, partial collapses, dips to 0.3 to 0.7 V, both speeds
     -
     -
     - 0.32
     - % of VDD
     - CI
   * - supply current, sleep mode
     - code 0, 27 C, 1.8 V
     -
     - 0.920
     -
     - uA
     - CI, DS current
   * - supply current, fast mode
     - code 0, 27 C, 1.8 V
     -
     - 1.501
     -
     - uA
     - CI, DS current
   * - supply current, sleep mode
     - code 0, 1.71 to 1.89 V, 0 to 70 C
     - 0.689
     - 0.809 to 1.518
     - 2.530
     - uA
     - DS current
   * - supply current, fast mode
     - code 0, 1.71 to 1.89 V, 0 to 70 C
     - 1.127
     - 1.317 to 2.170
     - 3.287
     - uA
     - DS current
   * - VREF move on a SPEED edge
     - both edges, both output states
     -
     - 0.38
     - 0.38
     - mV
     - RV R16

The highest RESET_N before the rising threshold counts from a rail of 0.8 V, below which the
Schmitt stage holds the output. The 100 ms case of RV R12 at tt in fast mode released 5.2 us before
its own zero-rate rising threshold of 1.6563 V, which is 0.09 mV of rail at 18 mV/ms and within the
read's resolution. The limits that these figures meet or miss are the specification's and are
listed in signoff/lizbrow.limits.toml. The shortfalls are collected under Open items.

Typical curves
--------------

The curves come from DS runs on the extracted core. Each run first trims the monitor at 27 C with
SPEED high, as the sign-off benches do, and then keeps that code.

Threshold and hysteresis against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The falling (circles) and rising (squares) thresholds at the 27 C code, read at 0, 17.5, 35, 52.5
and 70 C in both modes (DS tempco at the three corners). The tt curve bows down by about 18 mV
between 0 and 52.5 C, and ff turns up above 50 C to reach 1.6493 V in fast mode at 70 C.

.. image:: datasheet/threshold_temperature.png

The hysteresis is the rising less the falling threshold of the same run. In fast mode it falls
above about 20 C, and the sleep mode keeps 0.6 to 5.2 mV more.

.. image:: datasheet/hysteresis_temperature.png

Trim transfer
~~~~~~~~~~~~~

The falling threshold at every fourth code and code 31, at 27 C with SPEED high (DS trim_transfer
at tt). The threshold is linear in the code, because the trim segments lie in the top leg of the
divider. The line fit gives 13.37 mV a code, and no read lies more than 0.49 mV off it.

.. image:: datasheet/trim_transfer.png

Supply current against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Supply current at code 0, which has the lowest divider resistance, averaged over 400 to 500 us
after a 10 us power-up (DS current, the ``current`` deck at each corner with the temperature set
to 0, 27 or 70 C and the supply swept from 1.5 to 1.98 V). The ss and ff curves keep their corner's
res and cap at every temperature. The current grows with temperature at every corner, most of all
at ff (see Supply current at ff and 70 C).

.. image:: datasheet/supply_current.png

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

The rail is held at 1.8 V for 500 us and then stepped with 10 ns edges to a level 5 to 300 mV
below the falling threshold of the same mode. The delay runs from the step to RESET_N at half rail
(DS delay_overdrive at tt and ss). Below about 10 mV of overdrive the delay depends on the
threshold read, which carries about 0.3 mV of error, so those points are indicative.

.. image:: datasheet/delay_overdrive.png

Threshold against droop rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The droop_rate bench reads the falling threshold on single falling ramps of 0.01, 0.1, 1, 5 and
10 mV/us in both modes and gives how far below the zero-rate threshold RESET_N falls (RV R19 runs at
the three corners, extracted). This lateness is the rate term of the threshold error. On a 1 mV/us
droop the fast mode is 2.8 mV late at ff, 3.7 mV at tt and 6.2 mV at ss, and the sleep mode 4.8,
6.2 and 8.2 mV. On a 10 mV/us droop the fast mode is 12.9 to 20.9 mV late and the sleep mode 26.1
to 41.2 mV. Below 0.1 mV/us the lateness is within the read's error of about 1 mV, and at ss the
slowest read lies 0.9 mV under the zero-rate threshold that the fixture extrapolates from its
0.25 and 0.125 mV/us reads.

.. image:: datasheet/droop_rate.png

Power-up
~~~~~~~~

RESET_N, VDD and VREF on ramps from 0 to 1.8 V in 10 us, 1 ms and 100 ms at tt, 27 C, fast mode
(DS waves). RESET_N stays low until the rail passes the rising threshold. It is released 10.56 us
after the start of the 10 us ramp (rail 1.7998 V), with the rail at 1.6628 V on the 1 ms ramp and
at 1.656 V on the 100 ms ramp. On the 10 us ramp the kick takes VREF to 0.786 V, and VREF settles
from above to 0.594 V 10 us after the ramp.

.. image:: datasheet/powerup.png

Dip and recovery
~~~~~~~~~~~~~~~~

The rail, settled at 1.8 V, dips to 0.5 V for 5 us with 10 ns edges and returns to 1.8 V, at tt,
27 C, fast mode (DS waves). RESET_N falls with the rail during its 10 ns edge and is released
3.06 us after the rail returns. The start-up re-arms in the dip, so VREF comes back from above
(0.917 V at its peak) and settles as after a power-up.

.. image:: datasheet/dip.png

Trim procedure
--------------

The code is chosen at 27 C with SPEED high, from reads of the falling threshold. A read holds the
rail at 1.8 V for 400 us, slews it quickly above the window, waits 300 us for VREF to recover, and
then lowers it at 0.25 mV/us through a window about the expected level. The threshold is the rail
level at which RESET_N crosses half the rail. A read that finds no edge widens its window fourfold
on the side that it missed, and then to the range of 0.8 to 1.98 V.

#. Code 16 is read at four times the rate across 1.62 V ± 120 mV. Its threshold predicts the
   starting code as 16 + round((1.620 V - threshold) / 15.5 mV). This read only places the search.
#. The starting code is read across ± 30 mV of the predicted level. Later windows are placed by
   interpolating the reads made so far.
#. The search steps down while the code below also reads at or above 1.620 V, or up while the
   code above also reads below it, until two neighbouring codes bracket 1.620 V.
#. The nearer of the two is taken. An end code is taken when the target lies beyond it and its
   own threshold lies inside the rail's range, and a range that misses the target fails.

The chosen code usually costs two or three reads after the placing read. Its threshold is then
read again at half the rate and extrapolated to zero rate for the trim error. The search compares
reads at the rate, so the error can exceed half a step (about 6.7 mV) by the rate error of the
read. CI found at most 7.83 mV, at ff (code 14). The search is trim_walk in bench/measure.tcl,
driven by trim in bench/fixture.tcl, and is tested on ramps with known crossings in
tests/measure.test.

SPEED mode change
-----------------

The first-stage tail of the comparator carries the same current in both modes. SPEED high adds two
tail copies through a slewed gate and switches the second stage's fast copies at their drains. The
gate follows SPEED through a 4.6 Mohm and 200 fF filter, a time constant of about 0.9 us from the
sizes, so a change of SPEED takes effect over about 5 us, and the fast-mode delay applies once the
change is complete.

The slewed change keeps both VREF and the comparator's state in place. A SPEED edge in either
direction, from either output state, moved VREF by at most 0.38 mV at tt, 0.34 mV at ss and
0.18 mV at ff, and RESET_N by at most 0.0026 % of the rail (RV R16, comparator_speed, extracted).
The schematic gave at most 0.34 mV. The falling threshold differs between the modes by at most
2.56 mV over 0 to 70 C (DS tempco).

Supply current at ff and 70 C
-----------------------------

The sleep-mode limit of 1 uA is stated at typical, 27 C and 1.8 V, where the monitor draws
0.920 uA (CI). The current grows with temperature and towards ff. With SPEED low at ff, 70 C and
1.89 V it is 2.53 uA (stretch row current_slow_hot, CI, and DS current), and 3.29 uA with SPEED
high (DS current). At tt and 70 C the sleep current is 1.52 uA at 1.89 V (DS current). About
thirteen core units of the reference and start-up at about 95 nA each set most of the hot current,
and they also set VREF, so they cannot shrink without moving it. The comparator took 0.74 uA there
before it received its Widlar bias leg, and its share has not been measured since.

Skewed corners
--------------

The crossing corners outside the locked three were run on the schematic (XC). At ss with res and
cap low and at ff with res and cap high the monitor meets the trim, threshold and hysteresis
limits. The delta-threshold VREF moves with the sf and fs skews beyond the reach of the trim.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (XC, schematic)
     - sf 27 C trim
     - fs 27 C trim
     - ss 0 C, rc low
     - ff 70 C, rc high
   * - trim error at 27 C (mV)
     - 8.0 (code 0)
     - -72.3 (code 31)
     - -5.2 (code 20)
     - -4.9 (code 13)
   * - falling threshold, 0 to 70 C (V)
     - 1.6270 to 1.6627
     - 1.5189 to 1.5824
     - 1.6028 to 1.6393
     - 1.6143 to 1.6374
   * - hysteresis, 0 to 70 C (mV)
     - 25.4 to 30.3
     - 6.0 to 37.2
     - 35.9 to 40.4
     - 24.5 to 32.2

At sf the threshold rises to 1.6627 V at 70 C, 12.7 mV over the 1.65 V limit. At fs code 31 still
leaves the 27 C threshold 72.3 mV low, the threshold falls to 1.5189 V at 70 C, and there, with
VREF near 0.495 V and the rail at 1.53 V, the fast-mode hysteresis falls to 6.0 mV while the sleep
mode keeps 27.0 mV. The comparator alone at fs and 70 C with VREF at 0.59 V keeps 24.4 mV, so the
loss comes with the low VREF and rail. Every crossing holds RESET_N low on a 10 us power-up until
its own rising threshold.

Open items
----------

.. list-table::
   :header-rows: 1
   :widths: 22 48 14 16

   * - item
     - figure
     - limit
     - state
   * - function_corners
     - at ss and 0 C, with a rail that stops in the lower part of its operating range, RESET_N is
       released later than 50 us after the rail passes the rising threshold: the row reads -80 %
       (CI); about 98 and 100 us at 1.71 V, after power-up and after a collapse to 0 V, read from
       the saved waveform of an earlier clean-clone run of the same circuits (README.md)
     - 50 us
     - missed, in signoff/pending
   * - crossing-skew-reach
     - sf threshold 1.6627 V at 70 C, fs trim error -72.3 mV and fast hysteresis 6.0 mV at 70 C
       (XC)
     - 1.65 V, ± 10 mV, 20 mV
     - missed, in signoff/pending
   * - current_slow_hot (stretch)
     - 2.53 uA with SPEED low at ff, 70 C and 1.89 V (CI)
     - 1 uA
     - missed, printed only

The late release at ss comes from the reference. After the kick the core relaxes over about
45 us at ss and 0 C, and RESET_N is held until VREF has come down below SENSE. At a 1.71 V rail
SENSE lies about 12 mV above VREF's final value; the higher the rail stops, the sooner VREF falls
below SENSE, so the late release covers a rail that stops in the lower part of the operating
range and not 1.71 V alone. The runs behind this sheet stop the rail at 1.71 V (function bench)
and at 1.98 V (ramp rows, which pass at ss); the rail at which the release first comes within
50 us was not measured. The attempts and the analysis are in doc/failures.rst.

Layout
------

The start-up, self-bias, delta-Vth and comparator blocks are drawn by the Magic scripts in layout/
(``make layout``), and ``make layout-plots`` draws the plots below from build/layout.

.. image:: layout/lizbrow_startup.png

.. image:: layout/lizbrow_self_bias.png

.. image:: layout/lizbrow_delta_vth.png

.. image:: layout/lizbrow_comparator.png

Behavioural model
-----------------

model/lizbrow.va is a Verilog-A model of the whole monitor with the same pins, compiled by OpenVAF
(``make model``). doc/model.rst gives its equations, parameters and use. It holds VREF as a cubic
in temperature with a rail term, the divider ratio of every code, the comparator's offset and
hysteresis as a bistable state with one pole for each speed, the supply current of each mode and
the output stage's hold level. The model bench fits every parameter from block simulations at its
corner and compares the falling threshold at the 27 C code with the transistors. The row
model_agreement holds that difference within 8 mV at tt (see the results table of README.md for the
CI figure).

Pins driven outside their levels give these results in the model:

* A trim pin between the rails weighs (1 + tanh((V - VDD/2) / 10 mV)) / 2, so a pin at half the
  rail selects the mean of the two ratios that it separates, and a pin more than 30 mV from half
  the rail reads as a full level. SPEED between the rails blends the two modes with the same weight.
* Below the hold level (0.26 V at tt, 0.35 V at ss and 0.41 V at ff, fitted from the Schmitt stage
  alone) RESET_N is low whatever the comparator state, and so is it at a rail at or below 0 V.
* Above 1.98 V the equations continue unchanged, and RESET_N stays high. The transistors are not
  characterised there.

The model has no start-up, so it releases RESET_N at the rising threshold after its pole delay,
where the transistors wait for READY after a power-up or a dip. It has no ripple coupling, noise or
mismatch, and a SPEED change takes effect at once.

The records (RC) give, from the model at the 27 C code of each corner:

* Falling threshold over 0 to 70 C at every degree, both speeds: 1.6167 to 1.6373 V at tt,
  1.6032 to 1.6401 V at ss and 1.6257 to 1.6493 V at ff, with 28.2 to 37.7 mV of hysteresis. The
  transistors at 0, 35 and 70 C differ from the model by 1.61 mV at most.
* 1 ms of the 60 mV, 10 MHz square ripple on a 1.75 V rail: no reset at any corner in either
  mode, RESET_N at 98.99 % of the rail at its lowest. On the 10 us stretch the transistors hold
  99.49 to 99.67 %.
* 1 ms of 28 droops drawn with Tcl's ``srand(1)``, bottoms from 1.557 to 1.697 V: no false and no
  missed reset at any corner or speed. On the first 100 us (three droops) the transistors give the
  same reset count in five of the six cases. The sixth (ss, sleep) is a droop 10.9 mV below the
  threshold for 1.5 us, which the record does not judge.
* The falling threshold against droop rate: the model switches 2.4 to 15 times less late than the
  transistors from 1 to 10 mV/us, because its single pole is fitted on a 108 mV step. The droop-rate
  curve above, and the rate term of the threshold error, therefore come from the transistors.

Tables and plots
----------------

``make -j3 datasheet`` runs the DS benches, each in its own copy of the tree under
build/datasheet/work with the drawn layouts copied from build/layout, and logs each run as
build/datasheet/RUN.txt. doc/datasheet/collect.tcl then writes the tables below, and
doc/datasheet/plots.gp draws the PNG plots from them with gnuplot. Both kinds of file are generated
and committed beside their generators, and each table begins with a comment line that says so.
``make datasheet-tables`` rewrites the tables from the logs, and ``make datasheet-plots`` redraws
the plots from the committed tables alone. A run that leaves any expected figure out of its log
fails collect.tcl. A row missed at a datasheet condition (for example current_slow at 70 C) does
not stop the run, and its exit status is kept in the log.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - table
     - runs (build/datasheet unless named)
     - bench and corners
   * - threshold_temperature.csv
     - tempco.CORNER
     - tempco at tt, ss and ff
   * - trim_transfer.csv
     - trim_transfer.tt_027C_1v80
     - trim_transfer at tt
   * - supply_current.csv
     - current.CORNER.tTEMP
     - current at tt, ss and ff with ``--at temp=0``, ``27`` or ``70`` and
       ``--at vdd=1.5,1.62,1.71,1.8,1.89,1.98``
   * - delay_overdrive.csv
     - delay_overdrive.CORNER
     - delay_overdrive at tt and ss
   * - droop_rate.csv
     - build/review/R19.droop_rate.CORNER.txt, when present
     - droop_rate at tt, ss and ff
   * - powerup.csv, dip.csv
     - waves.tt_027C_1v80, decimated by the bench to a few hundred points a trace
     - waves at tt
   * - figures.csv
     - every figure of the runs above except the current sweep
     -

A full ``make -j3 datasheet`` from an empty build/datasheet took 20.4 minutes of wall time and
59 CPU-minutes.
