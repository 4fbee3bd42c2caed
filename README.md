# lizbrow

lizbrow is a power-on reset and brown-out monitor for the 1.8 V core rail of SKY130 processor tiles, designed at transistor level on the sky130A PDK. It is powered from the rail that it watches. A resistorless reference sets the trip point: a self-biased MOS voltage divider on nfet_01v8_lvt devices sets a bias current that carries the NMOS threshold, and that current is mirrored into a pfet_01v8 with its gate at VSS, so VREF is its source-gate voltage, a delta-threshold voltage plus PTAT terms. A trimmed res_xhigh_po divider scales the rail down to VREF, and a two-stage comparator with built-in hysteresis drives RESET_N through a Schmitt output stage. RESET_N is low while the rail is below the trip point and high above it. The falling threshold is trimmed to 1.62 V at 27 C by five TRIM pins. SPEED high selects the fast tracking mode and SPEED low the sleep mode.

```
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
```

## Results

The start-up, self-bias, delta-Vth and comparator blocks are drawn (layout/, `make layout`) and every bench of the monitor simulates their extracted netlists (devices and capacitance, no wire resistance); the divider and the Schmitt output stage are simulated from their schematics. The figures below come from the `.ci/run` of this landing on a clean clone with an empty HOME (`signoff run signoff/lizbrow.toml`, report in build/signoff/lizbrow/report.json), at the three corners of the locked limits: tt_027C_1v80, ss_000C_1v71 (res and cap high) and ff_070C_1v89 (res and cap low). Rows with seeds give the worst fixed-seed mismatch sample. That run ended SIGNOFF OPEN for lizbrow (function_corners missed, in signoff/pending) and SIGNOFF PASS for each drawn block's configuration; it took 16.8 minutes on 8 cores and 123 CPU-minutes. Nothing is signed off until a run ends SIGNOFF PASS.

| row | limit | result | where | status |
|---|---|---|---|---|
| trim_reach, error at the 27 C code | -10 to 10 mV | -2.88 to 7.83 over the corners | ff worst (code 14) | met |
| trim_reach_mismatch, 5 seeds a corner | -10 to 10 mV | -4.58 to 7.24 over 15 seeds | ss seed 1 worst | met |
| threshold_low, 0 to 70 C, both speeds | at least 1.59 V | 1.6048 lowest | ss | met |
| threshold_high, 0 to 70 C, both speeds | at most 1.65 V | 1.6493 highest | ff | met, 0.7 mV margin |
| threshold_low_mismatch and _high, 3 seeds | 1.59 to 1.65 V | 1.6089 to 1.6405 | tt | met |
| hysteresis, 0 to 70 C, both speeds | 20 to 50 mV | 28.4 to 37.1 | ff lowest, ss highest | met |
| delay_fast, 1.8 to 1.5 V step | at most 1 us | 0.290 to 0.462 | ss worst | met |
| delay_slow, same step | at most 50 us | 1.03 to 1.78 | ss worst | met |
| ripple, lowest RESET_N | at least 80 % | 99.49 lowest | ss | met |
| ramp_hold and ramp_release, 10 us and 1 ms ramps to 1.98 V | at most 20 %, 50 us | 0.0032 % highest (ff), 15.5 us latest (ss); a power-up that stops in the lower part of the operating range at ss and 0 C releases later than 50 us (function_corners) | | met |
| current_slow, code 0 | at most 1 uA | 0.920 | tt | met, 8 % margin |
| current_fast, code 0 | at most 4 uA | 1.501 | tt | met |
| function_typical | at least 0 % | 20.0 | tt | met |
| function_corners | at least 0 % | -80.0 (release about 98 and 100 us after the rising threshold) | ss | missed, pending |
| startup, VREF against a forced start | at most 2 mV | 1.30 worst | ss | met |
| model_agreement, model less transistors at the 27 C code | -8 to 8 mV | 0.057 | tt | met (doc/model.rst; 0.023 at ss and 0.081 at ff from `signoff sim` of the model bench) |
| untrimmed_sigma, 20 seeds (stretch) | at most 40 mV | 34.6 | tt | met, stretch |
| reference_rejection at 100 Hz (stretch) | at least 35 dB | 37.35 lowest | ss | met, stretch |

The release times in the function_corners row were read from the saved waveform of an earlier clean-clone run of the same circuits, before the fixture moved to reltol 1e-4 (doc/failures.rst). The project adds rows of its own for cases found in review.

| row | limit | result | where | status |
|---|---|---|---|---|
| reset_below_trip, rail stopping at 1.55 V after a cold start, partial collapses and dips to 0.3 to 0.7 V | at least 0 % | 19.68 to 19.86 | ff lowest | met |
| read_rate, change of a threshold read when the ramp rate is halved | at most 0.5 mV | 0.296 (tt), 0.337 (ss) | | met |
| droop_edges_min and droop_edges_max | exactly 1 | 1 | tt and ff | met |
| ramp_slow_hold and ramp_slow_release, 10 ms ramp, both speeds | at most 20 %, 50 us | 0.0028 % highest (ff), 26.2 us latest (ss) | | met |
| delay_fast_end_codes, codes 0 and 31 | at most 1 us | 0.281 to 0.830 | ss worst | met |
| current_slow_hot (stretch) | at most 1 uA | 2.53 | ff 70 C 1.89 V | missed, stretch |
| settle_ready_held, settle margins and sigmas, 20 seeds at tt and ss | READY high; ln margin at least 1; sigma at most 0.25 | READY high in every seed; charging 1.054 worst, sigma 0.233; falling 1.274 worst, sigma 0.207 | ss | met, from the all-zero state |
| comparator_hysteresis_low and _high, 10 seeds at tt and ss | 20 to 50 mV | 26.3 to 39.5 | tt lowest, ss highest | met |

The crossing corners outside CI are in doc/crossings.rst (schematic). After the blocks were drawn, `make review` was run again only for its R12 (ramp_sweep) and R16 (comparator_speed) runs at the three corners (doc/design_review.rst).

Three planted faults are [[fault]] entries, each a patch that the sign-off applies to a copy of the project (tests/faults). Their figures come from the `.ci/run` above, whose faults check caught both circuit faults, and from signoff/lizbrow_startup.toml for the layout fault.

| fault | slip | caught by |
|---|---|---|
| kick_disabled | the start-up kick's gate tied to VSS, in the schematic and the drawn start-up | startup row at ss, 17.3 mV against 2 mV, with RESET_N held low |
| hysteresis_ratio_inverted | the comparator's cross-load source resistors drawn and netlisted at 1.2 times the diode loads' length instead of 1/1.2 | comparator_hysteresis_low, 0.81 mV against 20 mV; on a patched copy the model bench (`signoff sim` model at tt) fits 0.19 mV fast and 0.25 mV slow of hysteresis at SENSE, against 11.5 and 12.5 mV without the fault, and an offset of 6.8 mV fast |
| startup_gate_open (signoff/lizbrow_startup.toml) | a metal1 jumper to MP15's gate left out of the start-up layout | LVS |

## Commands

Two commands check the project, from its root:

| command | what it does |
|---|---|
| `make test` | builds the model and the layouts, runs the tcltest suites, then `signoff run` on each configuration in signoff/; `.ci/run` installs the Debian packages it uses and calls it |
| `signoff run signoff/lizbrow.toml` | the sign-off of the whole monitor alone, once `make model layout` has built its inputs |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Other targets:

| command | what it does |
|---|---|
| `make` | runs the main benches at typical and prints one table of their rows |
| `make model` | compiles the Verilog-A model into build/model/lizbrow.osdi with OpenVAF |
| `make bench BENCH=delay CORNER=ss_000C_1v71` | one bench at one corner |
| `make layout` | draws the start-up, self-bias, delta-Vth and comparator blocks into build/layout with Magic |
| `make layout-plots` | redraws doc/layout/*.png from the layouts |
| `make -j8 review` | the design-review runs, with logs in build/review (doc/design_review.rst) |
| `make -j6 crossings` | the skewed and crossed corners outside CI (doc/crossings.rst) |
| `make -j3 datasheet` | the datasheet's runs, tables and plots (doc/datasheet.rst); `make datasheet-plots` redraws the plots from the committed tables |
| `make -j3 records` | the records of the model with their transistor stretches, tables in doc/records (doc/records.rst) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | the watched rail, 0 to 1.98 V |
| VSS | supply | ground |
| SPEED | input | high: fast mode (1 us, 4 uA); low: sleep mode (50 us, under 1 uA) |
| TRIM4..TRIM0 | input | trim code, binary; a higher code raises the threshold, code 16 is the middle |
| RESET_N | output | low while the rail is below the threshold, high above it |

## Behaviour at the pins

RESET_N is held low from 0.8 V of rail up until the reference is proven. A start-up circuit pulls the core on while the rail rises, and READY, inside the monitor, comes high only once VREF has been seen at its live value. VREF always approaches its final value from above, so a reference that is still settling keeps the monitor in reset rather than releasing it early. At ss and 0 C, with a rail that stops in the lower part of its operating range, this makes RESET_N release later than 50 us after the rail passes the rising threshold on a fast power-up (about 100 us at 1.71 V), which misses the function bench's 50 us (function_corners, in signoff/pending).

A dip of the rail re-arms the start-up, so every recovery replays the power-up. The output stage also stores the rail's last level, and while the rail is more than a pfet threshold below it (a dip to under about 1 V) it holds RESET_N low, so the output does not come back with the rail at the dipped level.

A change of SPEED takes effect over about 5 us. The switch that adds the fast tail current follows SPEED through a 4.6 Mohm and 200 fF filter (a time constant of about 0.9 us, from the sizes, not from a run), so the comparator's tail moves slowly and neither VREF nor the comparator's state is kicked. The fast-mode delay applies once the change is complete.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). The benches also need ngspice 45, OpenVAF (`openvaf`, for the Verilog-A model that every run of signoff/lizbrow.toml loads), tclsh 8.6 with tcllib (tcltest), GNU make and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk). The drawn blocks need Magic, Netgen and KLayout with the kit's set-up for each.

## Layout of the repository

| path | contents |
|---|---|
| circuit/ | one subcircuit a file, and the top level lizbrow.spice; lizbrow_divider.spice is generated by lizbrow_divider.tcl |
| bench/ | the sign-off benches: Tcl command benches on bench/fixture.tcl, plain ngspice decks, and block decks in bench/blocks |
| bench/measure.tcl | threshold read on a rail ramp and the trim-code search |
| bench/fit.tcl | least-squares polynomials and the other reductions of the model bench, and its parameter cards |
| bench/model_fit.tcl | the model bench's fit, which writes the card and which the record benches source too |
| bench/record.tcl | ripple and droop rails, the reader of long tables and the droop outcomes of the records |
| model/ | the Verilog-A model of the monitor (doc/model.rst) |
| tests/ | tcltest suites of bench/measure.tcl, bench/fit.tcl, bench/record.tcl and the compiled model, with their hand-written ramps, cards and decks in tests/cases |
| layout/ | one Magic Tcl script a drawn block, from the kit's device generators, with their shared paint, via, placement and guard-ring helpers in draw.tcl |
| signoff/ | the locked limits, the sign-off configuration of the monitor, one configuration a drawn block, and the pending list |
| doc/ | design review table, design failures, crossing corners, the model's reference, the model's records with their tables in doc/records, and plots of the layouts in doc/layout |
