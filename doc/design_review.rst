Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and its eleven
findings (R1 to R11) were taken into the plan. A second reading of the plan added case S1. Each
finding has a run that shows it today. The runs are `signoff sim` of the named bench at the named
corner, nominal sample (``make -j8 review`` runs them all and keeps the logs in build/review), or a
row of ``signoff run signoff/lizbrow.toml``. Every figure below is from the schematic.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 16 30

   * - #
     - severity
     - failing case
     - fix
     - run
     - result today
   * - R1
     - high
     - VREF planned at 0.30 V, far from the zero-TC point of a pfet_01v8 diode, moves the falling threshold by +190 and -300 mV at 0 and 70 C
     - VREF set at its zero-TC point, now 0.590 V at tt (not the planned 0.70 V, see below), with the divider re-centred
     - reference_block at tt, ss and ff
     - VREF(T) - VREF(27 C) over 0 to 70 C: tt -1.0/+3.7 mV, ss -2.5/+5.0 mV, ff -0.1/+7.4 mV; within 0.75% at tt and ss, 1.23% at ff, where the tempco rows still hold (highest falling threshold 1.6367 V)
   * - R2
     - high
     - 6.5 mV of input hysteresis gives 15 mV at the rail, below the 20 mV limit
     - about 14 mV at the input from cross-coupled loads of ratio 1.25, with a slow-mode trim device
     - comparator_block at the three corners; tempco rows
     - input hysteresis fast/slow: tt 13.9/15.0, ss 13.4/14.1, ff 15.0/16.0 mV; at the rail 37.4 to 44.8 mV over 0 to 70 C, both speeds, every corner
   * - R3
     - high
     - a pfet_01v8 pair starves at a 1.5 V rail at ss and 0 C while the second stage stays on, so OUT reads rail good in a brown-out
     - pfet_01v8_lvt pair in its own well, second-stage load copied from the first-stage currents
     - comparator_block at ss (rail swept 1.98 to 0.8 V with SENSE 20 mV below VREF); delay at ss
     - tail VSD at a 1.5 V rail: 0.345 V fast, 0.452 V slow; highest OUT in the sweep 1.65% of the rail, RESET_N 0.0000006%; delay_fast 0.273 us, delay_slow 2.13 us at ss
   * - R4
     - high
     - trim switches next to SENSE barely conduct, so the threshold moves with temperature at ss
     - segments at the VDD end, switches of pfet_01v8 W=32 L=0.5 (the lvt PMOS leaked too much at ff)
     - divider_block at ss and ff
     - largest closed switch 954 ohm at ss (0.72% of the LSB), 667 ohm at ff; threshold shift with 0 to 70 C and a 1.50 or 1.62 V rail at most 0.08 mV
   * - R5
     - high
     - a missing or late reference releases RESET_N, since the comparator's own bias runs once the rail passes one VSG
     - READY from the start-up forces OUT low; READY needs the core current, VREF settled and the rail level
     - ramp and stop at tt; planted fault with the kick device removed
     - lowest VREF - SENSE before release -317 mV (held by READY), ramp_hold 0.0005%, reset_below_trip margin 19.98%; the planted fault is not built yet
   * - R6
     - high
     - a kick ended by core charge lasts 220 to 320 us at ss and 0 C, with VREF 60 mV high
     - the kick ends on a mirrored current level; the kick pulls PBIAS down and VREF settles from above
     - reference_startup, startup and ramp at ss
     - kick off at 6.3 us, READY at 9.3 us on the 10 us ramp; VREF error at 10, 20 and 58 us: +64.9, +46.2, +17.0 mV (high, the safe side, but above the 2 mV planned by 50 us), which delays the release at a 1.71 V rail to 67 us (function at ss, open); startup row 0.90 mV; ramp_release 11.0 us
   * - R7
     - medium
     - with 2% unit mismatch and a step growing to 18 mV the trim residual exceeds 10 mV at the end codes
     - units of w=1.41 l=78 (0.44% sigma); codes kept near the middle
     - trim at tt; divider_block at the three corners
     - step 13.27 mV at the chosen code 16; step over all codes 13.38 to 13.49 mV at every corner (linear in the code); trim_reach_mismatch worst 6.5 mV over 15 seeds
   * - R8
     - medium
     - slow-mode reads at 0.2 mV/us lag 4.3 mV and read the hysteresis 8.5 mV high
     - reads at 0.25 mV/us fast and 0.02 mV/us slow, checked by halving
     - row read_rate at tt and ss
     - largest change when halved: 0.28 mV at tt; 0.875 mV at ss (fast falling read), missed and pending
   * - R9
     - medium
     - an uncompensated divider takes 0.43 us of the 1 us fast delay at ss
     - compensated divider with a capacitor to VDD at every fifth unit
     - delay_codes at tt and ss (codes 0 and 31, the same overdrive as 1.8 to 1.5 V)
     - fast delay at ss: 0.605 us at code 0, 0.282 us at code 31 (tt 0.326 and 0.182); SENSE is still 16 mV off 150 ns after a rail step at code 0 (divider_block), open in doc/failures.rst
   * - R10
     - medium
     - comparator kickback moves SENSE by 21 mV and RESET_N chatters on a slow droop
     - C_BOT of 0.5 pF and the distributed compensation
     - rows droop_edges_min and droop_edges_max at tt and ff
     - exactly one edge each way on 1 and 0.2 mV/us droops at tt and ff (also at ss)
   * - R11
     - medium
     - the error budget did not close: a first-order VREF sits 1.5% low at the ends of the range
     - budget re-cut against the 27 C trim; zero-TC VREF
     - tempco at the three corners and three seeds
     - falling threshold 1.6057 to 1.6367 V over corners, 1.6106 to 1.6309 V over seeds at tt, against 1.59 to 1.65 V
   * - S1
     - high
     - READY proved the bias current, not VREF: with the rail stopping at 1.55 V at ss, VREF was still charging and RESET_N could release below the trip
     - READY also needs MP4 to carry three quarters of MP3's current (VREF settled) and the rail above the reference's live range
     - row reset_below_trip at every corner (cold start to 1.55 V, partial collapses to 1.0 and 1.3 V, both speeds)
     - margin 19.98% at tt, 19.96% at ss, 19.98% at ff; READY rose at 10.3 us at ss with VREF 120 mV high, never early

Second review
-------------

A second reading ran the monitor outside its own benches and found the cases below (R12 to R19).
Each is now a row of signoff/lizbrow.toml or a run named here. Figures are from the schematic,
from ``signoff sim`` of the named bench at the named corner with the nominal sample unless seeds
are given.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 16 30

   * - #
     - severity
     - failing case
     - fix
     - run
     - result today
   * - R12
     - high
     - 8 and 10 ms ramps at ss and 0 C released RESET_N between 0.93 and 1.42 V, because the
       start-up took a weak-state core for a live one
     - READY proves VREF itself (a VREF level against one core unit, and MP4 against MP3 both
       ways); the kick stays on until then
     - rows ramp_slow_hold and ramp_slow_release (10 ms ramp, both speeds, every corner);
       reference_ramp and ramp_sweep for 10 us to 100 ms
     - ramp_slow at ss: hold 1.7e-6 %, release 10.8 us; at ff 0.0028 % and 4.9 us. At tt the
       bench stopped in the slow threshold read that places the ramp, on two falling edges of
       RESET_N 14 us apart (signoff/pending). On the reference block READY's last rise comes at 0.75 to
       0.92 V at ss, 0.64 to 0.83 V at tt and 0.51 to 0.73 V at ff over 10 us to 100 ms ramps,
       with VREF above 0.48 V each time. ramp_sweep on the whole monitor was not run today
   * - R13
     - high
     - at fs and 70 C the input pair kept 0.1 V at VREF 0.50 V, the hysteresis fell to 2 to 3 mV
       and a 10 us power-up released RESET_N 120 mV below its threshold
     - lvt loads at W/L 4 on source resistors, a W=5 L=2 pair, and a tail held in both modes
     - comparator_block with VREF set to 0.50 and 0.68 V; crossings (doc/crossings.rst)
     - rail hysteresis 33.3 mV fast and 35.4 mV slow at fs 70 C (VREF 0.50 V), 34.1 and
       33.8 mV at sf 0 C (VREF 0.68 V, with the tail doubled, before the final 1.4 times); tail
       VSD 0.29 V at a 1.5 V rail at ss. The crossings release no corner below its threshold, but
       at fs 27 and 70 C the start-up locks with the kick on and the monitor stays in reset, and
       the skew exceeds the trim at sf and fs (doc/crossings.rst, signoff/pending)
   * - R14
     - high
     - the comparator alone gave 13.6 mV sigma of rail hysteresis over 20 seeds at tt, 11.9 to
       63.1 mV
     - load units of 4 um2 and more, ratio 1.2 in width and source resistance
     - rows comparator_hysteresis_low and comparator_hysteresis_high, 10 seeds at tt and ss
     - 31.4 to 42.4 mV at tt and 29.4 to 40.7 mV at ss in the CI run of this landing (sigma 3.1 to 3.4 mV)
   * - R15
     - high
     - at ss seed 14 the settle comparison balanced at its trip, and RESET_N fell for good 1 to
       1.5 ms after power-up
     - two core units against sixteen settle units, and seven against one, so both trips sit far
       from the settled ratio; READY is held in a node set by one core unit
     - rows settle_ready_held, settle_charging_margin and _sigma, settle_falling_margin and
       _sigma (reference_settle, 20 seeds at tt and ss)
     - smallest ln margin 1.137 at ss (sigma 0.229) and 1.263 at tt (0.167) for the charging
       trip, 1.355 (0.175) and 1.518 (0.132) for the falling trip, so every seed is at least
       5.0 sigma from either trip; READY is high 4 ms after power-up on every seed
   * - R16
     - high
     - at ss, SPEED taken low with RESET_N low in the hysteresis band kicked VREF 25 mV and
       released RESET_N for good
     - the first-stage tail keeps its current in both modes; SPEED adds two tail copies through a
       slewed gate (about 5 us) and switches the second stage's fast copies at their drains
     - comparator_speed at the three corners (live reference, both edges from both states);
       function cases with SPEED changed both ways from both states
     - largest VREF move 0.30 mV at ss, 0.34 mV at tt, 0.12 mV at ff, RESET_N moves at most 0.007 %
       of the rail; function at ss passes every SPEED case and misses only the release time
       (see function_corners in signoff/pending)
   * - R17
     - high
     - dips to 0.3 to 0.7 V that return below the trip released RESET_N, at ff for up to 0.76 us
     - READY is held in a node that a dip discharges to the dipped rail and that only a core unit
       sets again, so every return re-arms the kick and VREF comes back from above
     - row reset_below_trip (9 dips, both speeds, every corner); the 12-dip reference deck
     - reference deck, worst VREF - SENSE while READY is high: +12.8 mV at ss, +29.2 mV at tt,
       +52.7 mV at ff. reset_below_trip in the CI run: 19.52 % at ff, -42.0 % at ss and -13.5 % at tt, missed only on the 10 ns return edges of the 0.3 and 0.5 V dips in fast mode (signoff/pending)
   * - R18
     - medium
     - supply current 2.07 uA slow and 5.17 uA fast at ff 70 C and 1.89 V
     - the comparator's bias leg halved to 50 nA, and its fast tail cut to 1.4 times the slow one
     - current at ff_070C_1v89; stretch row current_slow_hot
     - 2.36 uA slow at ff 70 C in the CI run (0.70 uA slow and 1.13 uA fast at tt). The comparator takes
       0.74 uA slow there; most of the rest is the reference and start-up, about thirteen core
       units at 95 nA each, which sets VREF and cannot shrink without moving it. current_slow_hot
       stays missed
   * - R19
     - medium
     - on a 5 mV/us droop the fast mode switches 6 to 11 mV late, and the error budget had no rate
       term
     - a rate term in the budget, from the model
     - the threshold against droop rate is a record of the model, not run yet
     - not run today

The same reading found three smaller faults. The fast delay at codes 0 and 31 is now the row
delay_fast_end_codes at every corner (0.848 us at ss with code 0, 0.205 us at ff), the trim search
takes a code read above or below the rail's range as out of range and goes on (tests in
tests/measure.test), and bench/ramp.tcl reads the fast thresholds once.

The untrimmed spread was broken down with mismatch on one block at a time (bench mismatch, 20
seeds at tt). MP2, the single mirror unit of the self-biased generator, gave 38.9 of the 40.5 mV,
then MP3 8.5 mV, MP1 5.8 mV, the comparator 9.9 mV and the divider 0.9 mV. Building MP1, MP2 and
MP3 as two by two devices cut the sigma to 17.8 mV, but the 27 extra unit gates on PBIAS slowed
the settling at ss and the startup row read 2.05 mV against 2 mV, so it was not kept. The stretch
row untrimmed_sigma reads 45.6 mV at tt in the CI run of this landing, with the new comparator's larger offset spread.

Changes to the plan made during the design
------------------------------------------

These changes came out of simulation after the review. They have not had an independent review
of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - reason
     - run that covers it
   * - VREF at its zero-TC point of about 0.59 V, ratio 0.360 at code 16
     - with MP4 a pfet_01v8 the temperature-flat VREF lies between 0.55 and 0.67 V, not near the
       planned 0.70 V
     - reference_block at the three corners; tempco rows
   * - port SETTLE added to lizbrow_delta_vth and lizbrow_startup; MP4's drain returns to VSS
       through an nfet_01v8_lvt diode
     - READY must prove VREF (case S1), so the start-up compares MP4's current with MP3's
     - stop bench, row reset_below_trip
   * - cascode on MN2, and the kick pulls PBIAS down instead of pushing NBIAS up
     - with MN2's drain on PBIAS the node could not follow a falling rail, VREF sagged about 50 mV
       and RESET_N was released again at 1.5 V during a brown-out
     - reference_ramp; function rows
   * - PBIAS decoupled to VDD by about 130 fF (first 200 fF), and routed beside a VDD shield;
       MN2 and MN3 folded into 6 um fingers with shared diffusions
     - holds the mirrors' VSG through rail steps; the smaller capacitor and the folded divider
       nodes shorten the relaxation after the kick at ss while VREF still settles from above
     - reference_ramp; function at ss
   * - READY held in a proven node that a dip discharges, in place of the rail-level condition
     - the rail-level condition could not act in dips to 0.3 to 0.7 V (R17) and let a weak core
       pass on slow ramps (R12)
     - stop bench; ramp_slow; reference_settle
   * - trim switches are pfet_01v8 of W=32 L=0.5 with an nfet_01v8_lvt beside them
     - an open pfet_01v8_lvt leaks 210 nA at ff and 70 C against a 150 nA string
     - divider_block at ss and ff
   * - the comparator's fast tail copies are switched at their drains
     - switching their gates drew 0.7 pF of charge from the 100 nA bias leg, starved the tail and
       flipped the output when SPEED changed near the threshold at ss
     - function at ss_000C_1v71
   * - the comparator's first-stage tail is the same in both modes, with two more copies through
       a slewed gate in fast mode; the Schmitt node x has 22 fF to VDD
     - a SPEED change kicked VREF 21 to 25 mV (R16); OUT floating high through a dip drove RESET_N
       up on the return edge
     - comparator_speed; stop bench
   * - threshold reads at 0.25 mV/us (SPEED high) and 0.02 mV/us (SPEED low)
     - halving the planned 1 and 0.04 mV/us still moved the reads by 0.9 and 0.4 mV
     - row read_rate
   * - the code step is linear in the code, about 13.6 mV
     - with the trim in the top leg, VFALL = VREF'(RTOP + RBOT)/RBOT is linear in RTOP, so the step
       does not grow towards code 0 as the plan said
     - divider_block
