# Design notes

Each entry is a design failure met while building legtdc, with its cause and fix. Figures are
from the schematic (xschem netlists with junction areas and estimated wire loads) unless an entry
says otherwise, and name the bench and corner that gave them.

## Delay line

**Line too slow once the real tap loads went on.** With two capture flops, a buffer and an
inverter on every tap, the slow end at tt rose from 9.0 to 11.1 ns (bench `line`). The starving
devices were five times the bias diodes instead of four, and the inverter switches were widened.

**Fast end and gain missed at ss_cold.** The first sizing gave a fast end of 4.73 ns and K of 1 to
2 ns/V at ss_cold (scratch sweeps of the line outside signoff). The starving length went from
0.5 to 0.25 um and the devices were widened.

**Gain too steep at tt.** K was 38 ns/V because the control device was short and the floor
current weak. The control device is now 0.5/2 um and the floor device 1.2/1 um; `line` at tt
gives K = 8.76 ns/V, a fast end of 2.52 ns and a slow end of 9.42 ns.

## Phase detector and pump

**Reset pulse too long.** A NAND and an AND gave a 310 ps reset pulse against the 150 to 250 ps
budget. A single a21oi_1 gives 237 to 239 ps at tt.

**Release order in en_sync.** The replica stage inverts, so tap0 sits high while the line input is
held low and the first line edge is a tap0 fall. Releasing pfd_b after pfd_a would leave a stale
falling edge in flight whenever the falling delay exceeds one period, and the two detectors would
then cancel. pfd_b is released on the first tap0 fall after LINE_EN and pfd_a on the next tap0
rise, which is still one detector per edge sense.

**Static phase error of +164 ps.** `lock` at tt settled at +164 ps. Measured at lock, the tap0
buffer and inverter were 84 and 164 ps slower than their tap 16 twins, worth +124 ps of the error:
TAP0B and TAP0N each clock six flops (four in `coarse`, one in `en_sync`, one in a PFD) where
TAP16B and TAP16N clocked one. Five kit dfrtp_1 clock pins, held in reset, now load each tap 16
buffer, and the two paths match within 2 ps. The bench stand-ins for `coarse` were also wrong (six
dfxtp_1 where `coarse` has four dfrtp_1) and now match it.

**Pump charge after each pulse.** With the switches at the output, `lock` at tt settled at -148 ps;
with the switches at the rails the node between a rail switch and its mirror device kept
conducting after each pulse, worth about +35 ps. The pump now steers both sources all the time,
either to VCTRL or to a dummy node that a five-transistor OTA holds at VCTRL, so the source drains
never jump. `lock` at tt now settles at +1.6 ps and `loop` gives beta = 0.19 and 84.5 deg.

**Switch drive skew in the steering pump.** A switch that breaks before its partner makes changes
that source's effective width by half the skew. DN goes through two inverters and UP through one,
so both sides make and break together, and dummy gates equalise the loads.

**Pump up/down mismatch over the control range (open).** The down current rises with VCTRL up to
about 0.9 V through the sink's finite output resistance, and the up current falls above 1.1 V as
the source runs out of headroom. The pump sweep in `loop` at tt gives -2.4% near lock but -5.0% at
1.45 V against the 3% budget. Longer source devices or cascodes are the next step.

**Jitter estimate over its stretch target (open).** `jitter` at tt estimated 19.0 ps rms, most of
it broadband noise of dl_bias's VN and VP nodes, which carried about 3 fF. 128 fF of MIM
decoupling on each brought it to 16.1 ps against the stretch 10 ps, so those nodes are not the
whole story.

## Calibration ring

**Band missed over temperature.** A plain current-starved ring ran at 103 MHz at ss_cold and
140 MHz at ss_hot, because the next stage trips near a threshold that falls with temperature. Each
stage now ramps into a restoring inverter, so a stage's rise and fall ramps add to a full swing and
the period is about 5 C VDD / I, with I a copy of IBIAS.

**Charge sharing with the starver at the rail.** A starver at the rail and the switch at the output
gave a fast, temperature-dependent first step on every edge. The switch is now at the rail and the
starver next to the output.

**Too slow with MIM loads.** A 2 x 2 um MIM load on each stage with L = 1 um starvers gave 35 MHz.
The MIMs were removed; L = 0.5 um units and the restoring inverter's length set the frequency.

**Bias nodes disturbed by switching.** VP and VN swung by about 0.2 V, so the stages ran above
their nominal current. Each now has 50 fF of MIM decoupling.

**Mismatch from unequal widths.** At ss_cold a W = 1 um starver carried 2.8 uA against 3.5 uA
expected, because it was narrower than its 2.5 um diode. Every device type now uses one unit size.

**Current with the ring off.** With only VP pulled high, nodes floated to mid-rail and the
restoring inverters drew 16 uA at ss_hot. EN low now pulls VP to VSS and VN to VDD and opens the
diodes' source switches.

## Readout

**d_cosim scrambled a wide port.** The first whole-readout run gave no VALID at all: the Icarus
shim of d_cosim keeps at most 32 bits per port, so one 52-bit input vector arrived scrambled. The
wrapper now has three input vectors (events, banks, counts), still fed from one bridge in the deck.

**Event flags stuck unknown in Icarus.** A reset that starts low has no falling edge, so the
asynchronously reset flags stayed X. The Icarus testbench drives rst_n high and then low at 1 ps;
the d_cosim shim already starts its inputs at 0.

**A conversion without its own VALID edge.** When START and STOP were synchronised in the same
reference period, VALID stayed high from the previous result and the 4.7 ns conversion of
`readout` had no VALID edge. Such a conversion now finishes one period later, so VALID drops for a
period first, and the Icarus testbench checks that every result brings its own VALID edge.

## Benches

**ngspice control traps.** `>` inside a `.control` `let` is taken as output redirection (use
`gt`); `alterparam x=$&vec` fails (pass values through `set`); a vector made in one run is gone
from the next run's plot; a `.noise` input source needs `ac 1`; the noise spectrum is in the plot
before the integrated one.

**Whole-circuit bench run time.** `top` with a 10 ps maximum step ran about 3 s of CPU per
simulated ns at tt, so 1.35 us would take over an hour. The maximum step is now 50 ps (the error
control still sets the step near edges), the conversions are packed into 500 ns after lock, and
the run is 1.05 us: 24 minutes at tt on one core.

**Ring fault gave no value instead of a failing one.** In the whole run the planted ring fault
(starving device at a quarter width) left 27 of its 40 ring runs without a figure: at tt the
starved ring made only 6 edges in each 170 ns window of the ring bench, and the post script stops
when it has fewer than seven. A crash is no catch, so the fault is out of the configuration and on
the pending list until the bench measures a slow ring (a longer window, or a frequency from the
edges it has).
