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

RESULTS_TABLE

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
