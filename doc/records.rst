Records of the model
====================

The records run the Verilog-A model (doc/model.rst) over conditions that take too long for CI, and
each one repeats a short stretch of them on the transistors to state how far model and transistors
agree there. A record is a command bench of signoff/lizbrow.toml without a specification row, so
``signoff run`` does not run it. At its corner the bench first sources bench/model_fit.tcl, the fit
of the model bench, so its card is the one that the model bench writes at that corner. It then finds
the 27 C trim code on the transistors with ``fixture::trim``, runs the model at that code through the
fixture's decks (``-model``) and runs its stretch on the transistors through the same decks. The
transistor runs simulate the start-up, self-bias, delta-Vth and comparator blocks from their
extracted layouts (devices and capacitance, no wire resistance) and the divider and Schmitt stage
from their schematics, as every bench of the monitor does.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - runs
     - tables in doc/records
   * - ``make -j3 records``
     - the three records below at tt_027C_1v80, ss_000C_1v71 and ff_070C_1v89, nine runs
     - all of those below
   * - ``make record-tempco``
     - record_tempco at the three corners
     - tempco_model.csv, tempco_transistors.csv, tempco_runs.csv
   * - ``make record-ripple``
     - record_ripple at the three corners
     - ripple.csv, droop.csv, droop_events.csv, droop_sequence.csv, ripple_runs.csv
   * - ``make record-rate``
     - record_rate at the three corners
     - droop_rate_model.csv, droop_rate_agreement.csv, rate_runs.csv

Every run is made again in its own copy of the tree under build/records/work, and its output goes
to build/records/BENCH.CORNER.txt. bench/record_collect.tcl then writes the record's tables into
doc/records. RECORD_runs.csv gives each run's exit status with its wall and CPU time. A run that
fails, or leaves a table out, gives no rows, is named with the reason in RECORD_runs.csv, and makes
the target fail. Every table in doc/records is written by these targets, except
droop_rate_transistors.csv (see the droop rate record).

The figures below come from one ``make -j3 records`` on the circuits and benches of this landing.
It took 14.4 minutes of wall time with three runs at a time, on 8 cores that other runs were also
using, and 38.9 CPU-minutes. Every run ended with exit status 0. An earlier run of the same records
gave the same tables to the last digit in 10.6 minutes.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - exit status
     - wall (min)
     - CPU (min)
   * - record_tempco
     - tt_027C_1v80
     - 0
     - 7.9
     - 6.9
   * - record_tempco
     - ss_000C_1v71
     - 0
     - 8.0
     - 7.1
   * - record_tempco
     - ff_070C_1v89
     - 0
     - 8.1
     - 7.2
   * - record_ripple
     - tt_027C_1v80
     - 0
     - 4.1
     - 4.1
   * - record_ripple
     - ss_000C_1v71
     - 0
     - 4.3
     - 4.3
   * - record_ripple
     - ff_070C_1v89
     - 0
     - 4.4
     - 4.4
   * - record_rate
     - tt_027C_1v80
     - 0
     - 1.7
     - 1.7
   * - record_rate
     - ss_000C_1v71
     - 0
     - 1.4
     - 1.4
   * - record_rate
     - ff_070C_1v89
     - 0
     - 1.7
     - 1.7

Each bench spends about 1 to 1.5 minutes on the fit and the trim search before its own runs.

Thresholds over temperature
---------------------------

record_tempco reads the falling and rising thresholds of the model at every degree from 0 to 70 C,
at both speeds, at the corner's 27 C code. Every read is the fixture's threshold read, a rail ramp
at 0.25 mV/us with SPEED high or 0.02 mV/us with SPEED low, read again at half the rate and
extrapolated to zero rate. Each fast read is placed by the one a degree before, and each slow read
by the fast read at its temperature. tempco_model.csv holds all 426 reads. The ranges over 0 to
70 C, from the model, are:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - speed
     - falling (V)
     - rising (V)
     - hysteresis (mV)
   * - tt_027C_1v80
     - 17
     - fast
     - 1.6189 to 1.6373
     - 1.6510 to 1.6707
     - 30.3 to 33.8
   * - tt_027C_1v80
     - 17
     - slow
     - 1.6167 to 1.6361
     - 1.6530 to 1.6712
     - 35.1 to 36.7
   * - ss_000C_1v71
     - 20
     - fast
     - 1.6065 to 1.6401
     - 1.6388 to 1.6742
     - 32.1 to 34.8
   * - ss_000C_1v71
     - 20
     - slow
     - 1.6032 to 1.6388
     - 1.6408 to 1.6745
     - 35.7 to 37.6
   * - ff_070C_1v89
     - 14
     - fast
     - 1.6277 to 1.6493
     - 1.6594 to 1.6775
     - 28.2 to 32.8
   * - ff_070C_1v89
     - 14
     - slow
     - 1.6257 to 1.6465
     - 1.6612 to 1.6801
     - 33.3 to 35.7

The model's falling threshold spans 1.6032 V (ss, 70 C, SPEED low) to 1.6493 V (ff, 70 C, SPEED
high), inside the specification's 1.59 to 1.65 V.

The transistor stretch reads the same thresholds on the transistors at 0, 35 and 70 C at both
speeds, with the windows of bench/tempco.tcl. The error is the model's threshold less that of the
transistors, and tempco_transistors.csv holds every pair.

.. list-table::
   :header-rows: 1

   * - corner
     - falling error (mV)
     - rising error (mV)
     - largest
   * - tt_027C_1v80
     - -0.62 to 0.80
     - -0.55 to 0.23
     - 0.80 (falling, 0 C, fast)
   * - ss_000C_1v71
     - -1.61 to -0.10
     - -0.93 to 0.87
     - -1.61 (falling, 70 C, slow)
   * - ff_070C_1v89
     - -0.58 to 0.59
     - -1.17 to -0.14
     - -1.17 (rising, 0 C, fast)

Over the 36 pairs the model lies within 1.61 mV of the transistors, and within 0.80 mV at tt. The
largest error at each corner comes at 0 or 70 C.

Ripple and droops
-----------------

Ripple
~~~~~~

record_ripple puts 1 ms of the ripple of bench/ripple.tcl on the model at each speed, a 60 mV
square at 10 MHz with 2 ns edges about 1.75 V, starting 200 us after a 10 us power-up. A reset is a
fall of RESET_N through half the rail during the ripple, and the lowest RESET_N is a share of the
rail. The stretch is the 10 us of bench/ripple.tcl, run on the transistors and on the model.

.. list-table::
   :header-rows: 1

   * - corner
     - speed
     - model 1 ms, resets
     - lowest (%)
     - transistors 10 us, resets
     - lowest (%)
     - model 10 us, resets
     - lowest (%)
   * - tt_027C_1v80
     - fast
     - 0
     - 99.1054
     - 0
     - 99.5827
     - 0
     - 99.1054
   * - tt_027C_1v80
     - slow
     - 0
     - 99.1054
     - 0
     - 99.5827
     - 0
     - 99.1054
   * - ss_000C_1v71
     - fast
     - 0
     - 98.9953
     - 0
     - 99.4914
     - 0
     - 98.9953
   * - ss_000C_1v71
     - slow
     - 0
     - 98.9953
     - 0
     - 99.4914
     - 0
     - 98.9953
   * - ff_070C_1v89
     - fast
     - 0
     - 99.2136
     - 0
     - 99.6658
     - 0
     - 99.2136
   * - ff_070C_1v89
     - slow
     - 0
     - 99.2136
     - 0
     - 99.6658
     - 0
     - 99.2136

Neither the model nor the transistors come near a reset. The model's comparator sees the rail only
through the divider and the static rail term of VREF, and the ripple's low level of 1.72 V lies at
least 70 mV above its falling threshold, so its state never moves. Its lowest RESET_N is set by its
5 kohm output resistance into the output load, which lags the 2 ns rail edges, and it reads 0.45 to
0.50 % of the rail lower than the transistors. Its 1 ms and 10 us figures are the same, since every
cycle repeats. The record cannot show the coupling of fast ripple into VREF and the comparator,
which the model does not have (doc/model.rst).

Droop sequence
~~~~~~~~~~~~~~

The droop sequence is drawn by ``record::droop_sequence`` (bench/record.tcl) with Tcl's
``srand(1)`` and ``rand()``. The rail rises to 1.8 V in 10 us and stays there until 300 us. From
there each droop draws, in this order, its bottom (1.55 to 1.70 V), fall time (0.5 to 10 us), time at
the bottom (1 to 15 us), rise time back to 1.8 V (0.5 to 10 us) and the gap at 1.8 V before the next
droop (2 to 30 us), each uniform and rounded to 0.1 mV and 10 ns. Droops are added while the last
one ends by 1.3 ms. Seed 1 gives 28 droops with bottoms from 1.5571 to 1.6974 V, listed in
droop_sequence.csv. The sequence is the same at every corner, and the collection checks that.

Each droop is judged against the model's zero-rate falling threshold at the corner's temperature
and 27 C code, at the speed of the run. The outcome of a droop covers the time from its start to the
next droop's start.

.. list-table::
   :header-rows: 1

   * - class
     - rule
     - failure
   * - above
     - the bottom lies above the threshold
     - false reset, a fall of RESET_N through half the rail
   * - below
     - the rail stays more than 10 mV under the threshold for at least 5 us, taken from the
       sequence (the time at the bottom and the part of each edge under that level)
     - missed reset, RESET_N above half the rail as the droop starts and no fall
   * - unjudged
     - the rest
     - none, though its resets are counted

A droop that starts with RESET_N already low is counted as held. droop_events.csv gives every
droop's class, falls, first fall and last rise after its start, and lowest RESET_N. The 1 ms on the
model gives:

.. list-table::
   :header-rows: 1

   * - corner
     - speed
     - threshold (V)
     - above
     - below
     - unjudged
     - resets
     - false resets
     - missed resets
     - lowest above (%)
   * - tt_027C_1v80
     - fast
     - 1.62254
     - 16
     - 9
     - 3
     - 12
     - 0
     - 0
     - 99.9946
   * - tt_027C_1v80
     - slow
     - 1.62083
     - 17
     - 9
     - 2
     - 11
     - 0
     - 0
     - 99.9946
   * - ss_000C_1v71
     - fast
     - 1.64011
     - 12
     - 14
     - 2
     - 16
     - 0
     - 0
     - 99.9953
   * - ss_000C_1v71
     - slow
     - 1.63881
     - 12
     - 14
     - 2
     - 16
     - 0
     - 0
     - 99.9953
   * - ff_070C_1v89
     - fast
     - 1.64934
     - 9
     - 14
     - 5
     - 19
     - 0
     - 0
     - 99.9964
   * - ff_070C_1v89
     - slow
     - 1.64662
     - 10
     - 14
     - 4
     - 18
     - 0
     - 0
     - 99.9964

No false and no missed reset was found, and no droop started held. Every droop gave at most one fall
of RESET_N. In the droops above the threshold RESET_N stayed above 99.99 % of the rail.

The stretch is the first 100 us of the sequence (droops 0, 1 and 2, with bottoms of 1.5697, 1.5571
and 1.6279 V), run on the transistors and on the model.

.. list-table::
   :header-rows: 1

   * - corner
     - speed
     - droops 0, 1, 2
     - resets, transistors
     - resets, model
     - lowest above, transistors (%)
     - lowest above, model (%)
   * - tt_027C_1v80
     - fast
     - below below above
     - 2
     - 2
     - 99.9975
     - 99.9946
   * - tt_027C_1v80
     - slow
     - below below above
     - 2
     - 2
     - 99.9975
     - 99.9946
   * - ss_000C_1v71
     - fast
     - below below unjudged
     - 3
     - 3
     - none above
     - none above
   * - ss_000C_1v71
     - slow
     - below below unjudged
     - 2
     - 3
     - none above
     - none above
   * - ff_070C_1v89
     - fast
     - below below unjudged
     - 3
     - 3
     - none above
     - none above
   * - ff_070C_1v89
     - slow
     - below below unjudged
     - 3
     - 3
     - none above
     - none above

The two agree on every droop but one. At ss with SPEED low, droop 2 lies 10.9 mV under the
threshold but for only 1.5 us at its bottom, and it reset the model but not the transistors. That
droop is unjudged, so neither outcome is a failure, and it shows the slow small-overdrive response
of the transistors that the droop rate record measures. Where both reset, the model's RESET_N fell
0.48 to 1.66 us earlier than that of the transistors, and rose again 0.13 to 1.21 us earlier after
the rail came back. The transistors released at most 1.21 us after the model, so no longer wait
for the reference appeared after these droops, which stay above 1.55 V.

Falling threshold against droop rate
------------------------------------

record_rate makes the reads of bench/droop_rate.tcl on the model. The zero-rate falling threshold
at the corner's temperature and 27 C code is the fixture's read, and each rate is read on one
falling ramp, with the simulator's step held to about 0.25 mV of rail. Lateness is the zero-rate
threshold less the read, in mV of rail, positive when the read is late. droop_rate_model.csv gives
it with pole_mv, the lateness of the model's single pole alone (the rate times tau ln 2). From the
model, in mV at each rate in mV/us:

.. list-table::
   :header-rows: 1

   * - corner
     - speed
     - 0.01
     - 0.03
     - 0.1
     - 0.3
     - 1
     - 3
     - 5
     - 10
   * - tt_027C_1v80
     - fast
     - -0.16
     - -0.17
     - -0.20
     - -0.03
     - 0.33
     - 1.07
     - 1.80
     - 3.64
   * - tt_027C_1v80
     - slow
     - -0.02
     - -0.06
     - -0.07
     - 0.27
     - 1.33
     - 4.04
     - 6.75
     - 13.49
   * - ss_000C_1v71
     - fast
     - -0.06
     - -0.16
     - 0.06
     - -0.00
     - 0.41
     - 1.29
     - 2.18
     - 4.38
   * - ss_000C_1v71
     - slow
     - -0.13
     - -0.30
     - -0.07
     - 0.37
     - 1.39
     - 4.71
     - 8.03
     - 16.28
   * - ff_070C_1v89
     - fast
     - -0.06
     - -0.17
     - 0.05
     - -0.04
     - 0.27
     - 0.85
     - 1.44
     - 2.91
   * - ff_070C_1v89
     - slow
     - 0.10
     - -0.05
     - 0.13
     - 0.23
     - 1.06
     - 3.23
     - 5.40
     - 10.80

From 1 mV/us up every read lies within 0.26 mV of pole_mv, so the model's lateness is linear in the
rate. Below 1 mV/us the reads lie between -0.30 and 0.37 mV and up to 0.35 mV from pole_mv, which
is about the 0.25 mV of rail that one simulator step covers, so there they show the resolution of
the read rather than the model.

droop_rate_transistors.csv holds the transistor figures of bench/droop_rate.tcl at the same
corners, from the R19 runs of ``make review`` on the extracted core (doc/design_review.rst). It is
copied from those runs and is not written by ``make records``. droop_rate_agreement.csv sets the
model against it at 0.01, 0.1, 1, 5 and 10 mV/us, as model / transistors in mV:

.. list-table::
   :header-rows: 1

   * - corner
     - speed
     - 0.01
     - 0.1
     - 1
     - 5
     - 10
   * - tt_027C_1v80
     - fast
     - -0.16 / -0.24
     - -0.20 / 0.45
     - 0.33 / 3.69
     - 1.80 / 10.96
     - 3.64 / 17.17
   * - tt_027C_1v80
     - slow
     - -0.02 / 0.11
     - -0.07 / 1.07
     - 1.33 / 6.17
     - 6.75 / 20.39
     - 13.49 / 33.97
   * - ss_000C_1v71
     - fast
     - -0.06 / 0.87
     - 0.06 / 2.37
     - 0.41 / 6.17
     - 2.18 / 14.13
     - 4.38 / 20.86
   * - ss_000C_1v71
     - slow
     - -0.13 / 0.27
     - -0.07 / 2.04
     - 1.39 / 8.16
     - 8.03 / 24.99
     - 16.28 / 41.25
   * - ff_070C_1v89
     - fast
     - -0.06 / -0.12
     - 0.05 / 0.40
     - 0.27 / 2.85
     - 1.44 / 8.32
     - 2.91 / 12.91
   * - ff_070C_1v89
     - slow
     - 0.10 / 0.12
     - 0.13 / 0.86
     - 1.06 / 4.84
     - 5.40 / 15.71
     - 10.80 / 26.10

The model does not reproduce the lateness of the transistors. At 10 mV/us it is 2.4 to 2.5 times
too small with SPEED low and 4.4 to 4.8 times with SPEED high, and at 1 mV/us 4.6 to 5.9 and 10.7
to 15.2 times. At 0.1 mV/us the transistors are 0.4 to 2.4 mV late and the model is within its read
resolution. The model has one pole per speed, fitted from the delay of a 108 mV step of SENSE
that ends 50 mV below VREF. On a slow droop the comparator decides with an overdrive of a few
millivolts, where it is much slower, and the transistors' lateness grows about as the rate to a
power of 0.5 to 0.75 between 1 and 10 mV/us. This is a shortcoming of the model, and it has not
been tuned away. On droops faster than about 0.1 mV/us the model trips earlier than the transistors
by the differences above, so a simulation on the model sees RESET_N fall at a higher rail than the
monitor gives. The rate term of the error budget (design review, R19) must come from the transistor
figures.

Limits of the records
---------------------

The records inherit the model's omissions (doc/model.rst). It has no start-up, so a release never
waits for READY, and fast rail changes do not couple into its VREF or comparator. The droops are
classed by the model's threshold, also on the transistor stretch, where the two differ by up to
1.43 mV at the corner's temperature (ss at 0 C, tempco_transistors.csv), well inside the 10 mV
margin. The transistor stretches are short, so the agreement stated here holds for those stretches
only.
