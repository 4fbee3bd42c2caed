Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless the entry names the extracted core.

Reference
---------

Zero-TC point below the planned 0.70 V
   With MP4 a pfet_01v8 the temperature-flat VREF lies between 0.55 and 0.67 V for every size tried,
   not near 0.70 V as the hand estimate said. An hvt MP4 reaches 0.637 V, but the specification
   names a pfet_01v8. The divider ratio was re-centred instead (45 bottom units against 64 fixed
   top units and the trim).

Curvature at ff and 70 C
   With MP4 five W=32 L=0.5 devices, VREF rose 9.6 mV from 27 to 70 C at ff, and the highest
   falling threshold at ff read 1.6502 V against the 1.65 V limit. Five W=40 L=0.5 devices move
   the curvature towards tt and ss (tt -1.0/+3.7 mV, ss -2.5/+5.0 mV, ff -0.1/+7.4 mV), and the
   tempco rows then hold at every corner.

Third operating point at ff and 70 C
   With strong mirrors the core's loop gain passes one again at tens of microamps, and ``.op``
   found NBIAS near 1 V. Mirror units of W=0.5 L=2 keep the loop gain below one there, which a
   forced-NBIAS sweep at every corner confirms.

Slow settling at ss and 0 C
   A large PBIAS capacitor and long MN2 and MN3 at 0.1 to 0.3 nA made VREF take about 260 us to
   settle. MN2 and MN3 were shortened to 0.35 um, K1 set to 4 and the PBIAS capacitor cut to about
   18 fF.

Kick ended by a timer
   The core mirror charged the kick device's own long gate, so the kick lasted about 100 us at ss and
   0 C. The kick is now an L=5 device whose gate is the detect node itself, with a 2-unit detect
   mirror and no added capacitance.

READY comparison read one
   A 7/8 current comparison between MP4 and MP3 read as about 1.0 because of the mirrors' drain
   voltage difference. The comparison is set at 3/4, about 0.82 in effect.

VREF lost on a fast rail fall
   A 1.8 to 1.5 V step with a 1 us edge released RESET_N again at 1.5 V at tt (function bench).
   PBIAS carried about 100 fF to VSS from MN2's drain against 18 fF to VDD, so it could not follow
   a falling rail, the mirrors' VSG collapsed and VREF sagged about 50 mV. The same lag made VREF
   fall 52 mV during a 1 mV/us ramp at ss and 0 C. MN2 now has a cascode, so PBIAS keeps under
   2 fF to VSS of its own, and about 200 fF of MIM ties it to VDD. Its wire is routed beside a VDD
   shield, because with the 10 fF wire estimate returned to VSS the step error grows from 2 to
   8 mV at tt. With the cascode, a kick into NBIAS left the cascode off and never started the core
   at ss, so the kick now pulls PBIAS down.

READY high through a partial collapse
   With the rail taken from 1.8 to 1.0 V for 20 us and back to 1.55 V, READY stayed high, because
   the detect node was pulled low only by leakage and the charging node had been discharged. SENSE
   passed the sagging VREF on the way back and RESET_N was released for about 1.5 us at 1.55 V
   (stop bench). READY now also needs a rail-level condition, which forces the settle comparison
   to "not settled" while the rail is low.

Overshoot after the kick at ss and 0 C
   On a 10 us ramp at ss and 0 C the kick leaves VREF near 0.74 V, and it is still 20 mV high
   47 us later (reference and start-up decks with the start-up that holds the kick until VREF is
   proven). Kick devices of L=1, 4 and 12 gave the same curve, because any of them pulls far more
   than the 0.6 nA of the VREF branch, and the descent after the kick is the branch's own, about
   0.8 pF of MP4 on about 55 Mohm, near 40 us. Halving the PBIAS decoupling to 100 fF let the core
   fall back under its live current and VREF approached from 13 mV below, the unsafe side, so it
   was not kept.

READY as a level through a dip
   With READY the plain NOR of the dead-VREF level and the settle comparison both ways, a dip from
   1.8 V to 0.3 V for 0.5 to 20 us that returned to 1.55 V left READY high while VREF had sagged to
   0.34 to 0.47 V, below SENSE at 1.55 V (0.558 V), at ss and 0 C (dips of 0.5 V too, and of 0.7 V
   at ff and 70 C). The core current came back intact, so MP4 was nearly off and the settle
   comparison should have read "charging", but its node slews at one core unit, about 0.15 nA or
   3 mV/us, while the NOR output simply followed the rail back up. A proof node pulled up by a
   mirror unit and vetoed by the three detectors did the same, because the dip did not discharge
   it below its reading level. The dip tests are now rows of the stop bench.

Proof node read too low
   A proof node set by one core unit and read by a standard inverter did not re-arm in any dip
   (worst VREF - SENSE while READY was high -214.5 mV at ss and 0 C, 0.3 V for 20 us), because the
   reader's gate coupled the node back up with the rail edge and its trip was only 0.64 to 0.75 V.
   With 50 fF on the node and a long-nfet reader the 0.3 V dips re-armed, but after a 0.7 V dip
   the node sat at 0.74 V and still read high (-38.8 mV at ss, -9.7 mV at ff and 70 C). The node
   now carries 100 fF and is read by an lvt pfet against two stacked long nfets, with a trip of
   0.93 to 1.29 V at a 1.55 V rail.

Settle comparison at its trip under mismatch
   With two mirror units against one settle unit the falling trip read about 1.4 instead of 3
   over seeds at ss, because the settle unit's drain sits at the rail, and one seed tripped at a
   ratio of 1.005. Widening the comparisons in steps reached 2.7, 3.5 and 3.9 sigma. Two core units
   against sixteen settle units, and seven against one, keep every seed 5.0 sigma or more from
   either trip at tt and ss (reference_settle rows).

Settle ratio read after a cold start
   bench/blocks/reference_settle_tb.sp used to start its transient from an operating point solved
   with the rail at 0 V and the node set of a live core. Started instead from the all-zero state
   (``uic``), I4/I3 at 4 ms read 0.17 to 2.17 over the 20 seeds at ss 0 C, and 0.74 to 0.90 from
   1 to 8 ms in seed 3, and in 10 seeds the margin had no logarithm. It was a bench artefact, not
   a second state of the reference. In seed 3 every node voltage (VREF 0.59341 V, SETTLE, PBIAS,
   NBIAS, the comparison nodes) agreed to six digits between the cold and the warm start, and I3
   was 1.169 nA in both, while the cold start read I4 as 1.053 nA. Nothing else carries DC current
   out of VREF, so I4 must equal I3. The read of I4 passes through the block's ground, which also
   carries the charge current of the VREF MIM and the settle diodes' capacitance. Under trapezoidal
   integration that capacitor current rang undamped after the large first steps of the cold
   start. The same deck on Gear with reltol 1e-4 reads I4/I3 = 0.99999 from 1 ms on, from either
   start (seed 3, ``ngspice -b`` on a copy of the signoff run folder, extracted core). The deck now
   starts from the all-zero state on Gear with reltol 1e-4. Its ratio is 1.0000 in all 20 seeds at
   ss and tt, and the rows hold: at ss the smallest ln margin is 1.054 (sigma 0.233) to the charging
   trip and 1.274 (sigma 0.207) to the falling trip. At tt the figures are 1.185 (0.173) and 1.450
   (0.157) (``signoff sim`` reference_settle, extracted core).

Late release after power-up at ss (attempts)
   After any kick the core's excess current relaxes as about tau/t, with tau near 45 us at ss and
   0 C. PBIAS is not the only slow node: the middle and top nodes of the MN2/MN3 divider, also run
   by one core unit, lag high after the kick and, once PBIAS has caught up, drag the core below its
   live current. That is why a smaller PBIAS capacitor alone made VREF approach from below. The
   attempts, all with MN2 and MN3 folded into 6 um fingers with shared diffusions (about 35 fF less
   on those nodes), on the function bench at ss_000C_1v71: PBIAS at 112 fF released 53 and 62 us
   after the rail crossed the rising threshold, with VREF 0.3 mV under final; PBIAS at 72 fF
   released at 40 and 47 us but VREF approached from 3.9 mV below, which is the unsafe side; PBIAS
   at 128 fF released at 59 and 68 us with VREF from above and is kept. None meets the 50 us of
   the function bench, and none brings VREF within 2 mV of final by the rising threshold plus
   40 us. A diode switched onto PBIAS for a fixed window after the kick came to 8.4 mV at 58 us
   without undershoot, but only when timed by an ideal source; timed from a node charged by a core
   unit it did nothing, because the first microsecond after the kick fills that node.
   With the core and comparator drawn and extracted and the 12 by 12 um MIM on VREF that the fast
   delay at code 0 needed, the function bench at ss releases about 98 us after the power-up's rail
   passes 1.657 V (near the rising threshold) and about 100 us after the return from the collapse
   to 0 V (``signoff run signoff/lizbrow.toml``, clean clone, function_006 of the ss run), so the
   VREF load roughly doubled the late release. function_corners stays pending.

   Analysis. At the end of the kick the core runs near 40 times its live current (VREF about
   120 mV high, about 33 mV a factor e at 0 C), and its excess relaxes as about tau/t. RESET_N
   waits until VREF is within about 12 mV of its final value, a current excess of about 0.44,
   so the release comes near 2.3 tau after the kick, about 100 us with tau near 45 us. tau is the
   slow nodes' capacitance over the transconductance of a core unit. A unit carries 0.29 nA at
   ss 0 C and 3.8 nA at tt 27 C (I3 over its four units, ``signoff sim`` reference_settle,
   extracted core). The kick's end cannot be moved: ended early, VREF approaches from below,
   the unsafe side. Meeting 50 us needs tau halved. Halving the slow-node capacitance means
   removing the VREF MIM, which the fast delay at code 0 needs (1.17 us at ss without it). Halving
   tau by current means three to four times the core current, since the units' own gate
   capacitance grows with them. That adds 100 to 150 nA at tt, where current_slow already reads
   0.920 uA against 1 uA. Within the current and delay limits the row is out of reach by this
   analysis and the five attempts above. Its best figure is the present one, about 98 us after
   the rising threshold on power-up and 100 us after a collapse, against 50 us.

Start-up locked with the kick on at fs
   At fs 27 and 70 C the reference stayed at 0.86 to 0.94 V with 133 uA and the kick on, and the
   DC sweep at ff 70 C found the same state. The L=1 kick drove the core units so hard that MP20
   outpulled MN20 and ``dead`` vetoed the proof, and at fs 70 C the leakage device MP21 alone read
   the live core as dead. A longer kick alone (L=8) still locked at fs 70 C with VREF at 0.80 V,
   and the smaller MP21 with a larger MN20 alone still let ``dead`` reach 0.41 V with the kick held
   on at 1.98 V. Both together hold ``dead`` under 0.1 V with the kick held on at ten corners, so
   the proof always ends the kick. Kicks of L=20 and L=40 had no valid model at ss.

Finger width against the model's width bins
   MN2 and MN3 were simulated as single 48 um devices and drawn as eight 6 um fingers. The 6 um
   fingers take other width terms of the model and carry 8% less current at tt, which moved VREF
   by -2.7 mV in the extracted block. The schematic now lists the fingers as drawn.

Divider
-------

Leaky lvt switches
   An open pfet_01v8_lvt switch leaks 210 nA at ff and 70 C against a 150 nA string, and at tt it
   already cut bit 4 by 1%. The switches are pfet_01v8 of W=32 L=0.5, which leak about 2 pA and
   show under 1.2 kohm when closed at ss, 0 C and 1.5 V. The nfet_01v8_lvt half of each gate is
   kept, though it does not conduct this close to VDD.

Distributed poly capacitance
   With capacitors only at the two ends, the 1.2 pF of parasitic along the string gave 30 to 45 mV
   of error at code 16 about 1 us after a rail step. A capacitor to VDD at every fifth unit, in
   proportion to its place in the string, removes it.

MIM edge bias
   The capacitor model adds 0.15 um to each side, so sizing at 2 fF/um2 made the small capacitors
   15% large. The generator subtracts the bias.

Settling at the end codes
   A fixed capacitive ratio matches the resistive ratio only at one code, so SENSE is still 16 to
   24 mV off 150 ns after a rail step at codes 0 and 31, and settles with a time constant of several
   microseconds. Meeting 0.15 us there would need a capacitor across each trim segment of about
   50 pF in all. The fast delay at codes 0 and 31 is a row of its own (delay_fast_end_codes), and
   it holds at every corner with the comparator's own delay, so the segments carry no capacitor.

Comparator and output stage
---------------------------

Mirror current set by finger width
   The pfet_01v8_lvt current per micron changes by up to 2.3 times between W=1 and W=11, so the
   fast tail came out at 0.71 uA. Every mirror device is now a copy of one W=4 L=2 unit.

Hysteresis cancelled by drain-induced threshold shift
   With an L=0.5 input pair the hysteresis was 5 mV instead of about 15 mV, because the 0.45 V
   drain difference between the two sides shifts the thresholds. The pair is W=40 L=1 and the
   cross-coupled ratio 1.25.

Hysteresis moving with SPEED
   The latch tips earlier at 100 nA than at 1.2 uA, a 4.5 mV difference. A small cross-coupled
   device switched in for the slow mode brought it to 1.1 mV. With the first-stage tail now the same
   in both modes that device is gone, and the falling threshold moves 1.94 mV with SPEED at ss.

SPEED switched at the mirror gates
   The eleven fast tail copies were switched by their gate line, so turning them on drew their
   0.7 pF of gate charge from the 100 nA bias leg and starved the tail for microseconds. Their
   drains are now switched instead.

SPEED change kicks VREF
   With the rail 40 mV above the falling threshold at ss and 0 C, setting SPEED high drops RESET_N
   for about 20 us (function bench). The tail steps about 120 mV when its current goes from 100 nA
   to 1.2 uA, which kicks VREF up 21 mV through the input device, and the reference needs about
   15 us at ss to restore it, while SENSE sits on 1.2 pF and moves only 4.7 mV. Three changes were
   tried at ss and none was kept: the input pair's well tied to VDD (no better, and less tail
   headroom); a smaller pair of W=20 or W=10 at L=1 (still a false reset); and 0.55 or 1.2 pF more on
   VREF, which equalises the kicks but leaves VREF 15 mV low 170 us after a collapse and fails the
   startup row by 64 mV. A fourth version kept the first-stage tail at about 420 nA in both modes
   and let SPEED switch the second stage's mirror ratio instead. It moved VREF by under 0.8 mV on a
   SPEED change at every corner, but the slow mode then drew 0.83 uA instead of 0.51 uA and was no
   slower than the fast one, the halved-rate read at ss grew to 1.125 mV and the highest falling
   threshold at ff came to 1.6498 V, so it was not kept either. The comparator now keeps its
   first-stage tail at ten times a 50 nA bias leg in both modes, with a W=5 L=2 pair, and SPEED
   adds two tail copies through a slewed gate and switches the second stage's fast copies at their
   drains. A SPEED edge now moves VREF by at most 0.34 mV (comparator_speed at the three corners).

Late release after power-up at ss
   At ss and 0 C the kick leaves VREF near 0.70 V, and it settles to 0.58 V only 70 to 85 us later.
   With the rail at 1.71 V SENSE is about 0.615 V, so RESET_N is held until VREF has come down,
   67 us after power-up and 78 us after a collapse to 0 V, against the 50 us that the function
   bench allows. The ramp rows pass, because at 1.98 V SENSE is well above the overshoot. The
   attempts on the start-up and core are listed under Reference. Open, see signoff/pending.

Hysteresis loads set by resistors alone
   Load units on source resistors in the ratio 1.2, with equal device widths, gave only 2.7 to
   6.4 mV of hysteresis at the rail over 10 seeds at tt. The ratio is now set in both width and
   resistance (lvt W=4 L=1 diodes against W=4.8 L=1 cross devices, about 80 mV of degeneration),
   and the hysteresis over seeds is 31 to 45 mV.

Pair headroom at fs and 70 C
   With standard-threshold loads of W/L 1 the diode node sat within 0.04 V of the tail at VREF
   0.50 V, and the pair ran in triode with 0.8 mV of hysteresis. lvt loads at W/L 4 hold it, and an
   L=2 pair keeps the drain-voltage dependence from eating half the hysteresis.

Rail steps through the pair's well
   A W=20 pair with its well at VDD moved VREF 48 mV on the 1.8 to 1.5 V step, and the fast delay at
   ss came to 0.76 us. The pair is W=5 L=2 (16 mV). The well at the tail took the code-0 delay to
   0.97 us but left only 14.6 mV of slow hysteresis at fs and 70 C, so the well stays at VDD.

Fast delay at code 0 at ss
   With the first-stage tail constant in both modes the code-0 fast delay at ss came to 1.18 us.
   A doubled fast tail met it (0.67 us) but kicked VREF 2.0 mV through a direct switch, and through
   a slewed switch it left 15.6 mV of fast hysteresis at fs and 70 C. Two extra tail copies (1.4
   times) switched in through a 4.6 Mohm and 200 fF slewed gate, with the fast second-stage load
   copies halved, give 0.848 us with a 0.30 mV VREF kick and a mode change of about 5 us.

   With the comparator drawn and extracted the same circuit gave 2.22 us at code 0 and 0.93 us at
   code 31 at ss, and 1.095 us at code 0 at tt (delay_codes, ``signoff sim``, extracted core). On
   the 1.58 to 1.28 V step at ss the resistor bias leg kept only 0.6 of its current and pbias lost
   19 mV of source-gate voltage; VREF dipped 24 mV (18 mV on the schematic), mostly through the
   input pair's gate capacitance, and SENSE lagged by 5 to 11 mV, so of 49.6 mV of ideal overdrive
   only 15 to 20 mV was left. Each group of extracted wire capacitance removed from a copy of the
   deck was worth about 0.25 us. Attempts on copies of the extracted deck at ss, code 0: a pair of
   W=1.25 L=1 gave 1.58 us; two more fast tail copies 1.93 us; both together 1.35 us; an ideal
   50 nA bias 1.03 us; a quarter-size pair with no wire capacitance 0.95 us, and with a 10 by 10
   um MIM on VREF 0.87 us. The comparator now biases pbias from a Widlar leg (four 6.9 Mohm
   segments feed an lvt diode, ten units with a 250 um res_xhigh_po at their common source sink
   pbias), which keeps about 0.8 of its current at 1.28 V, holds pbias with a 14 by 14 um MIM to
   VDD, loads VREF with a 12 by 12 um MIM to VSS (a 13 mV dip instead of 24 mV), and has its latch
   tracks cut to their stubs. delay_codes then gives 0.800 us at code 0 and 0.497 us at code 31 at
   ss, and 0.527 and 0.396 us at tt (``signoff sim`` delay_codes, extracted core, before the fixture's
   reltol change); the ``.ci/run`` of this landing reads 0.830 us at ss and 0.572 us at tt for the
   worse end code. A shorter
   source resistor gave more current but left the fast hysteresis at fs and 70 C near 20 mV.

False solution in a threshold read
   A fast read at ss and 0 C once reported RESET_N crossing half rail three times in 70 ns. The
   simulator had accepted a point after two step cuts in which VREF jumped 0.36 V in 15.6 ns and a
   Schmitt node read 3.9 V on a 1.63 V rail. The same deck with a 0.1 us maximum step has one clean
   fall, so the circuit was left as it was and the bench's chatter check stays.

False kick in a threshold read at a crossing corner
   The 17.5 C fast falling read of trim_tempco at ss 0 C with res and cap low (crossings,
   schematic) stopped on chatter: as OUT fell, one 70 ns step took READY to 0 V, the core's PBIAS
   to 0.64 V and VREF to 0.885 V, the kick fired, VREF rang down to 20 mV under its value over
   40 us, and RESET_N rose at 1.611 V before falling again at 1.599 V. The same deck with a 0.1 us
   maximum step, or with reltol 1e-4 at the 1 us step, keeps VREF within 1 mV and falls once at
   1.6207 V, and without the comparator's VREF MIM it also fell once; so it was a false solution,
   not a circuit event. The fixture benches now run with reltol 1e-4 (about 30 % more time in
   that deck) and keep their chatter check.

RESET_N on the return edge of a deep dip
   After a dip to 0.3 or 0.5 V RESET_N sits at the dipped rail, about 0.31 V, and a return in 10 ns
   passes 0.8 V within 4 ns, before any stage powered by the rail can pull the output down. OUT
   could also float high through the dip and drive RESET_N up on the return edge (0.31 to 0.42 V
   at tt). A 22 fF capacitor from the Schmitt node x to VDD removes the drive-up, but RESET_N is
   still at 34% of the rail at 0.94 V, and 72 fF gave 33%. An nfet on RESET_N whose gate a 50 fF
   capacitor couples to VDD changed nothing (-12.3% at tt, -23.7% at ss), since it only turns on
   as the rail passes 0.8 V. The output stage now stores the rail's level on a 200 fF node through
   an lvt diode, and a pfet from that node, gated by VDD, drives two nfets that hold IN and RESET_N
   low whenever the rail falls a threshold under it. RESET_N is then at 0 V through the whole dip
   and the return. A first version with 50 fF of memory and 60 fF of leak gate area lost the race
   at ss (-42%), because the falling rail coupled the clamp node to -0.45 V and the memory shared
   its charge away. reset_below_trip now reads 19.85% at tt, 19.84% at ss and 19.76% at ff
   (``signoff sim`` stop, schematic).

Slow-mode chatter on very slow ramps
   Slow-mode threshold reads at tt at 0.02 and 0.01 mV/us saw RESET_N fall and rise again two to
   five times while the rail moved under 3 mV (ramp_slow and ratecheck at tt). The waveforms could
   not be real. The comparator's tail stood 0.43 V above the rail, outb went to -0.73 V and VREF
   swung 175 mV from one step to the next. The first-stage latch regenerates in well under a
   microsecond, and at the 10 us steps of the slow reads the trapezoidal rule turned its growth
   into a sign that flipped every step. Under the Gear method the same deck falls once, with VREF
   moving 0.07 mV, and so does the trapezoidal rule at a 1 us step or at a charge tolerance of
   1e-16 C (which still rang in the Schmitt stage). The command benches now run under Gear, and
   bench/slow_flip.tcl (bench/diagnosis.toml, outside CI) runs one slow read under both methods.
   The circuit was not changed.

Model
-----

Comparator input width
   With the comparator's tanh input width at 0.1 mV, a trial run of the model bench at tt put the
   model's falling threshold about 0.8 mV early at the rail. At 1 uV the trip sits on the fitted
   offset and hysteresis, and model_agreement reads 0.057 mV at tt (``.ci/run`` of this landing).

Droop-rate term
   The model has one pole for each speed, fitted from a 108 mV step of SENSE, so on slow droops it
   switches 2.4 to 15 times less late than the transistors from 1 to 10 mV/us (``make records``,
   doc/records.rst). The transistors' comparator is much slower at a few millivolts of overdrive
   (at tt the fast delay is close to 0.28 us plus 20 mV us over the overdrive from 10 to 100 mV,
   read from DS delay_overdrive in doc/datasheet.rst). The rate term of the threshold error is therefore taken from the
   transistors (droop_rate, R19 runs), and the model's record states the difference.

Benches
-------

Names shared with the sourced fit
   The record benches source bench/model_fit.tcl at the top level, and a first trial of
   record_ripple at tt stopped after 2.6 minutes because it reused a variable name that the fit had
   set. The record's names are now its own, and the full ``make -j3 records`` ran with every run at
   exit status 0.

Threshold reads lagging the ramp
   Halving the planned read rates of 1 and 0.04 mV/us still moved the typical reads by 0.9 and
   0.4 mV. The reads run at 0.25 and 0.02 mV/us. At ss and 0 C halving the fast rate still moved the
   falling read by 0.875 mV, and the reads extrapolated to zero rate from the rate and its half
   moved 0.911 mV when both rates were halved. Most of that was not a lag. The reads began 150 us
   after power-up, when VREF at ss and 0 C still stood about 1 mV above its final value and settled
   with about 50 us, and each window opened 50 us after a quick slew of the rail, which at ss dips
   VREF 4.5 mV for a 100 mV slew and leaves it 0.3 mV low 180 us later. So each read saw another
   VREF, and with the extracted core and the Gear method the reads of one run drifted 9 mV up
   between 0.5 and 2.3 ms. The reads now wait 400 us after power-up and 300 us after each quick
   slew, and ratecheck reads 0.134 mV at ss and 0.162 mV at tt (``signoff sim`` ratecheck, self-bias
   and delta-Vth extracted).

Single reads against a slower ramp
   Single reads at 0.25 mV/us cost a third of the simulated time of the extrapolated pair, and one
   CI run was made with them. The rising threshold read that way at ss lay 0.4 mV above the level
   at which the 10 ms power-up ramp (0.2 mV/us) released RESET_N, so ramp_slow_hold counted the
   release itself and read 100 %. The extrapolated reads were restored.

Rail direction read too far from the edge
   The threshold read checked that the rail moved the same way as the output by looking 2% of the
   whole table to each side of the edge. In a read widened to the rail's whole range (36 ms) a fall
   0.53 ms before the rail turned up read as "the output fell while the rail was not falling", and
   ramp, ramp_slow and ratecheck stopped at tt. The check now reads the few samples about the edge,
   with a test on a rail that turns 10 us after the edge.

Quick slews before a read window
   The 10 mV/us slew to the start of a window disturbed the reference at 0 C, so the first thresholds
   read 40 mV apart from the later ones. Each window now opens 50 us after its slew.

SENSE bound too tight
   The check for a runaway res_xhigh_po operating point stopped a run when SENSE, held by its
   capacitors, sat 53 mV below a rail collapsing to 0 V. The bound is now the highest rail of the run
   plus 0.3 V, and -0.3 V.

Operating point at a dead rail
   With the comparator extracted, one trim read at tt stopped on "timestep too small" 2.5 us into
   power-up, and at ff a code-15 read released RESET_N at 1.12 V and never fell again. Both decks
   started from an operating point at 0 V, where the matrix is singular, and that point held the
   comparator's source node ``drive`` at 10 kV or divider nodes at -890 V. The res_xhigh_po body
   resistance turns negative above about 7 V per micrometre of length, so such a root holds. A
   smaller time step, the trapezoidal rule and a 1 Tohm shunt on every node each cleared one of the
   two decks but not the other. The rail of every fixture run starts at 0 V, so the transient now
   starts from the all-zero state (``uic``), which is the exact state of a dead monitor, and both
   decks run clean. The trim at tt and the ripple at ff then read 1.40 mV and 99.67 %.
   The plain decks kept the operating point, and with the Widlar-biased comparator 4 of the 20
   untrimmed seeds at tt gave no figure: in seed 1 the comparator's source node ``crossa`` started
   at 21 kV and held the first stage, so RESET_N stayed low with SENSE 44 mV above VREF at 1.8 V
   (``signoff run signoff/lizbrow.toml``, extracted core). Every plain deck whose rail starts at
   0 V now starts from the all-zero state too, and that seed reads 1.6414 V.

Trapezoidal ringing in the comparator mismatch deck
   At ss seed 4 the slow-mode read of the comparator alone gave -367.6 mV of hysteresis: as the
   output switched, VREF, which the deck feeds through 1 Mohm, jumped 0.2 V within one step and
   RESET_N flipped on alternate steps, so the falling read landed 138 mV above VREF. The same deck
   with Gear, as the fixture benches use, reads 27.7 mV slow and 30.3 mV fast for that seed, but
   with Gear alone ss seed 1 stopped on a time step too small at 1.72 ms. Gear with reltol 1e-4
   runs both: 27.8 and 30.3 mV for seed 4, 30.4 and 33.0 mV for seed 1 (the same results within
   0.1 mV as Gear or the trapezoidal rule with a quarter of the maximum step).

Planted fault on the schematic only
   The kick fault removed MN16 from the schematic, but with the start-up drawn every bench
   simulates its extracted layout, so nothing failed under the fault. The patch now ties the
   kick's gate to VSS in both the schematic and the layout script (removing the device from the
   layout left 30 DRC errors) and rebuilds the layout; the startup row then fails at ss.

Device names in the reference deck
   reference_tb.sp still read MN3 as two devices after the divider was split into sixteen 6 um
   fingers, so every reference_block crossing stopped on an unknown vector. It reads one finger
   times sixteen.

A bench proc named read
   ``fixture::read`` shadowed Tcl's ``read`` inside its namespace, so reading a log started another
   simulation. The proc is ``fixture::thresholds``.

Rounded stop times
   Times written with six digits could end a transient just short of its own stop time, which the
   completeness check rightly refused. Times are written with ten digits.

ngspice control blocks
   ``.param`` values cannot be read in ``.control``, ``>`` in ``let`` is taken as a redirection,
   vectors made before a ``tran`` belong to the old plot, and a failed ``meas`` keeps its old value.
   The decks print their figures only after checking the values they rest on.
