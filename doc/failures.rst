Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic.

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
   microseconds. Meeting 0.15 us there needs a capacitor across each trim segment of about 50 pF in
   all. Open, see signoff/pending.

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
   device switched in for the slow mode brings it to 1.1 mV.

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
   threshold at ff came to 1.6498 V, so it was not kept either. Open, see signoff/pending.

Late release after power-up at ss
   At ss and 0 C the kick leaves VREF near 0.70 V, and it settles to 0.58 V only 70 to 85 us later.
   With the rail at 1.71 V SENSE is about 0.615 V, so RESET_N is held until VREF has come down,
   67 us after power-up and 78 us after a collapse to 0 V, against the 50 us that the function
   bench allows. The ramp rows pass, because at 1.98 V SENSE is well above the overshoot. Open, see
   signoff/pending.

Benches
-------

Threshold reads lagging the ramp
   Halving the planned read rates of 1 and 0.04 mV/us still moved the typical reads by 0.9 and
   0.4 mV. The reads run at 0.25 and 0.02 mV/us. At ss and 0 C halving the fast rate still moves the
   falling read by 0.875 mV, which stays open in signoff/pending.

Quick slews before a read window
   The 10 mV/us slew to the start of a window disturbed the reference at 0 C, so the first thresholds
   read 40 mV apart from the later ones. Each window now opens 50 us after its slew.

SENSE bound too tight
   The check for a runaway res_xhigh_po operating point stopped a run when SENSE, held by its
   capacitors, sat 53 mV below a rail collapsing to 0 V. The bound is now the highest rail of the run
   plus 0.3 V, and -0.3 V.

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
