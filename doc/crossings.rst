Crossing corners
================

The locked corners are tt at 27 C and 1.8 V, ss at 0 C and 1.71 V with res and cap high, and ff at
70 C and 1.89 V with res and cap low. The crossing runs take the monitor to the other corners that
the specification's ranges allow, outside CI. ``make -j2 crossings`` runs, once at each corner of
crossings/lizbrow_crossings.toml, each block's shortest bench (reference_block, reference_startup,
comparator_block, divider_block, schmitt_block), a 10 us power-up of the whole monitor at both
speeds on code 16 (powerup), and at one corner of each process pair the 27 C trim with the
thresholds and hysteresis over 0 to 70 C (trim_tempco). crossings/collect.tcl gathers every figure
into build/crossings/table.md, with pass or fail against the specification's limits where one
applies.

The figures below come from the schematic, from one ``make -j6 crossings`` on 2026-12-25 on a
clean clone of the circuits of this landing (the comparator with its Widlar bias leg and VREF
MIM), with every fixture bench on Gear and reltol 1e-4 and every threshold extrapolated to zero
rate. The crossings configuration simulates every block from its schematic, not from its layout.
The whole set took 7.4 minutes on 8 cores and 44 CPU-minutes.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - res and cap
     - temperature
     - supply
   * - ss_000C_1v71_rclow
     - ss
     - low
     - 0 C
     - 1.71 V
   * - ss_070C_1v71_rclow
     - ss
     - low
     - 70 C
     - 1.71 V
   * - ff_000C_1v71_rchigh
     - ff
     - high
     - 0 C
     - 1.71 V
   * - ff_070C_1v71_rchigh
     - ff
     - high
     - 70 C
     - 1.71 V
   * - sf and fs at 0, 27 and 70 C
     - sf, fs
     - typical
     - 0, 27, 70 C
     - 1.8 V

Rows
----

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ss 0 C rc low
     - ss 70 C rc low
     - ff 0 C rc high
     - ff 70 C rc high
     - sf 0 / 27 / 70 C
     - fs 0 / 27 / 70 C
   * - trim_reach (-10 to 10 mV)
     - -5.2 (code 20)
     - not run
     - not run
     - -4.9 (code 13)
     - 8.0 at 27 C (code 0)
     - -72.3 at 27 C (code 31), fail
   * - threshold_low (at least 1.59 V)
     - 1.6028
     - not run
     - not run
     - 1.6143
     - 1.6270
     - 1.5189, fail
   * - threshold_high (at most 1.65 V)
     - 1.6393
     - not run
     - not run
     - 1.6374
     - 1.6627, fail
     - 1.5824
   * - hysteresis (20 to 50 mV)
     - 35.9 to 40.4
     - not run
     - not run
     - 24.5 to 32.2
     - 25.4 to 30.3
     - 6.0 to 37.2, fail
   * - ramp_hold (at most 20 %)
     - 0.0006
     - 0.0007
     - 0.0004
     - 0.0032
     - 0.0004 / 0.0004 / 0.0005
     - 0.0006 / 0.0008 / 0.0033
   * - ramp_release (at most 50 us)
     - 2.31
     - 0.70
     - 2.81
     - 0.81
     - 3.03 / 1.77 / 0.77
     - 3.20 / 2.20 / 1.03

The trim_tempco bench runs at one corner of each pair and sweeps 0 to 70 C itself, so "not run"
marks a corner that the bench at its partner corner covers. No crossing releases RESET_N below its
own falling threshold: every 10 us power-up at both speeds holds RESET_N under 0.004 % of the rail
until its rising threshold, and releases 0.7 to 3.2 us after it.

A first run of this set stopped at ss 0 C with res and cap low on a false solution in the 17.5 C
fast read, which fired the start-up kick; the fixture then moved to reltol 1e-4 (doc/failures.rst),
and this run reads that corner cleanly.

Blocks
------

The comparator alone (comparator_block, VREF at its typical 0.59 V) keeps 29.3 to 37.5 mV of
slow-mode and 24.4 to 37.8 mV of fast-mode hysteresis at the rail at every crossing (fast 24.4 mV
at fs 70 C), with fast delays of 0.18 to 0.23 us and slow delays of 0.63 to 0.77 us. Its tail keeps
0.23 V at a 1.5 V rail at sf 0 C, the least of all. In the slow-mode rail sweep with SENSE held
20 mV below VREF, RESET_N reaches 100 % of the rail at low rails at sf 27 C and at ss 0 C with res
and cap low (OUT's largest share 131.8 % and 74.9 %), because the first stage starves below about
1.0 V (its tail carries 22 and 21 nA at a 1.0 V rail there). In the whole monitor READY is low at
such rails and holds OUT low; a slow droop to 0.6 V in slow mode at ss 0 C once kept RESET_N low
throughout (an earlier scratch deck of the top level, schematic, not a committed bench).

The divider (divider_block) reads the same ratios at every crossing, within 0.01 %, with a code
step of 13.37 to 13.54 mV. At codes 0 and 31 SENSE is still 11 to 16 mV off 150 ns after a rail
step, as at the locked corners.

The Schmitt stage (schmitt_block) holds RESET_N under 0.004 % of the rail from 0.8 V on 10 us and
1 ms ramps, and switches in 2 to 4 ns, at every crossing.

The reference (reference_block, reference_startup) starts and settles at every crossing, with one
operating point at each, VREF from 0.495 V (fs 70 C) to 0.693 V (sf 70 C) and READY by 4.7 to 9.9 us
on the 10 us ramp. VREF is high by 64.9 mV 10 us after the ramp at fs 0 C and 53.6 mV at ss 0 C with
res and cap low, and 11.7 and 8.6 mV at 58 us. At fs 0 C it ends the run 2.2 mV under its
operating point and at ss 0 C with res and cap low 0.76 mV under it; elsewhere within 0.03 mV.
After a stop at 1.55 V READY never rose early.

Skew reach
----------

The delta-threshold VREF moves with the skew beyond the trim. At sf 27 C the 27 C trim reaches
1.6296 V at code 0 (8.0 mV high), and the threshold then rises to 1.6627 V by 70 C, 12.7 mV over
the 1.65 V limit. At fs 27 C code 31 reaches only 1.5824 V at 0 C and the 27 C error is -72.3 mV;
the threshold then falls to 1.5189 V by 70 C, and there, with VREF near 0.495 V and the rail at its
1.53 V threshold, the fast-mode hysteresis falls to 6.0 mV (12.4 mV at 52.5 C) while the slow mode
keeps 27.0 mV; the speed shift reaches 10.3 mV. The comparator alone at fs 70 C with VREF at 0.59 V
keeps 24.4 mV fast, so the collapse comes with the lower rail and VREF that the untrimmable skew
brings. The comparator alone reproduces it: with VREF set to 0.495 V and a 1.53 V rail at fs 70 C
(comparator_block on a copy of the deck, ``signoff sim crossings/lizbrow_crossings.toml
comparator_block --corner fs_070C_1v80 --at vdd=1.53``, schematic) it keeps 9.2 mV fast and
24.3 mV slow at the rail. Its operating points there put the tail at 0.90 V and the latched side's
load node at 0.78 V with SPEED high (0.70 V low), so the conducting pair device has only 0.12 V
across it, about four thermal voltages. The larger fast-mode tail lifts that node toward the tail. The limits stay as they are, and the reach and the fs hysteresis are listed in
signoff/pending (crossing-skew-reach).
