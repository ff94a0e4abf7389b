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

**No room for the tap routes.** With 7 fF of route estimate on every tap, `line` gave a fast end
of 5.95 ns and a slow end of 15.7 ns at ss_cold, and its search never reached 5 ns; at tt the ends
were 4.06 and 15.6 ns and K was 4.0 ns/V. The standard-Vt p diode (0.75/0.25 um) needed 1.2 to
1.4 V of gate drive at ss_cold, where a pfet's threshold at L = 0.25 um is about 1.06 V, so VP
fell to 0.2 V, the control device ran in triode and the p starvers had no headroom. The p diode,
its copy to the n side, the p starvers and the p switches are now low-Vt devices at L = 0.35 um,
the starvers are 7.5 times their diodes, and the floor and control devices were widened to
1.36/1 and 1.5/2 um. On the extracted core, `line` gives:

| corner | fast end (ns) | slow end (ns) | VCTRL at 5 ns (V) | K at 5 ns (ns/V) |
|---|---|---|---|---|
| tt | 2.28 | 9.34 | 0.853 | 12.7 |
| ss_hot | 3.54 | 8.60 | 0.895 | 6.6 |
| ss_cold | 2.79 | 8.83 | 0.890 | 13.3 |
| ff_cold | 1.52 | 10.99 | 0.862 | 18.5 |

The fast end is now slowest at ss_hot, where the control device gives the least current at
VCTRL = VDD (46 uA against 59 uA at ss_cold in the scratch runs).

**Multi-finger devices break the kit's models.** In ngspice, nfet_01v8 with nf = 8 at W = 4 um
and L = 0.25 um stops on a negative pclm, and the same device at L = 0.15 um runs silently with
about a hundredth of its current. Every device of the core is drawn and simulated as one finger.

**Stage rise and fall differ at ss_cold (open).** In a starved stage fed by a slow ramp, the output
starts to move only when the switch that was off turns on, so the rising output waits for the
input to fall a pfet threshold below VDD and the falling output waits for it to rise an nfet
threshold above VSS. The skew is then about C (|Vtp| - Vtn) / I, and the pfet threshold moves
by 0.3 V between 125 C and -40 C against 0.12 V for the nfet, so no fixed ratio of the two
starving currents holds it at every corner. Three attempts were made on a six-stage chain with
the line's tap loads (scratch runs of the schematic outside signoff, first edge, mean rise minus
fall over four stages in ps, interpolated to a 5 ns line):

| attempt | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| starting point (standard-Vt p switch) | +28 | +74 at the 6.0 ns fast end | | |
| 1. low-Vt p switch and starvers | -16 | +31 | -27 | -33 |
| 2. as 1, n gate from a replica half stage (both switches on, n starver diode-connected through its switch) | | | -53 | -45 |
| 3. as 1, low-Vt n switch | | +77 | | +20 |

Attempt 2 was run at an earlier sizing with 5x starvers, where attempt 1 gave -30 ps at ss_hot
and -40 ps at ff_cold. Attempt 1 is kept. A replica with its switch gates at VDD/2 was also tried and drove VN to 1.5 V
at ss_cold, and putting the switches at the rails doubled the delay without helping.
On the extracted core, `core` gives the mean stage rise minus fall at lock as -8.4 ps (tt),
-22.2 ps (ss_hot), +28.7 ps (ss_cold) and -4.0 ps (ff_cold), against the plan's 20 ps. The
odd taps move by half that, 0.05 LSB, and calibration removes it.

## Supply current

**Over the current budget (open).** `top` at tt gives 318.5 uA for the transistors alone (run of
every bench with the drawn core, 2026-12-23), against 192.7 uA in the first cut and the plan's
280 uA for everything including `tdc_digital`. A throw-away deck (not in the repository: the
`line` bench's circuit at tt with VCTRL forced to 0.85 V, each block on its own supply, the core
as its schematic) and an operating point of one pump split it as follows:

| part | measured (uA) | plan (uA) |
|---|---|---|
| 18 starved stages (replica, 16, dummy) | 79 | 55 with the bias and dummies |
| bias (two mirror branches, about 14 uA each) | 29 | |
| tap buffers, inverters, dummies and followers | 18 | |
| capture flops' D side on 17 taps (34 flops) | 33 | 60 with the routes |
| one pump, idle (reference, tail, second stage, steered unit) | 31 | 30 for both pumps, both PFDs and en_sync |

The stages move about 24 fF each at 100 MHz and 1.8 V: 7 fF of route estimate, two flop inputs,
the buffer and inverter, the next stage's gates and their own drains. They grew when the fast end
had to hold 4.0 ns at ss_cold with the route on (above), and the bias branches carry one 7.5th of
the starving current. Each pump keeps about 25 uA of static current in its reference and its
two-stage amplifier (second stage sunk by four units), which the phase margin of `amps` was
sized on. The n path that the bias got for mismatch (Bias mirror rebuilt for mismatch) is a third branch:
`top` at tt gave 332.0 uA in the CI run of d350629. The levers, none taken yet: a larger
starver-to-diode ratio (halves the bias, but a smaller diode spreads the slow end again), fewer
units in the pump amplifier's second stage with `amps` rerun, and a shorter tap route once the
capture banks are placed.

## Layout

**Gate and via rows at a guard-ring corner.** With contacts on two sides of a generated guard
ring (viagt and viagr), the two mcon rows met at the corner 0.1 um apart (mcon.2). Each ring now
takes contacts on one side only, and the supply rails run over the other.

**Switch gate contacts too close.** The p switch's gate contact sits below its diffusion and the
n switch's above, and at 0.09 um apart their poly broke poly.2. The p devices were moved up by
0.29 um.

**VP shorted to VN.** The first LVS found one net holding both MIM top plates, all starver gates
and the bias diodes. In the bias, the metal2 drop from a floor device's drain up to the VP bus
overlapped the drop from a p copy's drain down to the VN bus. The p row moved 0.9 um to the right,
so no two drops share a column where their spans meet.

**Floor device width snapped.** The device generator drew the 0.675 um floor halves as 0.68 um, so
the schematic's floor device is now 1.36 um wide, two halves of 0.68 um.

**Drawn bias halves were not the schematic's.** The NBIAS diode (2/1 um in the schematic) was
drawn as two interleaved halves of 1/1 um, which LVS merges, but the kit's narrow-width terms
give two 1 um devices another current than one 2 um device. `ring` at tt gave 115.7 MHz with the
extracted core and 108.9 MHz with its schematic (both `signoff sim`, 2026-12-23), and every
NBIAS mirror (pumps, ring) moved with it. The schematic now draws the diode, the floor device and
the two p devices as m=2 halves, as laid out; LVS still matches, and `ring` at tt with the bias
cell alone gives 116.0 MHz. The benches simulated the extracted core throughout, so their
figures were those of the drawing.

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

**Dummy-node amplifier out of its range at the tt lock point.** Once the line locked at VCTRL
1.34 V at tt (`loop` at tt gave vlock = 1.344 V), the five-transistor amplifier's VCTRL input
device went into triode and the dummy node sat 50 mV below VCTRL. A pump alone, driven by a
`pfd` in a deck outside signoff at tt, then settled at +70 ps, and `loop` at tt ended 54 ps off
lock. The amplifier is now two stages: a low Vt pair with low Vt loads, and a second stage at four
times the loads' current density so that its input sits where the diode side does, whatever VCTRL
is. The dummy node now follows VCTRL within 0.5 mV from 0.6 to 1.45 V at all four corners (DC
sweeps outside signoff), and `amps` gives 88 to 93 deg of phase margin at the four corners.

**Steering switches near threshold.** With one nfet steering the sink and one pfet steering the
source, the nfet at VCTRL 1.34 V had under 0.5 V of gate drive, so the sink node hung a threshold
below VCTRL and moved by the two switches' Vt difference at every event. Times the node's
capacitance that was up to 0.5 fC, and six mismatch samples of the pump alone spread from -77 to
+81 ps. The switches are transmission gates now, low Vt where a corner's lock point left them
weak (the nfets everywhere, the source-side pfets).

**Transmission gates break at the crossing.** Driven from an inverter and its own output, each
gate pair broke for an inverter delay at one edge and made at the other, and the charge the
current source parked on its node went to VCTRL at one edge and to the dummy node at the other,
about 30 ps at tt. A make-before-break drive from NOR and NAND gates was worse (-48 to -107 ps at
the lock points), because each gate's two devices then switched an inverter apart. Both
polarities now come through two stages of equal delay (two inverters, or a pass gate and an
inverter). A pump driven by `pfd`, in the deck outside signoff, settles at +5 ps at tt (VCTRL
1.34 V), +24 ps at ss_cold (0.72 V), -32 ps at ff_cold (0.81 V) and +23 ps at ss_hot (1.30 V).
The first cut's pump gave +70, -17, -25 and +144 ps there.

**Random offset of the pump (open).** The dummy node's offset from VCTRL moves about 3 ps of
static error per mV, and the low Vt pair and loads carry most of the mismatch: with 32 um2 per
input device the node still sat up to 9 mV off in ten samples. Ten samples of the pump alone at
tt (ideal 240 ps pulses, outside signoff) spread -13 to +43 ps per pump, about 16 ps sigma, or
about 11 ps for the two pumps. At ss_cold with 500 ps pulses the source-side gates are still
weak near 0.72 V and four samples spread -41 to +95 ps per pump. `lock` under mismatch could not
show either, see below.

**Pump up/down mismatch over the control range.** The down current rose with VCTRL through the
sink's output resistance and the up current fell near the top. The sinks are 4 times the first
cut's area and sit under a low Vt cascode whose gate is NBIAS itself, so it needs no bias of its
own and keeps the sink in saturation. A DC sweep of the pump outside signoff gives at most -2.3%
at tt, -2.4% at ss_cold, -2.5% at ss_hot and -1.8% at ff_cold over VCTRL from 0.35 V to 0.35 V
below VDD. Above that the source runs out of headroom at 1.62 V: -14% at ss_cold and -25% at
ss_hot at 1.45 V, where the first cut gave -12.3% and -17.2%.

**Loop falls to 1.5 periods from the slow end.** With the new pump, `lock` at tt and at
ss_cold ended at VCTRL 0.13 V with the line at 15.6 ns, read as +688 and +786 ps. The line's slow
end is over 1.5 periods at those corners once the tap routes are on, so from the slow end each
detector compares an edge with the one after its partner. The first cut's pump hid this: below
about 0.5 V its amplifier died, the dummy node fell to ground, and the charge it shared gave
+2.3 fC of up charge each cycle at 0.13 V, which pulled VCTRL out before the loop could settle
there. The slow end of the line has to come under 15 ns at every corner (the plan says 13.5 ns).
Fixed with the low-Vt line (Delay line, above): its slow end is 8.6 to 11.0 ns on the extracted
core, a row (line_slow_end) holds it at 13.5 ns, and `lock` from the slow end locks at every corner.

**Jitter estimate over its stretch target (open).** `jitter` at tt estimated 19.0 ps rms, most of
it broadband noise of dl_bias's VN and VP nodes, which carried about 3 fF. 128 fF of MIM
decoupling on each brought it to 16.1 ps against the stretch 10 ps, so those nodes are not the
whole story.

**A lock at 1.5 periods read as a lock.** The lock figures paired each tap0 edge with the next
tap 16 edge, so the line delay was read modulo one period, and a line held at 15.03 ns passed as
+20 ps. The delays are now counted from the empty line: the k-th tap 16 edge of each sense after
EN belongs to the k-th tap0 edge of that sense, and the figure is the worst of the last 20
periods. Read this way, `lock` at tt (3 us from the slow end) ends at +9.98 ns, which is a lock
at 1.5 periods. The line's slow end is 15.6 ns at tt (`line`), above 1.5 periods, so the empty
line no longer protects the loop. The slow end must come under 13.5 ns before false_lock can pass.

**Lock point moved with the truncation tolerance.** Started near lock at tt, the loop settled at
+88.2 ps with ngspice's default trtol of 7 and at +69.9 ps with trtol=1. A 20 ps maximum step
with trtol=1 gave +69.8 ps, and trtol 7 with a charge tolerance of 1e-16 gave +69.7 ps (500 ns
runs of the lock deck started at 1.34 V, outside signoff). The default error control does not see
the femtofarad nodes of the PFDs and pumps, so each pump pulse carried a few percent too much or
too little charge. `top` always ran with trtol=1, because ngspice lowers it for XSPICE devices,
while `lock` and `loop` ran with 7, which accounts for most of the 19 ps between `lock` and `top`
at ff_cold in the first cut. Every loop deck now sets trtol=1, which costs about 1.15 times the
CPU time.

**Static phase error over the limit at tt.** With each PFD input buffer driving one
follower, `top` at tt settles at +67.6 ps (mean of the last 20 periods), `lock` started at the
fast end at +64.2 ps and the free run of `loop` at +64.0 ps, against the 60 ps limit. `loop` gives
a reset pulse of 258 to 268 ps (low time of either PFD's reset at half supply) against the 150 to
250 ps budget, a pump mismatch of -5.0% and beta = 0.100 with K = -4.26 ns/V. The error was not
broken down into its terms. After the low-Vt line moved the lock point from 1.34 V to about
0.86 V, where the pump's switches and amplifier have headroom, `top` at tt settles at -10.0 ps
and `lock` at -11.1 ps (runs of 2026-12-23 with the drawn core).

**Lock under mismatch (open).** `make lock-mismatch` (lock with 10 samples at tt and at ss_cold,
2026-12-23) gave at tt -42.0 to +17.5 ps for nine samples (sigma 18.5 ps about their mean) and
+10051 ps for sample 8; at ss_cold +7.96 to +35.9 ps and -9.8 ps for eight samples (sigma 16.0 ps),
+10127 ps for sample 8, and +106 ps for sample 9, which holds VCTRL at 0.872 V from 0.5 us on.
Sample 7 at ss_cold sat near 0.42 V from 0.5 to 2.0 us before it locked at 2.5 us. In sample 8 (the
same draws at both corners) the first edges crossed the line in 16.7 to 18.3 ns at VCTRL near 0,
narrowing each low pulse by about 1 ns, and the loop settled at VCTRL 0.67 V (tt) with tap 16 two
rising edges behind tap0 after 3 us, which the empty-line count reads as a lock at 1.5 periods
(no pulse was seen to vanish in the line, which would be the other reading). Ten samples of `line` at tt gave slow
ends of 8.4 to 10.8 ns (one sample's search lost a measure), so a 17 ns line is far outside what
the line's own mismatch gives there; the device that does it has not been found. The next step is
`line` with the draws of `lock`'s sample 8 (the same netlist order), and then the bias diodes, which
run near weak inversion at the slow end. The locked row (5 samples at tt) passes in CI; this run
stays in `signoff/pending` until it is understood.

**Lock under mismatch: the cause.** The lock deck with VCTRL forced through 1 ohm (the
same devices in the same order, so the same draws; `signoff sim` with 8 samples at tt,
2026-12-23, run outside the project in a copy) gave the line delay, tap0 to tap 16, and the
bias voltages at VCTRL 0, 0.3, 0.67 and 0.86 V. At VCTRL 0 the slow end was 9.35 ns nominal and
7.58, 12.16, 8.53, 8.63, 8.16, 12.10, 7.65 and 16.79 ns for samples 1 to 8; VN followed it
(0.808 V nominal, 0.853, 0.773, 0.819, 0.821, 0.830, 0.772, 0.833 and 0.731 V), about 38 mV
sigma, while NBIAS stayed within 5 mV and VP within 30 mV. Sample 8's 16.8 ns slow end is the
1.5-period lock, and samples 2 and 6 come within 1.4 ns of the 13.5 ns line. The n-side diode
that makes VN (W=0.5 L=0.25, 0.125 um2) and the p-side copy that feeds it (two halves of W=0.5
L=0.35) are each 7.5 times smaller than the stage device they set (W=3.75 L=0.25 and W=7.5
L=0.35), so their threshold mismatch moves all 16 stages together and none of it averages out.
The next step is the bias mirror at 16 times the area or more: longer diodes at the same W/L
keep the current (with a systematic ratio error from the length, to be checked over the
corners), or diodes at the stage's size with 7.5 times the bias current, which the supply budget
does not have. Both change the drawn core, so they wait for the next pass on the layout.
Neither was taken in the end: the n side got its own path instead (Bias mirror rebuilt for
mismatch, below).

**Bias mirror rebuilt for mismatch.** The kit's threshold mismatch is 3.36 mV um for nfet_01v8 and
10.89 mV um for pfet_01v8_lvt over the square root of W L mult, times a small-device factor (2.6 for
W=0.5 L=0.25), so the old n diode carried about 25 mV sigma and each half of the p diode and its
copy about 27 mV. A DC check of the bias cell with 16 starvers of each kind at mid-rail drains (20
seeds at tt, ngspice outside signoff, 2026-12-23) gave the starvers' n current at VCTRL 0 a sigma
of 35.8% of its mean, the p current 10.2%. Longer diodes at the same W/L bend the current ratio
with VCTRL (at L=1 and L=1.4 the fast-end n current rose 81% and the p current fell 50%), so the
p diode that sets VP stays at the starvers' length. The n side now has its own path: copies of the
floor and control devices (M8, M9) into a long p diode (M10, W=4 L=2, two halves) whose copy M6
matches only M10, into an n diode of W=1.2 L=0.75 (M7). That gave 9.6% for the n current and
10.4% for the p current in the same check. It adds one branch of the floor and control current,
about 12 uA at lock. `line` at tt with 8 samples on the schematic (signoff sim, 2026-12-23) gave
slow ends of 8.3 to 10.3 ns (8.70 nominal); before the change 8 samples of the extracted core
gave 8.4 to 10.8 ns for seven, and in one no tap 16 edge arrived within the 30 ns run at VCTRL 0. On the extracted core (`line`, one run a corner,
2026-12-23) the slow end is 10.42 ns at tt (9.34 before), 10.31 at ss_cold and 9.86 at ss_hot,
and the fast end 2.23, 2.75 and 3.46 ns; at ff_cold 11.98 and 1.49 ns, with K at 20.4 ns/V
(18.5 before). Stage rise minus fall at lock is -12.3 ps (tt), +21.7 (ss_cold), -24.5 (ss_hot)
and -4.0 (ff_cold), against -10.1, +28.8, -23.2 and -4.0 from the same bench before.

**Lock under mismatch after the bias change (open).** `make lock-mismatch` on commit 4c817c8
(lock, 10 samples at tt and at ss_cold, extracted core, 2026-12-23) locked every sample at half a
period: VCTRL 0.848 to 0.871 V at tt and 0.897 to 0.917 V at ss_cold, no lock at 1.5 periods. The
static phase error is -55.8 to +21.3 ps at tt (sigma 20.7 ps, nominal -6.87) and -9.2 to +76.9 ps
at ss_cold (sigma 31.1 ps about a mean of +36.7, nominal +37.6), where samples 1, 6 and 8 end at
+76.9, +63.2 and +64.6 ps against the 60 ps limit; the post script gave sample 1 no lock time
and sample 6 a lock time of 2977.6 ns. The plan allows 15 ps of sigma. The new netlist changes every draw, so these samples are
not the earlier ones with a new bias, and the spread was not broken down into pump, amplifier and
line terms; the pump's random offset (Random offset of the pump, above) is the first suspect.
The five samples of the locked row at tt are samples 1 to 5 here, -55.8 to +21.3 ps.

**Pump amplifier at ff, 125 C and 1.62 V (open).** In `make crossings`, `amps` at ff_hot_low gave
77 to 79 deg at VCTRL of 0.4 and 0.6 of the supply and in the pulse state at 0.8, but the idle
pump at VCTRL = 1.30 V (0.8 of 1.62 V, 0.32 V from the rail, outside the pump's 0.35 V range)
shows 29.6 dB of loop gain at -180 deg at the lowest frequency, so the bench gives no figure.
The loop locks at 0.88 V there. A rerun of that point on 2026-12-23 with the resized Miller network
(below) and the bench's 1 Mohm VCTRL feed changed to 300 and 100 kohm gave the same -180 deg with
more gain (42.5 and 56.0 dB), and with VCTRL held by an ideal source a DC sweep of the cut gate
shows the amplifier inverting as it should. So a second loop closes through VCTRL: at 125 C the
off low-Vt switches between the pump's source and sink nodes and VCTRL leak about 34 nS from the
dummy node onto VCTRL, VCTRL moves with the dummy node through the feed, and the pair's VCTRL
input carries that back. Cut at the feedback gate, the rest of the circuit holds this weak
positive loop, so the measured return ratio starts at -180 deg although the follower with both
loops (gain A (1 - a), with a the share of VCTRL the leak moves) is stable at DC. The point also
fails at 0.784 and 0.7 of the supply, so keeping the top point 0.35 V from the rail does not
clear it. Two ways remain: standard-Vt steering switches on VCTRL (less leak, but slower at
VCTRL 0.6 V at ss_cold), or an amps cut at the second-stage gate, which every loop through the
amplifier's output passes. Stays in `signoff/pending` (crossings).

**Pump amplifier margin at ss_cold.** The CI run of 2026-12-23 gave `amps` 27.0 deg at ss_cold
(86.8 to 94.6 deg at the other corners). At VCTRL 0.6 and 0.8 of the supply the loop gain fell
only 8 dB from 10 to 100 MHz and its phase rose from -80 to -67 deg, then fell to -197 deg at
200 MHz: the 17 kohm zero resistor (`res_high_po_0p35` L=16, 16.9 kohm at tt) isolated the 0.4 pF
Miller capacitor from the second stage's gate (M41, W=32 L=1, some 260 fF) above about 36 MHz, so
that node's pole landed under the crossing. Five sizings were run with `amps` at the four corners
(2026-12-23), lowest margin over the corners: R1 L=4 with C1 14 x 14, 55.8 deg (ff_cold); L=6 with
14 x 14, 62.4; L=4 with 20 x 20, 71.6; L=6 with 20 x 20, 78.7; L=8 (8.9 kohm) with 20 x 20 (about
0.8 pF), 85.2 (ff_cold), with 86.5 at tt, 86.7 at ss_hot and 94.4 at ss_cold, unity gain at 8 to
18 MHz, and 84.9 to 92.0
deg at sf, fs and both passive corners. The last is in `cells/cp.sch`.

**CI over 45 minutes (open).** The first CI run of 2026-12-23 took 56 minutes on 8 cores and 405 CPU
minutes of simulation; the second (commit d692b25, with the first lever below and `line` added)
took 51.7 minutes and 399 CPU minutes, of which `lock` 162, `top` 110 and the fault runs of `legtdc` 37. The
third (ae0d092, the same netlists and layout, the same figures) took 58.5 minutes and 450 CPU
minutes, `top` at ff_cold 40.6 against 36.1. With eight runs side by side each run took 1.5 to 1.8 times its time alone
(`lock` at tt 27 minutes against 15.4). Three levers were tried on 2026-12-23:

- Each tap now carries one D-side cell whose devices are at m=2 (mult=2) for the two flops
  (`dfxtp_held_pair`), instead of two cells: 192 device instances where the held flops had 384. `lock` at
  tt with it gave -11.3 ps and vctrl_lock 0.8563 V (full pair of cells before: -11.08 ps). Its
  saving is not established: `lock` at tt (6 runs) took 134 CPU minutes in the CI run before it
  and 100.2 and 124.3 in the two CI runs after it, which simulated the same netlists and printed
  the same figures (d692b25 and ae0d092), so the spread from run to run is as large as the change.
- A 100 ps time step in `lock` instead of 50 ps (run side by side with the 50 ps deck, both at tt
  with their 5 samples, 12 ngspice runs on 8 cores) took 2229 s against 2210 s: the tap and
  reference edges set the step (65960 time points against 76690), not the bound. It also moved
  the phase error from -11.3 to -5.05 ps, so it was not kept.
- Starting `loop` at VCTRL 0.87 V with the capacitor reset off and running it 0.5 us instead of
  0.8 us would save about a quarter of each `loop` run, the four fault runs too, some 25 CPU
  minutes. It was not run and is not taken: the pfd_a_swapped fault is caught because its loop,
  started from reset, ends 2640 ps from lock at tt; started at the lock point, with one pump
  pushing each way, it might sit near lock and read as a loop with a small gain. (Taken on
  2026-12-24 from 1.0 V, with rows on beta that catch the fault; see CI time with the model, the
  logic and the flow.)
- trtol=2 in `lock` instead of 1 (a copy of the deck, both at tt on the new bias and the extracted
  core, side by side with nothing else running, 2026-12-23): 12 minutes against 15, but the lock
  settled at +2.43 ps against -6.87 ps, a 9 ps move for a fifth of the time. Not kept: trtol=1 is
  the setting that agrees with a 20 ps step within 0.2 ps (Lock point moved with the truncation
  tolerance, above).

`lock` (one 3 us run at each corner plus five samples at tt, about 22 CPU minutes each at tt)
and `top` (1.1 us of the whole converter) are most of the time, and both lengths are set by the
rows they carry. The line rows now run `line` in CI too, 4.4 minutes a corner at tt alone.

The CI run of d350629 (with the new bias; LVS counts 202 devices in the core against 199) took 57.7 minutes
and 456 CPU minutes: `top` 128 (41.8 at ff_cold), `lock` 190 (117.9 for the six runs at tt), the
fault runs 52.

**Secant search divided by zero.** In that run `jitter` at ss_hot gave no value: its first
guess already gave 312.4 ps, the search came back to the same voltage, and the next step divided
by the difference of two equal delays. `jitter`, `line` and `core` now add 1e-18 to that
difference only when it is exactly zero, so every other step is unchanged (`jitter` at tt gave
the CI run's 11.47 ps again).

**REF loaded differently in each bench.** `lock` and `loop` hung four flop clock pins on REFB and
`top` none. REF's next stage is the kit clock gate in front of tdc_digital, so all three benches
now load REFB with one dlclkp_1.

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

**Off current read from the quieter window.** The ring's supply source reads negative while it
delivers, so taking the larger of the two EN-low means picked the smaller current. The post
script now negates first. `ring` at tt then gave 33 nA instead of 0.4 nA; it is the ring settling
in the 50 ns after its last window (100 nA just after EN falls, 13 nA 30 ns later), not a leak.

**Ring bench slower with the line core.** Taking NBIAS from `dl_core` instead of `dl_bias`
made a 830 ns run take 70 s at tt instead of 20 s, with a 20 ps maximum step. A 100 ps step moved
the frequencies by up to 1.2%; 40 ps stays within 0.1% of the 20 ps run.

## Capture bank

**Rising and falling data sampled apart.** `capture` drives one bank through `edge_rx` with
tap-like data edges (340 ps from 20 to 80%) and finds, by an 11-step bisection on each data
sense, the latest data edge that is still captured. The data must reach the D pins this long
before the clock pins switch, and the clock pins follow the START pin by the delay shown:

| corner | rising data (ps) | falling data (ps) | START pin to clock pins (ps) |
|---|---|---|---|
| tt | 84 | 202 | 433 |
| ss_cold | 150 | 295 | 697 |
| ss_hot | 139 | 249 | 647 |
| ff_cold | 43 | 167 | 324 |

The two senses differ by 95 to 145 ps, about 0.4 LSB, so the model takes each sense's offset
rather than the clock pins' crossing. The four clock branches switch together in the schematic.

**Bisection read a metastable flop.** At ff_cold the last two runs of the bisection lay 1 ps
apart, inside the flops' metastable window, and the run that should have missed resolved late to
the new data. The deck now runs to 8 ns so every flop resolves, and repeats the two bounds 3 ps
further out before writing them.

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

## Calibration logic

Figures in this section come from `tdc_digital` in Icarus (RTL with the kit's functional clock
gate model, no delays), from the `logic` bench or from a sweep built on its harness.

**Two events lost in a toggle flag.** The first cut crossed START and STOP into the gated
REF domain as toggle flags. Between conversions the readout clock is stopped, and a START first
passes the wake-up synchroniser on ungated REF before the gated synchronisers see it, about four
periods in all. A 1.1 ns conversion followed by a second one a period or two later toggled each
flag twice in that time, so the readout saw neither conversion and no VALID came for the first
result (15 of the 64 pairs at each of the two REF phases of the first `logic` run). Each event now
steps a two-bit Gray count instead of a toggle. The readout sees how many events passed, and two
at once flag the result with OVF.

**Minimum time from STOP to the next START.** The readout reads a bank on the second
conversion-clock edge after its event count reaches the gated synchroniser, and raises VALID
three edges after the read: any START or STOP that could have rewritten a bank before it was
read is seen by then, and it turns the result into 511 with OVF and is itself held off. From a
stopped readout clock the wake-up flop adds one REF edge in front. `make holdoff` sweeps the
second START from 2 to 8.875 periods after STOP in eighths of a period, at 16 STOP phases and
two REF phases (32 pairs a point), and none of its pairs gives a wrong code with VALID:

| interval | never converts up to (periods after STOP) | always converts from (periods after STOP) | VALID after STOP (ns) |
|---|---|---|---|
| 1.1 ns | 3.875 | 5.0 | 59.0 to 68.8 |
| 4.7 ns | 3.5 | 4.625 | 55.4 to 65.2 |
| 9.3 ns | 3.0 | 4.125 | 50.8 to 60.6 |
| 13.0 ns | 3.0 | 4.0 | 50.0 to 59.6 |
| 27.6 ns | 3.0 | 4.0 | 50.4 to 60.0 |

A START therefore converts when it comes at least four REF periods (40 ns) after the previous
STOP and more than about 5.1 periods (51 ns) after the previous START. For the datasheet that
is 50 ns from STOP to the next START for any interval, plus the setup and clock-to-output times
of the flops, which the RTL does not model. The RTL of commit 2ae1ac9 had a second wake-up flop,
and the same sweep on it gave one period more for short intervals (never up to 4.875 and always
from 6.0 periods at 1.1 ns, VALID 69.0 to 78.8 ns after STOP) and the same figures at 27.6 ns.

**Icarus and strings.** Icarus 13 runs a `case` on a `string` variable into an internal error
(`%cmp/u operand width mismatch`), and the testbench's commands silently fell through. The
testbench compares strings with `if` and `==` instead.

**Icarus miscounts an indexed part-select.** Inside a `for` loop in an `always_ff`, Icarus 13
gives `$countones(word[4 * k +: 4])` one more than the ones in the nibble (5 for 4'b1111). The
first split of the ring's encoder was written that way, and the `logic` bench saw 1027 hits on
code 0 of the ideal line and none on codes 5 to 7. The quarters are now written out with
constant part-selects.

## Logic flow

Figures in this section come from the stock OpenROAD flow on `tdc_digital` (`make flow` at three
threads, 2026-12-24), from the `flow` bench on its result, or from `legtdc.power`, which reads the
activity of the routed netlist in Icarus into OpenSTA at the typical Liberty. The netlist runs with
the kit's functional models, whose gates have no delay, so the current leaves out glitches.

**REF's own tree drew most of the logic's current.** The clock gates keep the registers still
between conversions, but the net from ref_clk to the gates and the two wake-up flops runs at
100 MHz all the time. On the first cut of the RTL (commit b89fc36), with clkbuf_4 and clkbuf_8
allowed, the tree builder gave that net six buffers, eight delay buffers to match the gated
trees' latency and a dummy load. Those 16 cells drew 101 of the 141.8 uA that the logic drew in
all. Without delay buffers and dummy loads, and with clkbuf_2 and clkbuf_4 only, the net still had
a root and two leaf buffers over clock gates spread across the block, and those three buffers drew
22.5 of 62.1 uA. Moving the sinks next to the ref_clk pin after global placement did not help,
because the tree builder moves each clock gate back next to its own registers (191 um of wire a
sink on average in that trial). Now the sinks of the ungated net are moved next to the pin and
held there just before the trees are built (`flow/ref_sinks.tcl`), and afterwards the leaf
buffers are taken out so that one clkbuf_2 drives the four sinks (`flow/post_cts.tcl`). On the RTL
of commit 2f6736e that buffer draws 4.2 uA, the two wake-up flops 4.6 uA and the two clock gates
on REF 3.0 uA, and the logic 43.2 uA in all. Since then every other gate hangs below one gate on
REF, and the wake-up synchroniser is one flop whose second stage is that gate's latch, so REF has
two sinks and a clkbuf_1 drives them. Those three cells draw 6.7 uA (table below).

**The power report ignored the VCD on clock nets.** With the SDC's clocks loaded, OpenSTA takes
the activity of every pin in a clock network from the clock's period and not from the VCD. Each
gated tree then counts as running at 100 MHz and the ring's tree at 167 MHz, and the routed
netlist read 6.38 mW (3.5 mA) with the same VCD. The power session therefore loads no SDC. It
creates one virtual clock, because `read_vcd` refuses a design without one, and every activity
then comes from the VCD (99.96% of the pins).

**Setup missed at the slow corner.** The routed netlist of commit 2f6736e missed setup at the
slow Liberty by 5.11 ns, and that of 2ae1ac9 by 4.79 ns (`flow` bench). The conversion registers
took their result in one REF period straight from the live bank words: the two ones-count
encoders, the coarse selection, the unwrap against the period count, the table lookups for both
codes and the clamp. From the `conversion` state register to `cal_code` that was 16.1 ns against
11.0 ns, and from the `qs` inputs 24.2 ns against 19.7 ns within the 20 ns that the crossing
allows. The ring's encoder from `sample` to `sample_code` arrived 2.2 ns late with the 6 ns ring
period.

The readout now registers each bank's fine code and coarse count when it reads the bank. The
read is still the third REF edge after the event, so these paths keep the two periods that the
SDC gives the bank words. CODE and the difference of the two table corrections are formed in the
next cycle and CAL_CODE in the one after, inside the three cycles that the readout already waited
before VALID, so VALID comes on the same edge as before. The ring side still captures the raw
word, counts its ones by quarters on the next edge and sums them into the code on the third. The
flags that mark counted samples move along with the data, so the histogram is the same sample for
sample. The ring pipeline is one edge longer, and the model's calibration time now counts seven
pipeline edges instead of six. The flow of the final RTL (`make flow`, three threads, 11.1 minutes
of wall time and 26.2 of CPU) gives:

| figure | 2ae1ac9 | now |
|---|---|---|
| routing violations | 0 | 0 |
| setup slack, slow Liberty (ns) | -4.794 | 0.431 |
| hold slack, slow Liberty (ns) | 0.259 | 0.569 |
| setup slack, fast Liberty (ns) | 1.935 | 2.037 |
| hold slack, fast Liberty (ns) | 0.108 | 0.106 |
| standard cells without fill and taps | 5,296 | 4,753 |
| their area (um2) | 59,505 | 55,637 |
| clock gates | 3 | 10 |

The worst setup path at the slow corner is now the ring's quarter sum into `sample_code`.

**Hold buffers on qs left no room for logic in the ring's capture.** Two earlier trials counted
the ones while capturing the word, by halves and then by quarters, so that the ring pipeline
kept its length. They met setup at the slow corner by only 0.131 and 0.016 ns. The ring tree is
about 2 ns deep at the slow corner, while the bank word changes 0.2 to 1.5 ns after ring_clk, so
to hold at the fast corner the repair puts two or three delay gates on each qs path
(dlygate4sd3_1, about 1.2 ns each at the slow corner). Any logic behind them then fills the 6 ns
period. With the raw capture those paths carry only the delay gates again.

**The activity window ended in unknowns.** The activity testbench closed its window with
`$dumpoff`, which writes every net of the VCD as unknown at that instant, and OpenSTA counted
that as one more transition on every net. On the first pipelined netlist that added 5.2 uA to
23.4 uA. The testbench also bypassed the calibration, so the table held unknowns and the reads of
it never toggled. The window now ends on a REF edge without `$dumpoff`, and the testbench first
runs a whole calibration against a ring at the ideal case's four frequencies (116.0 to 129.8 MHz),
so the figure is for the calibrated, locked state. The gate-level simulation of the final
netlist takes 7.8 s with it. The corrected testbench gives 37.8 uA for the netlist of 2ae1ac9,
where the old one gave 43.5 uA.

**The readout's logic followed the bank words.** In 2ae1ac9 the whole readout hung on the live
bank words: a new bank word went through its encoder, the coarse selection, the unwrap, two
32-to-1 mux trees on the table and the clamp, and most of that evaluated again when the readout
left IDLE and at each new period count. Its conversion clock also drove 55 registers for about six
cycles a conversion. Now only the encoders and the coarse selection see the live words. Each
register group has its own gate below the conversion clock and is clocked only on the edges that
load it (the fine codes and counts once a conversion, the period count while measuring, CODE and
CAL_CODE once each, the seen counts when an event is seen), which leaves 13 registers on the
conversion clock itself. The table is read as a one-hot AND-OR, because a new code moved the select
of every mux in the tree and the select lines were driven through buf_12 cells. After the trees
are built, the gated clock nets lose their buffers and each gate drives its sinks directly
(`flow/post_cts.tcl`). The current of the final netlist at typical, calibrated and locked with
one conversion each microsecond (`make flow`), is 19.79 uA:

| part | current (uA) |
|---|---|
| clkbuf_1 on REF | 2.36 |
| wake-up flop | 2.29 |
| first clock gate (1.51 at its REF pin) | 2.06 |
| the nine gates below it, with the clock nets they drive | 2.42 |
| readout synchronisers (8 flops) | 1.24 |
| conversion state, VALID and OVF | 1.08 |
| gated readout registers (seen counts, operands, period count, results) | 1.99 |
| event counters and their clock trees | 0.34 |
| arithmetic from the fine codes and counts | 2.17 |
| encoders and coarse selection on the live bank words | 1.27 |
| state decodes and gate enables | 1.17 |
| table reads and corrections | 0.73 |
| CAL_CODE from CODE, and the rest | 0.65 |
| calibration side, its clocks stopped | 0.01 |
| total | 19.79 |

About 6.2 uA of this is drawn with no conversion at all, by the clkbuf_1, the wake-up flop and
the first gate's REF pin. The same split of 2ae1ac9's 37.8 uA gives 11.7 uA for REF's buffer,
the two wake-up flops and the gates on REF, 3.2 uA for the conversion clock's tree, 8.3 uA for the
registers and 14.3 uA for the combinational logic. The architecture's budget of about 15 uA is not
reached. The next steps would be narrower arithmetic in the unwrap, which is written as 12-bit
compares, and fewer registers on the conversion clock.

## Benches

**ngspice control traps.** `>` inside a `.control` `let` is taken as output redirection (use
`gt`); `alterparam x=$&vec` fails (pass values through `set`); a vector made in one run is gone
from the next run's plot; a `.noise` input source needs `ac 1`; the noise spectrum is in the plot
before the integrated one.

**Whole-circuit bench run time.** `top` with a 10 ps maximum step ran about 3 s of CPU per
simulated ns at tt, so 1.35 us would take over an hour. The maximum step is now 50 ps, and the
timeline is EN at 10 ns, eight conversions from 560 ns after EN, and ten idle periods, 1.11 us in
all. With KLU it takes 17 to 18 minutes at tt on one core of a loaded machine.

**Conversions before lock.** In the first cut the loop locked 486 ns after the start at ss_hot and
the first START came at 458 ns. The first START now comes 560 ns after EN, and `top` voids every
code when the loop has not locked before the first START, so convert fails instead of passing on
a line that is still moving. The lock figures are printed either way.

**No code from the whole circuit with the logic in it.** The first `top` run with `tdc_digital`
in place of the readout (tt, 2026-12-24, extracted core) gave no code at all. Two causes. The
logic armed its event counts only at READY, which comes after the 100-cycle lock wait, 1.05 us
after reset release and after the bench's last conversion. With the calibration bypassed the START
bank never leaves START, so the events are now armed at reset release and READY still marks the
end of the lock wait (logic bench case `bypass_before_ready`). And the logic announces a result
about 73 ns after its STOP, so STARTs 45 to 50 ns apart were held off and flagged, as they must
be. The STARTs then came 65 ns apart and at least 52 ns after the previous STOP, the run was 1.18
us, and the post script pairs the k-th VALID with the k-th conversion, since a VALID can come after
the next STOP. A missing, early or extra VALID voids every code of the run.

**Slots that moved the second START phase.** The 65 ns slots are six and a half REF periods, so
three of the four phase-b STARTs (1.1, 4.7 and 9.3 ns) came 5 ns, half a period, after the phase
that the model had picked, and at the opposite data sense: the CI run of 73e9bad never put the
9.3 ns conversion at the pairing the model finds worst at tt. The slots are now whole periods, 60
ns apart and 80 ns after the first 27.6 ns conversion, and the run is 1.15 us. With them `top` at
tt (extracted core, 2026-12-24, outside CI) reads code 31 for 9.3 ns at phase b, +1.24 LSB, which
the model predicts exactly. The codes are 3, 4, 14, 15, 29, 31, 87 and 89 (1.1 ns at phase b
reads 4 where the CI run read 3), and model minus transistor code is 0 or +1.

**Sampling delays from the copy in `top`.** The copy of the receiver and a START bank in `top`
brackets each sense's sampling delay from the START pin to 4 ps: 354.0 ps for rising and 230.0 ps
for falling data at tt, where `capture`'s bisection from the clock pin gives 348.8 and 230.6 ps
(both schematic, 2026-12-24). Its STOP side carries the two clock roots that STOPCK drives in the
macro, so the two paths' difference is measured too (0.0 ps at nominal, where they are the same
circuit). The copy runs during lock on its own supply, so the macro's current is read without it.
It adds 37 kit cells to `top`, 518 transistors to the macro's 2,250. The same 1.18 us deck with
and without the copy, run side by side at tt (2026-12-24, outside CI, three ngspice runs on the
machine), took 36.0 and 27.2 minutes: the copy costs about a third of `top`'s time, as its share
of the devices says (device evaluation is most of the time, below). The README gives the CI run's
figures.

**Calibration time of the model against the logic.** The model's first calibration time left out
the sequencer's ring settling, its handshakes and mux changes and the ring side's pipeline, and
read 0.16 us short of the RTL's reset-to-READY time (0.41 us with a trim). It now follows the
sequencer's steps, and the logic bench holds the RTL's READY time to it within three reference
cycles; the seven calibration cases agree within 0.013 us.

**Where the time of `top` goes.** At tt `top` has 2,168 transistors and 11,555 equations, and
1.11 us takes 24,000 time points and 141,000 Newton iterations. Device evaluation is about 75% of
the CPU time, factoring 10% and solving 3%. The kit's FET models carry a body resistor network
and source and drain resistors, about five equations a transistor. The step is set by the
truncation error with trtol=1, not by the 50 ps maximum. These levers were tried against the
current settings (windows of 100 to 500 ns, outside signoff):

| lever | deck | CPU time | effect |
|---|---|---|---|
| KLU | `top` | 1 / 1.39 | tap crossings within 0.1 ps |
| trtol 7 instead of 1 (`set xtrtol=7`) | `top`, 1.11 us | 1 / 1.29 | lock point +10.4 ps |
| maximum step 100 or 200 ps at trtol=1 | `lock` | no gain | lock point moves 1.5 ps |
| maximum step 100 ps at trtol 7 | `lock` | 1 / 1.8 time points | VCTRL off by 86 mV after 100 ns |
| device bypass | `lock` | 1 / 1.43 | tap 16 edges move 25 ps |
| Gear integration | `lock` | no gain | tap 16 edges move 13 ps |
| reltol 2e-3 or 5e-3, vntol 1e-4, abstol 1e-10 | `lock` | under 4% fewer iterations | under 0.5 ps |

Only KLU was kept. Saving fewer nodes changes nothing, since each deck saves only the nodes that
its post script reads. The next lever is the device count of the benches, not the solver: the
36 flop stand-ins for the capture banks and coarse are 1,088 of the 1,646 transistors of `lock`,
and without them the deck ran four times faster. In `top` every device is part of the macro, so
there the lever is a shorter lock from reset, which sets the first 570 ns of the 1.11 us.

**The 3 us lock bench.** `lock` runs to 3 us after EN with trtol=1, and at tt that took 30 minutes
on one core with the capture flops and coarse stand-ins as full kit cells. It runs at four corners
and five mismatch samples, about 4.5 CPU hours, more than the rest of the configuration together.
Tried on the first 300 ns at tt (signoff sim, one run, 2026-12-23):

| deck | CPU time | time points | phase error at 300 ns |
|---|---|---|---|
| full kit flops on the taps, four dfrtp_1 on each tap0 follower | 210 s | 7,358 | 4463.4 ps |
| the same, 200 ps maximum step | 206 s | 5,684 (2,263 rejected) | |
| capture flops as their D side (below) | 134 s | 7,345 | 4463.2 ps |
| and the coarse clock pins as 7.2 fF | 96 s | 7,508 | 4463.0 ps |
| D side with trtol 7 | 102 s | 6,374 | 4464.6 ps |

Both reductions are kept in `lock` and `loop`, where the banks' clocks are held low. With CLK low
the master latch of `dfxtp_1` is transparent and the slave shut, so a tap edge moves only the input
inverter, the master node and inverter, and the feedback and slave switches on them: 12 of the
cell's 24 devices. `legtdc/held.py` writes that D side from the kit's own netlist at build time
(same devices and sizes, the still nodes tied to the rails that a low clock gives them), and
stops if a kept device touches a node it cannot place. The coarse counter's flops hang behind
tap0's followers since V6, so their clock pins are no tap load; they are the Liberty pin
capacitance of four `dfrtp_1` on each follower. Over the whole 3 us at tt (`signoff sim`, one run
each, 2026-12-23), the full cells gave a phase error of -10.19 ps (mean of the last periods -9.50
ps) and the reduced deck -11.08 ps (-9.93 ps), both locked 277.5 ns after EN at VCTRL = 0.8561 V;
the reduced deck took 15.4 minutes beside five other runs, the full one 43 minutes beside twelve.
Raising the maximum step gives nothing at trtol=1, and trtol 7 is not taken because it moves the
lock point (above). Changing trtol between a `stop` and `resume` in batch mode ended the run at the
stop, so a coarse acquisition with an accurate end is not available this way.

**Gap between `lock` and `top` at ff_cold.** In the first cut `lock` (from the slow end) settled
19 ps from `top` (from the fast end) at ff_cold. Most of it was numerical, because `lock` ran with
trtol 7 and `top` with 1, and REFB also carried four flops in `lock` and none in `top`. With
trtol=1 and one clock gate on REFB in both, `lock` started at the fast end settles at +13.7 ps at
ff_cold (1 us, outside signoff) and `top` at +14.0 ps, with lock 277 and 276 ns after EN. From the
slow end `lock` at ff_cold now ends at +10.0 ns, a lock at 1.5 periods, because the line starts
at 22 ns there. The start point no longer decides the lock point, but it decides whether the loop
finds the right period.

**Ring fault gave no value instead of a failing one.** In the whole run the planted ring fault
(starving device at a quarter width) left 27 of its 40 ring runs without a figure: at tt the
starved ring made only 6 edges in each 170 ns window of the ring bench, and the post script stops
when it has fewer than seven. Each of the four windows is now 200 ns, the post script settles on
the last half of the periods where a window holds fewer than ten, and a 40 ps maximum step keeps
the run near 50 s at tt with the line core in it. With the fault applied, `ring` at the four
corners and two samples each gave 30 to 40 MHz and a calibration time of 411 to 599 us.

**CI time with the model, the logic and the flow.** The issue allows 15 minutes of wall time and
80 CPU minutes over the CI run of c48d5dc's code (7a76127: 55.6 minutes, 447 CPU minutes of
simulation), that is 70.6 minutes and 527 CPU minutes. The CI run of bbc3dfb took 85.5 minutes
and 525 CPU minutes by time(1): the build 8.5 minutes (the flow 400 s of it), the rows of `legtdc`
60 minutes and its faults 18 minutes. The rows keep the eight cores full: their runs' wall times
sum to about 460 minutes, and `top` at ff_cold alone takes 53.5. The faults do not: each of the
three gets two cores (the fault runs' command lines in the CI log carry `-j 2`), the encoder
fault ends in a quarter of a minute and the ring fault in 4, and `pfd_a_swapped` then ran its
four 5 to 10 minute `loop` runs two at a time on two cores while six stood idle. Two changes, in commit 61f08ef:

- `loop` starts its free run at VCTRL 1.0 V with the capacitor reset off, 90 to 140 mV above the
  lock point at every corner, and runs 0.5 us instead of 0.8 us from the capacitor's reset. At
  the four corners side by side with the faulty copy (`signoff sim`, 2026-12-24, eight runs on
  the eight cores) the clean loop gave the same figures within 0.12 deg of margin, 0.005 in beta
  and 1 ps in reset pulse width; only the free run's end error moved at ss_hot (+32.3 ps against
  +25.9, the slow tail, beta 0.14), and no row reads it. The runs took 4.4 to 6.9 minutes against
  6.2 to 10.0 in the CI run. With `pfd_a_swapped` the free run ended 356 to 2264 ps from lock
  (ss_hot the least, 44 ps past the one-LSB lock limit), so phase_margin still read 0 at every
  corner, but only just at ss_hot: the two pumps pull against each other and leave beta at 0.0022
  to 0.0075, and over a longer run such a loop creeps towards lock. Two rows of the project's own
  now hold the plan's loop budget (beta 0.1 to 0.6), which the clean loop meets at every corner
  (0.14 to 0.46) and the faulty one misses by a factor of 13 or more: `loop_gain` at every corner
  and `loop_gain_typical` at tt, as the specification pairs `convert` with `convert_typical`.
  They read the same `loop` runs. The fault aims at the tt row, so it reruns one `loop` run
  instead of four on two cores.
- `make check` starts `dl_core`'s sign-off on four cores as soon as the netlists and the drawn
  core are built, while the logic and its flow are built (the flow keeps about four cores busy),
  and `legtdc`'s after them, so the core's 39 CPU minutes leave the rows of `legtdc`.

Its CI run took 77.5 minutes and 533.5 CPU minutes: the faults 6.8 minutes (the one `loop` run
at tt 6.7, the ring fault's 40 runs 5.2), but the flow took 726 s beside the core's four runs
against 400 s alone, so the build took 12.75 minutes, and the rows 58 minutes. `top` at ff_cold
(55.0 minutes) set the rows' time, and `line` came after it: signoff queues the runs in the order
of the rows, the locked file's first, so the project's own line rows start last, and their four
4.3 to 5.0 minute runs ended 3 minutes after `top`. Two more changes, in commit a9eddfe:

- `line` holds each tap's two capture flops as one D-side pair (`dfxtp_held_pair`), as `lock`
  and `loop` do. At the four corners side by side (`signoff sim`, 2026-12-24) every figure stayed
  within 0.05 ps and 0.005 ns/V (stage rise minus fall -12.343 against -12.347 ps at tt), and the
  four runs took 2.5 minutes together. `core` keeps its full kit flops: in `dl_core`'s
  configuration signoff simulates kit cells from their extracted layout, and with the D-side pairs,
  which have no wiring capacitance, its stage rise minus fall moved from -8.99 to -12.36 ps at tt
  (the spread from 0.504 to 0.509%; a `signoff run` of `dl_core` on the working tree, 2026-12-24,
  not kept, with `tap_dummy_load` still caught at 9.5 to 13.2%), which is the figure of `line`,
  whose kit cells are schematics. So the 3.4 ps between `core` and `line` at tt comes from the
  flops' extracted wiring, which `line`, `lock`, `loop` and `top` do not see.
- The flow runs at nice -10, so `dl_core`'s runs take only what it leaves; where raising the
  priority is not allowed (a user other than root), nice says so in the flow's log and the flow
  runs as before.

The CI run of a9eddfe (clean clone, 2026-12-24) took 67.0 minutes and 481 CPU minutes: 8.5
minutes until `legtdc`'s sign-off started (the flow 477 s, with `dl_core`'s runs beside it), 53.3
minutes for the rows, where `top` at ff_cold took 51.0 and the four `line` runs (1.8 to 2.0
minutes) ended with it, and 5.2 minutes for the faults (the pump fault's one `loop` run 5.1). That
is 11.4 minutes and 34 CPU minutes over c48d5dc's run, within the 15 and 80 that the issue
allows, with the same figures as the run of 61f08ef in every row but `line`'s (within 0.05 ps).
`top` at ff_cold is now the floor of the rows' time.

## Model

The model (`legtdc/model.py`) works from a line description that the `model` bench writes for each
corner and sample: every tap's rising and falling crossing over one settled period, each bank's
sampling delay for rising and falling data from its source pin, and the ring's four frequencies. It
applies the encoder to the tap states that a bank sees, so bubbles count as the logic counts them,
and it calibrates with the logic's LFSR sequence and table arithmetic. The figures below are from
the model on the extracted line and the schematic banks and ring.

**Guard windows on the bad ratios themselves missed them.** The first windows in
`rtl/ratio_guard.svh` were counts 63 to 65 and 94 to 98, centred on 1 and 3/2. With the dither leg
on half the time, the ring runs about 2% above its base frequency on average (the leg adds 4.0% at
tt), so the sampled phase stands still at a base ratio about 2% below each bad ratio. `make
ratio-sweep` (ring ratios from `ring` at tt, the tt line from `model`, eight seeds, guard bypassed)
found a failing band from base ratio 0.960 to 0.984, outside the first window, with INL after
calibration up to 3.96 LSB, and failing bands below 4/3 (1.300 to 1.321), 3/2 (1.461 to 1.486) and
5/3 (1.623 to 1.648). The windows are now counts 61 to 65, 83 to 85, 93 to 95 and 103 to 106. The
sweep counts a failing ratio as covered only when both counts it can give, whatever its phase
against REF, lie in one window. In the 40 mismatch runs of `model` the guard now trims 7 rings:
ss_hot samples 2, 3, 6 and 10 (95.0 to 100.6 MHz), ss_cold sample 2 (94.3 MHz) and ff_cold samples 7
and 9 (132.3 and 128.9 MHz).

**DNL after calibration has little margin (open).** The table keeps its edges to 1/8 LSB, so
rounding alone moves a code width by up to 1/8 LSB, and under the dither the 16384 hits spread over
the codes much as random samples would (about 23 hits, 0.04 LSB, a code). Where the line's widths
fall between eighths, as on the tt line, the worst of eight seeds passes 0.25 LSB by up to 0.03 LSB
at 35 of the 1,841 swept frequencies, spread over the whole band, so no window can hold them (at
76.05 MHz, below the band, both lines also fail, by 0.13 LSB). The 40 mismatch runs of `model` gave
at most 0.239 LSB (tt sample 1). That same sample gave 0.179 LSB in an earlier run whose shorter
ring windows read its dithered frequency 0.03% lower, so a run near the limit can cross it on a
change that small.

**Raw DNL over the stretch row.** Every bank samples rising data 98 to 176 ps later than falling
data, so each code that opens on a rising tap is 0.31 to 0.56 LSB wider than nominal and each code
between them as much narrower (0.35 LSB at tt without mismatch). With the line's own spread this
gives a raw DNL of 0.36 to 0.52 LSB, over the stretch row's 0.5 LSB in 10 of the 40 mismatch runs
(one at tt, one at ss_hot, two at ss_cold, six at ff_cold). Calibration removes it. It is also most
of what the worst conversion error before calibration has beyond one LSB: sweeping START over a
period gives -1.52 to +1.48 LSB over the four corners.

**A line started empty is not settled on its first edges.** At a forced VCTRL at tt the first edges
through the empty line came 15 ps (rising) and 39 ps (falling) early against the settled ones, and
the line needs about three periods to settle once its stages start switching. A search on the first
edges, as `line` runs it, lands 11 ps short of a settled half period. The model bench searches on
tap0's third rise and fourth fall, within 0.7 ps of the settled delay (ten periods at the found
VCTRL, tt, outside signoff).

**Coarse counter on the bank clocks.** The whole `coarse` cell doubled the run time of the bank
deck. As 14.3 fF straight on STARTCK it slowed the bank clock by 124 ps, because the cell hangs its
eight captures behind one `clkbuf_2`. One `clkbuf_2` driving 14.3 fF gives the same sampling delays
as the full cell within 0.01 ps at tt, in less than half the CPU time, and stands in for it.

**Ring windows too short at ss_cold.** Reading each ring state over 40 ns left a 94 MHz ring
(ss_cold sample 2) three rising edges in one window, and the run gave no figure. Each state is now
read over 50 ns, four periods at 80 MHz.
