* DLL lock from the slow end with the capacitor reset off, to 3 us after EN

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

ccap_rstn cap_rstn 0 2f

* start at the slow end; start_fast=1 starts at VDD instead
.param start_fast=0
.ic v(vctrl)={start_fast*vdd}

* The lock point moved by 18 ps at tt between the default trtol of 7 and 1, and 1 agrees with a
* 20 ps maximum step within 0.2 ps, so every loop deck integrates with trtol=1.
.option klu trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(tap0) v(xdll.tap16) v(vctrl)
tran 50p 3.02u
wrdata lock_waves.txt v(en) v(tap0) v(xdll.tap16) v(vctrl)
.endc

.end
