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

The figures below come from the schematic, from one ``make -j4 crossings`` on 2026-12-24 of the
circuits of this landing. Most runs read each threshold extrapolated to zero rate from the rate
and its half. Runs that started while the reads were briefly single reads at the rate (some of
the powerup and block runs) read once; the difference is under 1 mV.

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
     - 6.2 (code 20)
     - not run
     - not run
     - -5.1 (code 13)
     - 8.2 at 27 C (code 0)
     - -65.0 at 27 C (code 31), fail
   * - threshold_low (at least 1.59 V)
     - 1.6198
     - not run
     - not run
     - 1.6159
     - 1.6275
     - crash
   * - threshold_high (at most 1.65 V)
     - 1.6430
     - not run
     - not run
     - 1.6400
     - 1.6662, fail
     - crash
   * - hysteresis (20 to 50 mV)
     - 38.4 to 41.7
     - not run
     - not run
     - 31.4 to 34.8
     - 30.4 to 31.7
     - crash
   * - ramp_hold (at most 20 %)
     - 0.0005
     - 0.0007
     - 0.0004
     - 0.0032
     - 0.0004 / 0.0004 / 0.0005
     - 0.0006 / 0.0008 / crash
   * - ramp_release (at most 50 us)
     - 2.18
     - 0.81
     - 2.17
     - 0.83
     - 2.25 / 0.93 / 0.85
     - 2.97 / 2.37 / crash

The trim_tempco bench runs at one corner of each pair and sweeps 0 to 70 C itself, so "not run"
marks a corner that the bench at its partner corner covers.

Blocks
------

The comparator alone (comparator_block, VREF at its typical 0.59 V) keeps 33.2 to 39.3 mV of
slow-mode and 34.5 to 42.1 mV of fast-mode hysteresis at the rail at every crossing, with fast
delays of 0.24 to 0.28 us and slow delays of 0.86 to 0.98 us. Its tail keeps 0.25 V at a 1.5 V
rail at sf 0 C, the least of all. In the slow-mode rail sweep with SENSE held 20 mV below VREF, OUT
reaches 80.9 % of the rail and RESET_N 100 % near 0.9 V at ss 0 C with res and cap low (21.9 %
at ss 70 C), because the first stage starves below about 1.0 V. In the whole monitor SENSE is
then far below VREF (200 mV at a 1.0 V rail), and a slow droop to 0.6 V in slow mode at ss 0 C
keeps RESET_N low throughout (a scratch deck of the top level, schematic, not a committed bench).
The first stage then carries only picoamps, the source resistors drop nothing, and the driver MO,
whose threshold is 34 mV above that of the load copy MSA, no longer pulls twice its current, so OUT
rises. In the whole monitor READY is low at such rails and holds OUT low.

The divider (divider_block) reads the same ratios at every crossing, within 0.01 %. Its largest
closed switch is 1105 ohm at sf 0 C, 0.96 % of the LSB. At codes 0 and 31 SENSE is still 11 to
16 mV off 150 ns after a rail step, as at the locked corners.

The Schmitt stage (schmitt_block) holds RESET_N under 0.004 % of the rail from 0.8 V on 10 us and
1 ms ramps, and switches in 2 to 4 ns, at every crossing.

The reference (reference_block, reference_startup) settles at sf and at ss and ff with the other
res and cap, with VREF from 0.573 to 0.695 V and the kick off by 11 us on a 10 us ramp. At fs it
does not:

- at fs 0 C VREF settles at 0.517 V, 63 mV high 10 us after the ramp and 12 mV high at 58 us;
- at fs 27 and 70 C the start-up locked with the kick on. VREF ended at 0.943 V (27 C) and
  0.860 V (70 C), the VREF branch carried 51 uA and the reference 133 uA (reference_block), and at
  fs 70 C the whole monitor never released RESET_N up to 1.98 V. The ``dead`` check held the veto.
  The L=1 kick took 13 to 17 uA and drove the core units so hard that MP20 outpulled MN20 even with
  VREF at 0.9 V, and at fs 70 C the lvt leakage device MP21 (69 nA) already read the live core as
  dead. The kick is now L=8 (2.5 to 8.3 uA held on, at any corner and rail), MP21 is W=0.42 L=1
  (3 nA at fs 70 C) and MN20 is W=2. Started from the locked state, the operating point now goes
  to the live one at fs 27 and 70 C and ff 70 C, and with the kick held on ``proven`` reads at the
  rail at all ten corners. After the change the kick ends at 10.5 us at fs 70 C and 9.4 us at fs
  27 C, VREF settles at 0.5007 and 0.5078 V, and the fs 70 C power-up releases RESET_N 1.01 us
  after its rising threshold of 1.398 V at code 16 (schematic, ``signoff sim`` of
  reference_startup and powerup on crossings/lizbrow_crossings.toml). The whole crossing set was
  not run again after the change.

Skew reach
----------

The delta-threshold VREF moves with the skew beyond the trim. At sf 27 C the 27 C trim reaches
1.6282 V at code 0 (8.2 mV high), and the threshold then rises to 1.6662 V by 70 C, 16 mV over
the 1.65 V limit. At fs 27 C code 31 reaches only 1.555 V (65 mV low), and the run stopped when the
threshold read that follows the trim reported RESET_N crossing half the rail 50 times. The saved
reads of that run show single clean edges. The same kind of stop at tt was later traced to the
trapezoidal rule ringing the comparator's latch at 10 us steps (doc/failures.rst), and the benches
now use the Gear method, but the fs 27 C read was not run again. The limits stay as they are, and
the reach is listed in signoff/pending.
