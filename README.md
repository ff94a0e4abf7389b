# legtdc

legtdc is a time-to-digital converter macro for SKY130 that measures the dead time of a buck
converter's power stage. It converts the time from a rising START edge to a rising STOP edge in
steps of 312.5 ps, one thirty-second of a 100 MHz reference period, over 160 ns. The fine part
comes from a delay-locked line of 16 current-starved inverters held at half a reference period;
START and STOP each latch the 16 taps and a 4-bit count of whole periods into kit flip-flops. A
ring oscillator drives a code-density calibration at start-up: the logic, `tdc_digital`, counts
16384 dithered ring samples into 32 code counters and corrects each result with the code centres
of that histogram.

```
            +--------+ REFG  +-----------------------------------+
 REF ------>| ref_rx |------>| dl_core: replica stage -> tap0,   | TAP0..TAP15
            +--------+       | 16 x dl_stage, end dummy, dl_bias,|-----------+
                 ^ LINE_EN   | equal tap loads                   |           |
                 |           +-----------------------------------+           |
            +---------+           ^ VCTRL                                     v
 EN ------->| en_sync |      +-----------------------+            +------------------+
            +---------+      | cp_a, cp_b, loop_cap  |            | capture (start)  |<-- START (edge_rx, cal mux)
              | REL_A, REL_B +-----------------------+            | capture (stop)   |<-- STOP  (edge_rx, dummy mux)
              v                   ^ UP/DN                         | coarse (on tap0) |
            +--------------+      |                               +------------------+
 TAP0,T16 ->| pfd_a, pfd_b |------+                                        | 2 x (16 + 8) bits
            +--------------+                                               v
            +------+ RING                                        +------------------+
 IBIAS ---->| ring |-------------------> cal mux                 | tdc_digital (SV) |--> CODE, CAL_CODE, VALID,
            +------+ <-- RING_EN, DITHER, TRIM, CAL -------------|                  |    READY, CAL_ERR, OVF
                                                                 +------------------+
```

EN must be held low while VDD comes up and until REF runs. The loop locks from the rising edge of
EN: while EN is low, `en_sync` holds the loop capacitor at the fast end and the line empty, and its
release gives each PFD the right first pair of edges. With EN high while the supply comes up the
loop can fail to lock, and EN must then be taken low and raised again to start it. IBIAS takes
10 uA from a reference outside the macro, sourced into the pin, and the line's delay range depends
on it. Every bench that biases the line, the pumps or the ring sources 10 uA into IBIAS from its
own supply, so the supply current excludes it.

## Results

The figures below come from one `.ci/run` on a clean clone of commit a9eddfe (2026-12-24, 8 cores,
67.0 minutes). That run ended in SIGNOFF PASS for `dl_core` and SIGNOFF OPEN for `legtdc`: 25 of
its 26 rows are met, the stretch rows `dnl_raw` and `jitter` are missed and printed, and the one
failing row, `supply_current`, is in `signoff/pending` with its reason. All four planted faults
were caught: `pfd_a_swapped` by `loop_gain_typical` (beta 0.0022 at tt), `ring_starved` by
`cal_time` (314 to 577 us), `encoder_off_by_one` by `logic_bench` (1415 failures) and, in
`dl_core`, `tap_dummy_load` by `stage_spread` (8.8 to 12.5%). Each figure says where it comes
from:

- transistors: ngspice on the schematic blocks, with the delay-line core drawn and extracted in
  every bench that holds the line (`top`, `lock`, `loop`, `line`, `amps`, `core`); `ring` takes
  NBIAS from the bias leaf and `jitter` runs on the leaf cells; kit cells are their plain SPICE
  netlists, without junction areas or wiring, except in `core`, where `dl_core`'s configuration
  takes the kit flops on the taps from their extracted layout;
- model: `legtdc/model.py` on the tap delays, sampling delays and ring frequencies that the
  `model` bench simulates at each corner and mismatch sample (extracted core, schematic ring and
  capture bank);
- logic: `tdc_digital`'s RTL in Icarus;
- routed layout: `tdc_digital` through the stock OpenROAD flow.

Codes are before calibration; `top` runs with the calibration bypassed.

| figure (transistors) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| conversion error, 4 intervals x 2 phases (LSB) | -1.32 to 1.24 | -0.52 to 0.24 | -0.52 to 0.24 | -0.52 to 1.24 |
| model code minus transistor code, same 8 conversions (LSB) | 0 to 1 | 0 | -1 to 0 | -1 to 0 |
| static phase error from reset (ps) | -9.04 | 33.8 | 40.4 | -29.9 |
| lock time from EN (ns) | 316 | 526 | 267 | 236 |
| phase error from the slow end, reset off (ps) | -6.87 | 37.2 | 37.6 | -29.3 |
| phase error from the slow end, 5 mismatch samples (ps) | -55.8 to 21.3 | | | |
| locked VCTRL (V) | 0.858 | 0.899 | 0.906 | 0.863 |
| loop gain per cycle beta, free run from VCTRL 1.0 V | 0.297 | 0.142 | 0.322 | 0.459 |
| loop phase margin (deg) | 81.5 | 85.9 | 80.7 | 76.7 |
| PFD reset pulse, narrowest (ps) | 280 | 425 | 464 | 201 |
| PFD reset pulse, widest (ps) | 286 | 429 | 471 | 204 |
| pump up/down mismatch, 0.35 V from either rail (%) | -2.33 | -2.63 | -2.50 | -1.79 |
| pump amplifier phase margin, worst (deg) | 86.5 | 86.7 | 94.4 | 85.2 |
| line slow end (ns) | 10.42 | 9.86 | 10.31 | 11.98 |
| line fast end (ns) | 2.23 | 3.46 | 2.75 | 1.49 |
| line gain at lock (ns/V) | 14.4 | 7.65 | 14.9 | 20.4 |
| line stage rise minus fall (ps) | -12.3 | -24.5 | 21.7 | -3.99 |
| drawn core stage rise minus fall, `core` (ps) | -8.99 | -22.3 | 22.8 | -0.51 |
| drawn core stage spread (%) | 0.504 | 0.572 | 0.312 | 0.882 |
| START pin to sampling, rising / falling data, copy in `top` (ps) | 354 / 230 | 518 / 402 | 558 / 402 | 286 / 154 |
| transistor supply current, one conversion a microsecond (uA) | 332.3 | 307.2 | 300.4 | 376.6 |
| ring start-up, worst state (ns) | 11.0 | 12.7 | 4.17 | 9.65 |
| ring base frequency (MHz) | 116 | 104 | 108 | 127 |
| last-tap jitter estimate (ps rms) | 11.5 | 10.2 | 11.2 | 11.5 |

The model's figures, ten mismatch samples at each corner, each sample's DNL and INL after
calibration the worst of eight LFSR seeds and phases. `convert_worst_lsb` is the worst conversion
error before calibration over START swept through the 32 codes in quarter-LSB steps for each of
the four intervals; it has no row, and `top`'s conversion error above is the transistors' figure at
the two START phases the model finds worst at tt.

| figure (model) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DNL after calibration, worst (LSB) | 0.140 to 0.239 | 0.138 to 0.190 | 0.126 to 0.199 | 0.140 to 0.206 |
| INL after calibration, worst (LSB) | 0.113 to 0.217 | 0.118 to 0.170 | 0.107 to 0.295 | 0.119 to 0.240 |
| DNL before calibration (LSB) | 0.405 to 0.503 | 0.388 to 0.521 | 0.392 to 0.512 | 0.469 to 0.515 |
| conversion error before calibration, START swept, `convert_worst_lsb` (LSB) | -1.32 to 1.48 | -1.32 to 1.48 | -1.52 to 1.48 | -1.32 to 1.48 |
| calibration time, `ring` (us) | 134.2 to 158.5 | 151.4 to 159.3 | 145.4 to 163.8 | 113.3 to 150.5 |

The logic bench (`tdc_digital`'s RTL in Icarus around the model) ran its 14 cases with no failure:
1,954 checked results and 224 judged STOP-to-START pairs (two intervals, one to seven periods
apart). Its reset test (20 checks) found no unknown output. `make holdoff` (Icarus, outside CI) gives 50
ns as the shortest time from STOP to the next START that always converts, whatever the interval.
The routed `tdc_digital` (4,753 cells, 55,637 um2) has no routing violation, setup slack 0.431 ns
and hold slack 0.569 ns at the slow Liberty, 2.037 and 0.106 ns at the fast Liberty, each with a
5% derate. Its power report at typical, with the activity of one conversion a microsecond after
READY (17,246 of 17,254 pins annotated), gives 19.8 uA.

The supply current row adds the two: 332.3 uA from the transistors at tt and 19.8 uA from the
logic, 352.1 uA against 280 uA; the transistors alone are over the budget (see the design notes,
Supply current). The kit cells in `top` (the capture, coarse and PFD flops and the gates of
`ref_rx` and `en_sync`) carry no junction areas or wiring, as said above, so the supply current in
the table is low.

`make ratio-sweep` (model, tt, outside CI) finds the DNL after calibration over 0.25 LSB at 35 of
1,841 ring frequencies spread over the band, by up to 0.03 LSB, and at 76.05 MHz below it; the 40
samples of the run above stay within 0.239 LSB. The drawn core is 2981.2 um2, DRC clean and LVS
matched (202 devices).

### Run time

`.ci/run` on a clean clone of a9eddfe (2026-12-24, eight cores) took 67.0 minutes of wall time
and 481 CPU minutes by time(1) (user time): 8.5 minutes until `legtdc`'s sign-off started (the
flow 477 s of it, with `dl_core`'s sign-off beside it), 53.3 minutes for `legtdc`'s rows and 5.2
for its faults. c48d5dc's code took 55.6 minutes and 447 CPU minutes of simulation (the CI run of
7a76127), and the model, the logic and the flow were allowed 15 minutes and 80 CPU minutes more:
this run took 11.4 minutes more, and its simulation runs 22 CPU minutes more (469, summed below),
or 34 more if time(1)'s 481 for the whole run is set against the 447. The CI runs of bbc3dfb (85.5 minutes, 525 CPU minutes) and 61f08ef (77.5, 533.5)
were over it; the design notes (CI time with the model, the logic and the flow) say what changed.
Each bench's longest run per corner, in minutes, with the runs side by side on the eight cores:

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| top | 39.2 | 31.0 | 36.1 | 51.0 |
| lock (tt: 1 + 5 samples, 111.9 in all) | 21.1 | 16.8 | 20.3 | 27.3 |
| loop | 4.7 | 4.0 | 5.2 | 7.0 |
| line | 1.9 | 1.8 | 1.8 | 2.0 |
| model (10 samples each; 8.9, 10.0, 11.2 and 12.1 in all) | 1.0 | 1.1 | 1.2 | 1.9 |
| ring (11 runs each) | 0.3 | 0.3 | 0.2 | 0.3 |
| jitter | 0.4 | 0.4 | 0.3 | 0.4 |
| amps | 0.1 | 0.1 | 0.1 | 0.1 |
| core (`dl_core`) | 5.1 | 4.9 | 4.7 | 5.2 |

`logic` (Icarus, no corner) took 0.2 minutes and `flow` (which reads what the build left in
`build/flow`, no corner) 0.1. The planted faults add one `loop` run at tt (5.1 minutes), 40 ring
runs, one `logic` run and 4 `core` runs (4.5 to 4.8 minutes); they run after the rows. The 165
simulation runs' wall times sum to 469 minutes. `python3 -m legtdc.runtimes FOLDER` prints this
table from a run folder.

The CI run of 12c8382 (2026-12-25, eight cores, the same decks, only documents changed) ended
with the same verdicts, and the same figures where compared (lock phase error, lock time, supply
current), but took 96.4 minutes of wall time and 718 CPU minutes by time(1), its 165 simulation
runs 709 minutes summed. The long runs that share the cores during the rows took 1.4 to 2.3 times
the figures above (`top` at ff_cold 77.4 minutes, `lock` at tt 42.5, `loop` at tt 10.5), while the
short benches and the fault runs took about the same. The run stays within CI's 120 minutes, with
less margin than the table above suggests.

### Crossings

`make crossings` was not rerun after the line's bias mirror changed (commit 4c817c8).
`make crossings` (2026-12-23, outside CI, commit e56e27d: before the bias halves went into the
schematic and the ring bench took NBIAS from the bias cell; extracted core where the line is in
the bench, schematic elsewhere) gave:

| figure | sf | fs | ff_hot_low | passives_low | passives_high | top_en_high |
|---|---|---|---|---|---|---|
| top phase error (ps) | -8.8195 | 8.5399 | -23.001 | -7.337 | -9.9717 | -10.264 |
| conversion error (LSB) | -1.04 to 0.68 | -0.52 to 0.48 | -0.52001 to 0.68 | -0.52 to 0.48 | -0.52 to 0.48 | -0.52 to 0.47999 |
| top lock time (ns) | 336.39 | 286.4 | 386.37 | 276.39 | 336.39 | 313.39 |
| transistor current (uA) | 315.65 | 329.11 | 333.43 | 318.41 | 318.44 | 318.38 |
| lock from slow end (ps) | -17.69 | 5.29 | -22.41 | -11.11 | -11 |  |
| loop phase margin (deg) | 82.76 | 82.1 | 84.51 | 81.37 | 83.03 |  |
| beta | 0.2521 | 0.275 | 0.1915 | 0.3 | 0.2428 |  |
| PFD reset, widest (ps) | 327.9 | 257.5 | 278.6 | 288 | 288.2 |  |
| pump up/down mismatch (%) | -2.4 | -2.31 | -2.14 | -2.33 | -2.33 |  |
| pump amplifier margin (deg) | 92.63 | 89.04 | no value | 82.48 | 95.23 |  |
| ring start (ns) | 11.41 | 10.64 | 11.31 | 11.3 | 10.64 |  |
| ring base (MHz) | 112.8 | 118.4 | 112.4 | 115.4 | 116 |  |
| cal time (us) | 146.9 | 140 | 147.4 | 143.6 | 142.8 |  |
| line fast end (ns) | 2.4529 | 2.2493 | 2.9051 | 2.2836 | 2.2837 |  |
| line slow end (ns) | 11.215 | 8.6058 | 9.9885 | 9.3341 | 9.3363 |  |
| K (ns/V) | 12.63 | 12.732 | 8.9488 | 12.728 | 12.739 |  |
| bank offset rise (ps) | -47.09 | -122.2 | -76.82 | -84.14 | -84.14 |  |
| bank offset fall (ps) | -250.2 | -155.4 | -167.7 | -202.3 | -202.3 |  |
| stage spread (%) | 0.21 | 0.721 | 1.208 | 0.6208 | 0.5237 |  |
| stage rise-fall (ps) | 45.19 | -48.85 | -79.43 | -8.378 | -8.351 |  |

Every locked row held at the crossings except amplifier_stability at ff_hot_low, where `amps` gave
no figure. The passives crossings move the MIM and resistors but not the 7 fF route estimate.
The pump amplifier row is from before its Miller network was resized (commit d692b25); `amps`
at the crossings afterwards (`signoff sim crossings/legtdc.toml amps`, 2026-12-23, extracted core)
gave 87.2 deg at sf, 84.9 at fs, 80.5 at passives_low and 92.0 at passives_high, and still no
figure at ff_hot_low, where the return ratio at the feedback gate starts at -180 deg at VCTRL
0.8 of 1.62 V, and at 0.7 in the same run folder's deck rerun with ngspice (design notes, Pump amplifier at ff, 125 C and 1.62 V).

### Lock under mismatch

`make lock-mismatch` (lock, 10 samples at tt and ss_cold, extracted core), before and after the
line's bias mirror got its own n path (commits before and at 4c817c8, 2026-12-23; the netlist
change draws new samples):

| corner | run | nominal (ps) | samples within 60 ps | sigma of those (ps) | failures |
|---|---|---|---|---|---|
| tt | before | -11.1 | 9 of 10, -42.0 to +17.5 | 18.5 | sample 8 at 1.5 periods (+10051 ps) |
| ss_cold | before | +34.7 | 8 of 10, -9.8 to +35.9 | 16.0 | sample 8 at 1.5 periods, sample 9 at +106 ps |
| tt | 4c817c8 | -6.87 | 10 of 10, -55.8 to +21.3 | 20.7 | none |
| ss_cold | 4c817c8 | +37.6 | 7 of 10, -9.2 to +57.4 | 31.1 (all 10) | samples 1, 6, 8 at +76.9, +63.2, +64.6 ps |

Before the change the slow end spread from 7.6 to 16.8 ns across the samples with the stages'
n-side bias VN (a forced-VCTRL run of the lock deck, 8 samples at tt); after it no sample locks at
1.5 periods, and the static error's spread, over the plan's 15 ps, is open (design notes, Bias
mirror rebuilt for mismatch, and Lock under mismatch after the bias change).

Only `SIGNOFF PASS` is signed off. Rows not met yet, and every part of the specification not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Set-up

The project needs `signoff` (the sign-off command installed on the design machines), ngspice 45
with XSPICE and the Icarus `d_cosim` plug-in, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
the stock OpenROAD flow scripts under `FLOW_HOME`, KLayout's Python module for the pictures, GNU
make and the sky130A kit under `PDK_ROOT`. `make setup` installs what the project imports itself (make, patch
and rsync from Debian, numpy, scipy, pytest and matplotlib from PyPI) and checks that the tools
are on the path; `make` and `make check` run it first.

`make` builds the netlists, the drawn core, the RTL views and the routed `tdc_digital` with its
current estimate (the flow takes about 7 minutes on 8 cores, `NUM_CORES` sets its threads). Run the
whole-circuit bench at the typical corner:

    make && signoff sim signoff/legtdc.toml top --corner tt

Run the tests and the whole sign-off (this is what CI runs):

    make check

It starts `dl_core`'s sign-off on four cores as soon as the netlists and the drawn core are built,
builds the logic and its flow beside it, runs the tests, and then starts `legtdc`'s sign-off.

The last line of each `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two runs stay outside CI because they take about an hour of all eight cores each:
`make -j6 crossings` and `make -j2 lock-mismatch SIGNOFF_JOBS=3`. Each writes its logs under
`build/`. Three shorter ones stay outside CI too: `make ratio-sweep` (the ring frequency swept
through the model against the ratio guard's windows, about two minutes), `make holdoff` (the
logic's VALID latency and shortest STOP-to-START gap in Icarus, seconds) and `make cases`
(rewrites the hand-made line cases in `tests/cases/`).

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | SPICE levels above the leaves |
| `layout/` | Magic script of the drawn delay-line core, and the script that draws its picture |
| `rtl/` | SystemVerilog of `tdc_digital`, its ratio guard windows and its d_cosim view |
| `flow/` | the stock OpenROAD flow's configuration, SDC and script for `tdc_digital` |
| `benches/` | ngspice decks |
| `legtdc/` | the model, Python measurements, bench scripts and generators, with `tests/` |
| `tests/` | RTL testbenches, planted faults, test inputs (`tests/cases/`) |
| `signoff/` | configurations, the locked limits, `pending` |
| `crossings/` | the configurations of `make crossings` |
| `doc/` | design review, design notes, plots and layout pictures |
