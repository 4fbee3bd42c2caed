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

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | the watched rail, 0 to 1.98 V |
| VSS | supply | ground |
| SPEED | input | high: fast mode (1 us, 4 uA); low: sleep mode (50 us, under 1 uA) |
| TRIM4..TRIM0 | input | trim code, binary; a higher code raises the threshold, code 16 is the middle |
| RESET_N | output | low while the rail is below the threshold, high above it |

## Results

Every figure below comes from the schematic (no block is drawn yet) and from one run of `signoff run signoff/lizbrow.toml` (report in build/signoff/lizbrow/report.json) at the three corners of the locked limits: tt_027C_1v80, ss_000C_1v71 (res and cap high) and ff_070C_1v89 (res and cap low). Rows with seeds give the worst fixed-seed mismatch sample. That run ends SIGNOFF OPEN, because every row it does not meet (marked missed or not built below) is listed in signoff/pending. Nothing is signed off until it ends SIGNOFF PASS.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| trim_reach, error at the 27 C code | -10 to 10 mV | -5.2 | -5.1 | -6.0 | met |
| trim_reach_mismatch, 5 seeds a corner | -10 to 10 mV | 6.5 worst, at ss seed 4 | | | met |
| threshold_low, 0 to 70 C, both speeds | at least 1.59 V | 1.6108 | 1.6057 | 1.6124 | met |
| threshold_high, 0 to 70 C, both speeds | at most 1.65 V | 1.6252 | 1.6295 | 1.6367 | met |
| threshold_low_mismatch, 3 seeds at tt | at least 1.59 V | 1.6106 | | | met |
| threshold_high_mismatch, 3 seeds at tt | at most 1.65 V | 1.6309 | | | met |
| hysteresis_low | at least 20 mV | 37.7 | 38.5 | 37.4 | met |
| hysteresis_high | at most 50 mV | 43.5 | 44.8 | 42.7 | met |
| delay_fast, 1.8 to 1.5 V step | at most 1 us | 0.234 | 0.273 | 0.143 | met |
| delay_slow, same step | at most 50 us | 1.62 | 2.13 | 1.05 | met |
| ripple, lowest RESET_N | at least 80 % | 99.6 | 99.5 | 99.7 | met |
| ramp_hold, highest RESET_N below the rising threshold | at most 20 % | 0.0005 | 0.0005 | 0.003 | met |
| ramp_release | at most 50 us | 6.8 | 11.0 | 5.9 | met |
| current_slow, code 0 | at most 1 uA | 0.509 | | | met (tt only) |
| current_fast, code 0 | at most 4 uA | 2.86 | | | met (tt only) |
| function_typical, margin to the 20 and 80 % levels | at least 0 % | 19.9 | | | met (tt only) |
| function_corners | at least 0 % | 19.9 | -80.0 | 19.7 | missed at ss |
| startup, VREF against a forced start | at most 2 mV | 0.0002 | 0.90 | 0.0001 | met |
| model_agreement | -8 to 8 mV | | | | not built |
| untrimmed_sigma, 20 seeds at tt (stretch) | at most 40 mV | 40.5 | | | missed, stretch |
| reference_rejection at 100 Hz (stretch) | at least 35 dB | 38.6 | 37.4 | 43.8 | met, stretch |

The project adds rows of its own for cases found in review.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| reset_below_trip, rail stopping at 1.55 V after a cold start and after partial collapses | at least 0 % | 19.98 | 19.96 | 19.98 | met |
| read_rate, change of a threshold read when the ramp rate is halved | at most 0.5 mV | 0.28 | 0.88 | | missed at ss |
| droop_edges_min and droop_edges_max, RESET_N edges each way on slow droops | exactly 1 | 1 | | 1 | met |

## Commands

| command | what it does |
|---|---|
| `make` | runs the main benches at typical and prints one table of their rows |
| `make test` | runs the tcltest suite of the measurement code, then `signoff run` on each configuration in signoff/ |
| `make bench BENCH=delay CORNER=ss_000C_1v71` | one bench at one corner |
| `make -j8 review` | the design-review runs, with logs in build/review (doc/design_review.rst) |

`.ci/run` installs the Debian packages it uses and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The benches also need ngspice 45, tclsh 8.6 with tcllib (tcltest), GNU make and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk).

## Layout of the repository

| path | contents |
|---|---|
| circuit/ | one subcircuit a file, and the top level lizbrow.spice; lizbrow_divider.spice is generated by lizbrow_divider.tcl |
| bench/ | the sign-off benches: Tcl command benches on bench/fixture.tcl, plain ngspice decks, and block decks in bench/blocks |
| bench/measure.tcl | threshold read on a rail ramp and the trim-code search |
| tests/ | tcltest suite of bench/measure.tcl, with its hand-written ramps in tests/cases |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review table and design failures |
