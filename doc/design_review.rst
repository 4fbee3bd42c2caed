Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and its eleven
findings (R1 to R11) were taken into the plan. A second reading of the plan added case S1. Each
finding has a run that shows it. The runs are `signoff sim` of the named bench at the named
corner, nominal sample (``make -j8 review`` runs them all and keeps the logs in build/review), or a
row of ``signoff run signoff/lizbrow.toml``. Figures marked "today" come from the ``.ci/run`` of
this landing on a clean clone (``signoff run signoff/lizbrow.toml``), with the start-up, self-bias, delta-Vth
and comparator extracted from their layouts and the divider and Schmitt stage from their
schematics. Every other figure comes from an earlier run on the schematic, except where a row
names a later run. Of ``make -j8 review``, only the R12, R16 and R19 runs were made again after
the blocks were drawn.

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
     - earlier, schematic: input hysteresis fast/slow tt 13.9/15.0, ss 13.4/14.1, ff 15.0/16.0 mV. Today: at the rail 28.4 (ff) to 37.1 mV (ss) over 0 to 70 C, both speeds
   * - R3
     - high
     - a pfet_01v8 pair starves at a 1.5 V rail at ss and 0 C while the second stage stays on, so OUT reads rail good in a brown-out
     - pfet_01v8_lvt pair in its own well, second-stage load copied from the first-stage currents
     - comparator_block at ss (rail swept 1.98 to 0.8 V with SENSE 20 mV below VREF); delay at ss
     - earlier, schematic: tail VSD at a 1.5 V rail 0.345 V fast, 0.452 V slow; highest OUT in the sweep 1.65% of the rail. Today: delay_fast 0.462 us and delay_slow 1.783 us at ss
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
     - earlier: lowest VREF - SENSE before release -317 mV (held by READY). Today: ramp_hold 0.0005% at tt, reset_below_trip 19.86% at tt; the planted fault kick_disabled (the kick's gate tied to VSS in the schematic and the drawn start-up) fails the startup row at ss, where VREF stays near 0.08 V (17.3 mV error) and RESET_N stays under 0.0001 % of the rail; at tt the core starts from leakage without the kick and the row passes (``signoff sim`` startup on a patched copy)
   * - R6
     - high
     - a kick ended by core charge lasts 220 to 320 us at ss and 0 C, with VREF 60 mV high
     - the kick ends on a mirrored current level; the kick pulls PBIAS down and VREF settles from above
     - reference_startup, startup and ramp at ss
     - earlier, schematic: kick off at 6.3 us, READY at 9.3 us on the 10 us ramp, VREF error at 10, 20 and 58 us +64.9, +46.2, +17.0 mV (high, the safe side). Today: startup row 1.30 mV and ramp_release 15.5 us at ss; the release at a 1.71 V rail comes about 98 us after the rising threshold (function at ss, pending)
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
     - today, with the reads extrapolated to zero rate: 0.296 mV at tt and 0.337 mV at ss, met
   * - R9
     - medium
     - an uncompensated divider takes 0.43 us of the 1 us fast delay at ss
     - compensated divider with a capacitor to VDD at every fifth unit
     - delay_codes at tt and ss (codes 0 and 31, the same overdrive as 1.8 to 1.5 V)
     - today: worst of codes 0 and 31, 0.830 us at ss (code 0), 0.572 us at tt and 0.281 us at ff (row delay_fast_end_codes)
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
     - today: falling threshold 1.6048 to 1.6493 V over corners (ff trimmed to code 14, 7.8 mV high at 27 C), 1.6089 to 1.6405 V over three seeds at tt, against 1.59 to 1.65 V
   * - S1
     - high
     - READY proved the bias current, not VREF: with the rail stopping at 1.55 V at ss, VREF was still charging and RESET_N could release below the trip
     - READY also needs MP4 to carry three quarters of MP3's current (VREF settled) and the rail above the reference's live range
     - row reset_below_trip at every corner (cold start to 1.55 V, partial collapses to 1.0 and 1.3 V, both speeds)
     - today: margin 19.86% at tt, 19.85% at ss, 19.68% at ff

Second review
-------------

A second reading ran the monitor outside its own benches and found the cases below (R12 to R19).
Each is now a row of signoff/lizbrow.toml or a run named here. Figures marked "today" come from
the ``.ci/run`` of this landing on a clean clone, with the core blocks extracted; others come from earlier runs on the schematic, which the cell says.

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
     - today: ramp_slow hold 2.9e-5 % at tt, 1.4e-6 % at ss, 0.0028 % at ff; release 9.2, 26.2
       and 7.2 us, met at every corner. Earlier, on the schematic reference block, READY's last
       rise came at 0.75 to 0.92 V at ss, 0.64 to 0.83 V at tt and 0.51 to 0.73 V at ff over
       10 us to 100 ms ramps, with VREF above 0.48 V each time. ramp_sweep on the whole monitor
       with the core extracted (``make review``, R12 runs, 10 us to 100 ms, both speeds): highest
       RESET_N before the rising threshold 0.0032 % of the rail at ff, 0.00055 % at ss and
       0.00051 % at tt, except tt fast on the 100 ms ramp, where RESET_N rose 5.2 us before the
       bench's own zero-rate rising threshold (1.6563 V), which at 18 mV/ms is 0.09 mV of rail,
       inside the read's resolution and 30 mV above the falling threshold; it stays a listed miss
       of this run. Latest release 16.3 us at tt, 14.3 us at ff and 86.0 us at ss (fast, 100 ms
       ramp, 1.5 mV of rail; 32.1 us slow)
   * - R13
     - high
     - at fs and 70 C the input pair kept 0.1 V at VREF 0.50 V, the hysteresis fell to 2 to 3 mV
       and a 10 us power-up released RESET_N 120 mV below its threshold
     - lvt loads at W/L 4 on source resistors, a W=5 L=2 pair, and a tail held in both modes
     - comparator_block with VREF set to 0.50 and 0.68 V; crossings (doc/crossings.rst)
     - earlier, schematic, before the Widlar bias: rail hysteresis 33.3 mV fast and 35.4 mV slow
       at fs 70 C (VREF 0.50 V). The crossings run on the circuits of this landing (schematic, ``make -j6 crossings``, made before this landing's bench changes and recorded in doc/crossings.rst): every
       10 us power-up holds RESET_N low until its rising threshold at all ten crossings, and the
       reference starts everywhere (the fs lock-up is gone). The comparator alone keeps 24.4 to
       37.8 mV fast and 29.3 to 37.5 mV slow at VREF 0.59 V. In the whole monitor at fs 27 C
       trimmed to code 31 the threshold falls to 1.519 V at 70 C, and there, with VREF near
       0.495 V and a 1.53 V rail, the fast hysteresis falls to 6.0 mV; the skew also exceeds the
       trim at sf and fs (doc/crossings.rst, crossing-skew-reach in signoff/pending)
   * - R14
     - high
     - the comparator alone gave 13.6 mV sigma of rail hysteresis over 20 seeds at tt, 11.9 to
       63.1 mV
     - load units of 4 um2 and more, ratio 1.2 in width and source resistance
     - rows comparator_hysteresis_low and comparator_hysteresis_high, 10 seeds at tt and ss
     - today: 26.3 to 37.3 mV at tt and 27.8 to 39.5 mV at ss, with the comparator extracted and
       the deck on Gear (sigma 2.85 to 2.99 mV from ``signoff sim`` comparator_mismatch at tt and
       ss, the same seeds)
   * - R15
     - high
     - at ss seed 14 the settle comparison balanced at its trip, and RESET_N fell for good 1 to
       1.5 ms after power-up
     - two core units against sixteen settle units, and seven against one, so both trips sit far
       from the settled ratio; READY is held in a node set by one core unit
     - rows settle_ready_held, settle_charging_margin and _sigma, settle_falling_margin and
       _sigma (reference_settle, 20 seeds at tt and ss)
     - smallest ln margin 1.054 at ss (sigma 0.233) for the charging trip and 1.274 (0.207) for
       the falling trip, so every seed is at least 4.5 sigma from either trip; READY is high 4 ms
       after a power-up from the all-zero state on every seed (``signoff sim`` reference_settle at
       tt and ss, extracted core; the deck now runs Gear, see doc/failures.rst, "Settle ratio read
       after a cold start")
   * - R16
     - high
     - at ss, SPEED taken low with RESET_N low in the hysteresis band kicked VREF 25 mV and
       released RESET_N for good
     - the first-stage tail keeps its current in both modes; SPEED adds two tail copies through a
       slewed gate (about 5 us) and switches the second stage's fast copies at their drains
     - comparator_speed at the three corners (live reference, both edges from both states);
       function cases with SPEED changed both ways from both states
     - earlier, schematic: largest VREF move 0.30 mV at ss, 0.34 mV at tt, 0.12 mV at ff, RESET_N
       moves at most 0.007 % of the rail. With the comparator and core extracted
       (``make review``, R16 runs): largest VREF move 0.34 mV at ss, 0.38 mV at tt and 0.18 mV at
       ff, RESET_N moves at most 0.0026 % of the rail. Today: function at tt 20.0 %; at ss RESET_N releases about 98 us after the
       rising threshold and the row reads -80 % (function_corners in signoff/pending)
   * - R17
     - high
     - dips to 0.3 to 0.7 V that return below the trip released RESET_N, at ff for up to 0.76 us
     - READY is held in a node that a dip discharges to the dipped rail and that only a core unit
       sets again, so every return re-arms the kick and VREF comes back from above
     - row reset_below_trip (9 dips, both speeds, every corner); the 12-dip reference deck
     - earlier, schematic reference deck: worst VREF - SENSE while READY is high +12.8 mV at ss,
       +29.2 mV at tt, +52.7 mV at ff. Today: reset_below_trip 19.86 % at tt, 19.85 % at ss and
       19.68 % at ff, met, with the output stage's rail memory holding RESET_N low through the dips
       and their return edges
   * - R18
     - medium
     - supply current 2.07 uA slow and 5.17 uA fast at ff 70 C and 1.89 V
     - the comparator's bias leg halved to 50 nA, and its fast tail cut to 1.4 times the slow one
     - current at ff_070C_1v89; stretch row current_slow_hot
     - today: 2.53 uA slow at ff 70 C, and 0.920 uA slow and 1.501 uA fast at tt. The Widlar bias
       leg that the fast delay at code 0 needed added about 0.2 uA at tt (0.70 uA before). Earlier,
       the comparator took 0.74 uA slow at ff 70 C; most of the rest is the reference and
       start-up, about thirteen core units at 95 nA each, which sets VREF and cannot shrink
       without moving it. current_slow_hot stays missed
   * - R19
     - medium
     - on a 5 mV/us droop the fast mode switches 6 to 11 mV late, and the error budget had no rate
       term
     - a rate term in the budget, from the model
     - droop_rate at the three corners (``make review``, R19 runs, extracted core): the falling
       threshold read on single ramps at 0.01 to 10 mV/us, against the zero-rate threshold
     - on a 5 mV/us droop the fast mode switches 8.3 mV late at ff, 11.0 mV at tt and 14.1 mV at
       ss, and the slow mode 15.7, 20.4 and 25.0 mV; at 1 mV/us the fast mode is 2.8 to 6.2 mV
       late and at 0.1 mV/us 0.4 to 2.4 mV. These are the rate term of the error budget, and the
       datasheet carries the curve. The model's record over the same range (``make records``,
       doc/records.rst) is 2.4 to 15 times less late from 1 to 10 mV/us, so the rate term is
       not taken from the model

The same reading found three smaller faults. The fast delay at codes 0 and 31 is now the row
delay_fast_end_codes at every corner (today 0.830 us at ss, 0.281 us at ff), the trim search
takes a code read above or below the rail's range as out of range and goes on (tests in
tests/measure.test), and bench/ramp.tcl reads the fast thresholds once.

The untrimmed spread was broken down with mismatch on one block at a time (bench mismatch, 20
seeds at tt). MP2, the single mirror unit of the self-biased generator, gave 38.9 of the 40.5 mV,
then MP3 8.5 mV, MP1 5.8 mV, the comparator 9.9 mV and the divider 0.9 mV. Building MP1, MP2 and
MP3 as two by two devices cut the sigma to 17.8 mV, but the 27 extra unit gates on PBIAS slowed
the settling at ss and the startup row read 2.05 mV against 2 mV, so it was not kept. That
breakdown was on the schematic. Today the stretch row untrimmed_sigma reads 34.6 mV at tt (20
seeds, met), with the deck started from a dead rail; before, 4 of its 20 seeds had settled on a
false operating point that held the comparator (doc/failures.rst).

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
   * - the output stage stores the rail's last level on a 200 fF node and holds IN and RESET_N low
       while the rail is a pfet threshold below it
     - RESET_N came back with the rail on the 10 ns return edges of 0.3 and 0.5 V dips (R17)
     - stop bench, row reset_below_trip
   * - the start-up kick is an nfet_01v8 of L=8
     - an L=1 kick took 17 uA at a 1.98 V rail and drove the core units into strong inversion,
       where the veto held the kick on
     - startup row; lizbrow_startup.toml row startup_kick
   * - core and mirror devices split into units and fingers of matched width, for the drawn blocks
     - the model's width bins set the mirror currents by finger width (doc/failures.rst)
     - startup and tempco rows with the blocks extracted
   * - the fixture benches integrate with Gear and read thresholds extrapolated to zero rate
     - trapezoidal ringing gave false crossings, and single reads at the rate missed read_rate
     - rows read_rate, ramp_slow_release, comparator_hysteresis_low
   * - every run whose rail starts at 0 V, with the comparator or divider in it, starts from the
       all-zero state (``uic``)
     - the operating point at a dead rail settled on false roots near 10 to 27 kV in the
       comparator's resistors and -890 V in the divider
     - trim, ripple, tempco, untrimmed
   * - the comparator is drawn and extracted, with its source resistors drawn in terminal order
     - drawn the other way the extracted comparator never released at ss
     - every bench of signoff/lizbrow.toml; signoff/lizbrow_comparator.toml
   * - the comparator's bias from a Widlar leg, a 14 by 14 um MIM holding pbias and a 12 by 12 um
       MIM on VREF
     - with the comparator extracted the fast delay at code 0 at ss was 2.22 us; the VREF load
       roughly doubles the late release at ss (function_corners)
     - row delay_fast_end_codes; function at ss
