# legtdc

legtdc is a time-to-digital converter macro for SKY130 that measures the dead time of a buck
converter's power stage. It converts the time from a rising START edge to a rising STOP edge in
steps of 312.5 ps, one thirty-second of a 100 MHz reference period, over 160 ns. The fine part
comes from a delay-locked line of 16 current-starved inverters held at half a reference period;
START and STOP each latch the 16 taps and a 4-bit count of whole periods into kit flip-flops. A
ring oscillator drives a code-density calibration at start-up.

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
 IBIAS ---->| ring |-------------------> cal mux                 | tdc_readout (SV) |--> CODE, VALID, OVF
            +------+                                             +------------------+
```

## Results

All figures below are from the schematic (xschem netlists with junction areas and estimated wire
loads, kit cells as the kit's transistor netlists), from one whole `signoff run` of this tree
(the CI run of 2026-12-22). Nothing is drawn or extracted yet, and the model is not built, so no
figure comes from a layout or the model. Codes are before calibration; calibration is not built.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | bench |
|---|---|---|---|---|---|---|
| conversion error, 4 intervals x 2 phases (LSB) | -0.76 to 0.48 | -0.52 to 0.96 | -0.52 to 0.96 | -0.76 to 0.24 | +-2 | `top` |
| static phase error from reset (ps) | 1.4 | 3.9 | 11.8 | -0.1 | +-60 | `top` |
| lock time from EN (ns) | 316 | 466 | 416 | 236 | 3000 | `top` |
| phase error from the slow end, reset off (ps) | 1.6 | -3.2 | 13.8 | 18.9 | +-60 | `lock` |
| the same, 5 mismatch samples (ps) | -39.5 to 44.4 | | | | +-60 | `lock` |
| loop gain per cycle beta | 0.190 | 0.103 | 0.127 | 0.337 | 0.1 to 0.6 (plan) | `loop` |
| phase margin (deg) | 84.5 | 87.0 | 86.4 | 80.3 | at least 60 | `loop` |
| transistor supply current, locked, one conversion per us (uA) | 192.7 | 173.1 | 161.8 | 228.1 | | `top` |
| supply current with the logic's estimate (uA) | not a number yet | | | | 280 at tt | `top` |
| model code minus transistor code (LSB) | -1 to 1 | -1 to 1 | -1 to 1 | -1 to 1 | +-1 | `top` |
| ring start-up, worst state (ns) | 11.5 | 12.9 | 4.4 | 10.2 | 100 | `ring` |
| ring frequency over states and 10 samples (MHz) | 95.7 to 122.2 | 91.6 to 111.5 | 84.0 to 107.0 | 99.6 to 133.4 | 80 to 160 (plan) | `ring` |
| calibration time, 10 samples, worst (us) | 172.8 | 180.4 | 196.7 | 166.1 | 250 | `ring` |
| last-tap jitter, estimate from .noise (ps rms) | 16.1 | 14.5 | 14.2 | 16.8 | 10 (stretch) | `jitter` |

The model error compares each transistor code with the tap edges that the same run's line puts
between the two banks' sampling instants; the Python model of the specification is not written
yet. The supply row adds the flow's typical current estimate for `tdc_digital` to the transistor
figure, and the flow is not built, so that row is open. `top` simulates 1.05 us (lock from reset,
eight conversions, ten idle periods); at tt it took 24 minutes of one core on its own, and about
35 minutes with the other benches running beside it. The slowest corner (ff_cold) took about
45 minutes. The whole run took 100 minutes on 8 cores, 35 of them for the planted faults.

The lock transient and the per-stage delays of the tt run of `top` are in `doc/top_lock.png` and
`doc/top_stages.png`, drawn by `python3 -m legtdc.plots RUN_FOLDER doc` from that run's folder.

Only `SIGNOFF PASS` is signed off. Rows not met yet, and every part of the specification not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Set-up

The project needs `signoff` (the sign-off command installed on the design machines), ngspice 45
with XSPICE and the Icarus `d_cosim` plug-in, xschem, Icarus Verilog, GNU make, the sky130A kit
under `PDK_ROOT`, and Python 3 with numpy, scipy and pytest.

Run the whole-circuit bench at the typical corner:

    make && signoff sim signoff/legtdc.toml top --corner tt

Run the tests and the whole sign-off (this is what CI runs):

    make check

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | SPICE levels above the leaves |
| `rtl/` | SystemVerilog |
| `benches/` | ngspice decks |
| `legtdc/` | Python measurements and post scripts, with `tests/` |
| `tests/` | RTL testbench, planted faults, test inputs |
| `signoff/` | configuration, the locked limits, `pending` |
| `doc/` | design review, design notes |
