* DLL loop gain at the locked point

.include spice/dl_core.spice
.include spice/dll.spice
.include spice/tap_route.spice
.include build/cells/dfxtp_held.spice

vdd vdd 0 {vdd}

* bias reference, REF and EN through 50 ohm
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref 50
ven en_source 0 pulse(0 {vdd} 20n 200p 200p 10u 20u)
ren en_source en 50

xrx ref line_en refg refb vdd 0 ref_rx
xsync en refb ck0b ck0n line_en rel_a rel_b cap_rstn rstn vdd 0 en_sync
xdll refg rel_a rel_b vdd ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap0b tap0n ck0b ck0n nbias vctrl vdd 0 dll

* logic clock and reset loads, REF into the kit clock gate of tdc_digital
xrefgate refb 0 0 0 vdd vdd refgclk sky130_fd_sc_hd__dlclkp_1
crstn rstn 0 10f

* the capacitor reset output, unused here, with the load of its input in dll
ccap_rstn cap_rstn 0 2f

* capture banks, clocks held low: each flop as its D-side load (build/cells/dfxtp_held.spice,
* generated from the kit cell), the devices that a tap edge moves while the clock is low; the
* two banks' flops on a tap as one doubled instance
xcap_0 tap0 0 0 vdd vdd dfxtp_held_pair
xcap_1 tap1 0 0 vdd vdd dfxtp_held_pair
xcap_2 tap2 0 0 vdd vdd dfxtp_held_pair
xcap_3 tap3 0 0 vdd vdd dfxtp_held_pair
xcap_4 tap4 0 0 vdd vdd dfxtp_held_pair
xcap_5 tap5 0 0 vdd vdd dfxtp_held_pair
xcap_6 tap6 0 0 vdd vdd dfxtp_held_pair
xcap_7 tap7 0 0 vdd vdd dfxtp_held_pair
xcap_8 tap8 0 0 vdd vdd dfxtp_held_pair
xcap_9 tap9 0 0 vdd vdd dfxtp_held_pair
xcap_10 tap10 0 0 vdd vdd dfxtp_held_pair
xcap_11 tap11 0 0 vdd vdd dfxtp_held_pair
xcap_12 tap12 0 0 vdd vdd dfxtp_held_pair
xcap_13 tap13 0 0 vdd vdd dfxtp_held_pair
xcap_14 tap14 0 0 vdd vdd dfxtp_held_pair
xcap_15 tap15 0 0 vdd vdd dfxtp_held_pair

* coarse counter clock pins behind the tap0 followers, which keep them off the taps: four
* dfrtp_1 CLK pins each, 1.79 fF apiece in the kit's typical Liberty
cck0b ck0b 0 7.2f
cck0n ck0n 0 7.2f

* The free run starts with the capacitor reset off and VCTRL at 1.0 V, 90 to 140 mV above the
* lock point at every corner (0.86 to 0.91 V), so the line starts about 0.8 (ss_hot) to 2.8 ns
* (ff_cold) fast and the loop must pull in; a loop that cannot (a pump pushing the wrong way)
* stays off lock. From there the slowest corner (ss_hot, beta 0.14) is within 1 mV of lock by
* 0.35 us, where the run from the capacitor's reset took 0.7 us.
.ic v(vctrl)=1.0

* control voltage can be forced through rforce, open while the loop runs free
.param rforce_ohm=1e12 vforce_v=1
rforce vctrl force {rforce_ohm}
vforce force 0 dc {vforce_v} ac 1

* spare pump with static UP and DN for the up/down current check
.param test_up_v=0 test_dn_v=0
vtest_up test_up_source 0 dc {test_up_v*vdd}
rtest_up test_up_source test_up 50
vtest_dn test_dn_source 0 dc {test_dn_v*vdd}
rtest_dn test_dn_source test_dn 50
xcp_test test_up test_dn nbias test_out vdd 0 cp
vtest_out test_out 0 dc 0.9

* The lock point moved by 18 ps at tt between the default trtol of 7 and 1, and 1 agrees with a
* 20 ps maximum step within 0.2 ps, so every loop deck integrates with trtol=1.
.option klu trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(tap0) v(xdll.tap16) v(vctrl) v(xdll.xpfd_a.reset_n) v(xdll.xpfd_b.reset_n) i(vforce) v(force)
+ v(test_out) i(vtest_out)

* free run, locked point from its last 100 ns
tran 50p 0.5u
wrdata loop_free.txt v(en) v(tap0) v(xdll.tap16) v(vctrl) v(xdll.xpfd_a.reset_n) v(xdll.xpfd_b.reset_n)
let vlock = -1
meas tran vlock avg v(vctrl) from=0.4u to=0.5u
if vlock < 0
  echo loop bench failed, no locked control voltage
  quit 1
end

* pump current and line delay 20 mV either side of it
let vlow = vlock - 0.02
let vhigh = vlock + 0.02
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set vlock = "$&vlock"
alterparam rforce_ohm=1
alterparam vforce_v=$vlow
reset
tran 50p 150n
wrdata loop_low.txt v(en) v(tap0) v(xdll.tap16) v(force) i(vforce)
alterparam vforce_v=$vhigh
reset
tran 50p 150n
wrdata loop_high.txt v(en) v(tap0) v(xdll.tap16) v(force) i(vforce)

* capacitance at the control node, 1 MHz
alterparam vforce_v=$vlock
reset
ac lin 1 1meg 1meg
let cap_imag = imag(i(vforce))
let cap_freq = real(frequency)
wrdata loop_ac.txt cap_freq cap_imag

* spare pump current over the control range, within 0.35 V of either rail, up alone then down alone
let vtop = @vdd[dc] - 0.35
set vtop = "$&vtop"
alterparam test_up_v=1
alterparam test_dn_v=0
reset
dc vtest_out 0.35 $vtop 0.05
wrdata loop_pump_up.txt v(test_out) i(vtest_out)
alterparam test_up_v=0
alterparam test_dn_v=1
reset
dc vtest_out 0.35 $vtop 0.05
wrdata loop_pump_dn.txt v(test_out) i(vtest_out)
.endc

.end
